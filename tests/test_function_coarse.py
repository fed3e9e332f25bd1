# ---------------------------------------------------------------------------
# test_function_coarse.py  the function check on coarser tone data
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

F_IF, F_RF, F_LO = 10e6, 2.45e9, 2.44e9
TS, TOL = 10e-9, 0.01
CG = 20 * math.log10(0.100 / 0.040)                       # 7.96 dB


def write(path, names, *cols):
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [" " + "".join(f"{v:.10e}  " for v in row) for row in zip(*cols)]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(path, h):
    """IF 100 mV, RF 40 mV, settled common mode, uniform steps of h."""
    t = np.arange(0, 140e-9 + h / 2, h)
    vif = 0.6 + 0.100 * np.cos(2 * np.pi * F_IF * t + 0.3)
    vrf = 1.1 + 0.040 * np.sin(2 * np.pi * F_RF * t + 0.7)
    cm = 1.5 - np.exp(-np.clip((t - TS) / 5e-9, 0, None))
    return write(path, ["time", "vif", "vrf", "cm"], t, vif, vrf, cm)


def argv(f, log, min_gain, per_period=None):
    a = ["function", f, "--log", log, "--count-name", "tm_errors", "--if-col", "vif",
         "--rf-col", "vrf", "--cm-col", "cm", "--f-if", F_IF, "--f-rf", F_RF, "--t0", 20e-9,
         "--periods-if", 1, "--min-gain-db", min_gain, "--t-start", TS, "--tol", TOL,
         "--avg", 1 / F_LO, "--final-window", 20e-9, "--t-end", 140e-9, "--max-wake-ns", 100,
         "--name", "errors"]
    if per_period is not None:
        a += ["--points-per-period", per_period]
    return [str(x) for x in a]


def run(a, capsys):
    rc = meas.main(a)
    out, err = capsys.readouterr()
    return rc, {k: float(v) for k, v in (s.split(" = ") for s in out.splitlines())}, err


@pytest.fixture
def coarse(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tm_errors = 0\n")
    return record(tmp_path / "c.dat", 35e-12), log          # 11.7 points an RF period


def test_bound_known_answer():
    # a step of a tenth of the period keeps 1 - pi^2/300 of the amplitude
    assert meas.interp_bound_db(0.1 / F_RF, F_RF) == pytest.approx(
        -20 * math.log10(1 - math.pi ** 2 / 300), rel=1e-12)
    assert meas.interp_bound_db(35e-12, F_RF) == pytest.approx(0.214, abs=0.002)
    with pytest.raises(meas.MeasError):
        meas.interp_bound_db(1 / F_RF, F_RF)


def test_coarse_data_is_refused_without_the_option(coarse, capsys):
    f, log = coarse
    rc, figs, err = run(argv(f, log, 7.0), capsys)
    assert rc != 0 and figs == {} and "too few points" in err


def test_coarse_data_with_the_option_reads_high_by_less_than_the_bound(coarse, capsys):
    f, log = coarse
    rc, figs, _ = run(argv(f, log, 7.0, per_period=10), capsys)
    assert rc == 0 and figs["errors"] == 0
    assert figs["cg_bound_db"] == pytest.approx(0.214, abs=0.002)
    assert 0 <= figs["cg_db"] - CG <= figs["cg_bound_db"]


def test_bound_decides_a_gain_just_above_the_limit(coarse, capsys):
    f, log = coarse
    _, figs, _ = run(argv(f, log, 7.0, per_period=10), capsys)
    cg, bound = figs["cg_db"], figs["cg_bound_db"]
    # a limit between the read gain less the bound and the read gain fails the check ...
    rc, figs, _ = run(argv(f, log, cg - bound / 2, per_period=10), capsys)
    assert rc == 0 and figs["errors"] == 1
    # ... and one below the read gain less the bound passes it
    rc, figs, _ = run(argv(f, log, cg - bound - 0.01, per_period=10), capsys)
    assert rc == 0 and figs["errors"] == 0


def test_points_per_period_out_of_range(coarse, capsys):
    f, log = coarse
    for bad in (2, 40):
        rc, figs, err = run(argv(f, log, 7.0, per_period=bad), capsys)
        assert rc != 0 and figs == {} and "points per period" in err
