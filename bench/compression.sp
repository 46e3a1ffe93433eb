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

* 100 ohm differential source behind the balun
* Level 0 is -20 dBm, then nine levels 1 dB apart from -13.5 to -5.5 dBm, 0.4 ns each.
* The overdrive pass holds +4 dBm for 0.4 ns instead.
venv env 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 0.08944 0.5000n 0.08944 0.5100n 0.18904 0.9000n 0.18904 0.9100n 0.21210 1.3000n 0.21210 1.3100n 0.23798 1.7000n 0.23798 1.7100n 0.26702 2.1000n 0.26702 2.1100n 0.29960 2.5000n 0.29960 2.5100n 0.33616 2.9000n 0.33616 2.9100n 0.37718 3.3000n 0.37718 3.3100n 0.42320 3.7000n 0.42320 3.7100n 0.47484 4.1000n 0.47484)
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
