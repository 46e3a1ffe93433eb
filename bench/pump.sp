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

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again, at the cost of about 0.1 dB of
* gain and a few degrees of absolute phase, the same at every level.
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ei) v(xdut.pv)
tran 1p 4.1n 0 1p
write pump_on.raw
alterparam pump_en=0
reset
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ei) v(xdut.pv)
tran 1p 4.1n 0 1p
write pump_off.raw
.endc

.end
