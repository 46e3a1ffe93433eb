eurypa idle state with EN low

.include fixture.sp

* logic pins, EN low
ven en_drive 0 0
vpump pump_drive 0 {vddl}
vtest test_drive 0 0

* idle source
vsrcp srcp 0 0
vsrcn srcn 0 0

* 100 Tohm from every node to ground
* At ff and 85 C the operating point can fail with every fallback, on a singular matrix at inner
* nodes of the HBTs that EN turns off. The shunts let gmin stepping finish there, and draw well
* under 1 nA in all, against an idle current of 14 to 18 uA.
.options rshunt=1e14

* every node saved for the stress figures
.control
save all
tran 10p 2n
write idle.raw
.endc

.end
