* eurypa pump switch

.subckt eurypa_pump_switch P PUMP_OFF VSS

* DC block, 1 pF, so P keeps its bias in both modes
xcsw P SWD cap_cmim w=26u l=26u

* switch, about 10 ohm on, shorts the pump tank at P
* Its off capacitance is part of the tank's tuning capacitance.
xmsw SWD PUMP_OFF VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 ad=6p as=6p pd=38u ps=38u
* hold the switch's drain at VSS in DC
xrsw SWD VSS VSS rppd w=0.5u l=20u

* estimated wire loads
cw_swd SWD VSS 3f
.ends eurypa_pump_switch
