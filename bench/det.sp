* eurypa DET against output power at 60 GHz
* bench/det.py writes the run deck, which includes the corner's header and cells ahead of
* this file, repeats the corner's parameters after it, and adds the levels and the transient.

.include fixture.sp

* logic pins, TEST high
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl}
vtest test_drive 0 {vddl}

* stepped drive, the corner's levels (venv) added by bench/det.py
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance
* The step (16 points a cycle) and tolerance halve the run. DET is read against a curve made
* by this same bench and timeline, so what they shift, they shift in the curve and the readings alike.
.options klu reltol=1e-3
