"""Bench CPU time tests"""

import os

import pytest

from doc import cpu_time
from eurypa.errors import MeasurementError


def make_run(spec, bench, name, start, stop, command=True):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    first = folder / ("command.log.cmd" if command else "run.log.cmd")
    last = folder / "out.raw"
    first.write_text("cd . && run\n")
    last.write_text("raw\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))
    return folder


def test_run_time_from_its_command_to_its_last_file(tmp_path):
    assert cpu_time.run_seconds(make_run(tmp_path, "det", "tt", 1000.0, 1048.0)) == pytest.approx(48.0)
    assert cpu_time.run_seconds(make_run(tmp_path, "bias", "tt", 1000.0, 1004.0, command=False)) == pytest.approx(4.0)


def test_benches_sum_in_minutes_and_sort_largest_first(tmp_path):
    for index, seconds in enumerate((60.0, 120.0, 90.0)):
        make_run(tmp_path, "det", f"run{index}", 0.0, seconds)
    make_run(tmp_path, "smallsig", "tt", 0.0, 600.0)
    found = cpu_time.bench_seconds(tmp_path)
    assert sorted(found["det"]) == pytest.approx([60.0, 90.0, 120.0])
    lines = cpu_time.table(found).splitlines()
    print("\n".join(lines))
    assert lines[2] == "| smallsig | 1 | 600 s | 10.0 |"
    assert lines[3] == "| det | 3 | 90 s | 4.5 |"
    assert lines[-1] == "| all | 4 | | 14.5 |"


def test_a_run_without_its_start_fails(tmp_path):
    folder = tmp_path / "det" / "tt"
    folder.mkdir(parents=True)
    (folder / "det.raw").write_text("raw\n")
    with pytest.raises(MeasurementError, match="start is unknown"):
        cpu_time.bench_seconds(tmp_path)


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        cpu_time.bench_seconds(tmp_path / "spec")
    with pytest.raises(MeasurementError, match="holds no run"):
        cpu_time.bench_seconds(tmp_path)
