eurypa DET after long holds and a pump toggle

.include fixture.sp

* logic pins, TEST high
* PUMP_EN falls at 14.3 ns and rises again at 15.8 ns, with 100 ps edges.
ven en_drive 0 {vddl}
vtest test_drive 0 {vddl}
vpump pump_drive 0 pwl(0 {vddl} 14.3n {vddl} 14.4n 0 15.8n 0 15.9n {vddl})

* drive
* -26 dBm for one level, then -25 dBm held ten levels of 0.6 ns, -10 dBm for one level,
* -9 dBm held ten levels, and -7 dBm, near IP1dB at typical, while PUMP_EN is toggled.
* bench/det_hold.py reads the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.04483 0.700n 0.04483
+ 0.710n 0.05030 6.700n 0.05030 6.710n 0.28284 7.300n 0.28284
+ 7.310n 0.31735 13.300n 0.31735 13.310n 0.39953 17.300n 0.39953)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance, as in the det bench whose readings this one checks
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 1p 17.3n 0 1p
write det_hold.raw
.endc

.end
