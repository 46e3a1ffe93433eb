"""Small-signal bench figures"""

import os
from pathlib import Path

import numpy as np

from eurypa import figures, rawfile, stability
from eurypa.errors import MeasurementError

PORTS = 4
BAND_K = (1e9, 120e9)
BAND_MU = (1e9, 200e9)
STATES = (("sp_on.raw", ""), ("sp_off.raw", "_off"))


def four_port(plot):
    """Frequencies and the N x 4 x 4 single-ended S matrix of an ngspice .sp plot."""
    s = np.array([[plot[f"s_{row + 1}_{column + 1}"] for column in range(PORTS)] for row in range(PORTS)])
    return plot["frequency"], np.moveaxis(s, 2, 0)


def stability_figures(path):
    """{name: value} of the least K and mu in each mode, and where mu is least."""
    frequency, s = four_port(rawfile.read_plot(path, "s_1_1"))
    found = {}
    for mode, two_port in zip(("dm", "cm"), stability.mixed_mode(frequency, s)):
        k = stability.least(frequency, stability.rollett_k(two_port), BAND_K)
        mu = stability.least(frequency, stability.mu(two_port), BAND_MU)
        found[f"k_min_{mode}"] = k.value
        found[f"mu_min_{mode}"] = mu.value
        found[f"mu_min_{mode}_ghz"] = mu.frequency / 1e9
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("the environment variable SIGNOFF_DIR is not set")

    # measure both pump states before printing
    states = [(suffix, stability_figures(Path(folder) / name)) for name, suffix in STATES]
    for suffix, found in states:
        for name in ("k_min_dm", "k_min_cm", "mu_min_dm", "mu_min_cm"):
            figures.show(name + suffix, found[name])
        for mode in ("dm", "cm"):
            figures.show(f"mu_min_{mode}{suffix}_ghz", found[f"mu_min_{mode}_ghz"])


if __name__ == "__main__":
    figures.run(main)
