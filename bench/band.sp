eurypa linearizer at the band edges

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param pump_en=1 freq=57e9

* supplies and reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
xref iref vcc 0 eurypa_ref_sink

* logic pins, held through 1 kohm
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
ren en_drive en 1k
rpump pump_drive pump_en 1k
rtest test 0 1k

* 100 ohm differential source behind the balun
* Level 0 is -20 dBm, then nine levels 1.25 dB apart from -13 to -3 dBm, 0.4 ns each, because
* gain falls off toward the band edges and IP1dB spreads wider than at 60 GHz.
venv env 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 0.08944 0.5000n 0.08944 0.5100n 0.20024 0.9000n 0.20024 0.9100n 0.23123 1.3000n 0.23123 1.3100n 0.26702 1.7000n 0.26702 1.7100n 0.30835 2.1000n 0.30835 2.1100n 0.35608 2.5000n 0.35608 2.5100n 0.41119 2.9000n 0.41119 2.9100n 0.47484 3.3000n 0.47484 3.3100n 0.54833 3.7000n 0.54833 3.7100n 0.63321 4.1000n 0.63321)
* The frequency reaches the B-source through a node, in GHz, because ngspice misreads
* brace expressions inside a B-source.
vfrequency frequency 0 {freq/1e9}
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

.control
save v(srcp) v(srcn) v(outp) v(outn)
tran 0.5p 4.1n 0 0.5p
write band57_on.raw
alterparam pump_en=0
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 0.5p 4.1n 0 0.5p
write band57_off.raw
alterparam freq=64e9
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 0.5p 4.1n 0 0.5p
write band64_off.raw
alterparam pump_en=1
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 0.5p 4.1n 0 0.5p
write band64_on.raw
.endc

.end
