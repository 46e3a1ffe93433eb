# Early compression of the pair

The first matched circuit (load line about 30 ohm a side, 16 dB of gain) compressed by 1 dB at an output of only 2.5 dBm, with a collector swing of 0.25 V. The cause is the common-mode impedance at E. RE holds the DC current, and the tank and the emitters hold the sum of the collector currents nearly constant at 2f0, so the pair acts as a differential pair with a fixed tail. Its output then follows the soft tanh law, and 1 dB of compression comes at about half of the tail current in the fundamental, at any degeneration.

The fix was to size the current and the load line for the output needed, since gain is plentiful. The pair current was set to 24 mA at typical, the load line raised to about 36 ohm a side, and each unit given its own rppd ballast of about 37 ohm (2.3 ohm a side), which shares the current between units and shapes the compression. OP1dB rose to 4.2 dBm at typical (schematic, ideal bias stand-in, tt, 2.5 V), with the collector swing at OP1dB near 0.33 V and Vce of Q3 at 1.24 V.
