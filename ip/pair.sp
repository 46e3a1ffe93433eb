* eurypa cascode pair

.subckt eurypa_pair BP BN CP CN CAS E VSS

* common-emitter units, 16 a side at about 0.75 mA each, well under the 3 mA a unit
* where the model's high-injection knee sets in, so the current peaks at OP1dB stay valid
* Each unit has its own rppd ballast of about 37 ohm (2.3 ohm a side) into E, which
* shares the current between units and softens the pair's compression.
* The kit's rules hold an rppd body to 0.5 um or longer (Rppd.e), so the ballast is 5.4u/0.5u,
* which keeps the 37 ohm of the 4u/0.3u first cut, heads included.
xq1_1 XP1 BP EQ1_1 VSS npn13G2 Nx=1
xrq1_1 EQ1_1 E VSS rppd w=5.4u l=0.5u
xq1_2 XP2 BP EQ1_2 VSS npn13G2 Nx=1
xrq1_2 EQ1_2 E VSS rppd w=5.4u l=0.5u
xq1_3 XP3 BP EQ1_3 VSS npn13G2 Nx=1
xrq1_3 EQ1_3 E VSS rppd w=5.4u l=0.5u
xq1_4 XP4 BP EQ1_4 VSS npn13G2 Nx=1
xrq1_4 EQ1_4 E VSS rppd w=5.4u l=0.5u
xq1_5 XP5 BP EQ1_5 VSS npn13G2 Nx=1
xrq1_5 EQ1_5 E VSS rppd w=5.4u l=0.5u
xq1_6 XP6 BP EQ1_6 VSS npn13G2 Nx=1
xrq1_6 EQ1_6 E VSS rppd w=5.4u l=0.5u
xq1_7 XP7 BP EQ1_7 VSS npn13G2 Nx=1
xrq1_7 EQ1_7 E VSS rppd w=5.4u l=0.5u
xq1_8 XP8 BP EQ1_8 VSS npn13G2 Nx=1
xrq1_8 EQ1_8 E VSS rppd w=5.4u l=0.5u
xq1_9 XP9 BP EQ1_9 VSS npn13G2 Nx=1
xrq1_9 EQ1_9 E VSS rppd w=5.4u l=0.5u
xq1_10 XP10 BP EQ1_10 VSS npn13G2 Nx=1
xrq1_10 EQ1_10 E VSS rppd w=5.4u l=0.5u
xq1_11 XP11 BP EQ1_11 VSS npn13G2 Nx=1
xrq1_11 EQ1_11 E VSS rppd w=5.4u l=0.5u
xq1_12 XP12 BP EQ1_12 VSS npn13G2 Nx=1
xrq1_12 EQ1_12 E VSS rppd w=5.4u l=0.5u
xq1_13 XP13 BP EQ1_13 VSS npn13G2 Nx=1
xrq1_13 EQ1_13 E VSS rppd w=5.4u l=0.5u
xq1_14 XP14 BP EQ1_14 VSS npn13G2 Nx=1
xrq1_14 EQ1_14 E VSS rppd w=5.4u l=0.5u
xq1_15 XP15 BP EQ1_15 VSS npn13G2 Nx=1
xrq1_15 EQ1_15 E VSS rppd w=5.4u l=0.5u
xq1_16 XP16 BP EQ1_16 VSS npn13G2 Nx=1
xrq1_16 EQ1_16 E VSS rppd w=5.4u l=0.5u

xq2_1 XN1 BN EQ2_1 VSS npn13G2 Nx=1
xrq2_1 EQ2_1 E VSS rppd w=5.4u l=0.5u
xq2_2 XN2 BN EQ2_2 VSS npn13G2 Nx=1
xrq2_2 EQ2_2 E VSS rppd w=5.4u l=0.5u
xq2_3 XN3 BN EQ2_3 VSS npn13G2 Nx=1
xrq2_3 EQ2_3 E VSS rppd w=5.4u l=0.5u
xq2_4 XN4 BN EQ2_4 VSS npn13G2 Nx=1
xrq2_4 EQ2_4 E VSS rppd w=5.4u l=0.5u
xq2_5 XN5 BN EQ2_5 VSS npn13G2 Nx=1
xrq2_5 EQ2_5 E VSS rppd w=5.4u l=0.5u
xq2_6 XN6 BN EQ2_6 VSS npn13G2 Nx=1
xrq2_6 EQ2_6 E VSS rppd w=5.4u l=0.5u
xq2_7 XN7 BN EQ2_7 VSS npn13G2 Nx=1
xrq2_7 EQ2_7 E VSS rppd w=5.4u l=0.5u
xq2_8 XN8 BN EQ2_8 VSS npn13G2 Nx=1
xrq2_8 EQ2_8 E VSS rppd w=5.4u l=0.5u
xq2_9 XN9 BN EQ2_9 VSS npn13G2 Nx=1
xrq2_9 EQ2_9 E VSS rppd w=5.4u l=0.5u
xq2_10 XN10 BN EQ2_10 VSS npn13G2 Nx=1
xrq2_10 EQ2_10 E VSS rppd w=5.4u l=0.5u
xq2_11 XN11 BN EQ2_11 VSS npn13G2 Nx=1
xrq2_11 EQ2_11 E VSS rppd w=5.4u l=0.5u
xq2_12 XN12 BN EQ2_12 VSS npn13G2 Nx=1
xrq2_12 EQ2_12 E VSS rppd w=5.4u l=0.5u
xq2_13 XN13 BN EQ2_13 VSS npn13G2 Nx=1
xrq2_13 EQ2_13 E VSS rppd w=5.4u l=0.5u
xq2_14 XN14 BN EQ2_14 VSS npn13G2 Nx=1
xrq2_14 EQ2_14 E VSS rppd w=5.4u l=0.5u
xq2_15 XN15 BN EQ2_15 VSS npn13G2 Nx=1
xrq2_15 EQ2_15 E VSS rppd w=5.4u l=0.5u
xq2_16 XN16 BN EQ2_16 VSS npn13G2 Nx=1
xrq2_16 EQ2_16 E VSS rppd w=5.4u l=0.5u

* common-base units, one per common-emitter unit, so Q3 and Q4 carry the same density
* Each sits on its own common-emitter unit with its own cascode node, so no rail along the
* array loads that node or couples it to the bases and collectors.
xq3_1 CP CAS XP1 VSS npn13G2 Nx=1
xq3_2 CP CAS XP2 VSS npn13G2 Nx=1
xq3_3 CP CAS XP3 VSS npn13G2 Nx=1
xq3_4 CP CAS XP4 VSS npn13G2 Nx=1
xq3_5 CP CAS XP5 VSS npn13G2 Nx=1
xq3_6 CP CAS XP6 VSS npn13G2 Nx=1
xq3_7 CP CAS XP7 VSS npn13G2 Nx=1
xq3_8 CP CAS XP8 VSS npn13G2 Nx=1
xq3_9 CP CAS XP9 VSS npn13G2 Nx=1
xq3_10 CP CAS XP10 VSS npn13G2 Nx=1
xq3_11 CP CAS XP11 VSS npn13G2 Nx=1
xq3_12 CP CAS XP12 VSS npn13G2 Nx=1
xq3_13 CP CAS XP13 VSS npn13G2 Nx=1
xq3_14 CP CAS XP14 VSS npn13G2 Nx=1
xq3_15 CP CAS XP15 VSS npn13G2 Nx=1
xq3_16 CP CAS XP16 VSS npn13G2 Nx=1

xq4_1 CN CAS XN1 VSS npn13G2 Nx=1
xq4_2 CN CAS XN2 VSS npn13G2 Nx=1
xq4_3 CN CAS XN3 VSS npn13G2 Nx=1
xq4_4 CN CAS XN4 VSS npn13G2 Nx=1
xq4_5 CN CAS XN5 VSS npn13G2 Nx=1
xq4_6 CN CAS XN6 VSS npn13G2 Nx=1
xq4_7 CN CAS XN7 VSS npn13G2 Nx=1
xq4_8 CN CAS XN8 VSS npn13G2 Nx=1
xq4_9 CN CAS XN9 VSS npn13G2 Nx=1
xq4_10 CN CAS XN10 VSS npn13G2 Nx=1
xq4_11 CN CAS XN11 VSS npn13G2 Nx=1
xq4_12 CN CAS XN12 VSS npn13G2 Nx=1
xq4_13 CN CAS XN13 VSS npn13G2 Nx=1
xq4_14 CN CAS XN14 VSS npn13G2 Nx=1
xq4_15 CN CAS XN15 VSS npn13G2 Nx=1
xq4_16 CN CAS XN16 VSS npn13G2 Nx=1

* cascode base bypass
* The bases are a virtual ground for the differential signal, so the bypass acts only in common mode;
* its series rppd damps the common-mode resonance of the bypass with the base wiring.
xcbyp CAS CASD cap_cmim w=26u l=26u
xrdamp CASD VSS VSS rppd w=10u l=0.5u
.ends eurypa_pair
