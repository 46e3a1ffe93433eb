Design review
=============

The plan of eurypa was reviewed before any circuit was drawn, by reading and hand calculation only, and a second review of the plan followed. Each finding is listed below with the case that showed it, its severity, the change that answers it and the bench, row or test that now covers it. Rows are those of ``signoff/eurypa.toml`` and its locked limits. A finding whose row is still missed is marked open, and that row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Change
     - Covered by
   * - R1
     - serious
     - In class A near IP1dB the two collector currents sum to a constant at 2f0, so E moves only by the common-mode Vbe (about 10 mV) and the varactors see too little pump for 1 dB of IP1dB.
     - The bases are fed through 1 kohm of rppd and a series-only input match, so they float in common mode at 2f0, and the pump at E and P is measured against drive before sizing. Open: the pump at P reaches about 46 mV at IP1dB at typical, where an ideal pump needs about 300 mV for 1.85 dB (design note on the linearizer attempts).
     - pump bench (pump_e_mv, pump_p_mv and the table against drive); row ip1db_delta
   * - R2
     - serious
     - A pump whose capacitance minimum sits on each signal peak adds only reactance, and gain then comes from retuning at a large AM-PM cost.
     - The phase at P is reported, and the transformer secondary was chosen by sweeping it. The self-made 2f0 of the varactors was found to have exactly the reactive phase. Open with R1.
     - pump bench (pump_phase_deg); rows ip1db_delta, ampm
   * - R3
     - serious
     - With the bases held in common mode, E shows a few ohms at 120 GHz and a switch across the tank cuts the pump by about 1 dB.
     - Confirmed by simulation (10 ohm at E, 2.5 dB of cut). The switch was moved to P, behind a 1 pF DC block, where the impedance is higher. Open: the cut is 7.1 to 10.6 dB over the corners against 20 dB, because the varactors make much of the 2f0 at P themselves.
     - pump bench (pump_cut_db); row pump_cut
   * - R4
     - serious
     - Above the tank's resonance E is capacitive and the bases show negative resistance in common mode; the locked K sweep stops at 120 GHz and K misses the case where both reflections exceed 1.
     - The four-port S-parameters are swept to 200 GHz in both pump states, and mu is reported beside K. Three common-mode instabilities met on the way were removed (design note on common-mode stability).
     - smallsig bench; rows k_dm, k_cm, mu_dm, mu_cm, mu_dm_off, mu_cm_off
   * - R5
     - serious
     - The detector's tied collectors sat on a pmos diode carrying only leakage, so detector HBTs saw 2.2 to 2.4 V in normal mode.
     - Detector and replica are cascoded by npn13G2 devices whose bases sit about 1 V below VCC in both modes, from a pmos diode chain that runs whatever EN does. No detector HBT sees more than 1.3 V.
     - row vce_stress over every HBT, in all three passes of the compression bench
   * - R6
     - serious
     - A detector biased from a VCC divider moves DET by about 6.5 dB over the supply range.
     - The detector is biased from IDET, a 50 uA copy of IREF, through a diode of eight npn13G2 units, so DET tracks IREF times an rppd.
     - row det_error at 2.375, 2.5 and 2.625 V
   * - R7
     - serious
     - With two HBT instances a side the kit's per-instance mismatch gives about 47% sigma of DET error at -8 dBm.
     - Each detector and replica device is 16 separate, interleaved unit instances, and the taps are 0.51. The taps then load each collector by about 40 fF.
     - row det_error_mismatch (30 seeds at typical)
   * - R8
     - serious
     - A single pmos mirror subtracting two npn currents leaves a saturated npn collector on DET at low power.
     - The difference current is formed at a node with headroom and copied by an sg13_hv_pmos into the rppd load.
     - row det_error
   * - R9
     - serious
     - With TEST high at OP1dB, DET heads for 1.5 to 2.4 V across an sg13_lv clamp, and no bench ran the stress figures with TEST high.
     - The clamp is an sg13_hv_nmos, and the compression bench has a TEST-high pass whose stress figures are included.
     - rows vce_stress, lv_stress
   * - R10
     - serious
     - The mirror's reference and helper saw Vce of 1.63 to 1.77 V.
     - rppd in the reference and helper collectors hold them near 1 V.
     - row vce_stress
   * - R11
     - serious
     - An ideal 100 uA bench source delivers full current at VCC = 0, so a supply ramp tested nothing, and IREF left a VCC-fed source no compliance.
     - IREF is a sink into an sg13_hv_pmos input mirror, about 1 V below VCC. The bench reference mirrors a current that follows VCC through sg13_hv_nmos devices. The start-up bench ramps the supplies in three orders.
     - startup bench; row bias_startup
   * - R12
     - serious
     - With EN low, pulling VB low overdrives the helper's base, an sg13_lv shunt on a high node is overstressed, and dividers opened at the bottom float to VCC.
     - Every switch on a node above 1.2 V is an sg13_hv device. VB is released rather than pulled, and the helper's base is held low instead.
     - modes bench (idle_ma, vlv_idle_v); rows idle_current, lv_idle
   * - R13
     - serious
     - With about 8 emitters a side the peaks at OP1dB reach the model's high-injection knee and Q3's intrinsic device is squeezed at ss_cold.
     - 16 units a side at 0.75 mA each, and VCAS follows VCC one for one so Q3 keeps about 1.05 V.
     - rows op1db, vce_stress
   * - R14
     - minor
     - The varactor and tap losses were left out of the OP1dB budget.
     - Every collector-node loss is simulated in the whole circuit.
     - row op1db
   * - R15
     - minor
     - The bias ratio ignored that RE carries both sides and that Lf has a DC resistance.
     - The reference's ballast is scaled to RE, Lf's 2.5 ohm and the unit ballast, and the ratio is stated against the pair current.
     - row bias_startup
   * - R16
     - minor
     - 1 fF per 10 pH of coil end capacitance would bar any useful Lf.
     - The coil model uses 1 fF per 50 pH at each end and no dissertation value is reused. The tank at E turned out to be swamped by the emitters (about 10 ohm at 2f0), so its tuning matters less than planned.
     - pump bench; design note on the linearizer attempts
   * - R17
     - minor
     - The balun secondary and the PA load had no DC path, so the pins reached VSS only through capacitors.
     - 10 kohm from the balun's secondary centre tap and from the load's centre tap to VSS.
     - every bench's operating point
   * - R18
     - minor
     - Ten levels 2.7 dB apart misplace IP1dB by up to 0.36 dB.
     - Levels 1 dB apart around IP1dB, a -20 dBm reference and monotone cubic interpolation.
     - measurement tests; row ip1db_delta
   * - R19
     - minor
     - Fixed input levels cannot cover -8 to +2 dBm of output at every corner.
     - About twelve levels 1 dB apart, the error taken over the levels whose output lies in the window, and a failure when fewer than eight do.
     - measurement tests; row det_error
   * - R20
     - minor
     - A hard-switched pair could take Q3 past 1.6 V at +4 dBm input, beyond the stress rows' reach.
     - The last compression level is +4 dBm, and the largest Vce over every level is printed.
     - compression bench (vce_overdrive_v)
   * - R21
     - minor
     - Mode changes were never simulated; a wide switch turning off can dump charge on E.
     - A modes bench steps PUMP_EN and TEST while driven and EN from the idle state, and reports the recovery of E and the pair current.
     - modes bench; row mode_recovery
   * - R22
     - minor
     - The gain sum and the CI time were added up wrong.
     - The budgets are replaced by simulated figures, and CI is re-costed from measured runs.
     - design note on CPU time
   * - R23
     - note
     - The logic needs a 1.2 V core supply that the specification does not name.
     - VDDL is the chip's regulated 1.2 V supply, held to 5%.
     - row lv_stress at VDDL = 1.26 V

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Change
     - Covered by
   * - S1
     - serious
     - The pump tank is fixed at 120 GHz, so at 57 and 64 GHz the pump's phase turns by about 60 degrees and the negative conductance can fade or reverse, while every large-signal run was at 60 GHz.
     - The band bench repeats the compression sweep at 57 and 64 GHz in both pump states. Open with R1: the IP1dB difference is about 0.06 dB at both edges, as at 60 GHz.
     - band bench; rows ip1db_delta_57, ip1db_delta_64, ampm_57, ampm_64
   * - S2
     - serious
     - The top netlist joined the cells with ideal nodes, though a 40 um wire is about 25 pH, which matters against a 30 ohm load and in the 2f0 path.
     - The top level carries estimated series inductance, resistance and shunt capacitance for the emitter bus, the pump node and the collector branches, and every bench uses it.
     - every bench
   * - S3
     - serious
     - DET could clip where the linearizer acts, so toggling PUMP_EN near compression would change nothing on the tester.
     - The det bench toggles PUMP_EN at -11 dBm input, near the pump-off IP1dB at typical, and compares the change of DET, read through the curve, with the change of output power. DET is unclipped there (about 0.6 V of 1.1 V at typical). Because the linearizer is still weak, the output moves by only 0.03 to 0.06 dB, so the case is exercised but not yet shown with a working pump.
     - det bench; row det_pump
   * - S4
     - minor
     - The fixed curve and its check shared a short transient, so a slow DET filter would cancel between them while a tester reads settled DC.
     - The DET filter's time constant is 71 ps. The fixed curve is taken from settled levels, and the det bench holds its lowest and highest levels ten times longer and reports the change, 0.04 to 0.06 dB.
     - det bench; row det_settle

Review of the first circuit
---------------------------

The first whole circuit was reviewed as built: every subcircuit, the bench parts, the compression and pump decks, the sign-off configuration and pending list, the README, the Makefile, CI and the design notes, with the pump bench run at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Change
     - Covered by
   * - V1
     - serious
     - The pump at E is bounded by the drive at the bases, not by the tank. About 20 mV of 2f0 at IP1dB from a source of a few ohms cannot give the varactor node the roughly 300 mV that the ideal-pump bound needs.
     - Measured, not redesigned. At the typical IP1dB, E gives 24.6 mV open circuit from 8.4 ohm and the collectors' common mode 2.4 mA into 17 ohm, 22 uW together against the 357 uW that 300 mV needs across the varactors' 126 ohm. No lossless network reaches the bound, so the next pump takes its power from a source of its own. Open: ip1db_delta stays pending with its best figure.
     - design note on the linearizer attempts; ``make linearizer-sources`` and ``make ideal-pump``; row ip1db_delta
   * - V2
     - minor
     - The collector tank was not retuned for the detector taps' 40 fF, which cost about 0.3 dB of gain at typical.
     - Retuned on the schematic (78 pH, 16.2 dB at tt), then tuned again with the drawn core's extracted capacitance on the collectors.
     - compression and smallsig at every corner; design note on the extracted core
   * - V3
     - minor
     - The start-up deck read the overshoot through first-order Gear, about a fifth low.
     - The three ramp runs give only the bias ratio; a fourth run with the supplies up steps the reference and reads the overshoot with second-order Gear, set after ``reset``.
     - row bias_loop_overshoot; design note on the bias enable convergence
   * - V4
     - minor
     - CI took about 32 minutes on 8 cores and det was 70% of its CPU time.
     - det is split into the staircase alone and a separate hold and pump-toggle bench that runs only at the corners, not for the 30 mismatch samples, and its transient takes a 1 ps step. The idle state is its own short bench. See the CPU-time note for what the extracted core costs.
     - design note on CPU time
   * - V5
     - minor
     - Seven decks repeated the same preamble.
     - ``bench/fixture.sp`` holds the supplies, reference sink, logic pins, source and balun, PA load and meter, through ``bench/supplies.sp``, which the small-signal deck includes alone because it wires the pins itself.
     - every bench
   * - V6
     - minor
     - The detector had a port, DET_EN, that carried nothing, and the top level had an inner node EN1 beside the pin EN.
     - DET_EN is gone from the detector and from the control logic, whose and2 drove only that port. EN1 is now ETANK.
     - the netlists; LVS of the detector
   * - V7
     - serious
     - pump_cut misses 20 dB because the switch at P cannot cut a 2f0 that the varactors make themselves.
     - Not redesigned yet, with V1: the switch moves with the pump's new source.
     - row pump_cut (pending)
   * - V8
     - minor
     - lv_stress was met by 40 mV.
     - The device was the nor2b cell driving PUMP_OFF, rung below VSS by the pump through the switch's gate-drain capacitance. The switch gate is now fed through 5 kohm. The floor of the figure is VDDL itself (1.26 V), so only the ripple above it is the design's.
     - row lv_stress; design note on sg13_lv stress; the crossings runs

Review of the drawn core
------------------------

The drawn and extracted core was reviewed at its landing: the sign-off configurations, the pending list, CI, the top netlist and the pump's cells, the linearizer and crossings notes, the README and the datasheet were read, CI ran once on a clean clone, and one npn13G2 unit pair was simulated as a push-push doubler. A further review of the plan's second pump design added D3, D5 to D8 and D14. D1, D3 to D5, D7, D8 and D11 belong to the pump's second design and D15 to its model, and they stay open until those are built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Change
     - Covered by
   * - D1
     - serious
     - The linearizer moves IP1dB by -0.07 to -0.05 dB on the extracted core, because the pair's own 2f0 offers about 22 uW where the varactors need about 357 uW.
     - Open: the pump's second design, a push-push doubler on the collectors with the switch where it turns the pump off at its source.
     - rows ip1db_delta, ip1db_delta_57, ip1db_delta_64 and pump_cut (pending)
   * - D2
     - serious
     - The CI job used 351 to 378 CPU-minutes, which on 2 cores would run past the 120 minutes that CI allows. det and det_hold were two thirds of it.
     - DET is judged on the schematic cells with each drawn cell's extracted wiring lumped at its ports, at levels placed for each corner, and one extracted DET run at typical is a project row. The stepped benches save only the nodes their figures read, the start-up ramps' step follows the circuit, the mode steps are shorter, the TEST-high and overdrive passes run only at the highest supply, the flow runs once, and the output coil fault is caught by the small-signal bench.
     - design note on CPU time; design note on the DET benches; row det_error_drawn
   * - D3
     - serious
     - P presents about 74 ohm with its resonator, so 300 mV of pump needs about 4 mA of 2f0, which a bound driven from a voltage source cannot show.
     - Open: the ideal-pump bound is to be rerun into P with its real resonator from an ideal 2f0 current source.
     - ``make ideal-pump`` and the linearizer note (to come); pump bench (pump_p_mv)
   * - D4
     - serious
     - A doubler on the bases sees only 62 mV a side at the pump-on IP1dB, so 4 mA of 2f0 would take about twenty unit pairs.
     - Open: the doubler takes its drive from the collectors through cmim couplings.
     - pump bench; rows pdc, op1db, gain_band
   * - D5
     - serious
     - A doubler cascode on VCAS leaves its common-emitter units 1.6 to 2 V of Vce.
     - Open: the doubler's cascode gets its own base voltage and a bleed.
     - row vce_stress over every pass at 2.625 V; modes bench
   * - D6
     - serious
     - The compression levels stopped at -3.5 dBm while ss_hot's IP1dB was -3.84 dBm, so a working pump could not be judged there.
     - The compression, pump, band and model benches place nine levels 1 dB apart from about 3 dB below each corner's pump-off IP1dB to 5 dB above it (``bench/levels.py``), and the compression post fails with a message when fewer than two levels lie on either side of an IP1dB. On the old levels the check stops ss_hot's run, with one level above its IP1dB.
     - compression, pump and band at every corner; tests of the level placement and of the bracket on synthetic sweeps
   * - D7
     - serious
     - The doubler closes a common-mode loop whose gain rises five to thirty times under drive.
     - Open: mu in common mode at the doubler's driven bias, and a common-mode kick during a pumped level.
     - smallsig and pump benches (to come)
   * - D8
     - minor
     - The 39 um link to the pump switch resonates near 155 GHz with its off capacitance.
     - Open: a short link from P to the switch.
     - rows lv_stress, pump_cut
   * - D9
     - minor
     - Two 'tool:' rows on the pending list were no fault of the sign-off tool.
     - Removed. What was learnt about folded resistors in LVS and about the VDDL parameter is kept in a design note.
     - design note on folded resistors and the VDDL parameter
   * - D10
     - minor
     - Two pending rows said that the architecture named the switch's port E and listed DET_EN.
     - Removed, because the architecture now names P and has no DET_EN. The note on departures from the architecture dropped both rows.
     - ``signoff/pending``
   * - D11
     - minor
     - The band is centred low, with the least band gain at 64 GHz.
     - Open: the collector and output networks are to be centred on 60.5 GHz with the doubler's couplings.
     - rows gain_band, main_gain
   * - D12
     - minor
     - The crossings missed vce_stress on an idle detector unit, the idle operating points at ff and 85 C, and the DET rise with slow devices and fast passives.
     - The detector's cascode resistor doubled to 72 um, which drops 0.84 to 1.0 V below VCC and holds the idle detector under 1.49 V at ff, 85 C and 2.625 V. The idle and bias cell benches converge with 100 Tohm from every node to ground. The DET rise (0.111 V against 0.115 V) and the varactor swing at ff and 85 C (5.33 fF against 6 fF) stay on the pending list with their causes.
     - ``make crossings`` and its note; rows crossing_det_rise and crossing_cap_swing (pending)
   * - D13
     - minor
     - The routed control logic had no DRC but the router's count, and nothing tied the RTL to ``ip/ctrl.sp``.
     - The flow bench runs the kit's KLayout DRC (main and extra rules, one thread) on the routed GDS, and the logic bench proves each output of ``ip/ctrl.sp`` equal to the RTL by SAT with the cells' functions from the kit's Liberty. Both read 0.
     - rows flow_drc and logic_equivalence; tests of the DRC report and netlist readers
   * - D14
     - minor
     - The linearizer note gave 13 uW for 1.13 mA into 17.1 ohm, which is 2.7 uW.
     - The table gives both: 2.7 uW as designed, 13 uW with E shorted at 2f0.
     - the linearizer note
   * - D15
     - minor
     - Rapp's law has no gain expansion, so it would fit a working pump's sweep badly.
     - Open: a law that can rise before its knee, with the pumped model.
     - row model_op1db with the pump working
   * - D16
     - serious
     - ``make main`` on a fresh clone read every row 'not measured' and exited 0, because the drawn cells were not built.
     - ``make main`` and every bench target draw the core first, and ``make main`` fails when a row has no figure, while a measured miss stays an entry of the table. CI runs ``make main`` on its two shortest benches from its clean clone.
     - ``.ci/run``; tests of the table reader in ``tests/test_unmeasured.py``
   * - D17
     - minor
     - The 2.625 V input rating fails with fast devices and slow passives: a pair cascode passes 1.6 V of Vce at -4.5 dBm.
     - Rating scoped to the four sign-off corners, crossing named.
     - none; ``make crossings`` skips compression there
