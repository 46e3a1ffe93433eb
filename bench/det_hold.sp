eurypa DET after long holds and a pump toggle

.include fixture.sp

* logic pins, TEST high
* PUMP_EN falls at 18.7 ns and rises again at 20.2 ns, with 100 ps edges.
ven en_drive 0 {vddl}
vtest test_drive 0 {vddl}
vpump pump_drive 0 pwl(0 {vddl} 18.7n {vddl} 18.8n 0 20.2n 0 20.3n {vddl})

* drive
* -25 dBm for one level, then -24 dBm held ten levels of 0.8 ns, -9 dBm for one level,
* -8 dBm held ten levels, and -7 dBm, near IP1dB at typical, while PUMP_EN is toggled.
* bench/det_hold.py reads the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.05030 0.900n 0.05030
+ 0.910n 0.05643 8.900n 0.05643 8.910n 0.31735 9.700n 0.31735
+ 9.710n 0.35608 17.700n 0.35608 17.710n 0.39953 21.700n 0.39953)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance, as in the det bench whose readings this one checks
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 1p 21.7n 0 1p
write det_hold.raw
.endc

.end
