eurypa DET against output power at 60 GHz

.include fixture.sp

* logic pins, TEST high
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl}
vtest test_drive 0 {vddl}

* staircase
* Peak open-circuit voltage for -25 dBm, then -24 to -8 dBm in 1 dB steps of 0.8 ns.
* bench/det.py reads the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.05030 0.900n 0.05030
+ 0.910n 0.05643 1.700n 0.05643 1.710n 0.06332 2.500n 0.06332
+ 2.510n 0.07105 3.300n 0.07105 3.310n 0.07972 4.100n 0.07972
+ 4.110n 0.08944 4.900n 0.08944 4.910n 0.10036 5.700n 0.10036
+ 5.710n 0.11260 6.500n 0.11260 6.510n 0.12634 7.300n 0.12634
+ 7.310n 0.14176 8.100n 0.14176 8.110n 0.15905 8.900n 0.15905
+ 8.910n 0.17846 9.700n 0.17846 9.710n 0.20024 10.500n 0.20024
+ 10.510n 0.22467 11.300n 0.22467 11.310n 0.25208 12.100n 0.25208
+ 12.110n 0.28284 12.900n 0.28284 12.910n 0.31735 13.700n 0.31735
+ 13.710n 0.35608 14.500n 0.35608)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again. DET is read against a curve made
* by this same bench and timeline, so what they shift, they shift in the curve and the readings alike.
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 1p 14.5n 0 1p
write det.raw
.endc

.end
