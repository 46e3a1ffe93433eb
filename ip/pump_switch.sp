* eurypa pump switch

.subckt eurypa_pump_switch P PUMP_OFF VSS

* DC block, 1 pF, so P keeps its bias in both modes
xcsw P SWD cap_cmim w=26u l=26u

* switch, about 10 ohm on, shorts the pump tank at P
* Its off capacitance is part of the tank's tuning capacitance.
xmsw SWD GATE VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 ad=6p as=6p pd=38u ps=38u
* hold the switch's drain at VSS in DC
xrsw SWD VSS VSS rppd w=0.5u l=20u

* gate feed, 5 kohm
* The pump reaches the gate through the switch's gate-drain capacitance. The resistor keeps that
* ripple off the logic cell that drives PUMP_OFF, whose pmos otherwise sees VDDL plus the ripple.
* With the gate's 40 fF it is a 0.2 ns time constant, far inside the mode-change budget.
xrg PUMP_OFF GATE VSS rppd w=0.5u l=9.6u

.ends eurypa_pump_switch
