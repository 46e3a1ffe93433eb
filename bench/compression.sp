* eurypa compression at 60 GHz
* bench/compression.py adds the corner's levels (venv) and the passes.

.include fixture.sp

.param pump_en=1 test=0 overdrive=0

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 {vddl*test}

* stepped drive
* The overdrive pass holds +4 dBm for 0.4 ns instead.
venv_over env_over 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 1.41757 0.5000n 1.41757)
* The pass is picked through a node, because ngspice misreads brace expressions
* next to node voltages in a B-source.
vselect select 0 {overdrive}
bsrcp srcp 0 v = 0.5*(v(env)*(1-v(select)) + v(env_over)*v(select))*sin(2*pi*60e9*time)
bsrcn srcn 0 v = -0.5*(v(env)*(1-v(select)) + v(env_over)*v(select))*sin(2*pi*60e9*time)

* KLU solver, a 1 ps step and a looser tolerance
* The extracted cells' coupling capacitors fill the matrix, which KLU factors several times faster.
* The step (16 points a cycle) and tolerance halve the run again, at the cost of about 0.1 dB of
* gain and a few degrees of absolute phase, the same at every level.
.options klu reltol=1e-3
