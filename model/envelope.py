"""AM-AM and AM-PM envelope model"""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from eurypa.errors import MeasurementError

LEAST_LEVELS = 4
SMALL_SIGNAL_DBM = -80.0
TWO_TONE_POINTS = 1024
PHASE_ORDERS = (1.0, 2.0, 3.0, 4.0)
MAX_EVALUATIONS = 2000


class SweepError(MeasurementError):
    """A sweep is missing, garbled or too short to fit."""


@dataclass(frozen=True)
class Amplifier:
    """Memoryless complex-envelope model of eurypa at 60 GHz.

    The envelope is scaled so that |x|^2 is the instantaneous power in mW, so 20 log10 |x|
    reads in dBm, and a carrier of available input power P has |x| = sqrt(P). The output is

        y = A(|x|) exp(j Phi(|x|)) x / |x|

    with Rapp's law for AM-AM and a Saleh-type phase law of order q for AM-PM:

        A(r)   = g r / (1 + (g r / s)^(2p))^(1 / (2p))
        Phi(r) = phi0 + alpha r^(2q) / (1 + beta r^(2q))

    g is the small-signal gain, s the output saturation envelope and p the knee's
    sharpness. The swept gain of the pair falls smoothly and monotonically from -20 dBm to
    the top of the sweep, with no expansion ahead of the knee, which is the shape Rapp's
    law describes. Rapp's law is monotone and bounded by s, so OFDM peaks beyond the sweep
    stay physical, where an odd polynomial fitted to the same points would fold back.

    At typical the phase stays within a few tenths of a degree up to about 1 dB below IP1dB
    and then rises steeply, by some 4 degrees at the top of the sweep. Saleh's own law
    (q = 1) bends the other way and misses that knee by about half a degree rms, so the
    order q is fitted too (1 to 8). The fit often leaves beta at zero, which would let the
    phase run away for peaks beyond the sweep, so the phase is held at its value at the
    sweep's highest level (phase_top_dbm) above it. The sweep says nothing about the phase
    there.
    """

    gain_db: float
    saturation_dbm: float
    sharpness: float
    phase_deg: float
    phase_scale: float
    phase_knee: float
    phase_order: float
    phase_top_dbm: float = np.inf

    def magnitude(self, r):
        r = np.abs(np.asarray(r, dtype=float))
        g, s, p = 10 ** (self.gain_db / 20), 10 ** (self.saturation_dbm / 20), self.sharpness
        return g * r / (1 + (g * r / s) ** (2 * p)) ** (1 / (2 * p))

    def phase(self, r):
        """Phi(r) in degrees."""
        r = np.minimum(np.abs(np.asarray(r, dtype=float)), 10 ** (self.phase_top_dbm / 20))
        term = (r ** 2) ** self.phase_order
        return self.phase_deg + self.phase_scale * term / (1 + self.phase_knee * term)

    def complex_gain(self, r):
        """y / x at an input envelope magnitude r."""
        r = np.maximum(np.abs(np.asarray(r, dtype=float)), np.finfo(float).tiny)
        return self.magnitude(r) / r * np.exp(1j * np.radians(self.phase(r)))

    def __call__(self, x):
        return evaluate(self, x)


@dataclass(frozen=True)
class Cubic:
    """The cubic law y = a1 x + a3 x |x|^2, with complex a1 and a3."""

    a1: complex
    a3: complex

    def complex_gain(self, r):
        return self.a1 + self.a3 * np.abs(np.asarray(r, dtype=float)) ** 2

    def __call__(self, x):
        return evaluate(self, x)


@dataclass(frozen=True)
class TwoTone:
    input_dbm: float
    output_dbm: float
    imd3_dbc: float


def evaluate(model, x):
    """The output envelope for an input envelope x (sqrt(mW))."""
    x = np.asarray(x)
    return x * model.complex_gain(np.abs(x))


def gain_at(model, input_dbm):
    return 20 * np.log10(np.abs(model.complex_gain(envelope(input_dbm))))


def envelope(dbm):
    return 10 ** (np.asarray(dbm, dtype=float) / 20)


def check_sweep(input_dbm, gain_db, phase_deg):
    """The sweep as float vectors, or a SweepError that says what is wrong with it."""
    columns = []
    for name, values in (("input power", input_dbm), ("gain", gain_db), ("phase", phase_deg)):
        if values is None:
            raise SweepError(f"the sweep has no {name} column")
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise SweepError(f"the sweep's {name} column holds something that is not a number") from None
        if values.ndim != 1:
            raise SweepError(f"the sweep's {name} column must be one value a level, not of shape {values.shape}")
        columns.append(values)
    input_dbm, gain_db, phase_deg = columns

    # check lengths, numbers and order
    if not len(input_dbm) == len(gain_db) == len(phase_deg):
        raise SweepError(f"the sweep's columns differ in length: {len(input_dbm)} input powers, "
                         f"{len(gain_db)} gains and {len(phase_deg)} phases")
    if len(input_dbm) < LEAST_LEVELS:
        raise SweepError(f"the sweep has {len(input_dbm)} levels, and the fit needs at least {LEAST_LEVELS}")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise SweepError("a level's input power, gain or phase is not a finite number")
    if np.any(np.diff(input_dbm) <= 0):
        raise SweepError(f"input powers must rise from level to level: {np.round(input_dbm, 3).tolist()}")
    return input_dbm, gain_db, phase_deg


def fit(input_dbm, gain_db, phase_deg):
    """Fit the model to a swept gain (dB) and phase (degrees) against available input power (dBm).

    AM-AM and AM-PM are fitted apart, by least squares in dB and in degrees.
    """
    input_dbm, gain_db, phase_deg = check_sweep(input_dbm, gain_db, phase_deg)
    r = envelope(input_dbm)

    # fit Rapp's law in dB
    def gain_error(theta):
        trial = Amplifier(theta[0], theta[1], theta[2], 0.0, 0.0, 0.0, 1.0)
        return 20 * np.log10(trial.magnitude(r) / r) - gain_db

    start = [gain_db[0], np.max(input_dbm + gain_db) + 1.0, 2.0]
    amplitude = _least_squares("AM-AM", gain_error, start, ([-np.inf, -np.inf, 0.2], [np.inf, np.inf, 50.0]))

    # fit the phase law in degrees, from a few orders to avoid a local minimum
    power = r ** 2

    def phase_error(theta):
        term = power ** theta[3]
        return theta[0] + theta[1] * term / (1 + theta[2] * term) - phase_deg

    best = None
    for order in PHASE_ORDERS:
        slope = np.polyfit(power ** order, phase_deg, 1)[0]
        trial = _least_squares("AM-PM", phase_error, [phase_deg[0], slope, 0.0, order],
                               ([-np.inf, -np.inf, 0.0, 1.0], [np.inf, np.inf, np.inf, 8.0]))
        if best is None or trial.cost < best.cost:
            best = trial

    return Amplifier(*(float(value) for value in amplitude.x), *(float(value) for value in best.x), float(input_dbm[-1]))


def _least_squares(name, error, start, bounds):
    """A bounded least-squares solution, which may stop at its evaluation limit.

    A phase that hardly moves leaves alpha and beta free to grow together along a valley of
    equal cost, so the solver's own test of convergence is not required. The residuals
    are printed by the bench instead.
    """
    result = least_squares(error, start, bounds=bounds, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=MAX_EVALUATIONS)
    if result.status < 0 or not np.all(np.isfinite(result.x)) or not np.isfinite(result.cost):
        raise SweepError(f"the {name} fit failed: {result.message}")
    return result


def residuals(model, input_dbm, gain_db, phase_deg):
    """(rms gain error in dB, rms phase error in degrees) of a model over a sweep."""
    input_dbm, gain_db, phase_deg = check_sweep(input_dbm, gain_db, phase_deg)
    r = envelope(input_dbm)
    gain_error = 20 * np.log10(np.abs(model.complex_gain(r))) - gain_db
    phase_error = np.degrees(np.angle(model.complex_gain(r))) - phase_deg
    phase_error = (phase_error + 180) % 360 - 180
    return float(np.sqrt(np.mean(gain_error ** 2))), float(np.sqrt(np.mean(phase_error ** 2)))


def compression_point(model, highest_dbm=40.0):
    """(IP1dB, OP1dB) in dBm: where the gain is 1 dB below its small-signal value."""
    target = gain_at(model, SMALL_SIGNAL_DBM) - 1.0

    # step up in input power to the first level past the target
    levels = np.arange(SMALL_SIGNAL_DBM, highest_dbm + 0.25, 0.25)
    below = np.flatnonzero(gain_at(model, levels) <= target)
    if len(below) == 0:
        raise MeasurementError(f"the model compresses by less than 1 dB up to {highest_dbm:g} dBm input")
    level = below[0]

    # solve on the step before it
    ip1db = brentq(lambda dbm: gain_at(model, dbm) - target, levels[level - 1], levels[level], xtol=1e-10)
    return float(ip1db), float(ip1db + target)


def two_tone(model, amplitude, points=TWO_TONE_POINTS):
    """Two equal tones of envelope amplitude a each, x = a (exp(-j w t) + exp(j w t)).

    Returns the input power a tone, the output power of both tones and the third-order
    product a tone in dBc (the larger side), from an FFT over one whole beat period.
    """
    phase = 2 * np.pi * np.arange(points) / points
    output = evaluate(model, 2 * amplitude * np.cos(phase))
    spectrum = np.fft.fft(output) / points

    # read the tones at bins +-1 and the products at +-3
    tones = np.abs(spectrum[[1, -1]]) ** 2
    products = np.abs(spectrum[[3, -3]]) ** 2
    if np.any(tones == 0):
        raise MeasurementError("the model passes no power at the tones")
    imd3 = 10 * np.log10(np.max(products / tones)) if np.any(products > 0) else -np.inf
    return TwoTone(float(20 * np.log10(amplitude)), float(10 * np.log10(np.sum(tones))), float(imd3))


def imd3_at_back_off(model, back_off_db):
    """Two equal tones whose total output power is OP1dB less the back-off."""
    op1db = compression_point(model)[1]
    target = op1db - back_off_db

    # solve for the tone amplitude, searching up from far below compression
    def excess(dbm):
        return two_tone(model, envelope(dbm)).output_dbm - target

    low = target - gain_at(model, SMALL_SIGNAL_DBM) - 40.0
    high = low
    while excess(high) < 0:
        high += 1.0
        if high > low + 80.0:
            raise MeasurementError(f"two tones never reach {target:.2f} dBm of output")
    dbm = brentq(excess, high - 1.0, high, xtol=1e-10)
    return two_tone(model, envelope(dbm))


def save(path, models, **record):
    """Write the models of each pump state, and anything else to record, as JSON."""
    content = dict(record, models={state: asdict(model) for state, model in models.items()})
    Path(path).write_text(json.dumps(content, indent=2) + "\n")


def load(path):
    """(models by pump state, the whole record) from a file that save() wrote."""
    path = Path(path)
    try:
        content = json.loads(path.read_text())
        models = {state: Amplifier(**values) for state, values in content["models"].items()}
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a model file ({type(error).__name__}: {error})") from None
    return models, content
