eurypa bias mirror detector current after enable

.include ../../ip/bias.sp
.include ../parts.sp

.param vdd=2.5 vddl=1.2

* supplies and the bench reference sink
vvcc vcc 0 {vdd}
vsense iref iref_sink 0
xref iref_sink vcc 0 eurypa_ref_sink

* BIAS_EN from the control logic through 1 kohm, rising at 50 ns
ven en_drive 0 pwl(0 0 50n 0 50.1n {vddl})
ren en_drive bias_en 1k

xdut iref bias_en vb vcas vvar vp idet vcc 0 eurypa_bias

* detector reference diodes, a stand-in at their 1 V
vdet idet_load 0 1
vdetsense idet idet_load 0

* pair stand-in: base feeds, 16 ballasted units a side, the cascode on VCAS with its
* damped bypass, and the DC path of the tank to VSS
xrbp vb bp 0 rppd w=0.5u l=1.8u
xrbn vb bn 0 rppd w=0.5u l=1.8u
xq1p xp bp eqp 0 npn13G2 Nx=1 m=16
xq1n xn bn eqn 0 npn13G2 Nx=1 m=16
xrqp eqp e 0 rppd w=4u l=0.3u m=16
xrqn eqn e 0 rppd w=4u l=0.3u m=16
rlf e rt 2.513
xre rt 0 0 rppd w=40u l=1u
xq3p vcc vcas xp 0 npn13G2 Nx=1 m=16
xq3n vcc vcas xn 0 npn13G2 Nx=1 m=16
xcbyp vcas casd cap_cmim w=26u l=26u
xrdamp casd 0 0 rppd w=10u l=0.5u

* sample 500 ns after enable, the IP's budget for a mode change
* rshunt puts 100 Tohm from every node to ground, which keeps the operating point of the
* disabled cell from failing at ff and 85 C and moves no current here by more than 1 nA.
.options method=gear maxord=2 rshunt=1e14
.control
save i(vsense) i(vdetsense) v(vcc) v(vcas)
tran 0.5n 600n 0 2n
meas tran iref find i(vsense) at=550n
meas tran idet find i(vdetsense) at=550n
meas tran vcc_v find v(vcc) at=550n
meas tran vcas_v find v(vcas) at=550n
let idet_ratio = idet/(iref/2)
let vcas_drop_v = vcc_v - vcas_v
print idet_ratio vcas_drop_v
.endc
.end
