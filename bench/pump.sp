eurypa pump at 2f0 against drive

.include fixture.sp

.param pump_en=1

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* the compression bench's levels
.include levels.sp
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
.options klu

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
