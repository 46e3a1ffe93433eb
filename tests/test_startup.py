"""Start-up bench figure tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import startup
from eurypa import rawfile
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
STEP_AT = 205e-6


def second_order(time, start, step, overshoot, settle=0.3e-6):
    """A step of a given size at STEP_AT with a known fractional overshoot."""
    damping = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    natural = 4 / (damping * settle)
    damped = natural * np.sqrt(1 - damping ** 2)
    after = np.clip(time - STEP_AT, 0, None)
    shape = 1 - np.exp(-damping * natural * after) * (np.cos(damped * after) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return start + step * shape * (time >= STEP_AT)


def currents(pair_start=24e-3, reference=100e-6, overshoot=0.1, ratio_after=1.1):
    time = np.linspace(0, 206e-6, 200001)
    reference_current = np.where(time < STEP_AT, reference, reference * 1.1)
    pair = second_order(time, pair_start, pair_start * (ratio_after - 1), overshoot)
    return time, pair, reference_current


def ramp(pair_end=24e-3, reference=100e-6, ripple=0.0):
    """A pair current that rises with the supplies and settles, with ripple of a given share."""
    time = np.linspace(0, 206e-6, 20001)
    pair = pair_end * np.clip(time / 101e-6, 0, 1) * (1 + ripple * np.sin(2 * np.pi * time / 0.3e-6))
    return time, pair, np.full_like(time, reference)


def test_ratio_and_overshoot_of_a_known_response():
    result = startup.response(*currents(pair_start=26.4e-3, overshoot=0.15))
    assert result.ratio == pytest.approx(1.1, rel=1e-6)
    assert result.overshoot_pct == pytest.approx(15.0, abs=0.2)


def test_ratio_scales_with_the_reference_drawn():
    result = startup.response(*currents(pair_start=24e-3, reference=110e-6))
    assert result.ratio == pytest.approx(1 / 1.1, rel=1e-6)


def test_larger_overshoot_reads_larger():
    small = startup.response(*currents(overshoot=0.05)).overshoot_pct
    large = startup.response(*currents(overshoot=0.25)).overshoot_pct
    assert small == pytest.approx(5.0, abs=0.2)
    assert large == pytest.approx(25.0, abs=0.3)


def test_bias_that_never_started_raises():
    time, pair, reference = currents()
    with pytest.raises(MeasurementError, match="has not started"):
        startup.response(time, pair * 1e-3, reference)


def test_missing_step_raises():
    time, pair, _ = currents()
    with pytest.raises(MeasurementError, match="no step is found"):
        startup.response(time, pair, np.full_like(time, 100e-6))


def test_missing_order_exits_non_zero(tmp_path):
    time, pair, reference = ramp()
    for order in startup.ORDERS[:2]:
        rawfile.write(tmp_path / f"{order}.raw", [rawfile.Plot("Transient Analysis",
                                                               {"time": time, startup.PAIR: pair, startup.REFERENCE: reference})])
    done = subprocess.run([sys.executable, "-m", "bench.startup"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 1
    assert "vddl_first.raw" in done.stderr


def test_weak_step_response_still_gives_the_ratio():
    time, pair, reference = currents(pair_start=30e-3, ratio_after=1.02)
    result = startup.response(time, pair, reference)
    assert result.ratio == pytest.approx(1.25, rel=1e-6)
    assert "less than half of that step" in result.unmeasured


def test_settled_ratio_of_a_known_ramp():
    ratio, reference = startup.settled_ratio(*ramp(pair_end=26.4e-3, reference=110e-6))
    assert ratio == pytest.approx(1.0, rel=1e-6)
    assert reference == pytest.approx(110e-6)
    ratio, _ = startup.settled_ratio(*ramp(pair_end=21.6e-3))
    assert ratio == pytest.approx(0.9, rel=1e-6)


def test_unsettled_ramp_raises():
    with pytest.raises(MeasurementError, match="has not settled"):
        startup.settled_ratio(*ramp(ripple=0.02))


def test_ramp_that_never_started_raises():
    time, pair, reference = ramp()
    with pytest.raises(MeasurementError, match="has not started"):
        startup.settled_ratio(time, pair * 1e-3, reference)


def test_missing_step_run_exits_non_zero(tmp_path):
    for order in startup.ORDERS:
        time, pair, reference = ramp()
        rawfile.write(tmp_path / f"{order}.raw", [rawfile.Plot("Transient Analysis",
                                                               {"time": time, startup.PAIR: pair, startup.REFERENCE: reference})])
    done = subprocess.run([sys.executable, "-m", "bench.startup"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 1
    assert "step.raw" in done.stderr


def test_whole_run_prints_every_order_and_the_step(tmp_path):
    for order in startup.ORDERS:
        time, pair, reference = ramp(pair_end=25.2e-3)
        rawfile.write(tmp_path / f"{order}.raw", [rawfile.Plot("Transient Analysis",
                                                               {"time": time, startup.PAIR: pair, startup.REFERENCE: reference})])
    time, pair, reference = currents(overshoot=0.12)
    rawfile.write(tmp_path / "step.raw", [rawfile.Plot("Transient Analysis",
                                                       {"time": time, startup.PAIR: pair, startup.REFERENCE: reference})])
    done = subprocess.run([sys.executable, "-m", "bench.startup"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 0, done.stderr
    ratios = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("bias_ratio")]
    assert ratios == pytest.approx([1.05] * 3, rel=1e-6)
    overshoot = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("bias_overshoot_pct")]
    assert overshoot == pytest.approx([12.0], abs=0.2)
