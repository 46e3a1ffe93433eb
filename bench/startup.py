"""Start-up bench figures"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eurypa import figures, rawfile
from eurypa.errors import MeasurementError

ORDERS = ("together", "vcc_first", "vddl_first")
STEP_RUN = "step"
PAIR = "i(l.xdut.xpn.lf)"
REFERENCE = "i(vsense)"

DESIGN_CURRENT = 24e-3
DESIGN_REFERENCE = 100e-6
STEP = 0.1
STEP_TOLERANCE = 0.02

# averaging windows, and the time kept clear of the reference step's edge
WINDOW = 1e-6
FINAL_WINDOW = 0.2e-6
GUARD = 50e-9

# largest drift, as a share of the mean before the step and of the rise after it
SETTLED_BEFORE = 0.01
SETTLED_AFTER = 0.02


@dataclass(frozen=True)
class Response:
    pair_before: float
    reference_before: float
    pair_after: float
    pair_peak: float
    reference_step: float
    step_time: float
    unmeasured: str = ""

    @property
    def ratio(self):
        """Pair current over its design value at the reference current actually drawn."""
        return self.pair_before / (DESIGN_CURRENT * self.reference_before / DESIGN_REFERENCE)

    @property
    def overshoot_pct(self):
        return 100 * (self.pair_peak - self.pair_after) / (self.pair_after - self.pair_before)


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples lie from {start * 1e6:.6g} us to {stop * 1e6:.6g} us")
    return values[inside]


def find_step(time, reference):
    """Time at which the reference current crosses the middle of its 10% step."""
    final = np.mean(window(time, reference, time[-1] - FINAL_WINDOW, time[-1]))
    middle = final * (1 + 1 / (1 + STEP)) / 2
    below = np.flatnonzero(reference < middle)
    if len(below) == 0 or below[-1] >= len(time) - 2:
        raise MeasurementError(f"the reference current never settles above {middle * 1e6:.4g} uA, so no step is found")
    return time[below[-1] + 1]


def vectors(time, pair, reference):
    """The three waveforms as float arrays of one length, all finite."""
    time, pair, reference = (np.asarray(vector, dtype=float) for vector in (time, pair, reference))
    if not (time.ndim == 1 and time.shape == pair.shape == reference.shape and len(time) > 2):
        raise MeasurementError(f"time, pair and reference currents must be vectors of one length, not "
                               f"{time.shape}, {pair.shape} and {reference.shape}")
    if not (np.all(np.isfinite(pair)) and np.all(np.isfinite(reference))):
        raise MeasurementError("a pair or reference current is not a finite number")
    return time, pair, reference


def response(time, pair, reference):
    """Pair current before and after the reference step, its peak, and the step taken."""
    time, pair, reference = vectors(time, pair, reference)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")

    # average both currents just before the step
    step_time = find_step(time, reference)
    start, stop = step_time - GUARD - WINDOW, step_time - GUARD
    if start < time[0]:
        raise MeasurementError(f"the step at {step_time * 1e6:.6g} us leaves no {WINDOW * 1e6:g} us window before it")
    pair_before = window(time, pair, start, stop)
    reference_before = np.mean(window(time, reference, start, stop))
    if reference_before < 0.5 * DESIGN_REFERENCE:
        raise MeasurementError(f"the reference current is {reference_before * 1e6:.4g} uA before the step, "
                               f"so the supplies have not come up")
    if np.mean(pair_before) < 0.1 * DESIGN_CURRENT:
        raise MeasurementError(f"the pair current is {np.mean(pair_before) * 1e3:.4g} mA before the step, "
                               f"so the bias has not started")
    if np.ptp(pair_before) > SETTLED_BEFORE * np.mean(pair_before):
        raise MeasurementError(f"the pair current moves by {np.ptp(pair_before) * 1e3:.4g} mA in the "
                               f"{WINDOW * 1e6:g} us before the step, so it has not settled")

    # take the final value and the peak after it
    try:
        return step_response(time, pair, reference, step_time, stop, pair_before, reference_before)
    except MeasurementError as error:
        return Response(float(np.mean(pair_before)), float(reference_before), np.nan, np.nan, np.nan, float(step_time), str(error))


def step_response(time, pair, reference, step_time, stop, pair_before, reference_before):
    """The response to the reference step, from the currents before it."""
    pair_final = window(time, pair, time[-1] - FINAL_WINDOW, time[-1])
    reference_after = np.mean(window(time, reference, time[-1] - FINAL_WINDOW, time[-1]))
    rise = np.mean(pair_final) - np.mean(pair_before)
    reference_step = reference_after / reference_before - 1
    if abs(reference_step - STEP) > STEP_TOLERANCE:
        raise MeasurementError(f"the reference current steps by {100 * reference_step:.3g}%, not {100 * STEP:g}%")
    if rise < 0.5 * reference_step * np.mean(pair_before):
        raise MeasurementError(f"the pair current rises by {1e3 * rise:.4g} mA for a {100 * reference_step:.3g}% "
                               f"step of the reference, less than half of that step")
    if np.ptp(pair_final) > SETTLED_AFTER * rise:
        raise MeasurementError(f"the pair current still moves by {np.ptp(pair_final) * 1e3:.4g} mA at the end of "
                               f"the run, so it has not settled after the step")

    peak = np.max(pair[time >= stop])
    return Response(float(np.mean(pair_before)), float(reference_before), float(np.mean(pair_final)),
                    float(peak), float(reference_step), float(step_time))


def settled_ratio(time, pair, reference):
    """Pair current over its design value, averaged over the last WINDOW of a ramp run."""
    time, pair, reference = vectors(time, pair, reference)
    pair_end = window(time, pair, time[-1] - WINDOW, time[-1])
    reference_end = np.mean(window(time, reference, time[-1] - WINDOW, time[-1]))
    if reference_end < 0.5 * DESIGN_REFERENCE:
        raise MeasurementError(f"the reference current is {reference_end * 1e6:.4g} uA at the end, "
                               f"so the supplies have not come up")
    if np.mean(pair_end) < 0.1 * DESIGN_CURRENT:
        raise MeasurementError(f"the pair current is {np.mean(pair_end) * 1e3:.4g} mA at the end, so the bias has not started")
    if np.ptp(pair_end) > SETTLED_BEFORE * np.mean(pair_end):
        raise MeasurementError(f"the pair current moves by {np.ptp(pair_end) * 1e3:.4g} mA in the last "
                               f"{WINDOW * 1e6:g} us, so it has not settled")
    return float(np.mean(pair_end) / (DESIGN_CURRENT * reference_end / DESIGN_REFERENCE)), float(reference_end)


def measure_ramp(path):
    plot = rawfile.read_plot(path, "time")
    return settled_ratio(plot["time"], plot[PAIR], plot[REFERENCE])


def measure_step(path):
    plot = rawfile.read_plot(path, "time")
    return response(plot["time"], plot[PAIR], plot[REFERENCE])


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("the environment variable SIGNOFF_DIR is not set")

    # measure every run before printing
    ratios = []
    for order in ORDERS:
        figures.note(f"reading the {order.replace('_', ' ')} order")
        ratios.append((order, *measure_ramp(Path(folder) / f"{order}.raw")))
    figures.note("reading the reference step")
    step = measure_step(Path(folder) / f"{STEP_RUN}.raw")

    # print the ratio of each order
    for order, ratio, reference in ratios:
        figures.note(f"{order.replace('_', ' ')}: pair current {ratio * DESIGN_CURRENT * reference / DESIGN_REFERENCE * 1e3:.4g} mA "
                     f"at IREF {reference * 1e6:.4g} uA")
        figures.show("bias_ratio", ratio)

    # print the step response
    figures.note(f"reference step: pair current {step.pair_before * 1e3:.4g} mA at IREF {step.reference_before * 1e6:.4g} uA, "
                 f"{step.pair_after * 1e3:.4g} mA after a {100 * step.reference_step:.3g}% step at {step.step_time * 1e6:.6g} us, "
                 f"peak {step.pair_peak * 1e3:.4g} mA")
    if step.unmeasured:
        figures.omit(["bias_overshoot_pct"], f"reference step: {step.unmeasured}")
    else:
        figures.show("bias_overshoot_pct", step.overshoot_pct)

if __name__ == "__main__":
    figures.run(main)
