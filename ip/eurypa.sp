* eurypa top level

.subckt eurypa INP INN OUTP OUTN DET IREF EN PUMP_EN TEST VCC VDDL VSS

* control and bias
xctrl EN PUMP_EN TEST BIAS_EN PUMP_OFF DET_OFF VDDL VSS eurypa_ctrl
xbias IREF BIAS_EN VB VCAS VVAR VP IDET VCC VSS eurypa_bias

* input match
* The balun's leakage inductance and a 12 pH coil tune out the bases; the 2 pF cmim is a DC block.
* No shunt element, so the bases float in common mode at 2f0.
xcinp INP NIP cap_cmim w=36u l=36u
xcinn INN NIN cap_cmim w=36u l=36u
xlbp NIP BP VSS eurypa_coil l=12p f0=60g
xlbn NIN BN VSS eurypa_coil l=12p f0=60g
* base feed, about 1 kohm each, high against the bases at 2f0
xrbp VB BP VSS rppd w=0.5u l=1.8u
xrbn VB BN VSS rppd w=0.5u l=1.8u

* core
xpair BPB BNB CPB CNB VCAS EB VSS eurypa_pair
xpn ETANK P VP VSS eurypa_pump_network
xsw PV PUMP_OFF VSS eurypa_pump_switch
xvar CPV CNV PV VVAR VSS eurypa_varactor
xdet CPD CND DET DET_OFF IDET VCC VSS eurypa_detector

* collector loads and output match
* Lc resonates the collector node; Cout and Lo with the PA's pad capacitance bring 50 ohm down to
* about 36 ohm a side at the collector, the load line for 12 mA a side.
* 78 pH is tuned with the detector taps' 40 fF on each collector, for the most gain at 60 GHz.
xlcp VCC CP VSS eurypa_coil l=78p f0=60g
xlcn VCC CN VSS eurypa_coil l=78p f0=60g
xcop CP OP1 cap_cmim w=34u l=34u
xcon CN ON1 cap_cmim w=34u l=34u
xlop OP1 OUTP VSS eurypa_coil l=102p f0=60g
xlon ON1 OUTN VSS eurypa_coil l=102p f0=60g

* supply decoupling
xdcc VCC VSS cap_cmim w=50u l=50u
xdcl VDDL VSS cap_cmim w=20u l=20u

* buses inside the drawn pair
* The extraction gives them no inductance. Each feeds its units all along its length, so it
* acts as a third of its full inductance, at 0.8 pH/um for 2 um of top metal and 1 pH/um for
* Metal3. The lengths are to the farthest unit.
* emitter rails and trunk, 83 um of TopMetal1
lb_e EB EI 22p
* collector rails and fingers, 80 um of TopMetal1 and TopMetal2 a side
lb_cp CPB CPI 21p
lb_cn CNB CNI 21p
* base rails, 81 um of Metal3 a side
lb_bp BP BPB 27p
lb_bn BN BNB 27p

* estimated wires between cells, 20 to 40 um of top metal
* emitter bus to the tank, 40 um
lw_e EI EW 15p
rw_e EW ETANK 0.2
cw_e ETANK VSS 4f
* pump node to the varactors and the switch, 30 um
lw_p P PW 15p
rw_p PW PV 0.3
cw_p PV VSS 4f
* collectors to the load coils, varactors and detector taps, 20 um each way
lw_cp CPI CP 10p
lw_cn CNI CN 10p
lw_cpv CP CPV 10p
lw_cnv CN CNV 10p
lw_cpd CP CPD 12p
lw_cnd CN CND 12p
cw_cp CP VSS 4f
cw_cn CN VSS 4f
.ends eurypa
