eurypa bias start-up from slow supply ramps

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param vcc_start=1u vddl_start=1u

* supplies, each ramped over 100 us
* The ramps start from 1 mV, not 0 V, because the HBT self-heating model stalls at zero current.
vvcc vcc 0 pwl(0 1m {vcc_start} 1m {vcc_start+100u} {vdd})
vvddl vddl 0 pwl(0 1m {vddl_start} 1m {vddl_start+100u} {vddl})

* reference, stepped up 10% once both ramps have settled
* vsense reads the current that the sink really draws, and the post script divides by it, so
* bias_ratio does not depend on the accuracy of the sink.
vsense iref iref_sink 0
xref iref_sink vcc 0 eurypa_ref_sink step=0.1 step_time=205u step_edge=10n

* logic pins through 1 kohm, EN and PUMP_EN high with VDDL, TEST low
ren vddl en 1k
rpump vddl pump_en 1k
rtest test 0 1k

* idle 100 ohm differential source behind the balun
rsrcp balp 0 50
rsrcn baln 0 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

* first-order Gear integration, stricter pivoting
* Both are needed for the npn13G2 model to converge as the bias enables during the ramps. Backward
* Euler damps ringing, so a real overshoot reads about a fifth low (12.3% against 15.3% on a
* deliberately underdamped helper loop).
.options method=gear maxord=1 pivrel=0.01

* three supply orders
* The pair current is the current of Lf in the pump network, which carries the whole emitter
* current of the pair to RE in DC.
.control
save l.xdut.xpn.lf#branch i(vsense)
tran 10n 206u 0 20n
write together.raw
alterparam vddl_start=101u
reset
save l.xdut.xpn.lf#branch i(vsense)
tran 10n 206u 0 20n
write vcc_first.raw
alterparam vcc_start=101u
alterparam vddl_start=1u
reset
save l.xdut.xpn.lf#branch i(vsense)
tran 10n 206u 0 20n
write vddl_first.raw
.endc

.end
