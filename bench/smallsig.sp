eurypa small-signal gain and stability

* The pins are wired here rather than by the fixture, because the S-parameter ports and
* the bench's own source and load take turns at them.
.include supplies.sp

.param pump_en=1
.param bench_ohm=1m port_ohm=1g

* logic pins
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl*pump_en}
vtest test_drive 0 0

* bench source and load for the transducer gain
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp balp 50
rsrcn srcn baln 50
xbalun balp baln secp secn 0 eurypa_balun
xload loadp loadn 0 eurypa_pa_load

* four 50 ohm ports at the IP pins for the S-parameters
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

* connect the pins to one set or the other
* The unused set hangs on 1 Gohm, so each analysis sees only its own terminations.
rbench_inp secp inp {bench_ohm}
rbench_inn secn inn {bench_ohm}
rbench_outp outp loadp {bench_ohm}
rbench_outn outn loadn {bench_ohm}
rport_inp port1 inp {port_ohm}
rport_inn port2 inn {port_ohm}
rport_outp port3 outp {port_ohm}
rport_outn port4 outn {port_ohm}

* device under test
xdut inp inn outp outn det iref en pump_en test vcc vddl 0 eurypa
rmeter det 0 1meg

.control
* transducer gain over the band, pump on
ac lin 29 57e9 64e9
let gain = db(2*(v(outp)-v(outn))/(v(srcp)-v(srcn)))
meas ac gain_min_db min gain
meas ac gain_max_db max gain

* gain curve for the datasheet, pump on
ac lin 81 40e9 80e9
write gain_on.raw v(srcp) v(srcn) v(outp) v(outn)

* four-port S-parameters in both pump states
alterparam bench_ohm=1g
alterparam port_ohm=1m
reset
sp lin 200 1e9 200e9
write sp_on.raw
alterparam pump_en=0
reset
sp lin 200 1e9 200e9
write sp_off.raw

* gain curve for the datasheet, pump off
alterparam bench_ohm=1m
alterparam port_ohm=1g
reset
ac lin 81 40e9 80e9
write gain_off.raw v(srcp) v(srcn) v(outp) v(outn)
.endc

.end
