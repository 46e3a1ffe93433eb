* eurypa MOS varactors

.subckt eurypa_varactor CP CN P VVAR VSS

* collector coupling, 380 fF, large against the gate so about 80% of the swing reaches it
xccp CP GP cap_cmim w=16u l=16u
xccn CN GN cap_cmim w=16u l=16u

* inversion-mode varactors, source and drain on the pump node
* 32 um gives about 20 fF of capacitance swing a side under a full pump; minimum length
* keeps the channel resistance small at 120 GHz.
xmvp P GP P VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xmvn P GN P VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* gate bias, 10 kohm, high against the gate reactance at 60 GHz
xrgp VVAR GP VSS rppd w=0.5u l=20u
xrgn VVAR GN VSS rppd w=0.5u l=20u
.ends eurypa_varactor
