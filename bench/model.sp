* eurypa model sweeps

* The model bench writes a run deck for each view, which includes the corner's header and
* cells ahead of this file, repeats the corner's parameters after it and adds the passes.
.include fixture.sp

.param pump_en=1

* logic pins, TEST low
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* stepped drive, the corner's levels (venv) added by bench/model.py
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* solver and step as in the compression bench
.options klu reltol=1e-3
