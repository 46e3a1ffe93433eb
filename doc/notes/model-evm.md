# EVM through the model

`make evm` passes a 64-QAM OFDM signal of the IEEE 802.11ad OFDM PHY through the typical model of eurypa (`model/evm.py`) and prints its EVM at two output back-offs in both pump states. The signal has 200 symbols drawn with seed 1, each of 512 subcarriers at 2.64 GS/s with a 128-sample guard interval, 336 data subcarriers in 64-QAM and 16 BPSK pilots, in a 2.16 GHz channel. It is built at four times the sample rate, so that its peaks are those of the continuous envelope. The model is memoryless, so the channel's bandwidth sets only the statistics of the envelope (a PAPR of 9.5 dB at a probability of 1e-4), and the amplifier's own frequency response is not included.

The input is scaled until the mean output power is the model's OP1dB less the back-off. The received data subcarriers are equalized with one complex gain, and the EVM is the rms error over all of them against the sent points.

## Results

The figures come from the model, fitted at tt to the schematic with the drawn cells' wiring, from the run `signoff sim signoff/eurypa.toml model --corner tt --samples 0 --out build/model-tt` and then `make evm MODEL_RUN=build/model-tt`.

| pump | back-off from OP1dB | mean input | EVM |
|---|---|---|---|
| on | 6 dB | -13.1 dBm | 3.04% (-30.4 dB) |
| on | 8 dB | -15.2 dBm | 1.67% (-35.5 dB) |
| off | 6 dB | -13.3 dBm | 2.96% (-30.6 dB) |
| off | 8 dB | -15.5 dBm | 1.70% (-35.4 dB) |

The model's OP1dB is 6.39 dBm with the pump on and 6.15 dBm with it off. Each back-off is taken from that state's own OP1dB, which is why the pump-off signal runs at a slightly lower level for about the same EVM. At 6 dB of back-off, 0.009% of the samples lie above the sweep's highest level, where the model's phase is held and its gain comes from Rapp's law alone.
