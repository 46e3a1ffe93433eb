eurypa pump switch impedance at 120 GHz

.include ../../ip/pump_switch.sp

.param vdd=2.5 vddl=1.2 off=1

* pump node from a 50 ohm source at its 0.25 V bias
vp src 0 dc 0.25 ac 1
rp src sense 50
vsense sense p 0

* PUMP_OFF from the control logic through 1 kohm
voff drive 0 {off*vddl}
roff drive pump_off 1k

xdut p pump_off 0 eurypa_pump_switch

* measure the switch in both states
.control
let omega = 2*pi*120e9
ac lin 1 120g 120g
let z = ac1.v(p)/ac1.i(vsense)
alterparam off=0
reset
ac lin 1 120g 120g
let z = ac2.v(p)/ac2.i(vsense)
let r_on_ohm = real(ac1.z)
let c_off_ff = -1e15/(omega*imag(ac2.z))
let z_ratio_db = 20*log10(abs(ac2.z)/abs(ac1.z))
print r_on_ohm c_off_ff z_ratio_db
.endc
.end
