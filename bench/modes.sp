eurypa mode changes

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param en_start=1 en_end=1 pump_step=1 test_step=1 drive=1

* supplies and reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
xref iref vcc 0 eurypa_ref_sink

* logic pins through 1 kohm with 100 ps edges
* EN changes at 1 ns, PUMP_EN falls at 2 ns and rises at 5 ns, TEST rises at 8 ns and falls
* at 11 ns; each pass picks its steps with the parameters above.
ven en_drive 0 pwl(0 {vddl*en_start} 1n {vddl*en_start} 1.1n {vddl*en_end})
vpump pump_drive 0 pwl(0 {vddl} 2n {vddl} 2.1n {vddl*(1-pump_step)} 5n {vddl*(1-pump_step)} 5.1n {vddl})
vtest test_drive 0 pwl(0 0 8n 0 8.1n {vddl*test_step} 11n {vddl*test_step} 11.1n 0)
ren en_drive en 1k
rpump pump_drive pump_en 1k
rtest test_drive test 1k

* -12 dBm at 60 GHz behind the balun
* The drive reaches the B-source through a node, because ngspice misreads brace
* expressions inside a B-source.
vdrive drive_level 0 {0.1122*drive}
bsrcp srcp 0 v = v(drive_level)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -v(drive_level)*sin(2*pi*60e9*time)
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

.control
* PUMP_EN and TEST stepped while driven
save v(xdut.ei) i(l.xdut.xpn.lf) v(en) v(pump_en) v(test)
tran 1p 14n 0 1p
write steps.raw

* EN rising from the idle state, no drive
alterparam en_start=0
alterparam pump_step=0
alterparam test_step=0
alterparam drive=0
reset
save v(xdut.ei) i(l.xdut.xpn.lf) v(en)
tran 20p 1u 0 0.5n
write wake.raw

* EN falling, no drive
alterparam en_start=1
alterparam en_end=0
reset
save v(xdut.ei) i(l.xdut.xpn.lf) v(en)
tran 20p 500n 0 0.5n
write sleep.raw

* idle state with EN low, every node saved for the stress figure
alterparam en_start=0
reset
save all
tran 10p 2n
write idle.raw
.endc

.end
