eurypa 2f0 sources of the linearizer

.include ../fixture.sp

.param pump_en=1 rshort=1g ac_e=0 ac_c=0 ac_p=0

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* the compression bench's levels
.include ../levels.sp
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* probes at the emitter bus
* The 1 uH choke carries the pair's DC current to the tank while the bus is cut at 2f0, and
* rshort closes a 100 pF short at 2f0 when it is set low.
lchoke xdut.ew xdut.etank 1u
vshort xdut.ew eshort 0
cshort eshort eshort_r 100p
rshortr eshort_r 0 {rshort}

* feed for P while its secondary is cut
lpfeed xdut.pv xdut.xpn.pc 1u

* small-signal injections
iinj_e 0 xdut.ew dc 0 ac {ac_e}
iinj_cp 0 xdut.cpi dc 0 ac {ac_c}
iinj_cn 0 xdut.cni dc 0 ac {ac_c}
iinj_p 0 xdut.pv dc 0 ac {ac_p}

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again, at the cost of about 0.1 dB of
* gain and a few degrees of absolute phase, the same at every level.
.options klu reltol=1e-3

.control
* collectors' common mode, as designed
alterparam ac_c=0.5
reset
ac lin 41 100e9 140e9
write zcm.raw v(xdut.cpi) v(xdut.cni)

* P with the secondary in place, and with it cut
alterparam ac_c=0
alterparam ac_p=1
reset
ac lin 41 100e9 140e9
write zp_design.raw v(xdut.pv)
alter r.xdut.xpn.rsec 1e9
ac lin 41 100e9 140e9
write zp_cut.raw v(xdut.pv)

* emitter bus cut from the tank
alterparam ac_p=0
alterparam ac_e=1
reset
alter r.xdut.rw_e 1e9
ac lin 41 100e9 140e9
write zs.raw v(xdut.ew)

* drive, as designed
alterparam ac_e=0
reset
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ew) v(xdut.pv) v(xdut.cpi) v(xdut.cni) i(l.xdut.lw_cp) i(l.xdut.lw_cn) i(vshort)
tran 1p 4.1n 0 1p
write design.raw

* drive, emitter bus open at 2f0
reset
alter r.xdut.rw_e 1e9
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ew) v(xdut.pv) v(xdut.cpi) v(xdut.cni) i(l.xdut.lw_cp) i(l.xdut.lw_cn) i(vshort)
tran 1p 4.1n 0 1p
write open.raw

* drive, emitter bus shorted at 2f0
alterparam rshort=10m
reset
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ew) v(xdut.pv) v(xdut.cpi) v(xdut.cni) i(l.xdut.lw_cp) i(l.xdut.lw_cn) i(vshort)
tran 1p 4.1n 0 1p
write short.raw
.endc

.end
