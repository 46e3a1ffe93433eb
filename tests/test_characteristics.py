"""Characteristics table tests"""

import pytest

from doc import characteristics

MEASURED = [
    ("tt", True, {"gain_db": 13.8, "ip1db_dbm": -6.7, "pin_max_dbm": -3.5}),
    ("ss_hot", False, {"gain_db": 10.0, "ip1db_dbm": -3.8, "pin_max_dbm": -3.5}),
    ("ss_cold", False, {"gain_db": 12.3, "pin_max_dbm": -3.5}),
    ("ff_cold", False, {"gain_db": 16.6, "ip1db_dbm": -9.2, "pin_max_dbm": -3.5, "extra_db": 1.0}),
]


def test_extremes_and_typical():
    rows = {row.figure: row for row in characteristics.summarize(MEASURED)}
    assert list(rows) == ["gain_db", "ip1db_dbm", "pin_max_dbm", "extra_db"]
    gain = rows["gain_db"]
    assert (gain.minimum, gain.minimum_at, gain.typical, gain.maximum, gain.maximum_at) == (10.0, "ss_hot", 13.8, 16.6, "ff_cold")
    assert (rows["ip1db_dbm"].found, rows["ip1db_dbm"].runs) == (3, 4)
    assert rows["pin_max_dbm"].minimum_at == "every run"
    assert rows["extra_db"].typical is None


def test_ties_name_each_run():
    rows = characteristics.summarize([("a", True, {"x": 1.0}), ("b", False, {"x": 2.0}), ("c", False, {"x": 2.0})])
    assert rows[0].maximum_at == "b, c"


def test_markdown_table():
    lines = characteristics.table("compression", characteristics.summarize(MEASURED)).splitlines()
    assert lines[0] == "| compression figure | minimum | at | typical | maximum | at | runs |"
    assert lines[2] == "| gain_db | 10 | ss_hot | 13.8 | 16.6 | ff_cold | 4 of 4 |"
    assert lines[-1] == "| extra_db | 1 | ff_cold |  | 1 | ff_cold | 1 of 4 |"


@pytest.mark.parametrize("value, text", [(None, ""), (2.42244e-05, "2.422e-05"), (-6.74743, "-6.747")])
def test_numbers(value, text):
    assert characteristics.number(value) == text
