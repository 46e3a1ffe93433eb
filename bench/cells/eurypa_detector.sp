eurypa detector cell, DET rise at 60 GHz

.param vdd=2.5 vddl=1.2

* supplies and the IDET feed of the bias mirror
vvcc vcc 0 {vdd}
iidet vcc idet 50u

* DET_OFF from the control logic through 1 kohm
* Low from the start, since IDET charges its 150 fF too slowly to enable the cell within the run.
* It rises at 2.1 ns, with the drive still on, to show the clamp.
vdetoff off_drive 0 pwl(0 0 2.1n 0 2.2n {vddl})
rdetoff off_drive det_off 1k

* collectors, 36 ohm a side around VCC
* 0.2 V peak open circuit gives about 0.17 V at each tap, mid-range of the DET window.
vamp amp 0 pwl(0 0 0.9n 0 0.95n 0.2)
bsrcp srcp 0 v = v(vcc) + v(amp)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = v(vcc) - v(amp)*sin(2*pi*60e9*time)
rsrcp srcp cp 36
rsrcn srcn cn 36

* cell and the tester's meter
xdut cp cn det det_off idet vcc 0 eurypa_detector
rmeter det 0 1meg

.control
option method=gear
save v(det)
tran 0.5p 2.6n 0 0.5p

* DET over 18 whole cycles, idle and driven, then clamped
meas tran det_idle_v avg v(det) from=0.6n to=0.9n
meas tran det_drive_v avg v(det) from=1.8n to=2.1n
meas tran det_clamp_v find v(det) at=2.6n
let det_rise_v = det_drive_v - det_idle_v
print det_rise_v
.endc

.end
