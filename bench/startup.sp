eurypa bias start-up from slow supply ramps

.include fixture.sp

.param ramp_time=100u vcc_start=1u vddl_start=1u

* logic pins, EN and PUMP_EN high with VDDL, TEST low
ven en_drive vddl 0
vpump pump_drive vddl 0
vtest test_drive 0 0

* idle source
vsrcp srcp 0 0
vsrcn srcn 0 0

* first-order Gear integration, stricter pivoting, KLU solver
* The first two are needed for the npn13G2 model to converge as the bias enables during the
* ramps, and KLU factors the extracted cells' matrix faster. Backward Euler damps ringing, so the
* step pass at the end, with the supplies already up, goes back to second-order Gear to read the
* overshoot. Its operating point at full supplies failed on the bare schematic, and 100 Tohm from
* every node to ground (under 1 nA in all) lets gmin stepping finish, as in the idle bench. Both
* options are set after reset, because reset restores the deck's own options.
.options method=gear maxord=1 pivrel=0.01 klu

* three supply orders, then a 10% step of the reference
* The pair current is the current of Lf in the pump network, which carries the whole emitter
* current of the pair to RE in DC. The ramps are quasi-static over 100 us, so the step follows
* the integrator's error control up to 200 ns rather than a fixed 20 ns. A 1 us cap stopped on a
* timestep too small as the pair woke with VDDL still down.
.control
save l.xdut.xpn.lf#branch i(vsense)
tran 100n 120u 0 200n
write together.raw
alterparam vddl_start=101u
reset
save l.xdut.xpn.lf#branch i(vsense)
tran 100n 206u 0 200n
write vcc_first.raw
alterparam vcc_start=101u
alterparam vddl_start=1u
reset
save l.xdut.xpn.lf#branch i(vsense)
tran 100n 206u 0 200n
write vddl_first.raw
alterparam ramp_time=0
alterparam vcc_start=0
alterparam vddl_start=0
alterparam iref_step=0.1
alterparam iref_step_time=1.5u
reset
option maxord=2
option rshunt=1e14
save l.xdut.xpn.lf#branch i(vsense)
tran 1n 2.5u 0 1n
write step.raw
.endc

.end
