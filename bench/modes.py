"""Mode-change bench figures"""

from pathlib import Path

import numpy as np

from bench.compression import FREQUENCY, environment
from eurypa import figures, rawfile, settling, tone

CURRENT_TOLERANCE = 0.02
EMITTER_TOLERANCE = 5e-3
HOLD = 1e-9


def recoveries(plot, pins, driven):
    """Recovery in seconds after each edge of the given pins, of the pair current and of E.

    A driven pass is followed through its mean over each 60 GHz cycle.
    """
    time = plot["time"]
    edges = []
    for pin in pins:
        level = plot.voltage(pin)
        middle = (level.max() + level.min()) / 2
        if level.max() - level.min() < 0.5:
            raise ValueError(f"the pin {pin} never switches")
        at = 0.0
        while True:
            try:
                at = settling.crossing(time, level, middle, after=at)
            except ValueError:
                break
            edges.append((at, pin))
    edges.sort()

    # follow the cycle-averaged pair current and E from each edge to the next
    found = []
    stops = [edge for edge, _ in edges[1:]] + [time[-1]]
    for (edge, pin), stop in zip(edges, stops):
        start = max(time[0], edge - 2 / FREQUENCY)
        for name, tolerance in (("i(l.xdut.xpn.lf)", None), ("v(xdut.ei)", EMITTER_TOLERANCE)):
            if driven:
                grid, mean = tone.running_average(time, plot[name], FREQUENCY, start, stop)
            else:
                inside = (time >= start) & (time <= stop)
                grid, mean = time[inside], plot[name][inside]
            settled = mean[grid >= stop - HOLD].mean()
            limit = tolerance if tolerance else CURRENT_TOLERANCE * abs(settled)
            found.append((settling.recovery(grid, mean, edge, settled, limit, HOLD / 2), pin, name, edge))
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vddl = float(environment("SIGNOFF_VDDL"))
    steps = rawfile.read_plot(folder / "steps.raw", "time")
    wake = rawfile.read_plot(folder / "wake.raw", "time")
    sleep = rawfile.read_plot(folder / "sleep.raw", "time")

    # recover from each mode change
    found = recoveries(steps, ["pump_en", "test"], driven=True) + recoveries(wake, ["en"], driven=False)
    for seconds, pin, name, edge in found:
        figures.note(f"{name} settles {seconds * 1e9:.3f} ns after the {pin} edge at {edge * 1e9:.2f} ns")
    figures.show("mode_recovery_ns", 1e9 * max(seconds for seconds, *_ in found))

    # time for the pair current to fall below 1% after EN falls
    time, current = sleep["time"], sleep["i(l.xdut.xpn.lf)"]
    edge = settling.crossing(time, sleep.voltage("en"), vddl / 2)
    figures.show("en_off_ns", 1e9 * (settling.crossing(time, current, 0.01 * current[0], after=edge) - edge))


if __name__ == "__main__":
    figures.run(main)
