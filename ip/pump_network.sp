* eurypa parametric network passives

.subckt eurypa_pump_network E P VP VSS

* 120 GHz tank at the emitters, its coil also the primary of the pump transformer
* Lf with the pair's own common-mode capacitance at E resonates near 120 GHz; Cf is a trim.
* The windings repeat eurypa_coil's model inline (Q = 15 at 120 GHz, 1 fF per 50 pH at
* each end), because ngspice couples only inductors of the same subcircuit.
lf E fm 50p
rf fm RT 2.513
cfe E VSS 1f
cfrt RT VSS 1f
xcf E RT cap_cmim w=3u l=3u

* emitter ballast, about 7 ohm with the rppd heads, plus 2.5 ohm of Lf sets E near 0.2 V at 24 mA
xre RT VSS VSS rppd w=40u l=1u
* 2.2 pF keeps RT under 0.7 ohm at 120 GHz
xce RT VSS cap_cmim w=38u l=38u

* phase shifter and step-up, a 6 pH secondary on the tank coil into the varactor node
* The winding is not inverted: an inverted one added more pump at P but closed a
* common-mode loop through the varactors that oscillated near 115 GHz.
lsec P sm 6p
rsec sm PC 0.302
csec P VSS 0.12f
kpump lf lsec 0.7

* varactor source-drain bias, fed at the cold end of the secondary
xcpc PC VSS cap_cmim w=20u l=20u
xrvp VP PC VSS rppd w=0.5u l=10u

* estimated wire loads
cw_rt RT VSS 4f
cw_pc PC VSS 3f
.ends eurypa_pump_network
