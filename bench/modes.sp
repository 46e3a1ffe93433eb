eurypa mode changes

.include fixture.sp

.param en_start=1 en_end=1 pump_step=1 test_step=1 drive=1

* logic pins with 100 ps edges
* EN changes at 1 ns, PUMP_EN falls at 2 ns and rises at 4 ns, TEST rises at 6 ns and falls
* at 8 ns; each pass picks its steps with the parameters above.
ven en_drive 0 pwl(0 {vddl*en_start} 1n {vddl*en_start} 1.1n {vddl*en_end})
vpump pump_drive 0 pwl(0 {vddl} 2n {vddl} 2.1n {vddl*(1-pump_step)} 4n {vddl*(1-pump_step)} 4.1n {vddl})
vtest test_drive 0 pwl(0 0 6n 0 6.1n {vddl*test_step} 8n {vddl*test_step} 8.1n 0)

* -12 dBm at 60 GHz
* The drive reaches the B-source through a node, because ngspice misreads
* brace expressions inside a B-source.
vdrive drive_level 0 {0.1122*drive}
bsrcp srcp 0 v = v(drive_level)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -v(drive_level)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance for the driven pass
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again. The undriven EN passes go back
* to the default solver and tolerance, because KLU stopped on a timestep too small as the bias
* woke at ss_cold, and they are short in steps anyway.
.options klu reltol=1e-3

.control
* PUMP_EN and TEST stepped while driven
save v(xdut.ei) i(l.xdut.xpn.lf) v(en) v(pump_en) v(test)
tran 1p 10n 0 1p
write steps.raw

* EN rising from the idle state, no drive
alterparam en_start=0
alterparam pump_step=0
alterparam test_step=0
alterparam drive=0
reset
option sparse reltol=1e-4
save v(xdut.ei) i(l.xdut.xpn.lf) v(en)
tran 20p 1u 0 0.5n
write wake.raw

* EN falling, no drive
alterparam en_start=1
alterparam en_end=0
reset
option sparse reltol=1e-4
save v(xdut.ei) i(l.xdut.xpn.lf) v(en)
tran 20p 500n 0 0.5n
write sleep.raw
.endc

.end
