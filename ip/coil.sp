* eurypa lumped coil

* Series L with R for Q = 15 at f0, and 1 fF per 50 pH at each end.
* The kit has no inductor model, so every coil of the IP is this one.
.subckt eurypa_coil A B VSS l=50p f0=60g
lcoil A mid {l}
rcoil mid B {2*3.14159265*f0*l/15}
cend_a A VSS {l*2e-5}
cend_b B VSS {l*2e-5}
.ends eurypa_coil
