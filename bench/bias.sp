eurypa pair current set by the bias mirror

.include fixture.sp

* logic pins, EN and PUMP_EN high, TEST low
ven en_drive 0 {vddl}
vpump pump_drive 0 {vddl}
vtest test_drive 0 0

* idle source
vsrcp srcp 0 0
vsrcn srcn 0 0

* pair current over 24 mA at the reference current drawn
* The pair current is the current of Lf, which carries the whole emitter current of the pair in DC.
.control
op
let bias_ratio = i(l.xdut.xpn.lf) / (24m * i(vsense) / 100u)
let pair_ma = 1e3 * i(l.xdut.xpn.lf)
let iref_ua = 1e6 * i(vsense)
print bias_ratio pair_ma iref_ua
.endc

.end
