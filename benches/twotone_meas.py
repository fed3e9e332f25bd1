# ---------------------------------------------------------------------------
# twotone_meas.py  two-tone measurements: phasors, IM3, cubic, slope
# ---------------------------------------------------------------------------
"""Two tones through the mixer: what the model bench and `make twotone` read.

With x = a1 cos(w1 t + p1) + a2 cos(w2 t + p2) at the RF pins and y = x + c3 x^3 ahead
of a linear path K(f) to the IF, the IF phasors are

    X1 = K(f1) a1 e^(j p1),  X2 = K(f2) a2 e^(j p2)
    X_lo (at 2 f1 - f2) = K(f_lo) (3/4) c3 a1^2 a2 e^(j (2 p1 - p2)), X_hi likewise,

so c3 = (4/3) X_lo X2 / (X1^2 a2^2 k_lo), k_lo = K(f_lo) K(f2) / K(f1)^2, in which the
tones' phases, the LO's phase and any delay cancel (f_lo + f2 - 2 f1 = 0 at the IF when
every tone lies above the LO); only the IF response's shape is left in k_lo.
"""
import math

import numpy as np

import meas
from meas import MeasError


def phasors(t, ys, freqs, t0, t1, per_period=meas.DATA_PER_PERIOD):
    """Complex peak amplitudes A e^(j phi) of ys[i] = A cos(2 pi f t + phi) + ... at
    freqs[i], over the same window of whole periods of every frequency."""
    if len(ys) != len(freqs) or not freqs:
        raise MeasError("one column for each frequency, at least one")
    if not all(f > 0 for f in freqs):
        raise MeasError("frequencies must be > 0")
    meas.check_window(t, t0, t1, "tone")
    cycles = max(meas.whole_periods(f, t0, t1) for f in freqs)
    meas.check_density(t, t0, t1, max(freqs), per_period)
    inside = int(np.count_nonzero((t >= t0) & (t <= t1)))
    n = max(meas.GRID_PER_PERIOD * cycles, inside)
    tg = t0 + (t1 - t0) * np.arange(n) / n
    out = []
    for y, f in zip(ys, freqs):
        yg = np.interp(tg, t, y)
        ph = 2 * np.pi * f * tg
        out.append(complex(2 / n * (yg @ np.cos(ph)), -2 / n * (yg @ np.sin(ph))))
    return out


def pole(f, f_pole):
    """Single-pole response 1 / (1 + j f / f_pole)."""
    if not f_pole > 0:
        raise MeasError("the IF pole must be > 0")
    return 1 / (1 + 1j * f / f_pole)


def cubic_from_products(x1, x2, x_lo, x_hi, a1, a2, h=(1, 1, 1, 1)):
    """Complex estimates of c3 from the lower (2 f1 - f2) and the upper (2 f2 - f1)
    product. x1, x2, x_lo, x_hi are IF phasors, a1 and a2 the tones' peak amplitudes at
    the pins, h the IF response at f1, f2, f_lo, f_hi (only their ratios count)."""
    h1, h2, h_lo, h_hi = h
    if not (a1 > 0 and a2 > 0):
        raise MeasError("zero tone amplitude at the pins")
    if x1 == 0 or x2 == 0:
        raise MeasError("zero fundamental at the IF: no reference for IM3")
    if 0 in (h1, h2, h_lo, h_hi):
        raise MeasError("zero IF response")
    c_lo = c_hi = 0
    for _ in range(3):
        # the fundamentals as without the cubic: x1 carries 1 + (3/4) c3 (a1^2 + 2 a2^2)
        y1 = x1 / (1 + 0.75 * c_lo * (a1 ** 2 + 2 * a2 ** 2))
        y2 = x2 / (1 + 0.75 * c_lo * (a2 ** 2 + 2 * a1 ** 2))
        c_lo = 4 / 3 * x_lo * y2 / (y1 ** 2 * a2 ** 2) / (h_lo * h2 / h1 ** 2)
        y1 = x1 / (1 + 0.75 * c_hi * (a1 ** 2 + 2 * a2 ** 2))
        y2 = x2 / (1 + 0.75 * c_hi * (a2 ** 2 + 2 * a1 ** 2))
        c_hi = 4 / 3 * x_hi * y1 / (y2 ** 2 * a1 ** 2) / (h_hi * h1 / h2 ** 2)
    return c_lo, c_hi


def signed(c):
    """|c| with the sign of its real part: the product's size, and whether it
    compresses (negative) or expands."""
    if not (math.isfinite(c.real) and math.isfinite(c.imag)):
        raise MeasError("non-finite cubic estimate")
    return math.copysign(abs(c), c.real) if c.real else abs(c)


def worse(c_lo, c_hi):
    """The estimate of the larger product (the worse side, as the iip3 row reads)."""
    return c_lo if abs(c_lo) >= abs(c_hi) else c_hi


def im3_slope(p_a, im3_a, p_b, im3_b):
    """IM3 against tone power, dB/dB, between two levels given in either order."""
    if not (im3_a > 0 and im3_b > 0):
        raise MeasError("zero IM3 at a level: no slope")
    if not (math.isfinite(p_a) and math.isfinite(p_b)) or abs(p_b - p_a) < 1:
        raise MeasError(f"levels {p_a:.3g} and {p_b:.3g} dBm are not at least 1 dB apart")
    return 20 * math.log10(im3_b / im3_a) / (p_b - p_a)


def check_slope(slope, tol, p_a, p_b):
    """A 3:1 slope within tol, or the reason why not."""
    if not abs(slope - 3) <= tol:
        lo, hi = sorted((p_a, p_b))
        raise MeasError(f"IM3 rises {slope:.3f} dB/dB between {lo:.1f} and {hi:.1f} dBm, "
                        f"not 3 +- {tol}: at the run's floor or past the cubic")
    return slope


def iip3_from_cubic(c3):
    """IIP3 of the cubic alone, dBm of the differential pin voltage in 50 ohm."""
    if not (math.isfinite(c3) and c3 != 0):
        raise MeasError("no cubic term: no intercept")
    return meas.dbm_50(math.sqrt(4 / (3 * abs(c3))))
