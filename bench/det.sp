eurypa DET against output power at 60 GHz

.include fixture.sp

* logic pins, TEST high
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl}
vtest test_drive 0 {vddl}

* staircase
* Peak open-circuit voltage for -26 dBm, then -25 to -9 dBm in 1 dB steps of 0.6 ns.
* bench/det.py reads the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.04483 0.700n 0.04483
+ 0.710n 0.05030 1.300n 0.05030 1.310n 0.05643 1.900n 0.05643
+ 1.910n 0.06332 2.500n 0.06332 2.510n 0.07105 3.100n 0.07105
+ 3.110n 0.07972 3.700n 0.07972 3.710n 0.08944 4.300n 0.08944
+ 4.310n 0.10036 4.900n 0.10036 4.910n 0.11260 5.500n 0.11260
+ 5.510n 0.12634 6.100n 0.12634 6.110n 0.14176 6.700n 0.14176
+ 6.710n 0.15905 7.300n 0.15905 7.310n 0.17846 7.900n 0.17846
+ 7.910n 0.20024 8.500n 0.20024 8.510n 0.22467 9.100n 0.22467
+ 9.110n 0.25208 9.700n 0.25208 9.710n 0.28284 10.300n 0.28284
+ 10.310n 0.31735 10.900n 0.31735)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again. DET is read against a curve made
* by this same bench and timeline, so what they shift, they shift in the curve and the readings alike.
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 1p 10.9n 0 1p
write det.raw
.endc

.end
