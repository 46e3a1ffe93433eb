eurypa linearizer with an ideal pump at P

.include ../fixture.sp

.param pump_volts=0.3 pump_phase=0 pumped=0

* logic pins, pump switch open
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl}
vtest test_drive 0 0

* the compression bench's levels
.include ../levels.sp
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* ideal pump at P, locked to the square of the drive
* Its amplitude is pump_volts at -9 dBm available (0.3174 V of open-circuit source) and grows
* as the square of the drive. The parameters reach the B-source through nodes, because
* ngspice misreads brace expressions inside a B-source. The secondary is cut in the control
* section, so the tank at E sees none of it.
vamplitude amplitude 0 {pump_volts*pumped}
vphase phase 0 {pump_phase}
bpump xdut.pv 0 v = v(xdut.vp) + v(amplitude)*(v(env)/0.3174)^2*cos(2*pi*120e9*time + pi/180*v(phase))

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again, at the cost of about 0.1 dB of
* gain and a few degrees of absolute phase, the same at every level.
.options klu reltol=1e-3

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.pv)
alter r.xdut.xpn.rsec 1e9
tran 1p 4.1n 0 1p
write unpumped.raw
alterparam pumped=1
reset
alter r.xdut.xpn.rsec 1e9
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.pv)
tran 1p 4.1n 0 1p
write pumped.raw
.endc

.end
