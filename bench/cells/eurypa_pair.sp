eurypa cascode pair, differential gain at 60 GHz into the collector network

.include ../../ip/coil.sp
.include ../parts.sp

.param vdd=2.5 vddl=1.2

* supplies
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
rvddl vddl 0 1meg

* bias
* The bias mirror is not in this bench, so an ideal sink holds the design current of
* 24 mA at every corner, and VB only sets the level of E (about 0.24 V at typical).
itail e 0 24m
vvb vb 0 1.15
vvcas vcas 0 {vdd-0.2}
rcas vcas cas 100

* 100 ohm differential source, AC-coupled, bases fed from VB through 1 kohm as in the IP
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp sp 50
rsrcn srcn sn 50
csp sp bp 10p
csn sn bn 10p
xrbp vb bp 0 rppd w=0.5u l=1.8u
xrbn vb bn 0 rppd w=0.5u l=1.8u

* fixed collector network: load coils, output match and PA input of the first schematic
* The varactors and detector taps are their schematic load at 60 GHz and typical, 76 fF and
* 550 ohm a side. The network stays fixed so that the row tracks the drawn pair alone.
xlcp vcc cp 0 eurypa_coil l=91p f0=60g
xlcn vcc cn 0 eurypa_coil l=91p f0=60g
xcop cp op1 cap_cmim w=34u l=34u
xcon cn on1 cap_cmim w=34u l=34u
xlop op1 outp 0 eurypa_coil l=102p f0=60g
xlon on1 outn 0 eurypa_coil l=102p f0=60g
xpa outp outn 0 eurypa_pa_load
ctapp cp 0 76f
ctapn cn 0 76f
rtapp cp 0 550
rtapn cn 0 550

xdut bp bn cp cn cas e 0 eurypa_pair

.control
ac lin 3 57e9 64e9
let gain = db((v(cp)-v(cn))/(v(bp)-v(bn)))
meas ac gain_db find gain at=60e9
.endc
.end
