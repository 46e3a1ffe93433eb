eurypa varactor capacitance swing at 60 GHz

.include ../../ip/varactor.sp
.include ../../ip/pump_network.sp

.param vdd=2.5 vddl=1.2 vp=0.25

* collectors, 36 ohm a side in antiphase, at VCC in DC
vcp srcp 0 dc {vdd} ac 1
vcn srcn 0 dc {vdd} ac 1 180
rcp srcp sensep 36
rcn srcn sensen 36
vsensep sensep cp 0
vsensen sensen cn 0

* VVAR from the bias cell, 30 kohm with its 0.94 pF bypass
vvar vars 0 0.75
rvar vars vvar 30k
cvar vvar 0 0.94p

* pump node through the pump network, emitters a few ohms to VSS
vvp vp 0 {vp}
re e 0 5
xpn e p vp 0 eurypa_pump_network

xdut cp cn p vvar 0 eurypa_varactor

* measure a side with P 100 mV either side of its 0.25 V bias
.control
let omega = 2*pi*60e9
alterparam vp=0.15
reset
ac lin 1 60g 60g
let high = imag(ac1.i(vsensep)/ac1.v(cp))/omega
alterparam vp=0.25
reset
ac lin 1 60g 60g
let mid = imag(ac2.i(vsensep)/ac2.v(cp))/omega
alterparam vp=0.35
reset
ac lin 1 60g 60g
let low = imag(ac3.i(vsensep)/ac3.v(cp))/omega
let cap_ff = ac2.mid*1e15
let cap_swing_ff = (ac1.high - ac3.low)*1e15
print cap_ff cap_swing_ff
.endc
.end
