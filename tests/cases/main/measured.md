| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz large-signal gain at -20 dBm input, pump on, whole IP with its logic | at least 6 | 13.774 | dB | tt | 13.774 | 13.774 | met |
| 60 GHz large-signal gain at -20 dBm input, pump on, whole IP with its logic, every corner | at least 6 | 13.774 | dB | tt | 13.774 | 13.774 | met |
| output 1 dB compression point at 60 GHz | at least 2 | 6.0233 | dBm | tt | 6.0233 | 6.0233 | met |
| IP1dB with PUMP_EN high minus IP1dB with PUMP_EN low | at least 1 | -0.05725 | dB | tt | -0.05725 | -0.05725 | missed |
| largest AM-PM from -20 dBm input up to IP1dB | at most 8 | 0.3343 | deg | tt | 0.3343 | 0.3343 | met |
| largest DC power from VCC and VDDL over the drive levels, normal mode | at most 100 | 68.263 | mW | tt | 68.263 | 68.263 | met |
| largest collector-emitter voltage of any HBT up to OP1dB, at the highest supplies | at most 1.6 | 1.4156 | V | tt vdd=2.625 vddl=1.26 | 1.4156 | 1.4156 | met |
| largest voltage between any two terminals of any sg13_lv device up to OP1dB, at the highest supplies | at most 1.32 | 1.2635 | V | tt vdd=2.625 vddl=1.26 | 1.2635 | 1.2635 | met |
| output 1 dB compression point at 60 GHz, stretch | at least 4 | 6.0233 | dBm | tt | 6.0233 | 6.0233 | met (stretch) |
