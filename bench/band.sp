eurypa linearizer at the band edges

.include fixture.sp

.param pump_en=1 freq=57e9

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* stepped drive
* Level 0 is -20 dBm, then nine levels 1.25 dB apart from -13 to -3 dBm, 0.4 ns each, because
* gain falls off toward the band edges and IP1dB spreads wider than at 60 GHz.
venv env 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 0.08944 0.5000n 0.08944 0.5100n 0.20024 0.9000n 0.20024 0.9100n 0.23123 1.3000n 0.23123 1.3100n 0.26702 1.7000n 0.26702 1.7100n 0.30835 2.1000n 0.30835 2.1100n 0.35608 2.5000n 0.35608 2.5100n 0.41119 2.9000n 0.41119 2.9100n 0.47484 3.3000n 0.47484 3.3100n 0.54833 3.7000n 0.54833 3.7100n 0.63321 4.1000n 0.63321)
* The frequency reaches the B-source through a node, in GHz, because ngspice misreads
* brace expressions inside a B-source.
vfrequency frequency 0 {freq/1e9}
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)

* KLU solver
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
.options klu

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
