* eurypa bench parts

* 1:1 balun, two 100 pH windings at Q = 15 with k = 0.8
* The windings repeat eurypa_coil's model inline, because ngspice couples
* only inductors that sit in the same subcircuit as the K element.
.subckt eurypa_balun P1 P2 S1 S2 VSS
lpri P1 pm 100p
rpri pm P2 {2*3.14159265*60g*100p/15}
lsec_a S1 sm_a 25p
rsec_a sm_a CT {2*3.14159265*60g*25p/15}
lsec_b CT sm_b 25p
rsec_b sm_b S2 {2*3.14159265*60g*25p/15}
kpa lpri lsec_a 0.8
kpb lpri lsec_b 0.8
kab lsec_a lsec_b 0.99
cp1 P1 VSS 2f
cp2 P2 VSS 2f
cs1 S1 VSS 2f
cs2 S2 VSS 2f
rct CT VSS 10k
.ends eurypa_balun

* PA input, 100 ohm differential with its gate and pad capacitance
.subckt eurypa_pa_load OUTP OUTN VSS
rlp OUTP CT 50
rln CT OUTN 50
rct CT VSS 10k
cpp OUTP VSS 50f
cpn OUTN VSS 50f
.ends eurypa_pa_load

* Chip reference sink, 100 uA out of IREF
* The reference current follows VCC up to 2.2 V, so it collapses with the supply as a real
* one does, and an sg13_hv_nmos mirror gives the pin a real compliance.
* A nonzero step raises the current by that fraction from step_time, in a linear edge of step_edge.
.subckt eurypa_ref_sink IREF VCC VSS step=0 step_time=1 step_edge=10n
vstep STEP VSS pwl(0 0 {step_time} 0 {step_time+step_edge} {step})
bref VSS DIODE i = 100u*min(1, max(0, v(VCC,VSS)-0.3)/1.9)*(1 + v(STEP,VSS))
xmd DIODE DIODE VSS VSS sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmo IREF DIODE VSS VSS sg13_hv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
.ends eurypa_ref_sink
