* eurypa bench supplies and pins

.include ../ip/eurypa.sp
.include ../ip/pump_network.sp
.include ../ip/coil.sp
.include ../ip/ctrl.sp
.include parts.sp

.param vdd=2.5 vddl=1.2
.param ramp_time=0 vcc_start=0 vddl_start=0 iref_step=0 iref_step_time=1

* supplies
* Both are flat unless a deck sets ramp_time, which ramps each from 1 mV from its own start time.
vvcc vcc 0 pwl(0 {ramp_time > 0 ? 1m : vdd} {vcc_start+1p} {ramp_time > 0 ? 1m : vdd} {vcc_start+ramp_time+2p} {vdd})
vvddl vddl 0 pwl(0 {ramp_time > 0 ? 1m : vddl} {vddl_start+1p} {ramp_time > 0 ? 1m : vddl} {vddl_start+ramp_time+2p} {vddl})

* reference sink
* vsense reads the current that the sink really draws.
vsense iref iref_sink 0
xref iref_sink vcc 0 eurypa_ref_sink step={iref_step} step_time={iref_step_time} step_edge=10n

* logic pins through 1 kohm, driven at en_drive, pump_drive and test_drive
ren en_drive en 1k
rpump pump_drive pump_en 1k
rtest test_drive test 1k
