# ---------------------------------------------------------------------------
# test_model_meas.py  known-answer tests of the model bench's measurements
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("meas", ROOT / "benches" / "meas.py")
meas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(meas)


# ---- cubic fit -------------------------------------------------------------------
def test_cubic_fit_recovers_coefficients():
    x = np.linspace(-0.2, 0.2, 101)
    y = -0.0157 + 4.93 * x + 0.07 * x ** 2 - 1.59 * x ** 3
    a0, a1, a2, a3 = meas.cubic_fit(x, y)
    assert a0 == pytest.approx(-0.0157, abs=1e-12)
    assert a1 == pytest.approx(4.93, rel=1e-9)
    assert a2 == pytest.approx(0.07, rel=1e-6)
    assert a3 == pytest.approx(-1.59, rel=1e-9)      # sign and size of the cubic


def test_cubic_fit_least_squares_of_a_quintic():
    # x^5 on [-1, 1] projects onto x and x^3 as (10/9) x^3 - (5/21) x (Legendre)
    x = np.linspace(-1, 1, 20001)
    a0, a1, a2, a3 = meas.cubic_fit(x, x ** 5)
    assert a1 == pytest.approx(-5 / 21, abs=2e-4)
    assert a3 == pytest.approx(10 / 9, abs=2e-4)


@pytest.mark.parametrize("x, y, why", [
    ([0, 1, 2, 3, 4], [0, 1, 2, 3, 4], "too few"),
    ([1] * 8, list(range(8)), "does not vary"),
    ([0, 1, 2, 3, 4, 5, 6], [0, 1, 2, float("nan"), 4, 5, 6], "non-finite"),
    ([0, 1, 2, 3, 4, 5, 6], [0, 1, 2, 3, 4, 5], "different lengths"),
])
def test_cubic_fit_rejects_bad_sweeps(x, y, why):
    with pytest.raises(meas.MeasError, match=why):
        meas.cubic_fit(x, y)


# ---- IF pole ---------------------------------------------------------------------
def test_pole_of_a_single_pole_response():
    f = np.logspace(5, 10, 101)
    for fc in (37e6, 100e6):
        h = 5.2 / np.sqrt(1 + (f / fc) ** 2)
        assert meas.pole_hz(f, h) == pytest.approx(fc, rel=0.01)


def test_pole_missing_or_garbled():
    f = np.logspace(5, 7, 21)
    with pytest.raises(meas.MeasError, match="no -3 dB point"):
        meas.pole_hz(f, np.ones_like(f))
    with pytest.raises(meas.MeasError, match="rising positive"):
        meas.pole_hz(f[::-1], np.ones_like(f))
    with pytest.raises(meas.MeasError, match="zero response"):
        meas.pole_hz(f, np.zeros_like(f))


# ---- power and intercept ------------------------------------------------------------
def test_dbm_50():
    assert meas.dbm_50(0.01) == pytest.approx(-30.0, abs=1e-9)   # 10 mV peak: -30 dBm
    assert meas.dbm_50(0.02) == pytest.approx(-30.0 + 6.0206, abs=1e-3)
    with pytest.raises(meas.MeasError):
        meas.dbm_50(0.0)


def test_iip3_from_amplitudes():
    # IM3 60 dB below the fundamentals at -20 dBm a tone: IIP3 = -20 + 30 dBm
    assert meas.iip3_dbm(-20.0, 1.0, 1e-3) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(meas.MeasError):
        meas.iip3_dbm(-20.0, 1.0, 0.0)


def cubic_two_tone(c3, a, f1, f2, n=20000, t1=1e-6):
    """Samples of x + c3 x^3 for two tones of peak a."""
    t = np.arange(n + 1) * t1 / n
    x = a * np.sin(2 * np.pi * f1 * t) + a * np.sin(2 * np.pi * f2 * t)
    return t, x + c3 * x ** 3


def lines(amps, n=20000, t1=1e-6):
    """Samples of a sum of sines {frequency: peak}."""
    t = np.arange(n + 1) * t1 / n
    return t, sum(a * np.sin(2 * np.pi * f * t + 0.3) for f, a in amps.items())


def test_two_tone_of_a_cubic_gives_the_analytic_intercept():
    c3, a = -0.32, 0.05
    t, y = cubic_two_tone(c3, a, 10e6, 11e6)
    fund, im3 = meas.two_tone(t, y, 10e6, 11e6, 0.0, 1e-6)
    assert im3 == pytest.approx(0.75 * abs(c3) * a ** 3, rel=1e-3)
    # fundamentals grow by (9/4) c3 a^3 (compression with c3 < 0)
    assert fund == pytest.approx(a + 2.25 * c3 * a ** 3, rel=1e-6)
    p = meas.dbm_50(a)
    a_ip3 = math.sqrt(4 / (3 * abs(c3)))
    assert meas.iip3_dbm(p, fund, im3) == pytest.approx(meas.dbm_50(a_ip3), abs=0.02)


@pytest.mark.parametrize("lo, hi", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_two_tone_takes_the_worse_product_either_side(lo, hi):
    t, y = lines({9e6: lo, 10e6: 0.05, 11e6: 0.03, 12e6: hi})
    fund, im3 = meas.two_tone(t, y, 10e6, 11e6, 0.0, 1e-6)
    assert fund == pytest.approx(0.04, rel=1e-6)          # mean of the two tones
    assert im3 == pytest.approx(2e-4, rel=1e-4)


def test_two_tone_rejects_bad_tones_and_windows():
    t, y = cubic_two_tone(-0.3, 0.05, 10e6, 11e6)
    with pytest.raises(meas.MeasError):
        meas.two_tone(t, y, 11e6, 10e6, 0.0, 1e-6)           # swapped
    with pytest.raises(meas.MeasError):
        meas.two_tone(t, y, 10e6, 11e6, 0.0, 0.75e-6)        # not whole periods
    with pytest.raises(meas.MeasError):
        meas.two_tone(t, y, 10e6, 11e6, 0.0, 2e-6)           # beyond the data


# ---- the model bench's RF cubic: level and sign -------------------------------------
def _model():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def _fake_runs(m, monkeypatch, readings):
    """rf_products replaced by readings {level: (complex c3, im3 dBc)}; the levels asked."""
    asked = []

    def fake(wd, f_if, level):
        asked.append(level)
        c, im3 = readings(level)
        return c, {"rf_tone_dbm": level - 0.2, "rf_im3_dbc": im3, "c3_rf_lower": 0,
                   "c3_rf_upper": 0, "c3_rf_deg": 0}
    monkeypatch.setattr(m, "rf_products", fake)
    return asked


@pytest.mark.parametrize("c3_dc", [-0.16, 0.16])
def test_rf_cubic_one_run_in_the_cubic_takes_the_dc_sign(monkeypatch, c3_dc):
    m = _model()
    asked = _fake_runs(m, monkeypatch, lambda level: (-0.1 - 0.36j, -45.3))
    c3, rf = m.rf_cubic("wd", 100e6, c3_dc)
    assert asked == [m.RF_LEVEL_DBM]
    assert rf["rf_runs"] == 1
    assert c3 == pytest.approx(math.copysign(abs(-0.1 - 0.36j), c3_dc), rel=1e-12)


def test_rf_cubic_past_the_cubic_runs_once_more_lower(monkeypatch):
    m = _model()
    first = m.RF_LEVEL_DBM
    asked = _fake_runs(m, monkeypatch,
                       lambda level: (13.1 + 1j, -18.0) if level == first else (53.3, -30.3))
    c3, rf = m.rf_cubic("wd", 100e6, 22.2)
    # -18 dBc aimed at -45 dBc as if 2 dB a dB: 13.5 dB lower
    assert asked == [first, pytest.approx(first - 13.5)]
    assert rf["rf_runs"] == 2 and rf["rf_im3_dbc"] == -30.3
    assert c3 == pytest.approx(53.3)
