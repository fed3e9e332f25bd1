# ---------------------------------------------------------------------------
# test_model_sweep.py  known-answer tests of the model sweep's measurements
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_sweep", ROOT / "benches" / "model_sweep.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)
MeasError = sweep.meas.MeasError


def cubic_gain_db(levels, c3, g=4.9):
    """Single-tone gain of g (x + c3 x^3) at each level, dB."""
    a = np.array([sweep.peak_of_dbm(p) for p in levels])
    return 20 * np.log10(g * (1 + 0.75 * c3 * a ** 2))


# ---- 1 dB compression ------------------------------------------------------------
def test_compression_point_interpolates_the_crossing():
    # drops 0, 0, 0.5, 1.5, 2 dB: 1 dB falls half-way from level 2 to level 3
    assert sweep.compression_point([0, 1, 2, 3, 4], [10, 10, 9.5, 8.5, 8]) == pytest.approx(2.5)


def test_compression_point_of_a_cubic():
    c3 = -0.32
    levels = np.arange(-40.0, 13.0, 1.0)
    p1db = sweep.compression_point(levels, cubic_gain_db(levels, c3))
    assert p1db == pytest.approx(sweep.cubic_p1db_dbm(c3), abs=0.05)
    assert p1db == pytest.approx(6.56, abs=0.05)         # 0.67 V peak in 50 ohm


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_compression_point_takes_the_first_crossing_in_either_order(order):
    levels = np.array([0.0, 1, 2, 3, 4, 5])
    gains = np.array([10.0, 9.8, 8.8, 9.5, 8.0, 7.0])     # dips, recovers, falls again
    assert sweep.compression_point(levels[order], gains[order]) == pytest.approx(1.8)


@pytest.mark.parametrize("levels, gains, why", [
    ([0, 1, 2, 3], [10, 10.2, 10.5, 11], "no 1 dB compression"),
    ([0, 1, 2], [10, 9], "differ in length"),
    ([0, 1], [10, 8], "need at least 3"),
    ([0, 1, 2, 3], [10, float("nan"), 8, 7], "non-finite"),
    ([0, 1, 1, 3], [10, 9.5, 9, 7], "repeated"),
])
def test_compression_point_rejects_bad_sweeps(levels, gains, why):
    with pytest.raises(MeasError, match=why):
        sweep.compression_point(levels, gains)


# ---- two-tone intercept -------------------------------------------------------------
def cubic_two_tone(levels, c3, g=4.9, floor=0.0):
    """Fundamental and IM3 of g (x + c3 x^3) for two tones at each level, over a floor."""
    a = np.array([sweep.peak_of_dbm(p) for p in levels])
    fund = g * a * (1 + 2.25 * c3 * a ** 2)
    im3 = np.maximum(g * 0.75 * abs(c3) * a ** 3, floor)
    return fund, im3


def test_intercept_of_a_cubic_above_its_floor():
    c3 = -0.32
    levels = np.arange(-60.0, 7.0, 2.0)
    fund, im3 = cubic_two_tone(levels, c3, floor=1e-9)
    iip3, used = sweep.intercept(levels, fund, im3)
    assert iip3 == pytest.approx(sweep.cubic_iip3_dbm(c3), abs=0.02)
    assert iip3 == pytest.approx(16.19, abs=0.05)          # sqrt(4 / (3 0.32)) V peak
    assert min(used) > -50                                 # floor levels left out
    assert max(used) < 0                                   # compressed levels left out


def test_intercept_in_either_order():
    levels = np.arange(-40.0, 1.0, 2.0)
    fund, im3 = cubic_two_tone(levels, -0.5)
    forward = sweep.intercept(levels, fund, im3)
    backward = sweep.intercept(levels[::-1], fund[::-1], im3[::-1])
    assert forward[0] == pytest.approx(backward[0], abs=1e-12)
    assert forward[1] == backward[1]


@pytest.mark.parametrize("change, why", [
    (lambda p, f, i: (p, f, i * 0), "zero fundamental or IM3"),
    (lambda p, f, i: (p, f[:-1], i), "differ in length"),
    (lambda p, f, i: (p, np.where(p == -30, np.nan, f), i), "non-finite"),
    (lambda p, f, i: (p, f, np.full_like(i, 1e-6)), "numerical floor"),
    (lambda p, f, i: (p[:2], f[:2], i[:2]), "need at least 3"),
])
def test_intercept_rejects_bad_sweeps(change, why):
    levels = np.arange(-40.0, 1.0, 2.0)
    fund, im3 = cubic_two_tone(levels, -0.32)
    with pytest.raises(MeasError, match=why):
        sweep.intercept(*change(levels, fund, im3))


# ---- bow and spectrum ------------------------------------------------------------------
def test_bow_of_a_quadratic():
    x = np.linspace(-0.25, 0.25, 501)
    assert sweep.bow(x, 0.01 + 5 * x + 2 * x ** 2 - 1.6 * x ** 3) == pytest.approx(0.16)
    assert sweep.bow(x, 5 * x - 2 * x ** 2) == pytest.approx(-0.16)


def test_bow_rejects_short_or_falling_sweeps():
    x = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasError, match="does not rise"):
        sweep.bow(x, 5 * x)
    x = np.linspace(0.25, -0.25, 101)
    with pytest.raises(MeasError, match="does not rise"):
        sweep.bow(x, 5 * x)


def test_spectrum_reads_each_line():
    t = np.linspace(0, 1.2e-6, 120001)
    y = 0.2 + 0.5 * np.sin(2 * np.pi * 3e6 * t) + 0.01 * np.cos(2 * np.pi * 7e6 * t)
    f, amp = sweep.spectrum(t, y, 0.1e-6, 1.1e-6, 1e6)
    assert f[3] == pytest.approx(3e6) and f[7] == pytest.approx(7e6)
    assert amp[0] == pytest.approx(0.2, rel=1e-6)
    assert amp[3] == pytest.approx(0.5, rel=1e-4)
    assert amp[7] == pytest.approx(0.01, rel=1e-3)
    assert amp[5] < 1e-6


def test_spectrum_needs_whole_periods_inside_the_data():
    t = np.linspace(0, 1.2e-6, 12001)
    y = np.sin(2 * np.pi * 3e6 * t)
    with pytest.raises(MeasError, match="whole number"):
        sweep.spectrum(t, y, 0.1e-6, 0.85e-6, 1e6)
    with pytest.raises(MeasError, match="outside the data"):
        sweep.spectrum(t, y, 0.5e-6, 1.5e-6, 1e6)
