* eurypa top level

.subckt eurypa INP INN OUTP OUTN DET IREF EN PUMP_EN TEST VCC VDDL VSS

* control and bias
xctrl EN PUMP_EN TEST BIAS_EN PUMP_OFF DET_OFF VDDL VSS eurypa_ctrl
xbias IREF BIAS_EN VB VCAS VVAR VP IDET VCC VSS eurypa_bias

* input match
* The balun's leakage inductance and the choke's leakage tune out the bases with the 0.22 pF
* cmim, which is also the DC block. No shunt element, so the bases float in common mode at 2f0.
xcinp INP NIP cap_cmim w=12u l=12u
xcinn INN NIN cap_cmim w=12u l=12u

* base common-mode choke
* Two 50 pH windings coupled at k = 0.6, each modelled as eurypa_coil is (Q = 15 at 60 GHz,
* 1 fF per 50 pH at each end) because ngspice couples only inductors of one subcircuit. The
* differential signal sees their 20 pH of leakage, the common mode 80 pH, across which 25 ohm
* damps the negative resistance that the drawn emitter bus's capacitance gives the bases in
* common mode above 50 GHz.
lcm_p NIP CMP 50p
rcm_p CMP BP 1.257
lcm_n NIN CMN 50p
rcm_n CMN BN 1.257
kcm lcm_p lcm_n 0.6
ccm_pi NIP VSS 1f
ccm_po BP VSS 1f
ccm_ni NIN VSS 1f
ccm_no BN VSS 1f
xrcm_p NIP BP VSS rppd w=8u l=0.5u
xrcm_n NIN BN VSS rppd w=8u l=0.5u

* base feed, about 1 kohm each, high against the bases at 2f0
xrbp VB BP VSS rppd w=0.5u l=1.8u
xrbn VB BN VSS rppd w=0.5u l=1.8u

* core
xpair BPB BNB CPB CNB VCAS EB VSS eurypa_pair
xpn ETANK P VP VSS eurypa_pump_network
xsw PS PUMP_OFF VSS eurypa_pump_switch
xvar CPV CNV PV VVAR VSS eurypa_varactor
xdet CPD CND DET DET_OFF IDET VCC VSS eurypa_detector

* collector loads and output match
* Lc resonates the collector node; Cout and Lo with the PA's pad capacitance bring 50 ohm down to
* about 18 ohm a side at the pair's collector ports, which holds the cascode's collector swing at
* OP1dB within 1.6 V of Vce. The values are tuned with the drawn pair's, varactors' and
* detector's extracted capacitance on the collectors.
xlcp VCC CP VSS eurypa_coil l=36p f0=60g
xlcn VCC CN VSS eurypa_coil l=36p f0=60g
xcop CP OP1 cap_cmim w=34u l=34u
xcon CN ON1 cap_cmim w=34u l=34u
xlop OP1 OUTP VSS eurypa_coil l=75p f0=60g
xlon ON1 OUTN VSS eurypa_coil l=75p f0=60g

* supply decoupling
xdcc VCC VSS cap_cmim w=50u l=50u
xdcl VDDL VSS cap_cmim w=20u l=20u

* buses inside the drawn pair
* The extraction gives them no inductance. Each bus branches from its port and feeds its units
* all along each branch, so a branch acts as a third of its inductance, at the square of its
* share of the current. Top metal 2 um wide is taken as 0.8 pH/um, the 6 um trunk as
* 0.5 pH/um and Metal3 0.8 um wide as 1.1 pH/um.
* emitter, a 25 um trunk to the upper rail and two rails of two 58 um branches each
lb_e EB EI 7p
* collectors, two rail branches of 57 and 43 um and eight 23 to 31 um fingers a side
lb_cp CPB CPI 8p
lb_cn CNB CNI 8p
* bases, two 58 um Metal3 rail branches and eight 26 um Metal4 risers a side
lb_bp BP BPB 14p
lb_bn BN BNB 14p

* wires between cells
* Lengths are Manhattan routes between the ports of the drawn floorplan, in top metal at
* 0.7 pH/um and 0.1 fF/um. Wires to the coils, the tank and the pump network, which lie outside
* the core, are taken as 20 um.
* emitter bus to the tank, 20 um
lw_e EI EW 14p
rw_e EW ETANK 0.1
cw_e ETANK VSS 2f
* pump network to the varactors, 20 um, and on to the switch, 39 um
lw_p P PW 14p
rw_p PW PV 0.1
cw_p PV VSS 2f
lw_s PV PSW 27p
rw_s PSW PS 0.2
cw_s PS VSS 4f
* collectors to the load coils, 20 um, the varactors, 30 um, and the detector taps, 40 um
lw_cp CPI CP 14p
lw_cn CNI CN 14p
lw_cpv CP CPV 21p
lw_cnv CN CNV 21p
lw_cpd CP CPD 28p
lw_cnd CN CND 28p
cw_cp CP VSS 2f
cw_cn CN VSS 2f
cw_cpv CPV VSS 3f
cw_cnv CNV VSS 3f
cw_cpd CPD VSS 4f
cw_cnd CND VSS 4f
.ends eurypa
