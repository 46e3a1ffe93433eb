* eurypa squaring detector

.subckt eurypa_detector CP CN DET DET_OFF IDET VCC VSS

* collector taps
* 80 fF into the 78 fF of a detector base and its feed makes a tap of 1/2, which loads each
* collector by 39 fF. The rectified current falls as the square of the tap, so a smaller tap
* lets pair mismatch swamp DET at -8 dBm.
* The drawn base wiring adds 18 fF a side, which makes the tap 0.47 and DET's rise 16% smaller.
xctp CP BP cap_cmim w=7.3u l=7.3u
xctn CN BN cap_cmim w=7.3u l=7.3u

* detector and replica, 16 units a device
* The four devices interleave unit by unit in the order listed. xqd1 and xqd2 share emitters
* and collectors, so with their bases in opposite phase the pair conducts on both half cycles.
xqd1_1 XD BP ED VSS npn13G2 Nx=1
xqr1_1 XR BRP ER VSS npn13G2 Nx=1
xqd2_1 XD BN ED VSS npn13G2 Nx=1
xqr2_1 XR BRN ER VSS npn13G2 Nx=1
xqd1_2 XD BP ED VSS npn13G2 Nx=1
xqr1_2 XR BRP ER VSS npn13G2 Nx=1
xqd2_2 XD BN ED VSS npn13G2 Nx=1
xqr2_2 XR BRN ER VSS npn13G2 Nx=1
xqd1_3 XD BP ED VSS npn13G2 Nx=1
xqr1_3 XR BRP ER VSS npn13G2 Nx=1
xqd2_3 XD BN ED VSS npn13G2 Nx=1
xqr2_3 XR BRN ER VSS npn13G2 Nx=1
xqd1_4 XD BP ED VSS npn13G2 Nx=1
xqr1_4 XR BRP ER VSS npn13G2 Nx=1
xqd2_4 XD BN ED VSS npn13G2 Nx=1
xqr2_4 XR BRN ER VSS npn13G2 Nx=1
xqd1_5 XD BP ED VSS npn13G2 Nx=1
xqr1_5 XR BRP ER VSS npn13G2 Nx=1
xqd2_5 XD BN ED VSS npn13G2 Nx=1
xqr2_5 XR BRN ER VSS npn13G2 Nx=1
xqd1_6 XD BP ED VSS npn13G2 Nx=1
xqr1_6 XR BRP ER VSS npn13G2 Nx=1
xqd2_6 XD BN ED VSS npn13G2 Nx=1
xqr2_6 XR BRN ER VSS npn13G2 Nx=1
xqd1_7 XD BP ED VSS npn13G2 Nx=1
xqr1_7 XR BRP ER VSS npn13G2 Nx=1
xqd2_7 XD BN ED VSS npn13G2 Nx=1
xqr2_7 XR BRN ER VSS npn13G2 Nx=1
xqd1_8 XD BP ED VSS npn13G2 Nx=1
xqr1_8 XR BRP ER VSS npn13G2 Nx=1
xqd2_8 XD BN ED VSS npn13G2 Nx=1
xqr2_8 XR BRN ER VSS npn13G2 Nx=1
xqd1_9 XD BP ED VSS npn13G2 Nx=1
xqr1_9 XR BRP ER VSS npn13G2 Nx=1
xqd2_9 XD BN ED VSS npn13G2 Nx=1
xqr2_9 XR BRN ER VSS npn13G2 Nx=1
xqd1_10 XD BP ED VSS npn13G2 Nx=1
xqr1_10 XR BRP ER VSS npn13G2 Nx=1
xqd2_10 XD BN ED VSS npn13G2 Nx=1
xqr2_10 XR BRN ER VSS npn13G2 Nx=1
xqd1_11 XD BP ED VSS npn13G2 Nx=1
xqr1_11 XR BRP ER VSS npn13G2 Nx=1
xqd2_11 XD BN ED VSS npn13G2 Nx=1
xqr2_11 XR BRN ER VSS npn13G2 Nx=1
xqd1_12 XD BP ED VSS npn13G2 Nx=1
xqr1_12 XR BRP ER VSS npn13G2 Nx=1
xqd2_12 XD BN ED VSS npn13G2 Nx=1
xqr2_12 XR BRN ER VSS npn13G2 Nx=1
xqd1_13 XD BP ED VSS npn13G2 Nx=1
xqr1_13 XR BRP ER VSS npn13G2 Nx=1
xqd2_13 XD BN ED VSS npn13G2 Nx=1
xqr2_13 XR BRN ER VSS npn13G2 Nx=1
xqd1_14 XD BP ED VSS npn13G2 Nx=1
xqr1_14 XR BRP ER VSS npn13G2 Nx=1
xqd2_14 XD BN ED VSS npn13G2 Nx=1
xqr2_14 XR BRN ER VSS npn13G2 Nx=1
xqd1_15 XD BP ED VSS npn13G2 Nx=1
xqr1_15 XR BRP ER VSS npn13G2 Nx=1
xqd2_15 XD BN ED VSS npn13G2 Nx=1
xqr2_15 XR BRN ER VSS npn13G2 Nx=1
xqd1_16 XD BP ED VSS npn13G2 Nx=1
xqr1_16 XR BRP ER VSS npn13G2 Nx=1
xqd2_16 XD BN ED VSS npn13G2 Nx=1
xqr2_16 XR BRN ER VSS npn13G2 Nx=1

* base feeds
* 0.66 kohm lets the base bias settle within 0.1 ns of a change of drive.
xrfd1 IDET BP VSS rppd w=0.5u l=1u
xrfd2 IDET BN VSS rppd w=0.5u l=1u
xrfr1 IDET BRP VSS rppd w=0.5u l=1u
xrfr2 IDET BRN VSS rppd w=0.5u l=1u

* emitter degeneration
* 0.32 kohm at 0.15 mA a pair is 1.8 Vt, which bends the law from square toward linear above
* +2 dBm, so DET stays under 1.1 V at the top of the range. The width holds detector and replica
* within 0.3%.
xred ED VSS VSS rppd w=8u l=9.6u
xrer ER VSS VSS rppd w=8u l=9.6u
* 96 fF holds the emitters at 120 GHz; a larger bypass makes the current overshoot after a step
xced ED VSS cap_cmim w=8u l=8u
xcer ER VSS cap_cmim w=8u l=8u

* reference from IDET
* Eight units at 6.3 uA over 0.81 kohm against 4.6 uA a detector unit over 0.32 kohm set
* 0.15 mA a pair. The reference's own mismatch moves every current here at once, so it gets
* eight units rather than one.
xqref_1 IDET IDET EREF VSS npn13G2 Nx=1
xqref_2 IDET IDET EREF VSS npn13G2 Nx=1
xqref_3 IDET IDET EREF VSS npn13G2 Nx=1
xqref_4 IDET IDET EREF VSS npn13G2 Nx=1
xqref_5 IDET IDET EREF VSS npn13G2 Nx=1
xqref_6 IDET IDET EREF VSS npn13G2 Nx=1
xqref_7 IDET IDET EREF VSS npn13G2 Nx=1
xqref_8 IDET IDET EREF VSS npn13G2 Nx=1
xrref EREF VSS VSS rppd w=4u l=12.2u
* 150 fF holds the base bias, where the 60 GHz of the two taps cancels
xcref IDET VSS cap_cmim w=10u l=10u

* cascodes
* one unit a side, as XD and XR filter the 120 GHz current: 0.65 mA peak at 440 mV of collector swing
xqcd XA VCAS XD VSS npn13G2 Nx=1
xqcr XB VCAS XR VSS npn13G2 Nx=1

* cascode bias
* VCAS sits 0.84 to 1.0 V below VCC, least when fast and hot. With the detector off, its pair's
* collectors follow VCAS only 0.3 V down, so the drop holds them under 1.5 V at ff, 85 C and
* 2.625 V. With the detector on they sit a cascode Vbe lower, and at ss, -20 C and 2.375 V the
* pair keeps 0.37 V of Vce at the top of the range, where its base current starts to rise only
* below 0.1 V.
* A pmos diode heads the chain: an HBT diode from VCC sent the first Newton steps to a NaN
* temperature, and the operating point then failed at ss.
* The chain runs whatever EN does, so its current is the detector's share of the idle current.
* 20u/0.5u drops about 0.7 V at 6 uA, and xrcs 0.24 V more
xmcb VCB VCB VCC VCC sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* drawn as four 18 um segments in series
xrcs VCB VCAS VSS rppd w=0.5u l=72u
* 250 kohm sets the 6 uA; drawn as 16 segments of 30 um in series, whose heads add 0.9%
xrcb VCAS VSS VSS rppd w=0.5u l=480u
* 150 fF holds VCAS against the cascode base current at 120 GHz
xccb VCAS VSS cap_cmim w=10u l=10u

* difference current
* xmr takes the replica current and xmc returns 2/3 of it to XA, so xmd supplies the detector's
* excess plus a third of the quiescent current. That third keeps XA settling in 0.2 ns.
* 0.6 V of overdrive matches the replica copy to 0.7% (one sigma) at a small drain capacitance.
* Sources as drawn: xmr and xmc interleave as two-finger devices, each with both outer sources.
xmr XB XB VCC VCC sg13_hv_pmos w=36u l=1u ng=12 ad=6.84p as=12.24p pd=40.56u ps=80.16u
xmc XA XB VCC VCC sg13_hv_pmos w=24u l=1u ng=8 ad=4.56p as=8.16p pd=27.04u ps=53.44u
* minimum length for speed; 24 um keeps XA above the cascode at 0.45 mA
* xmo copies xmd to about 2.5% (one sigma). A closer copy needs a longer, larger pair, and XA
* then settles too slowly for the det bench.
* sources as drawn: two two-finger devices either side of xmo
xmd XA XA VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 ad=4.56p as=8.16p pd=25.52u ps=50.72u
* half of xmd, so the load carries half the difference current
xmo DET XA VCC VCC sg13_hv_pmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* load
* 3.9 kohm keeps DET under 0.95 V with 450 mV of collector swing at every corner; the width
* holds it within 0.2%
xrl DET VSS VSS rppd w=2u l=30u

* normal mode
* DET_OFF shorts the reference, which turns every current here off, and holds DET at VSS.
* 2u/0.45u pulls IDET to 0.16 V with 50 uA in it and 1.14 V on its gate
xmoff IDET DET_OFF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* DET carries no current once the reference is off, so 1u/0.45u only has to empty the node
xmcl DET DET_OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends eurypa_detector
