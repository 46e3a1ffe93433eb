eurypa linearizer at the band edges

.include fixture.sp

.param pump_en=1 freq=57e9

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* stepped drive
* Level 0 is -20 dBm, then nine levels 1.5 dB apart from -10 to +2 dBm, 0.4 ns each, because
* gain falls off toward the band edges and IP1dB spreads wider than at 60 GHz.
venv env 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 0.08944 0.5000n 0.08944 0.5100n 0.28284 0.9000n 0.28284 0.9100n 0.33616 1.3000n 0.33616 1.3100n 0.39953 1.7000n 0.39953 1.7100n 0.47484 2.1000n 0.47484 2.1100n 0.56435 2.5000n 0.56435 2.5100n 0.67073 2.9000n 0.67073 2.9100n 0.79716 3.3000n 0.79716 3.3100n 0.94743 3.7000n 0.94743 3.7100n 1.12602 4.1000n 1.12602)
* The frequency reaches the B-source through a node, in GHz, because ngspice misreads
* brace expressions inside a B-source.
vfrequency frequency 0 {freq/1e9}
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again, at the cost of about 0.1 dB of
* gain and a few degrees of absolute phase, the same at every level.
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn)
tran 1p 4.1n 0 1p
write band57_on.raw
alterparam pump_en=0
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 1p 4.1n 0 1p
write band57_off.raw
alterparam freq=64e9
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 1p 4.1n 0 1p
write band64_off.raw
alterparam pump_en=1
reset
save v(srcp) v(srcn) v(outp) v(outn)
tran 1p 4.1n 0 1p
write band64_on.raw
.endc

.end
