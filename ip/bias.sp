* eurypa bias mirror

.subckt eurypa_bias IREF BIAS_EN VB VCAS VVAR VP IDET VCC VSS

* enable level shifter
* Only xm_shift sees BIAS_EN. Every switch below is driven from OFF_HV or ON_HV, which swing the
* full VCC, so the switches on nodes near VCC open fully whatever VDDL is.
* 2u/0.5u pulls OFF_HV down against the weak pull-up with 1.14 V on its gate at ss, -20 C
xm_shift OFF_HV BIAS_EN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long channel limits the pull-up to about 2 uA while enabled, and nothing flows when off
xm_pullup OFF_HV VSS VCC VCC sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* full-swing input, so the inverter draws no static current
xm_invp ON_HV OFF_HV VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_invn ON_HV OFF_HV VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* keeper, on only while disabled, for 0.13 to 0.16 V of hysteresis (on at 0.74 to 0.89 V of BIAS_EN)
* A slow VDDL ramp then enables the bias in one clean edge instead of leaving it half enabled
* for microseconds.
xm_keep OFF_HV ON_HV VCC VCC sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input mirror
* Every mirror device is built from 10u/1u fingers, 25 uA a finger at about 0.9 V of Vsg. The low
* overdrive keeps the reference copy saturated with 0.3 V across it at 2.375 V and -20 C.
* The copies are interleaved finger by finger, each finger with a drain of its own and a source
* shared with its neighbour, so the drain areas are twice those of a plain multi-finger device.
* 8 fingers take the 100 uA of IREF
xm_in PGATE PGATE VCC VCC sg13_hv_pmos w=80u l=1u ng=8 ad=27.2p as=15.2p pd=165.44u ps=83.04u
* series cut, so the reference sink cannot draw current while disabled
* Its bulk sits on its own source to avoid the body effect, which would cost 0.4 V of the pin's compliance.
xm_cut IREF OFF_HV PGATE PGATE sg13_hv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* parks the mirror gates at VCC while disabled
xm_park PGATE ON_HV VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference and beta helper
* The reference carries 250 uA, a third of a pair unit's 0.75 mA, which keeps the 20 fingers
* of its pmos copy small. The pair current is 96 times the reference current.
* 20 fingers give 250 uA
xm_ref HELPER_B PGATE VCC VCC sg13_hv_pmos w=200u l=1u ng=20 ad=68p as=38p pd=413.6u ps=207.6u
* 2 kohm drops 0.5 V, so the reference's Vce stays at 1.05 to 1.25 V, close to Q1's
xr_col HELPER_B REF_C VSS rppd w=0.5u l=3.6u
xq_ref REF_C REF_B REF_E VSS npn13G2 Nx=1
* three times a pair unit's own ballast (w=4u l=0.3u), as the reference carries a third of a unit's current
* Drawn at the PCell's least length, 0.5 um, and 1.8 um wide for the same 110 ohm as w=1.333u l=0.3u.
xr_unit REF_E REF_EB VSS rppd w=1.8u l=0.5u
* 1.25 kohm: 96 times RE plus Lf's 2.5 ohm (1.03 kohm), and 0.22 kohm more for the lower Vbe
* of the reference at a third of the pair's current density and self-heating
xr_emit REF_EB VSS VSS rppd w=1u l=4.6u
* 50 kohm: 48 times the 1 kohm base feed of a pair side, which carries 48 times the current
* Long resistors are drawn folded: l is one segment and b the bends, and the kit's model adds
* 0.73 um a bend, which gives back the unfolded length (99 um here).
xr_base VB REF_B VSS rppd w=0.5u l=24.205u b=3
* one unit at about 150 uA
xq_helper HELPER_C HELPER_B VB VSS npn13G2 Nx=1
* 2.4 kohm holds the helper's Vce at 0.7 to 1.2 V
* The collector is not fed from VCAS, because the helper then pulled VCAS down to 0.5 V and
* saturated when enabled with VCC already up, before the cascode follower had started.
xr_helper VCC HELPER_C VSS rppd w=0.5u l=4.4u
* bleed, 11 kohm for about 100 uA, keeps the helper conducting and discharges VB when disabled
* folded, 21.7 um
xr_bleed VB VSS VSS rppd w=0.5u l=10.485u b=1
* 0.94 pF sets the helper loop's dominant pole, about 75 degrees of phase margin at every corner
xc_comp HELPER_B VSS cap_cmim w=25u l=25u
* holds the helper's base low while disabled
* VB is not switched itself, because a switch there would draw the mirror current through the helper's base.
xm_hold HELPER_B OFF_HV VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* detector current
* 4 fingers give 50 uA, within 2% from 0 V to VCC - 0.4 V
xm_det IDET PGATE VCC VCC sg13_hv_pmos w=40u l=1u ng=4 ad=13.6p as=7.6p pd=82.72u ps=41.52u

* varactor biases
* Each voltage is one 25 uA copy into one rppd, so it follows IREF and rppd, not VCC.
* Change xr_var or xr_vp alone to move VVAR or VP.
xm_var VVAR PGATE VCC VCC sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u
* 30 kohm for 0.75 V, folded, 58.5 um
xr_var VVAR VSS VSS rppd w=0.5u l=14.08u b=3
xc_var VVAR VSS cap_cmim w=26u l=26u
xm_vp VP PGATE VCC VCC sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u
* 10 kohm for 0.25 V, folded, 19.24 um
xr_vp VP VSS VSS rppd w=0.5u l=9.255u b=1
xc_vp VP VSS cap_cmim w=26u l=26u

* cascode follower
* A flipped voltage follower holds VCAS at the source of xm_cas_ref, 25 uA times 8 kohm below VCC.
* 25 uA feed for the nmos sinks
xm_feed NGATE PGATE VCC VCC sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u
xm_ndiode NGATE NGATE VSS VSS sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* empties the sinks' gates while disabled
xm_nfloor NGATE OFF_HV VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 8 kohm for 0.2 V
xr_cas VCC CAS_REF VSS rppd w=0.5u l=15.2u
* replica and sense device are equal at equal current, so VCAS equals CAS_REF
xm_cas_ref CAS_G CAS_G CAS_REF VCC sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm_cas_refsink CAS_G NGATE VSS VSS sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xm_cas_sense CAS_D CAS_G VCAS VCC sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm_cas_sink CAS_D NGATE VSS VSS sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 50u/0.5u sources the cascode bases and the sense current, up to 0.3 mA, with 0.2 V across it
xm_cas_pass VCAS CAS_D VCC VCC sg13_hv_pmos w=50u l=0.5u ng=4 ad=9.5p as=13.25p pd=51.52u ps=77.12u
* 0.34 pF across the pass device damps the loop against the pair's 1 pF bypass on VCAS
xc_miller CAS_D VCAS cap_cmim w=15u l=15u
* turns the pass device off while disabled
xm_cas_off CAS_D ON_HV VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 117 and 176 kohm set VCAS to 0.6 VCC while disabled
* The split leaves no pair HBT above 1.5 V with everything off, for 9 uA.
* folded, 230.5 and 345.9 um
xr_cas_top VCC VCAS VSS rppd w=0.5u l=22.395u b=9
xr_cas_bottom VCAS VSS VSS rppd w=0.5u l=24.03u b=13
.ends eurypa_bias
