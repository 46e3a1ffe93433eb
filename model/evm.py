"""EVM of an 802.11ad OFDM signal through the model"""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from eurypa import figures
from eurypa.errors import MeasurementError
from model import envelope

# 802.11ad OFDM PHY: 2.64 GS/s, 512-point FFT, a 128-sample guard interval
FFT_SIZE = 512
GUARD = 128
EDGE = 177
PILOTS = np.array([-150, -130, -110, -90, -70, -50, -30, -10, 10, 30, 50, 70, 90, 110, 130, 150])
DATA = np.array([k for k in range(-EDGE, EDGE + 1) if abs(k) > 1 and k not in PILOTS])
OVERSAMPLING = 4
SYMBOLS = 200
SEED = 1
BACK_OFFS_DB = (6.0, 8.0)
PEAK_PROBABILITY = 1e-4


def qam64(rng, count):
    """Random 64-QAM points of unit mean power."""
    levels = np.arange(-7, 8, 2)
    points = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return points / np.sqrt(42)


def ofdm(rng, symbols=SYMBOLS):
    """(time envelope of unit mean power, subcarrier values of each symbol) at the oversampled rate."""
    size = FFT_SIZE * OVERSAMPLING
    carriers = np.zeros((symbols, FFT_SIZE), dtype=complex)
    carriers[:, DATA % FFT_SIZE] = qam64(rng, symbols * len(DATA)).reshape(symbols, len(DATA))
    carriers[:, PILOTS % FFT_SIZE] = rng.choice([-1.0, 1.0], (symbols, len(PILOTS)))

    # place the carriers in the wider FFT and add the guard interval
    wide = np.zeros((symbols, size), dtype=complex)
    used = np.concatenate([DATA, PILOTS])
    wide[:, used % size] = carriers[:, used % FFT_SIZE]
    body = np.fft.ifft(wide, axis=1)
    frames = np.concatenate([body[:, -GUARD * OVERSAMPLING:], body], axis=1)
    signal = frames.ravel()
    return signal / np.sqrt(np.mean(np.abs(signal) ** 2)), carriers


def demodulate(signal, symbols):
    size = FFT_SIZE * OVERSAMPLING
    frames = signal.reshape(symbols, (FFT_SIZE + GUARD) * OVERSAMPLING)[:, GUARD * OVERSAMPLING:]
    wide = np.fft.fft(frames, axis=1)
    received = np.zeros((symbols, FFT_SIZE), dtype=complex)
    used = np.concatenate([DATA, PILOTS])
    received[:, used % FFT_SIZE] = wide[:, used % size]
    return received


def evm_percent(model, signal, carriers, output_dbm):
    """EVM over the data subcarriers with the input scaled for a mean output power."""
    def excess(scale_db):
        output = envelope.evaluate(model, signal * envelope.envelope(scale_db))
        return 10 * np.log10(np.mean(np.abs(output) ** 2)) - output_dbm

    # find the mean input power, bracketing from the small-signal gain
    guess = output_dbm - envelope.gain_at(model, envelope.SMALL_SIGNAL_DBM)
    input_dbm = brentq(excess, guess - 10.0, guess + 20.0, xtol=1e-9)
    output = envelope.evaluate(model, signal * envelope.envelope(input_dbm))

    # equalize with one complex gain, which is all that a memoryless model needs
    received = demodulate(output, len(carriers))
    sent = carriers[:, DATA % FFT_SIZE]
    taken = received[:, DATA % FFT_SIZE]
    gain = np.sum(taken * np.conj(sent)) / np.sum(np.abs(sent) ** 2)
    error = np.sqrt(np.mean(np.abs(taken / gain - sent) ** 2) / np.mean(np.abs(sent) ** 2))
    return 100 * error, input_dbm


def main(path):
    models, record = envelope.load(path)
    rng = np.random.default_rng(SEED)
    signal, carriers = ofdm(rng)
    power = np.abs(signal) ** 2
    papr = 10 * np.log10(np.quantile(power, 1 - PEAK_PROBABILITY))
    print(f"evm: {SYMBOLS} OFDM symbols, seed {SEED}, model of corner {record.get('corner', 'unknown')} from {path}")
    figures.show("papr_db", papr)
    figures.show("peak_db", 10 * np.log10(power.max()))

    # sweep pump state and back-off
    for state in ("on", "off"):
        if state not in models:
            raise MeasurementError(f"{path}: no model for pump {state}")
        model = models[state]
        op1db = envelope.compression_point(model)[1]
        figures.show(f"op1db_{state}_dbm", op1db)
        for back_off in BACK_OFFS_DB:
            print(f"evm: pump {state}, {back_off:g} dB below OP1dB", flush=True)
            evm, input_dbm = evm_percent(model, signal, carriers, op1db - back_off)
            name = f"{state}_{back_off:g}db"
            figures.show(f"evm_{name}_pct", evm)
            figures.show(f"evm_{name}_db", 20 * np.log10(evm / 100))
            figures.show(f"input_{name}_dbm", input_dbm)
            figures.show(f"above_sweep_{name}_pct", 100 * np.mean(input_dbm + 10 * np.log10(power) > model.phase_top_dbm))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.evm RUN_FOLDER/spec/model/tt/model.json")
    figures.run(main, Path(sys.argv[1]))
