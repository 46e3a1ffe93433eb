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
