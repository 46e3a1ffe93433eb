eurypa compression at 60 GHz

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param pump_en=1 test=0 overdrive=0

* supplies and reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
xref iref vcc 0 eurypa_ref_sink

* logic pins, held through 1 kohm
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 {vddl*test}
ren en_drive en 1k
rpump pump_drive pump_en 1k
rtest test_drive test 1k

* 100 ohm differential source behind the balun, stepped through the levels
* The overdrive pass holds +4 dBm for 0.4 ns instead.
.include levels.sp
venv_over env_over 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 1.41757 0.5000n 1.41757)
* The pass is picked through a node, because ngspice misreads brace expressions
* next to node voltages in a B-source.
vselect select 0 {overdrive}
bsrcp srcp 0 v = 0.5*(v(env)*(1-v(select)) + v(env_over)*v(select))*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*(v(env)*(1-v(select)) + v(env_over)*v(select))*sin(2*pi*60e9*time)
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

.control
tran 0.5p 4.1n 0 0.5p
write on.raw
alterparam pump_en=0
reset
tran 0.5p 4.1n 0 0.5p
write off.raw
alterparam pump_en=1
alterparam test=1
reset
tran 0.5p 4.1n 0 0.5p
write test.raw
alterparam test=0
alterparam overdrive=1
reset
tran 0.5p 0.5n 0 0.5p
write over.raw
.endc

.end
