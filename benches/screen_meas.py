# ---------------------------------------------------------------------------
# screen_meas.py  verdicts and margins of the production screen's run
# ---------------------------------------------------------------------------
"""Figures of the screen bench from its wrdata file.

    screen_meas.py FILE --levels V [V ...] --name NAME

FILE holds the columns time, vif (ifp - ifn), vrf (rfp - rfn), thh and thl (the
thresholds at the pins, thhp - thhn and thlp - thln), strb, polr, dn, p0, p1 (strobe,
pol, done, pass_pol0, pass_pol1), v0p1 and v0p0 (the tester's held zero-RF readings)
and v12 (vdd12). Each level V (volts at the RF pins, in the order run) is one sequence:
a strobe at pol 0, then one at pol 1, then done.

Printed:
    NAME          verdicts that fail: pass_pol0 or pass_pol1 read 0 when done rises,
                  two for a sequence whose done never rises (0 = the part passed)
    margin_mv     the worst of the readings' margins
    margin_<level>_pol<p>_mv   s (ifp - ifn) 1 ns before the strobe rises, against the
                  nearer threshold there, positive inside the window; s = +1 at pol 1
    gain_<level>_pol<p>        (s (ifp - ifn) - s v0_pol) / (rfp - rfn) there
    gain_min, gain_max, v0_pol1_mv, v0_pol0_mv
Logic levels are read against half of vdd12. A strobe count other than two a level, a
strobe at the wrong polarity, a level off by more than 10 %, or more done rises than
levels is a broken run: nothing is printed and the exit code is 1.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402  (read_wrdata, column, time_axis, data_path, MeasError)

COLUMNS = ("vif", "vrf", "thh", "thl", "strb", "polr", "dn", "p0", "p1", "v0p1", "v0p0", "v12")
BEFORE_STROBE = 1e-9       # readings taken this long before a strobe rises
AFTER_DONE = 4e-9          # verdicts read this long after done rises
LEVEL_TOL = 0.1            # level at the pins against the level named


def rises(t, y, half):
    """Times where y crosses half upwards, linearly interpolated."""
    hi = y > half
    k = np.nonzero(~hi[:-1] & hi[1:])[0]
    return t[k] + (half - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def level_name(v):
    return f"{'p' if v > 0 else 'm'}{abs(v) * 1e3:.0f}"


def screen(tab, path, levels):
    """[(name, value)] of the run, rejects first."""
    t = meas.time_axis(tab, path)
    col = {c: meas.column(tab, c, path) for c in COLUMNS}
    at = lambda c, x: float(np.interp(x, t, col[c]))
    half = col["v12"][-1] / 2
    if not half > 0.3:
        raise meas.MeasError(f"{path}: vdd12 reads {2 * half:.3g} V at the end")
    strobes = rises(t, col["strb"], half)
    if len(strobes) != 2 * len(levels):
        raise meas.MeasError(f"{path}: {len(strobes)} strobes, expected {2 * len(levels)}")
    dones = rises(t, col["dn"], half)
    if len(dones) > len(levels):
        raise meas.MeasError(f"{path}: done rises {len(dones)} times for {len(levels)} levels")

    figures, margins, gains = [], [], []
    for k, ts in enumerate(strobes):
        v, pol = levels[k // 2], k % 2
        tr = ts - BEFORE_STROBE
        if tr < t[0]:
            raise meas.MeasError(f"{path}: strobe {k + 1} at {ts:.6g} s, before the data")
        if (at("polr", tr) > half) != bool(pol):
            raise meas.MeasError(f"{path}: strobe {k + 1} at {ts:.6g} s is not at pol {pol}")
        vrf = at("vrf", tr)
        if not abs(vrf - v) <= LEVEL_TOL * abs(v):
            raise meas.MeasError(f"{path}: strobe {k + 1}: RF {vrf:.4g} V at the pins, "
                                 f"level {v:.4g} V expected")
        s = 1 if pol else -1
        x = s * at("vif", tr)
        margin = min(at("thh", tr) - x, x - at("thl", tr))
        gain = (x - s * at("v0p1" if pol else "v0p0", tr)) / vrf
        margins.append(margin)
        gains.append(gain)
        tag = f"{level_name(v)}_pol{pol}"
        figures += [(f"margin_{tag}_mv", 1e3 * margin), (f"gain_{tag}", gain)]

    rejects = 0
    for j in range(len(levels)):
        if j < len(dones):
            tv = min(dones[j] + AFTER_DONE, t[-1])
            rejects += int(at("p0", tv) <= half) + int(at("p1", tv) <= half)
        else:
            rejects += 2
    return ([("rejects", rejects), ("margin_mv", 1e3 * min(margins)),
             ("gain_min", min(gains)), ("gain_max", max(gains)),
             ("v0_pol1_mv", 1e3 * col["v0p1"][-1]), ("v0_pol0_mv", 1e3 * col["v0p0"][-1])]
            + figures)


def main(argv=None):
    p = argparse.ArgumentParser(prog="screen_meas.py", description=__doc__.splitlines()[0])
    p.add_argument("file")
    p.add_argument("--levels", type=meas.finite, nargs="+", required=True)
    p.add_argument("--name", type=meas.figure_name, required=True)
    o = p.parse_args(argv)
    try:
        if any(v == 0 for v in o.levels):
            raise meas.MeasError("a level of 0 V has no gain")
        path = meas.data_path(o.file)
        figures = screen(meas.read_wrdata(path), path, o.levels)
        figures[0] = (o.name, figures[0][1])
        bad = [n for n, x in figures if not math.isfinite(x)]
        if bad:
            raise meas.MeasError(f"non-finite result for {', '.join(bad)}")
    except meas.MeasError as e:
        print(f"screen_meas.py: {e}", file=sys.stderr)
        return 1
    for n, x in figures:
        print(f"{n} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
