"""Unmeasured row tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from bench import unmeasured
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "main"


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "bench.unmeasured", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def test_measured_rows_pass_and_a_miss_is_no_error():
    # the compression table holds a missed row, which is a figure all the same
    text = (CASES / "measured.md").read_text()
    assert "| missed |" in text
    assert unmeasured.unmeasured_rows(text) == []
    assert run(CASES / "measured.md").returncode == 0


def test_unmeasured_rows_fail():
    found = unmeasured.unmeasured_rows((CASES / "unmeasured.md").read_text())
    assert len(found) == 2 and found[0].startswith("pair current after a 100 us ramp")
    done = run(CASES / "unmeasured.md")
    assert done.returncode == 1
    assert done.stdout.count("not measured: ") == 2


@pytest.mark.parametrize("text, message", [("", "no header"), ("| Row | Limit |\n|---|---|\n| a | b |\n", "no header"),
                                           ("| Row | Status |\n|---|---|\n", "no row"),
                                           ("| Row | Status |\n|---|---|\n| a | met | x |\n", "3 cells")])
def test_garbled_tables_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        unmeasured.unmeasured_rows(text)


def test_missing_table_fails(tmp_path):
    done = run(tmp_path / "table.md")
    assert done.returncode == 1 and "cannot be read" in done.stderr
