# ---------------------------------------------------------------------------
# test_twotone_meas.py  known answers for the two-tone measurements
# ---------------------------------------------------------------------------
import cmath
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("twotone_meas",
                                               ROOT / "benches" / "twotone_meas.py")
tm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tm)
meas = tm.meas


# ---- phasors -----------------------------------------------------------------------
def test_phasors_amplitude_and_phase():
    t = np.linspace(0, 100e-9, 20001)
    y = 0.3 * np.cos(2 * np.pi * 20e6 * t + 0.7) + 0.02 * np.cos(2 * np.pi * 10e6 * t - 2.0)
    x20, x10, x30 = tm.phasors(t, [y, y, y], [20e6, 10e6, 30e6], 0, 100e-9)
    assert abs(x20) == pytest.approx(0.3, rel=1e-6)
    assert cmath.phase(x20) == pytest.approx(0.7, abs=1e-6)
    assert abs(x10) == pytest.approx(0.02, rel=1e-5)
    assert cmath.phase(x10) == pytest.approx(-2.0, abs=1e-5)
    assert abs(x30) < 1e-8


@pytest.mark.parametrize("ys, freqs, t1, why", [
    ("one", [20e6, 30e6], 100e-9, "one column for each"),
    ("one", [-20e6], 100e-9, "must be > 0"),
    ("one", [20e6, 30e6, 15e6], 100e-9, "whole number"),      # 1.5 periods of 15 MHz
    ("one", [20e6], 200e-9, "outside the data"),
])
def test_phasors_reject_bad_input(ys, freqs, t1, why):
    t = np.linspace(0, 100e-9, 20001)
    y = np.cos(2 * np.pi * 20e6 * t)
    cols = [y] if len(freqs) == 2 else [y] * len(freqs)
    with pytest.raises(meas.MeasError, match=why):
        tm.phasors(t, cols, freqs, 0, t1)


# ---- the cubic from the IM3 products --------------------------------------------------
def chain(c3, a1, a2, f1, f2, f_pole, gain=3.1, n=4096, period=100e-9):
    """IF record of y = x + c3 x^3 through gain and a single pole, the tones at the IF
    frequencies (as after an ideal downconversion), phases 0.4 and -1.1 rad."""
    t = np.arange(n) * period / n
    x = a1 * np.cos(2 * np.pi * f1 * t + 0.4) + a2 * np.cos(2 * np.pi * f2 * t - 1.1)
    spec = np.fft.rfft(x + c3 * x ** 3)
    f = np.fft.rfftfreq(n, period / n)
    y = np.fft.irfft(spec * gain / (1 + 1j * f / f_pole), n)
    return np.append(t, period), np.append(y, y[0])


@pytest.mark.parametrize("c3", [-0.35, 0.8])
def test_cubic_from_products_known_answer(c3):
    a1, a2, fp = 0.08, 0.06, 100e6
    t, y = chain(c3, a1, a2, 20e6, 30e6, fp)
    x1, x2, xl, xh = tm.phasors(t, [y] * 4, [20e6, 30e6, 10e6, 40e6], 0, 100e-9)
    h = [tm.pole(f, fp) for f in (20e6, 30e6, 10e6, 40e6)]
    c_lo, c_hi = tm.cubic_from_products(x1, x2, xl, xh, a1, a2, h)
    assert tm.signed(c_lo) == pytest.approx(c3, rel=1e-3)
    assert tm.signed(c_hi) == pytest.approx(c3, rel=1e-3)
    assert abs(cmath.phase(c_lo if c3 > 0 else -c_lo)) < 0.01     # delay-free ratio


def test_cubic_without_the_pole_correction_reads_the_pole():
    # a pole at 25 MHz: ignoring it misreads the lower product by |H(20)|^2/|H(10)H(30)|
    a1, a2, fp = 0.05, 0.05, 25e6
    t, y = chain(-0.4, a1, a2, 20e6, 30e6, fp)
    x1, x2, xl, xh = tm.phasors(t, [y] * 4, [20e6, 30e6, 10e6, 40e6], 0, 100e-9)
    raw, _ = tm.cubic_from_products(x1, x2, xl, xh, a1, a2)
    h = [tm.pole(f, fp) for f in (20e6, 30e6, 10e6, 40e6)]
    right, _ = tm.cubic_from_products(x1, x2, xl, xh, a1, a2, h)
    assert tm.signed(right) == pytest.approx(-0.4, rel=0.01)
    assert abs(raw / right) == pytest.approx(abs(h[2] * h[1] / h[0] ** 2), rel=1e-3)


def test_cubic_rejects_missing_input():
    with pytest.raises(meas.MeasError, match="zero fundamental"):
        tm.cubic_from_products(0j, 1 + 0j, 1e-3, 1e-3, 0.1, 0.1)
    with pytest.raises(meas.MeasError, match="zero tone amplitude"):
        tm.cubic_from_products(1 + 0j, 1 + 0j, 1e-3, 1e-3, 0.0, 0.1)
    with pytest.raises(meas.MeasError, match="non-finite"):
        tm.signed(complex(float("nan"), 0))


@pytest.mark.parametrize("lo, hi", [(-0.2 + 0.01j, -0.5 - 0.02j), (-0.5 - 0.02j, -0.2 + 0.01j)])
def test_worse_takes_the_larger_product_either_side(lo, hi):
    assert tm.signed(tm.worse(lo, hi)) == pytest.approx(-abs(-0.5 - 0.02j), rel=1e-12)


def test_signed_keeps_the_sign_of_the_real_part():
    assert tm.signed(-0.3 + 0.4j) == pytest.approx(-0.5)
    assert tm.signed(0.3 - 0.4j) == pytest.approx(0.5)


# ---- slope and intercept -----------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_im3_slope_either_order(order):
    levels = [(-16.0, 1e-5), (-10.0, 1e-5 * 10 ** (18 / 20))]     # 18 dB for 6 dB
    (pa, ia), (pb, ib) = levels[::order]
    assert tm.im3_slope(pa, ia, pb, ib) == pytest.approx(3.0, abs=1e-12)


def test_im3_slope_of_a_floor_and_bad_levels():
    assert tm.im3_slope(-16, 1e-5, -10, 2e-5) == pytest.approx(20 * math.log10(2) / 6)
    with pytest.raises(meas.MeasError, match="not at least 1 dB apart"):
        tm.im3_slope(-10, 1e-5, -10, 2e-5)
    with pytest.raises(meas.MeasError, match="zero IM3"):
        tm.im3_slope(-16, 0.0, -10, 2e-5)


def test_check_slope():
    assert tm.check_slope(2.85, 0.2, -16, -10) == 2.85
    with pytest.raises(meas.MeasError, match="1.000 dB/dB"):
        tm.check_slope(1.0, 0.2, -10, -16)
    with pytest.raises(meas.MeasError, match="3.300"):
        tm.check_slope(3.3, 0.2, -16, -10)


def test_iip3_of_a_cubic():
    # c3 = -4/3 per V^2 puts the intercept at 1 V peak: 10 dBm in 50 ohm
    assert tm.iip3_from_cubic(-4 / 3) == pytest.approx(10.0, abs=1e-9)
    assert tm.iip3_from_cubic(4 / 3 / 4) == pytest.approx(10.0 + 6.0206, abs=1e-3)
    with pytest.raises(meas.MeasError):
        tm.iip3_from_cubic(0.0)


def test_two_tone_intercept_of_a_cubic_chain_matches_the_closed_form():
    # the row's reading (mean fundamental, worse product) against 4/(3|c3|), pole included
    c3, a, fp = -0.16, 0.05, 100e6
    t, y = chain(c3, a, a, 20e6, 30e6, fp, n=8192)
    fund, im3 = meas.two_tone(t, y, 20e6, 30e6, 0, 100e-9)
    x1, x2, xl, xh = tm.phasors(t, [y] * 4, [20e6, 30e6, 10e6, 40e6], 0, 100e-9)
    h = [tm.pole(f, fp) for f in (20e6, 30e6, 10e6, 40e6)]
    c = tm.signed(tm.worse(*tm.cubic_from_products(x1, x2, xl, xh, a, a, h)))
    assert tm.iip3_from_cubic(c) == pytest.approx(tm.iip3_from_cubic(c3), abs=0.05)
    # the raw reading leans on the pole (10 and 40 MHz against 20 and 30): within 0.5 dB
    assert meas.iip3_dbm(meas.dbm_50(a), fund, im3) == pytest.approx(
        tm.iip3_from_cubic(c3), abs=0.5)
