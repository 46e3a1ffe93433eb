eurypa DET after long holds and a pump toggle

.include fixture.sp

* logic pins, TEST high
* PUMP_EN falls at 14.3 ns and rises again at 15.8 ns, with 100 ps edges.
ven en_drive 0 {vddl}
vtest test_drive 0 {vddl}
vpump pump_drive 0 pwl(0 {vddl} 14.3n {vddl} 14.4n 0 15.8n 0 15.9n {vddl})

* drive
* -27 dBm for one level, then -26 dBm held ten levels of 0.6 ns, -11 dBm for one level,
* -10 dBm held ten levels, and -11 dBm while PUMP_EN is toggled. bench/det_hold.py reads
* the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.03995 0.700n 0.03995
+ 0.710n 0.04483 6.700n 0.04483 6.710n 0.25208 7.300n 0.25208
+ 7.310n 0.28284 13.300n 0.28284 13.310n 0.25208 17.300n 0.25208)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
.options klu

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 0.5p 17.3n 0 0.5p
write det_hold.raw
.endc

.end
