"""Envelope model tests"""

import numpy as np
import pytest

from eurypa import wiring
from eurypa.errors import MeasurementError
from model import envelope

LEVELS_DBM = np.array([-20.0, -11.5, -10.5, -9.5, -8.5, -7.5, -6.5, -5.5, -4.5, -3.5])

# Rapp and Saleh laws near the amplifier's own, phase advancing or lagging with drive
RAPP = {"gain_db": 13.0, "saturation_dbm": 10.0, "sharpness": 1.5}
SALEH = {"phase_deg": -30.0, "phase_scale": 6.0, "phase_knee": 0.8, "phase_order": 1.0}


def rapp_saleh(sign):
    return envelope.Amplifier(**RAPP, **dict(SALEH, phase_scale=sign * SALEH["phase_scale"]))


def sweep_of(law, levels=LEVELS_DBM):
    r = envelope.envelope(levels)
    gain = law.complex_gain(r)
    return levels, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


# Fit

@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_rapp_and_saleh(sign):
    law = rapp_saleh(sign)
    fitted = envelope.fit(*sweep_of(law))

    # compare the parameters of the gain law
    assert fitted.gain_db == pytest.approx(RAPP["gain_db"], abs=1e-4)
    assert fitted.saturation_dbm == pytest.approx(RAPP["saturation_dbm"], abs=1e-3)
    assert fitted.sharpness == pytest.approx(RAPP["sharpness"], rel=1e-4)

    # compare the phase change over the sweep, which must keep its sign
    fine = envelope.envelope(np.linspace(-20, -3.5, 200))
    change = fitted.phase(fine) - fitted.phase(fine[0])
    assert np.max(np.abs(change - (law.phase(fine) - law.phase(fine[0])))) < 1e-3
    assert np.sign(change[-1]) == sign
    assert envelope.residuals(fitted, *sweep_of(law)) == pytest.approx((0, 0), abs=1e-4)


def test_rapp_compression_point_matches_closed_form():
    law = rapp_saleh(1)
    p = RAPP["sharpness"]
    u = (10 ** (2 * p / 20) - 1) ** (1 / (2 * p))
    op1db = RAPP["saturation_dbm"] + 20 * np.log10(u) - 1
    ip1db, found = envelope.compression_point(law)
    assert found == pytest.approx(op1db, abs=1e-6)
    assert ip1db == pytest.approx(op1db - RAPP["gain_db"] + 1, abs=1e-6)


def test_phase_is_held_above_the_sweep():
    fitted = envelope.fit(*sweep_of(rapp_saleh(1)))
    top = fitted.phase(envelope.envelope(LEVELS_DBM[-1]))
    assert fitted.phase(envelope.envelope([0.0, 10.0])) == pytest.approx([top, top])


# Two tones

def test_two_tone_of_cubic_law_matches_closed_form():
    law = envelope.Cubic(a1=4.0 + 1.0j, a3=-0.6 * np.exp(0.4j))
    amplitude = 0.3
    result = envelope.two_tone(law, amplitude)
    tone = law.a1 * amplitude + 3 * law.a3 * amplitude ** 3
    product = law.a3 * amplitude ** 3
    assert result.imd3_dbc == pytest.approx(20 * np.log10(abs(product) / abs(tone)), abs=1e-9)
    assert result.output_dbm == pytest.approx(10 * np.log10(2 * abs(tone) ** 2), abs=1e-9)


@pytest.mark.parametrize("back_off_db", [6.0, 10.0])
def test_imd3_at_back_off_of_cubic_law(back_off_db):
    a1, a3 = 4.0, -0.5
    law = envelope.Cubic(a1=a1, a3=a3)

    # compression point in closed form
    r2 = a1 * (1 - 10 ** (-1 / 20)) / abs(a3)
    op1db = 10 * np.log10(r2 * (a1 + a3 * r2) ** 2)
    assert envelope.compression_point(law)[1] == pytest.approx(op1db, abs=1e-6)

    # tone amplitude that gives OP1dB less the back-off over both tones
    tone = np.sqrt(10 ** ((op1db - back_off_db) / 10) / 2)
    roots = np.roots([3 * a3, 0, a1, -tone])
    amplitude = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    expected = 20 * np.log10(abs(a3) * amplitude ** 3 / tone)

    result = envelope.imd3_at_back_off(law, back_off_db)
    assert result.output_dbm == pytest.approx(op1db - back_off_db, abs=1e-6)
    assert result.imd3_dbc == pytest.approx(expected, abs=1e-6)


# Bad sweeps

@pytest.mark.parametrize("change, message", [
    (lambda levels, gain, phase: (levels, None, phase), "no gain column"),
    (lambda levels, gain, phase: (levels, gain[:-1], phase), "differ in length"),
    (lambda levels, gain, phase: (levels[:3], gain[:3], phase[:3]), "needs at least 4"),
    (lambda levels, gain, phase: (levels, np.where(levels > -6, np.nan, gain), phase), "not a finite number"),
    (lambda levels, gain, phase: (levels[::-1], gain, phase), "must rise"),
    (lambda levels, gain, phase: (levels, gain, ["x"] * len(levels)), "not a number"),
])
def test_bad_sweep_is_refused(change, message):
    with pytest.raises(envelope.SweepError, match=message):
        envelope.fit(*change(*sweep_of(rapp_saleh(1))))


# Model file and wiring

def test_model_file_round_trip(tmp_path):
    models = {"on": envelope.fit(*sweep_of(rapp_saleh(1))), "off": envelope.fit(*sweep_of(rapp_saleh(-1)))}
    envelope.save(tmp_path / "model.json", models, corner="tt")
    loaded, record = envelope.load(tmp_path / "model.json")
    assert loaded == models and record["corner"] == "tt"
    (tmp_path / "bad.json").write_text('{"models": {"on": {"gain_db": 1}}}')
    with pytest.raises(MeasurementError, match="not a model file"):
        envelope.load(tmp_path / "bad.json")


EXTRACTED = """\
.subckt cell A B VSS
X0 A n1 VSS npn13g2 nx=1
C0 A B 2f
C1 A n1 3e-15
C2 n1 n2 5f
C3 n1 VSS 7f
C4 B VSS 1f
+
.ends cell
"""

SCHEMATIC = """\
* cell
.subckt cell a b vss
xq a inner vss npn13G2 Nx=1
.ends cell
"""


def test_wiring_is_lumped_at_ports():
    lumped = wiring.lump(EXTRACTED, "cell")
    assert lumped.between == pytest.approx({("a", "b"): 2e-15, ("a", "vss"): 3e-15, ("b", "vss"): 1e-15})
    assert lumped.inner_dropped == pytest.approx(12e-15) and lumped.inner_nets == 2
    annotated = wiring.annotate(SCHEMATIC, lumped)
    assert annotated.splitlines()[-2] == "cwire2 b vss 1e-15"
    assert annotated.splitlines()[-1] == ".ends cell"
