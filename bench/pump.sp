eurypa pump at 2f0 against drive

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param pump_en=1

* supplies and reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
xref iref vcc 0 eurypa_ref_sink

* logic pins, held through 1 kohm
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
ren en_drive en 1k
rpump pump_drive pump_en 1k
rtest test 0 1k

* 100 ohm differential source behind the balun, the compression bench's levels
.include levels.sp
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ei) v(xdut.pv)
tran 0.5p 4.1n 0 0.5p
write pump_on.raw
alterparam pump_en=0
reset
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ei) v(xdut.pv)
tran 0.5p 4.1n 0 0.5p
write pump_off.raw
.endc

.end
