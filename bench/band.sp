* eurypa linearizer at the band edges
* bench/band.py adds the corner's levels at each edge (venv) and the four passes.

.include fixture.sp

.param pump_en=1 freq=57e9

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* stepped drive
* The frequency reaches the B-source through a node, in GHz, because ngspice misreads
* brace expressions inside a B-source.
vfrequency frequency 0 {freq/1e9}
benv env 0 v = v(frequency) < 60 ? v(env57) : v(env64)
bsrcp srcp 0 v = 0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)
bsrcn srcn 0 v = -0.5*v(env)*sin(2*pi*1e9*v(frequency)*time)

* solver and step as in the compression bench
.options klu reltol=1e-3
