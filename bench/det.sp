eurypa DET against output power at 60 GHz

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2

* supplies and reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
xref iref vcc 0 eurypa_ref_sink

* logic pins through 1 kohm, TEST high
* PUMP_EN falls at 17.3 ns and rises again at 18.8 ns, with 100 ps edges.
ven en_drive 0 {vddl}
vtest test_drive 0 {vddl}
vpump pump_drive 0 pwl(0 {vddl} 17.3n {vddl} 17.4n 0 18.8n 0 18.9n {vddl})
ren en_drive en 1k
rtest test_drive test 1k
rpump pump_drive pump_en 1k

* 100 ohm differential source behind the balun
* Peak open-circuit voltage for -27 dBm, then -26 to -10 dBm in 1 dB steps of 0.6 ns. The last
* step is held ten steps in all, -11 dBm follows while PUMP_EN is toggled, and -26 dBm is held
* ten steps at the end. bench/det.py reads the same timeline.
venv env 0 pwl(
+ 0.000n 0.00000 0.100n 0.00000 0.110n 0.03995 0.700n 0.03995
+ 0.710n 0.04483 1.300n 0.04483 1.310n 0.05030 1.900n 0.05030
+ 1.910n 0.05643 2.500n 0.05643 2.510n 0.06332 3.100n 0.06332
+ 3.110n 0.07105 3.700n 0.07105 3.710n 0.07972 4.300n 0.07972
+ 4.310n 0.08944 4.900n 0.08944 4.910n 0.10036 5.500n 0.10036
+ 5.510n 0.11260 6.100n 0.11260 6.110n 0.12634 6.700n 0.12634
+ 6.710n 0.14176 7.300n 0.14176 7.310n 0.15905 7.900n 0.15905
+ 7.910n 0.17846 8.500n 0.17846 8.510n 0.20024 9.100n 0.20024
+ 9.110n 0.22467 9.700n 0.22467 9.710n 0.25208 10.300n 0.25208
+ 10.310n 0.28284 16.300n 0.28284 16.310n 0.25208 20.300n 0.25208
+ 20.310n 0.04483 26.300n 0.04483)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln inp inn 0 eurypa_balun

* device under test and its loads
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
xload outp outn 0 eurypa_pa_load
rmeter det 0 1meg

.control
save v(srcp) v(srcn) v(outp) v(outn) v(det)
tran 0.5p 26.3n 0 0.5p
write det.raw
.endc

.end
