* eurypa pump at 2f0 against drive
* bench/pump.py adds the corner's levels (venv) and the two pump states.

.include fixture.sp

.param pump_en=1

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* stepped drive
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*60e9*time)

* solver and step as in the compression bench
.options klu reltol=1e-3
