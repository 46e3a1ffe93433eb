* eurypa DET after long holds and a pump toggle
* bench/det_hold.py writes the run deck, which includes the corner's header and cells ahead of
* this file, repeats the corner's parameters after it, and adds the drive, PUMP_EN and the transient.

.include fixture.sp

* logic pins, TEST high, PUMP_EN (vpump) added by bench/det_hold.py
ven en_drive 0 {vddl}
vtest test_drive 0 {vddl}

* stepped drive
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance, as in the det bench whose readings this one checks
.options klu reltol=1e-3
