# ---------------------------------------------------------------------------
# test_screen.py  known-answer tests of the screen's figures and windows
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


sm = _load("screen_meas")
stim = _load("function_stim")

V12 = 1.2
LEVELS = (0.2, -0.2, 0.1)
V0 = {1: 0.030, 0: -0.010}          # ifp - ifn at zero RF, each hold_pol


def run_record(path, gain=(5.0, 5.0), windows=None, passes=None, n_seq=3, strobe_pol=None,
               levels=LEVELS, cols=sm.COLUMNS, garble=None):
    """A screen run: per sequence (100 ns from 100 ns) a strobe at pol 0 (40 ns in) and at
    pol 1 (70 ns in), done at 90 ns. ifp - ifn = G v + v0_pol (pol 1) or -(G v) + v0_pol
    (pol 0); gain = (G at pol 0, G at pol 1). windows[j] = (thh, thl) on s (ifp - ifn)
    for sequence j, both polarities; passes[j] = (p0, p1) read at done."""
    t = np.arange(0, 100e-9 + 100e-9 * len(levels) + 20e-9, 0.1e-9)
    z = np.zeros_like(t)
    c = {k: z.copy() for k in sm.COLUMNS}
    c["v12"][:] = V12
    c["v0p1"][:] = V0[1]
    c["v0p0"][:] = V0[0]
    for j, v in enumerate(levels):
        t0 = 100e-9 + 100e-9 * j
        seg = (t >= t0) & (t < t0 + 100e-9)
        c["vrf"][seg] = v
        first = seg & (t < t0 + 55e-9)          # pol 0
        second = seg & (t >= t0 + 55e-9)        # pol 1
        c["polr"][second] = V12
        c["vif"][first] = -(gain[0] * v) + V0[0]
        c["vif"][second] = gain[1] * v + V0[1]
        hi, lo = windows[j] if windows else (1e3, -1e3)
        c["thh"][seg], c["thl"][seg] = hi, lo
        if j < n_seq:
            pols = strobe_pol[j] if strobe_pol else (0, 1)
            for dt, p in zip((40e-9, 70e-9), pols):
                on = (t >= t0 + dt) & (t < t0 + dt + 20e-9)
                c["strb"][on] = V12
                if p != (1 if dt > 50e-9 else 0):
                    c["polr"][on | ((t >= t0 + dt - 2e-9) & (t < t0 + dt))] = V12 * p
            after = t >= t0 + 90e-9
            c["dn"][after] = V12
            p0, p1 = passes[j] if passes else (1, 1)
            c["p0"][after] = V12 * p0
            c["p1"][after] = V12 * p1
            c["dn"][t >= t0 + 100e-9 + 5e-9] = 0
    lines = [" " + "".join(f"{n:<16}" for n in ("time",) + tuple(cols))]
    lines += [" " + "".join(f"{x:.10e}  " for x in row)
              for row in zip(t, *(c[k] for k in cols))]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path, levels=LEVELS):
    return dict(sm.screen(sm.meas.read_wrdata(str(path)), str(path), list(levels)))


# ---- the measurement ------------------------------------------------------------
def test_known_gains_and_readings(tmp_path):
    f = figures(run_record(tmp_path / "a.dat", gain=(4.5, 5.5)))
    assert f["rejects"] == 0
    assert f["gain_p200_pol0"] == pytest.approx(4.5, rel=1e-6)
    assert f["gain_p200_pol1"] == pytest.approx(5.5, rel=1e-6)
    assert f["gain_m200_pol0"] == pytest.approx(4.5, rel=1e-6)
    assert f["gain_min"] == pytest.approx(4.5, rel=1e-6)
    assert f["gain_max"] == pytest.approx(5.5, rel=1e-6)
    assert f["v0_pol1_mv"] == pytest.approx(30.0)
    assert f["v0_pol0_mv"] == pytest.approx(-10.0)


def test_margin_known_and_signed(tmp_path):
    # s (ifp - ifn) at +200 mV: pol 0 -> 1.0 + 0.010, pol 1 -> 1.0 + 0.030
    win = [(1.05, 0.95), (-0.9, -1.2), (0.6, 0.4)]
    f = figures(run_record(tmp_path / "a.dat", windows=win))
    assert f["margin_p200_pol0_mv"] == pytest.approx(40.0, abs=1e-6)    # 1.05 - 1.010
    assert f["margin_p200_pol1_mv"] == pytest.approx(20.0, abs=1e-6)    # 1.05 - 1.030
    assert f["margin_m200_pol0_mv"] == pytest.approx(90.0, abs=1e-6)    # -0.9 - (-0.990)
    assert f["margin_m200_pol1_mv"] == pytest.approx(70.0, abs=1e-6)    # -0.9 - (-0.970)
    assert f["margin_p100_pol1_mv"] == pytest.approx(70.0, abs=1e-6)    # 0.6 - 0.530
    assert f["margin_mv"] == pytest.approx(20.0, abs=1e-6)
    # outside: negative
    f = figures(run_record(tmp_path / "b.dat", windows=[(1.02, 0.95)] + win[1:]))
    assert f["margin_p200_pol1_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert f["margin_mv"] == pytest.approx(-10.0, abs=1e-6)


@pytest.mark.parametrize("tight,worst", [(0, 10.0), (2, 15.0)])
def test_worst_margin_either_order(tmp_path, tight, worst):
    # s (ifp - ifn): +200 mV 1.010 / 1.030, +100 mV 0.510 / 0.530 (pol 0 / pol 1)
    wins = [(1.2, 0.8), (-0.8, -1.2), (0.7, 0.3)]
    wins[tight] = (1.04, 0.9) if tight == 0 else (0.545, 0.45)
    f = figures(run_record(tmp_path / "a.dat", windows=wins))
    each = [v for k, v in f.items() if k.startswith("margin_") and k != "margin_mv"]
    assert len(each) == 6
    assert f["margin_mv"] == pytest.approx(worst, abs=1e-6)
    assert sorted(each)[1] > worst + 1


def test_pol0_sign(tmp_path):
    # a wrong sign at pol 0 would read the +200 mV change as -1.0 V, gain -5
    f = figures(run_record(tmp_path / "a.dat"))
    assert f["gain_p200_pol0"] > 0 and f["gain_m200_pol0"] > 0


@pytest.mark.parametrize("passes,expect", [([(1, 1), (1, 1), (1, 1)], 0),
                                           ([(0, 1), (1, 1), (1, 1)], 1),
                                           ([(1, 1), (1, 0), (0, 0)], 3)])
def test_rejects_counted(tmp_path, passes, expect):
    f = figures(run_record(tmp_path / "a.dat", passes=passes))
    assert f["rejects"] == expect


def test_missing_done_is_a_reject(tmp_path):
    path = run_record(tmp_path / "a.dat")
    text = path.read_text().splitlines()
    names = text[0].split()
    k = names.index("dn")
    rows = [r.split() for r in text[1:]]
    for r in rows:
        if float(r[0]) > 290e-9:
            r[k] = "0.0"
    path.write_text("\n".join([text[0]] + [" " + "  ".join(r) for r in rows]) + "\n")
    assert figures(path)["rejects"] == 2


def test_missing_strobe_fails(tmp_path):
    with pytest.raises(sm.meas.MeasError, match="strobes"):
        figures(run_record(tmp_path / "a.dat", n_seq=2))


def test_strobe_at_wrong_pol_fails(tmp_path):
    with pytest.raises(sm.meas.MeasError, match="not at pol"):
        figures(run_record(tmp_path / "a.dat", strobe_pol=[(0, 1), (1, 1), (0, 1)]))


def test_wrong_level_fails(tmp_path):
    with pytest.raises(sm.meas.MeasError, match="level"):
        figures(run_record(tmp_path / "a.dat"), levels=(0.2, -0.2, 0.2))


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(sm.meas.MeasError, match="garbled"):
        figures(run_record(tmp_path / "a.dat", garble=40))
    with pytest.raises(sm.meas.MeasError, match="no column"):
        figures(run_record(tmp_path / "b.dat", cols=tuple(c for c in sm.COLUMNS if c != "thl")))
    with pytest.raises(sm.meas.MeasError, match="cannot read"):
        figures(tmp_path / "none.dat")


def test_main_prints_or_fails(tmp_path, capsys):
    path = run_record(tmp_path / "a.dat")
    assert sm.main([str(path), "--levels", "0.2", "-0.2", "0.1", "--name", "rejects"]) == 0
    out = capsys.readouterr().out
    assert "rejects = 0" in out and "margin_mv = " in out
    assert sm.main([str(path), "--levels", "0.2", "-0.2", "--name", "rejects"]) == 1
    assert sm.main([str(path), "--levels", "0.2", "0", "0.1", "--name", "rejects"]) == 1


# ---- the windows ------------------------------------------------------------------
def test_window_known_answer():
    hi, lo = stim.window(0.1)
    assert stim.G_LOW == pytest.approx(4.2267, abs=1e-3)
    assert lo == pytest.approx(4.2267 * 1.005 * 0.1 + 0.011, abs=1e-4)    # 0.4348
    assert hi == pytest.approx(5.8 * 0.995 * 0.1 - 0.011, abs=1e-4)       # 0.5661
    hi2, lo2 = stim.window(0.2)
    assert lo2 == pytest.approx(0.8606, abs=1e-4) and hi2 == pytest.approx(1.1432, abs=1e-4)


def test_window_negative_level_mirrors():
    hi, lo = stim.window(0.2)
    nhi, nlo = stim.window(-0.2)
    assert (nhi, nlo) == (pytest.approx(-lo), pytest.approx(-hi))
    assert nhi > nlo


def test_off_windows_miss_the_typical_part():
    out = stim.G_TYP * 0.2
    hi, lo = stim.window(0.2, "high")
    assert lo == pytest.approx(1.2 * out) and hi > lo
    hi, lo = stim.window(0.1, "low")
    assert hi == pytest.approx(0.8 * stim.G_TYP * 0.1) and hi > lo
    with pytest.raises(ValueError):
        stim.window(0.1, "wide")


def test_part_at_8_db_fails_and_typical_passes():
    # DC gain of a part at exactly 8 dB with the worst switching factor measured
    g8 = 10 ** ((8 + 3.92 + 0.48) / 20)
    for v in (0.2, -0.2, 0.1):
        hi, lo = stim.window(v)
        assert hi > lo
        assert not lo <= g8 * v <= hi
        assert lo <= stim.G_TYP * v <= hi


def test_schedule_thresholds_switch_between_strobes():
    plan, t_stop = stim.schedule(stim.SETTLE, "screen")
    for t_set, t_start, t_tm, strobes, t_flip, t_done in plan:
        assert strobes[0] < t_flip + stim.FLIP_AFTER < strobes[1] - 40e-9
        assert t_set < t_start < t_tm < strobes[0] and strobes[1] < t_done < t_stop
    hold = stim.hold_plan("screen")
    # each reading ends as hold_pol (then hold) changes, 5 ns before the edge that acts
    assert hold[1] < hold[2][0] < hold[2][1] <= hold[3] < hold[4][0] < hold[4][1] <= hold[5]
    assert hold[5] < hold[6] < plan[0][0]


def _pace_corners(text):
    """Times in s of the Vpace source's PWL corners in a schedule's text."""
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("Vpace"))
    body = lines[i].split("pwl(", 1)[1]
    for l in lines[i + 1:]:
        if not l.startswith("+"):
            break
        body += " " + l[1:]
    tokens = body.replace(")", " ").split()
    return np.array([float(tok[:-1]) * 1e-9 for tok in tokens[0::2]])


def test_pacer_corners_every_40ps_over_the_tone_window():
    t = _pace_corners(stim.stim(2, "function"))
    inside = t[t >= 55e-9]
    assert inside[0] == pytest.approx(55e-9) and inside[-1] == pytest.approx(165e-9)
    gaps = np.diff(inside)
    assert gaps.max() == pytest.approx(40e-12, rel=1e-6)
    assert gaps.min() == pytest.approx(40e-12, rel=1e-6)
    assert 1 / (10 * 2.45e9) >= gaps.max()       # a tenth of the RF period


def test_pacer_only_in_the_function_schedule():
    assert "Vpace" not in stim.stim(2, "screen")
    assert "Vpace" in stim.stim(2, "function")


def test_pacer_corners_alternate():
    lines = stim.stim(2, "function").splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("Vpace"))
    values = lines[i].split("pwl(", 1)[1].split()[1::2]
    assert values[:5] == ["0", "0", "1", "0", "1"]
