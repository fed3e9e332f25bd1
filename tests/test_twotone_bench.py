# ---------------------------------------------------------------------------
# test_twotone_bench.py  known answers for make twotone's reading of a record
# ---------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("twotone", ROOT / "benches" / "twotone.py")
tt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tt)
meas = tt.meas

STEP = 10e-12


def record(path, a, c3, extra=None, gain=3.0, drop=None):
    """A wrdata table as the deck writes it: RF pins with two tones of peak a at 2.450 and
    2.451 GHz, IF of gain (x + c3 x^3) with x the tones at 10 and 11 MHz, cm flat;
    extra {Hz: peak} adds lines to the IF."""
    t = np.arange(0, 1.1e-6 + STEP / 2, STEP)
    vrf = a * np.cos(2 * np.pi * tt.F1 * t) + a * np.cos(2 * np.pi * tt.F2 * t + 0.5)
    x = a * np.cos(2 * np.pi * tt.IF1 * t) + a * np.cos(2 * np.pi * tt.IF2 * t + 0.5)
    vif = gain * (x + c3 * x ** 3)
    for f, amp in (extra or {}).items():
        vif = vif + amp * np.cos(2 * np.pi * f * t + 1.0)
    cols = {"time": t, "vif": vif, "vrf": vrf, "cm": np.full_like(t, 1.55)}
    if drop:
        cols.pop(drop)
    with open(path, "w") as f:
        f.write(" " + " ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(list(cols.values())), fmt="%.12e")
    return path


def test_level_of_a_cubic_gives_its_intercept(tmp_path):
    a, c3 = 0.08, -0.37
    v = tt.level_figures(record(tmp_path / "r.dat", a, c3))
    # linear resampling of 2.45 GHz from 10 ps steps reads (pi f h)^2 / 3 low: 0.017 dB
    assert v["p_pin_dbm"] == pytest.approx(meas.dbm_50(a), abs=0.03)
    assert v["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert v["im3_dbc"] == pytest.approx(20 * math.log10(0.75 * abs(c3) * a ** 2), abs=0.05)
    a_ip3 = math.sqrt(4 / (3 * abs(c3)))
    assert v["iip3_dbm"] == pytest.approx(meas.dbm_50(a_ip3), abs=0.05)


@pytest.mark.parametrize("f_more", [tt.IM_LO, tt.IM_HI])
def test_level_takes_the_worse_product_either_side(tmp_path, f_more):
    a, c3 = 0.08, -0.37
    im3 = 3.0 * 0.75 * abs(c3) * a ** 3
    v = tt.level_figures(record(tmp_path / "r.dat", a, c3, {f_more: 4 * im3}))
    worse, other = (("im3_lo_v", "im3_hi_v") if f_more == tt.IM_LO
                    else ("im3_hi_v", "im3_lo_v"))
    assert v[worse] > 2 * v[other]
    assert v["im3_v"] == v[worse]


def test_level_rejects_a_missing_column(tmp_path):
    with pytest.raises(meas.MeasError, match="no column 'vrf'"):
        tt.level_figures(record(tmp_path / "r.dat", 0.08, -0.37, drop="vrf"))
