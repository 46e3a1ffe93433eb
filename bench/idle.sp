eurypa idle state with EN low

.include fixture.sp

* logic pins, EN low
ven en_drive 0 0
vpump pump_drive 0 {vddl}
vtest test_drive 0 0

* idle source
vsrcp srcp 0 0
vsrcn srcn 0 0

* every node saved for the stress figures
.control
save all
tran 10p 2n
write idle.raw
.endc

.end
