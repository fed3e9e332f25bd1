# ---------------------------------------------------------------------------
# test_meas.py  known-answer tests of benches/meas.py
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEAS = ROOT / "benches" / "meas.py"
_spec = importlib.util.spec_from_file_location("meas", MEAS)
meas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(meas)

F_IF, F_RF, F_LO = 10e6, 2.45e9, 2.44e9
T_LO = 1 / F_LO


# ---- helpers ------------------------------------------------------------------
def write(path, names, *cols):
    """A file as ngspice wrdata writes it (wr_singlescale, wr_vecnames)."""
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [" " + "".join(f"{v:.8e}  " for v in row) for row in zip(*cols)]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(t_end, h, seed=1):
    """Non-uniform time steps in [0.5 h, 1.5 h] from 0 to t_end."""
    steps = np.random.default_rng(seed).uniform(0.5 * h, 1.5 * h, int(1.2 * t_end / h))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def run(argv, capsys):
    rc = meas.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    figs = dict(line.split(" = ") for line in out.splitlines())
    return rc, {k: float(v) for k, v in figs.items()}, err


def fails(argv, capsys, words):
    rc, figs, err = run(argv, capsys)
    assert rc != 0 and figs == {}
    assert words in err
    return err


@pytest.fixture
def mixer(tmp_path):
    """IF 100 mV at 10 MHz with DC and LO leak; RF 40 mV at 2.45 GHz with DC and a 2nd tone."""
    t = grid(260e-9, 10e-12)
    vif = 0.6 + 0.100 * np.cos(2 * np.pi * F_IF * t + 0.3) + 0.02 * np.sin(2 * np.pi * F_LO * t)
    vrf = 1.1 + 0.040 * np.sin(2 * np.pi * F_RF * t + 0.7) + 0.03 * np.cos(2 * np.pi * 4.9e9 * t)
    return write(tmp_path / "tran.txt", ["time", "vif", "vrf"], t, vif, vrf)


GAIN = ["--if-col", "vif", "--rf-col", "vrf", "--f-if", F_IF, "--f-rf", F_RF,
        "--t0", 50e-9, "--periods-if", 2, "--name", "cg_db"]


# ---- tone and gain ------------------------------------------------------------
def test_tone_amplitude_with_dc_and_second_tone():
    t = grid(300e-9, 0.2e-9)
    y = 0.3 + 0.05 * np.sin(2 * np.pi * F_IF * t + 1.0) + 0.02 * np.cos(2 * np.pi * 3 * F_IF * t)
    a, = meas.tones(t, [y], [F_IF], 37e-9, 237e-9)
    assert a == pytest.approx(0.05, rel=1e-4)


def test_gain_cli(mixer):
    r = subprocess.run([sys.executable, MEAS, "gain", mixer] + [str(a) for a in GAIN],
                       capture_output=True, text=True, cwd=ROOT, timeout=30)
    assert r.returncode == 0, r.stderr
    figs = {k: float(v) for k, v in (s.split(" = ") for s in r.stdout.splitlines())}
    assert figs["cg_db"] == pytest.approx(20 * math.log10(0.100 / 0.040), abs=0.05)
    assert figs["cg_db_if_mv"] == pytest.approx(100, rel=2e-3)
    assert figs["cg_db_rf_mv"] == pytest.approx(40, rel=5e-3)


def test_gain_reads_relative_file_from_signoff_dir(mixer, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(mixer.parent))
    rc, figs, _ = run(["gain", "tran.txt"] + GAIN, capsys)
    assert rc == 0 and figs["cg_db"] == pytest.approx(7.96, abs=0.05)


def test_gain_fails_on_fractional_periods(mixer, capsys):
    argv = ["gain", mixer] + GAIN
    argv[argv.index("--f-rf") + 1] = 2.4501e9             # 490.02 periods in 200 ns
    fails(argv, capsys, "not a whole number")


def test_gain_fails_on_window_outside_data(mixer, capsys):
    argv = ["gain", mixer] + GAIN
    argv[argv.index("--t0") + 1] = 80e-9                  # ends at 280 ns > 260 ns
    fails(argv, capsys, "outside the data")


def test_gain_fails_on_too_few_points(tmp_path, capsys):
    t = grid(260e-9, 0.2e-9)                              # 2 points per RF period
    f = write(tmp_path / "c.txt", ["time", "vif", "vrf"], t, np.sin(t * 6e7), np.cos(t * 1.5e10))
    fails(["gain", f] + GAIN, capsys, "too few points")


def test_gain_cli_fails_on_missing_file(tmp_path):
    r = subprocess.run([sys.executable, MEAS, "gain", tmp_path / "none.txt"] + [str(a) for a in GAIN],
                       capture_output=True, text=True, cwd=ROOT, timeout=30)
    assert r.returncode != 0 and r.stdout == "" and "cannot read" in r.stderr


# ---- linfit ---------------------------------------------------------------------
X = np.linspace(-0.2, 0.2, 41)                            # symmetric uniform sweep


def cubic_dev(a0, g, c):
    """Worst deviation in % FS of y = a0 + g x + c x^3 from its LS line, by polyfit."""
    y = a0 + g * X + c * X**3
    b, a = np.polyfit(X, y, 1)
    return 100 * np.max(np.abs(y - (a + b * X))) / abs(a + b * 0.2)


def test_linfit_cubic_known_deviation():
    g, c, a0 = 2.0, -10.0, 0.3
    a, b, dev = meas.linfit(X, a0 + g * X + c * X**3)
    k = np.sum(X**4) / np.sum(X**2)                       # LS slope of x^3 on a symmetric grid
    assert b == pytest.approx(g + c * k, rel=1e-9)
    assert a == pytest.approx(a0, abs=1e-12)
    # residual c (x^3 - k x) peaks at the ends: |c| (0.2^3 - 0.2 k)
    worst = abs(c) * (0.2**3 - 0.2 * k)
    assert dev == pytest.approx(100 * worst / abs(a0 + b * 0.2), rel=1e-9)
    assert dev == pytest.approx(cubic_dev(a0, g, c), rel=1e-9)


def test_linfit_full_scale_on_positive_side():
    # offset 0.3 and slope 2: FS is |0.3 + 0.4| = 0.7, not |0.3 - 0.4| = 0.1
    y = 0.3 + 2 * X + 0.01 * np.sign(X) * X**2
    a, b, dev = meas.linfit(X, y)
    worst = np.max(np.abs(y - np.polyval(np.polyfit(X, y, 1), X)))
    assert a == pytest.approx(0.3) and b + a / 0.2 > 0   # FS = a + 0.2 b, not a - 0.2 b
    assert dev == pytest.approx(100 * worst / (a + 0.2 * b), rel=1e-9)


def test_linfit_negative_slope_same_deviation():
    y = 0.1 + 2 * X + 3 * X**2 - 10 * X**3                 # the worst residual is positive here
    _, b_pos, dev_pos = meas.linfit(X, y)
    _, b_neg, dev_neg = meas.linfit(X, -y)                  # ... and negative here
    r = y - np.polyval(np.polyfit(X, y, 1), X)
    assert r.max() > 1.5 * -r.min()
    assert b_neg == pytest.approx(-b_pos) and b_pos > 0
    assert dev_neg == pytest.approx(dev_pos, rel=1e-12)
    assert dev_pos == pytest.approx(100 * r.max() / abs(np.polyval(np.polyfit(X, y, 1), 0.2)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_dclin_worst_of_two_files(tmp_path, capsys, order):
    cases = [(2.0, -10.0), (-1.5, 30.0)]                  # one file per LO polarity
    files = []
    for k in order:
        g, c = cases[k]
        files.append(write(tmp_path / f"dc{k}.txt", ["v-sweep", "vrf", "vif"],
                           X, X, g * X + c * X**3))
    rc, figs, _ = run(["dclin", *files, "--x-col", "vrf", "--y-col", "vif",
                       "--name", "dev_pct_fs", "--gain-name", "g_dc"], capsys)
    devs = [cubic_dev(0, *cases[k]) for k in order]
    assert rc == 0 and devs[0] != pytest.approx(devs[1], rel=0.1)
    assert figs["dev_pct_fs"] == pytest.approx(max(devs), rel=1e-5)
    assert figs["dev_pct_fs_0"] == pytest.approx(devs[0], rel=1e-5)
    assert figs["dev_pct_fs_1"] == pytest.approx(devs[1], rel=1e-5)
    slopes = [np.polyfit(X, cases[k][0] * X + cases[k][1] * X**3, 1)[0] for k in order]
    assert figs["gain_0"] == pytest.approx(slopes[0], rel=1e-5)
    assert figs["gain_1"] == pytest.approx(slopes[1], rel=1e-5)
    assert figs["g_dc"] == pytest.approx(slopes[0], rel=1e-5)


def test_dclin_fails_on_flat_sweep(tmp_path, capsys):
    f = write(tmp_path / "dc.txt", ["v-sweep", "vrf", "vif"], X, X, 0 * X)
    fails(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d"], capsys, "flat sweep")


def test_dclin_fails_on_zero_full_scale(tmp_path, capsys):
    f = write(tmp_path / "dc.txt", ["v-sweep", "vrf", "vif"], X, X, 2 * (X - X.max()))
    fails(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d"], capsys, "zero full scale")


# ---- settle ---------------------------------------------------------------------
TAU, TS, TOL = 10e-9, 30e-9, 0.01
WAKE = ["--col", "cm", "--tol", TOL, "--avg", T_LO, "--final-window", 20e-9, "--name", "t_wake_ns"]


def wake_file(tmp_path, y_of, name="w.txt"):
    """A settling waveform with LO ripple larger than the tolerance."""
    t = grid(200e-9, T_LO / 40)
    s = np.clip((t - TS) / TAU, 0, None)
    y = y_of(s) + 0.05 * np.sin(2 * np.pi * F_LO * t)
    return write(tmp_path / name, ["time", "cm"], t, y)


def expected_ns():
    # exponential: tau ln(1/tol), plus the lag of a one-period average, tau ln((tau/T)(e^(T/tau) - 1))
    lag = TAU * math.log(TAU / T_LO * math.expm1(T_LO / TAU))
    return 1e9 * (TAU * math.log(1 / TOL) + lag)


def test_settle_exponential_rise(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1.5 + 1 - np.exp(-s))
    rc, figs, _ = run(["wake", f, "--t-start", TS] + WAKE, capsys)
    assert rc == 0
    assert figs["t_wake_ns"] == pytest.approx(1e9 * TAU * math.log(1 / TOL), rel=0.02)
    assert figs["t_wake_ns"] == pytest.approx(expected_ns(), rel=5e-3)


def test_settle_falling_edge_same_time(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1.5 + np.exp(-s))
    rc, figs, _ = run(["wake", f, "--t-start", TS] + WAKE, capsys)
    assert rc == 0 and figs["t_wake_ns"] == pytest.approx(expected_ns(), rel=5e-3)


def test_settle_late_start_differs(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1 - np.exp(-s))
    rc, figs, _ = run(["wake", f, "--t-start", TS + 20e-9] + WAKE, capsys)
    assert rc == 0 and figs["t_wake_ns"] == pytest.approx(expected_ns() - 20, rel=5e-3)


def test_settle_inside_band_is_zero(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1 - 0.005 * np.exp(-s))
    rc, figs, _ = run(["wake", f, "--t-start", TS] + WAKE, capsys)
    assert rc == 0 and figs["t_wake_ns"] == 0


def test_settle_never_settling_fails(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 0.05 * s)             # still ramping at the end
    fails(["wake", f, "--t-start", TS] + WAKE, capsys, "never settles")


def test_settle_unaveraged_oscillation_fails(tmp_path):
    t = grid(200e-9, 0.1e-9)
    y = 1 + 0.1 * np.sin(2 * np.pi * 97e6 * t)            # not one LO period: the average keeps it
    with pytest.raises(meas.MeasError, match="never settles"):
        meas.settle(t, y, TS, TOL, T_LO, 20e-9)


def test_settle_start_before_data_fails(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1 - np.exp(-s))
    fails(["wake", f, "--t-start", 0.1e-9] + WAKE, capsys, "outside the data")


# ---- peak VCE -------------------------------------------------------------------
@pytest.mark.parametrize("swap", [False, True])
def test_vce_peak_negative_magnitude(tmp_path, capsys, swap):
    t = grid(50e-9, 0.1e-9)
    q1 = 2.0 + 1.0 * np.sin(2 * np.pi * 1e8 * t)          # peak +3.0
    q2 = -3.4 * np.sin(2 * np.pi * 2e8 * t) ** 2          # peak -3.4: the largest magnitude
    cols = ([q2, q1], ["vce_q2", "vce_q1"]) if swap else ([q1, q2], ["vce_q1", "vce_q2"])
    f = write(tmp_path / "vce.txt", ["time", *cols[1]], t, *cols[0])
    rc, figs, err = run(["vce", f, "--name", "vce_active_v"], capsys)
    assert rc == 0
    assert figs["vce_active_v"] == pytest.approx(np.max(np.abs(q2)), rel=1e-6)
    assert figs["vce_active_v"] > 3.3
    assert figs["vce_active_v_at"] == (1 if swap else 2)
    assert "vce_q2" in err


def test_vce_over_two_files(tmp_path, capsys):
    t = np.linspace(0, 1e-9, 11)
    a = write(tmp_path / "a.txt", ["time", "q1", "q2"], t, 0 * t + 1, 0 * t - 2)
    b = write(tmp_path / "b.txt", ["time", "q3"], t, -2.5 + t * 0)
    rc, figs, err = run(["vce", a, b, "--name", "v"], capsys)
    assert rc == 0 and figs == {"v": 2.5, "v_at": 3} and "q3" in err


# ---- mean -----------------------------------------------------------------------
def test_mean_trapezoid_exact_on_linear(tmp_path, capsys):
    t = grid(100e-9, 1e-9)
    i = 2e-6 + 1e-6 * t / 100e-9 + 0.5e-6 * np.sin(2 * np.pi * 1e8 * t)
    f = write(tmp_path / "i.txt", ["time", "ivcc"], t, i)
    rc, figs, _ = run(["mean", f, "--col", "ivcc", "--t0", 20e-9, "--t1", 60e-9,
                       "--scale", 1e6, "--name", "ipd_ua"], capsys)
    assert rc == 0 and figs["ipd_ua"] == pytest.approx(2 + 0.4, rel=2e-3)


def test_mean_fails_outside_data(tmp_path, capsys):
    t = np.linspace(0, 100e-9, 101)
    f = write(tmp_path / "i.txt", ["time", "ivcc"], t, 0 * t + 1e-6)
    fails(["mean", f, "--col", "ivcc", "--t0", 50e-9, "--t1", 150e-9, "--name", "i"],
          capsys, "outside the data")
    fails(["mean", f, "--col", "ivcc", "--t0", 60e-9, "--t1", 50e-9, "--name", "i"],
          capsys, "outside the data")


# ---- reading failures -----------------------------------------------------------
MEAN = ["--col", "ivcc", "--t0", 0, "--t1", 2e-9, "--name", "i"]
GOOD = " time            ivcc\n 0.00000000e+00  1.0e-06\n 1.00000000e-09  2.0e-06\n" \
       " 2.00000000e-09  3.0e-06\n"


@pytest.mark.parametrize("text, words", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" time            ivcc\n", "0 data rows"),
    (GOOD.replace(" 1.0e-06", " 1.0e-0x"), "garbled"),
    (GOOD.replace(" 2.0e-06", " 2.0e-06 7"), "3 fields"),
    (GOOD.replace(" 2.0e-06", " nan"), "non-finite"),
    (GOOD.replace(" 2.0e-06", " -inf"), "non-finite"),
    (GOOD.replace(" 2.0e-06", " 1e999"), "overflows"),
    (GOOD.split("\n", 1)[1], "no header"),
    (GOOD + " time            ivcc\n", "garbled"),
])
def test_bad_files_fail(tmp_path, capsys, text, words):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    fails(["mean", f] + MEAN, capsys, words)


def test_good_file_passes(tmp_path, capsys):
    f = tmp_path / "ok.txt"
    f.write_text(GOOD)
    rc, figs, _ = run(["mean", f] + MEAN, capsys)
    assert rc == 0 and figs["i"] == pytest.approx(2e-6, rel=1e-9)


def test_missing_file_fails(tmp_path, capsys):
    fails(["mean", tmp_path / "none.txt"] + MEAN, capsys, "cannot read")


def test_missing_column_fails(tmp_path, capsys):
    f = tmp_path / "ok.txt"
    f.write_text(GOOD)
    fails(["mean", f, "--col", "iv", "--t0", 0, "--t1", 1e-9, "--name", "i"], capsys, "no column 'iv'")


def test_nan_option_refused(tmp_path, capsys):
    f = tmp_path / "ok.txt"
    f.write_text(GOOD)
    with pytest.raises(SystemExit) as e:
        meas.main(["mean", str(f), "--col", "ivcc", "--t0", "nan", "--t1", "1e-9", "--name", "i"])
    assert e.value.code != 0


@pytest.mark.parametrize("cmd", [[], ["gain"], ["dclin"], ["wake"], ["vce"], ["mean"],
                                 ["tmgain"], ["function"]])
def test_help_prints(cmd, capsys):
    with pytest.raises(SystemExit) as e:
        meas.main(cmd + ["--help"])
    assert e.value.code == 0 and "usage: meas.py" in capsys.readouterr().out


# ---- --t-end on wake ------------------------------------------------------------
def bumped(s):
    """Settles from TS (tau 10 ns), then a 0.1 V bump over 160..170 ns."""
    t = TS + s * TAU
    return 1 - np.exp(-s) + 0.1 * ((t >= 160e-9) & (t < 170e-9))


def test_wake_t_end_cuts_late_disturbance(tmp_path, capsys):
    f = wake_file(tmp_path, bumped)
    rc, whole, _ = run(["wake", f, "--t-start", TS] + WAKE, capsys)
    assert rc == 0 and whole["t_wake_ns"] == pytest.approx(170 - 30, abs=1)   # leaves the band at the bump
    rc, cut, _ = run(["wake", f, "--t-start", TS, "--t-end", 150e-9] + WAKE, capsys)
    assert rc == 0 and cut["t_wake_ns"] == pytest.approx(expected_ns(), rel=5e-3)


def test_wake_t_end_at_record_end_changes_nothing(tmp_path, capsys):
    f = wake_file(tmp_path, lambda s: 1 - np.exp(-s))
    _, a, _ = run(["wake", f, "--t-start", TS] + WAKE, capsys)
    _, b, _ = run(["wake", f, "--t-start", TS, "--t-end", 200e-9] + WAKE, capsys)
    assert a == b and a["t_wake_ns"] == pytest.approx(expected_ns(), rel=5e-3)


@pytest.mark.parametrize("t_end, words", [
    (250e-9, "outside the data"),                         # past the record (200 ns)
    (0.0, "outside the data"),                            # at its start: no record left
    (40e-9, "inside the final window"),                   # final window 20..40 ns holds t_start
])
def test_wake_bad_t_end_fails(tmp_path, capsys, t_end, words):
    f = wake_file(tmp_path, lambda s: 1 - np.exp(-s))
    fails(["wake", f, "--t-start", TS, "--t-end", t_end] + WAKE, capsys, words)


# ---- tmgain ---------------------------------------------------------------------
def test_switching_delta_known_numbers():
    assert meas.SWITCHING_DB == pytest.approx(-3.9224, abs=1e-4)
    assert meas.switching_delta(10, 5) == pytest.approx(10 - (13.9794 - 3.9224), abs=1e-4)
    assert meas.switching_delta(20 * math.log10(5 * 2 / math.pi), 5) == pytest.approx(0, abs=1e-12)


def test_switching_delta_negative_slope_same():
    assert meas.switching_delta(10, -5) == meas.switching_delta(10, 5)
    assert meas.switching_delta(-3, -0.5) == pytest.approx(-3 - (-6.0206 - 3.9224), abs=1e-4)


def test_switching_delta_zero_slope_fails():
    with pytest.raises(meas.MeasError, match="zero DC gain"):
        meas.switching_delta(10, 0)


G_DC = 1.25
TMGAIN = ["--if-col", "vif", "--rf-col", "vrf", "--x-col", "vrf", "--y-col", "vif",
          "--f-if", F_IF, "--f-rf", F_RF, "--t0", 50e-9, "--periods-if", 2, "--name", "tm_delta_db"]
CG = 20 * math.log10(0.100 / 0.040)                       # the mixer fixture's gain, 7.959 dB


def dc_file(tmp_path, y):
    return write(tmp_path / "dc.txt", ["v-sweep", "vrf", "vif"], X, X, y)


def test_tmgain_cli(mixer, tmp_path):
    dc = dc_file(tmp_path, 0.2 + G_DC * X)
    r = subprocess.run([sys.executable, MEAS, "tmgain", mixer, dc] + [str(a) for a in TMGAIN],
                       capture_output=True, text=True, cwd=ROOT, timeout=30)
    assert r.returncode == 0, r.stderr
    figs = {k: float(v) for k, v in (s.split(" = ") for s in r.stdout.splitlines())}
    assert set(figs) == {"tm_delta_db", "cg_db", "g_dc"}
    assert figs["cg_db"] == pytest.approx(CG, abs=0.05)
    assert figs["g_dc"] == pytest.approx(G_DC, rel=1e-6)
    # 7.959 - (1.938 - 3.922) = 9.943 dB
    assert figs["tm_delta_db"] == pytest.approx(CG - (20 * math.log10(G_DC) - 3.9224), abs=0.05)
    assert figs["tm_delta_db"] == pytest.approx(
        figs["cg_db"] - 20 * math.log10(figs["g_dc"]) + 3.92240, abs=2e-4)


def test_tmgain_negative_slope_same_delta(mixer, tmp_path, capsys):
    _, pos, _ = run(["tmgain", mixer, dc_file(tmp_path, 0.2 + G_DC * X)] + TMGAIN, capsys)
    rc, neg, _ = run(["tmgain", mixer, dc_file(tmp_path, 0.2 - G_DC * X)] + TMGAIN, capsys)
    assert rc == 0 and neg["g_dc"] == pytest.approx(-G_DC, rel=1e-6)
    assert neg["tm_delta_db"] == pytest.approx(pos["tm_delta_db"], abs=1e-9)


def test_tmgain_zero_slope_fails(mixer, tmp_path, capsys):
    fails(["tmgain", mixer, dc_file(tmp_path, 0 * X + 0.7)] + TMGAIN, capsys, "flat sweep")


def test_tmgain_flat_sweep_at_any_level_fails(mixer, tmp_path, capsys):
    fails(["tmgain", mixer, dc_file(tmp_path, 0 * X + 0.3)] + TMGAIN, capsys, "flat sweep")


def test_tmgain_fails_on_missing_dc_file(mixer, tmp_path, capsys):
    fails(["tmgain", mixer, tmp_path / "none.txt"] + TMGAIN, capsys, "cannot read")


# ---- function -------------------------------------------------------------------
CG_FN = 20 * math.log10(0.100 / 0.040)
FAST, SLOW = 5e-9, 10e-9                                  # cm time constants: 0 and 1 wake error


def wake_ns(tau):
    """expected_ns() for time constant tau."""
    return 1e9 * (tau * math.log(1 / TOL) + tau * math.log(tau / T_LO * math.expm1(T_LO / tau)))


def function_file(path, tau=FAST, bump=False):
    """IF 100 mV, RF 40 mV; cm steps 1 V from TS with time constant tau, LO ripple on top."""
    t = grid(140e-9, 8e-12, seed=3)
    s = np.clip((t - TS) / tau, 0, None)
    cm = 1.5 - np.exp(-s) + 0.05 * np.sin(2 * np.pi * F_LO * t)
    if bump:
        cm = cm + 0.1 * ((t >= 110e-9) & (t < 115e-9))
    vif = 0.6 + 0.100 * np.cos(2 * np.pi * F_IF * t + 0.3)
    vrf = 1.1 + 0.040 * np.sin(2 * np.pi * F_RF * t + 0.7)
    return write(path, ["time", "vif", "vrf", "cm"], t, vif, vrf, cm)


def function_argv(f, **kw):
    o = {"--min-gain-db": 7.0, "--max-wake-ns": 35, "--t-end": 140e-9}
    o.update({"--" + k.replace("_", "-"): v for k, v in kw.items()})
    argv = ["function", f, "--count-name", "tm_errors", "--if-col", "vif", "--rf-col", "vrf",
            "--cm-col", "cm", "--f-if", F_IF, "--f-rf", F_RF, "--t0", 20e-9, "--periods-if", 1,
            "--t-start", TS, "--tol", TOL, "--avg", T_LO, "--final-window", 20e-9, "--name", "errors"]
    for k, v in o.items():
        argv += [k, v]
    return [str(a) for a in argv]


LOG = "Circuit: zanda mixer\n tm_errors_max = 9\nfoo = 1\n tm_errors = {}\nDone.\n"


@pytest.fixture(scope="module")
def fn_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("fn")
    function_file(d / "fn.txt")
    function_file(d / "slow.txt", tau=SLOW)
    function_file(d / "bump.txt", bump=True)
    t = np.arange(281) * 0.5e-9                           # small: RF at 50 MHz, for the log checks
    write(d / "small.txt", ["time", "vif", "vrf", "cm"], t, 0.6 + 0.1 * np.cos(2 * np.pi * F_IF * t),
          1.1 + 0.04 * np.sin(2 * np.pi * 50e6 * t), 1.5 - np.exp(-np.clip((t - TS) / FAST, 0, None)))
    (d / "zero.log").write_text(LOG.format(0))
    return d


@pytest.fixture(scope="module")
def fn_ref(fn_dir):
    """Figures of the small file, for the limit edges."""
    o = meas.parser().parse_args(function_argv(fn_dir / "small.txt", log=fn_dir / "zero.log",
                                               f_rf=50e6))
    return dict(o.run(o))


def cli(argv, d):
    """meas.py in a subprocess, with the run's folder d as $SIGNOFF_DIR."""
    r = subprocess.run([sys.executable, MEAS] + argv, capture_output=True, text=True, cwd=ROOT,
                       timeout=30, env=dict(os.environ, SIGNOFF_DIR=str(d)))
    figs = {k: float(v) for k, v in (s.split(" = ") for s in r.stdout.splitlines())}
    return r.returncode, figs, r.stderr


def test_function_cli_clean_run(fn_dir):
    (fn_dir / "run.log").write_text(LOG.format(0))
    rc, figs, err = cli(function_argv("fn.txt"), fn_dir)           # relative FILE, default --log
    assert rc == 0, err
    assert figs["errors"] == 0 and figs["tm_errors"] == 0
    assert figs["cg_db"] == pytest.approx(CG_FN, abs=0.02)
    assert figs["t_wake_ns"] == pytest.approx(wake_ns(FAST), rel=5e-3)


def test_function_cli_gain_below_limit(fn_dir):
    (fn_dir / "run.log").write_text(LOG.format(0))
    rc, figs, err = cli(function_argv("fn.txt", min_gain_db=CG_FN + 0.1), fn_dir)
    assert rc == 0, err
    assert figs["errors"] == 1 and figs["cg_db"] < CG_FN + 0.1


def test_function_cli_late_settle(fn_dir):
    (fn_dir / "run.log").write_text(LOG.format(0))
    rc, figs, err = cli(function_argv("slow.txt"), fn_dir)         # 46 ns > 35 ns
    assert rc == 0, err
    assert figs["errors"] == 1 and figs["t_wake_ns"] == pytest.approx(wake_ns(SLOW), rel=5e-3)


def test_function_cli_adds_logged_count(fn_dir):
    (fn_dir / "run.log").write_text(LOG.format(3))
    rc, figs, err = cli(function_argv("slow.txt", min_gain_db=9), fn_dir)
    assert rc == 0, err
    assert figs["tm_errors"] == 3 and figs["errors"] == 3 + 1 + 1


def test_function_cli_missing_log(fn_dir, tmp_path):
    argv = function_argv(str(fn_dir / "small.txt"), f_rf=50e6)
    rc, figs, err = cli(argv, tmp_path)                               # no run.log there
    assert rc == 1 and figs == {} and "cannot read" in err and "Traceback" not in err


def fn_run(fn_dir, capsys, log_text, name="small.txt", **kw):
    if name == "small.txt":
        kw.setdefault("f_rf", 50e6)
    log = fn_dir / "my.log"
    log.write_text(log_text)
    return run(function_argv(fn_dir / name, log=log, **kw), capsys)


def test_function_logged_three(fn_dir, capsys):
    rc, figs, _ = fn_run(fn_dir, capsys, LOG.format(3))
    assert rc == 0 and figs["errors"] == 3 and figs["tm_errors"] == 3


@pytest.mark.parametrize("key, fig, shift, errors", [
    ("min_gain_db", "cg_db", +1e-6, 1), ("min_gain_db", "cg_db", -1e-6, 0),
    ("max_wake_ns", "t_wake_ns", -1e-6, 1), ("max_wake_ns", "t_wake_ns", +1e-6, 0),
    ("min_gain_db", "cg_db", 0, 0), ("max_wake_ns", "t_wake_ns", 0, 0),   # at the limit passes
])
def test_function_limit_edges(fn_dir, fn_ref, capsys, key, fig, shift, errors):
    assert fn_ref["errors"] == 0 and fn_ref["cg_db"] == pytest.approx(CG_FN, abs=0.05)
    rc, figs, _ = fn_run(fn_dir, capsys, LOG.format(0), **{key: fn_ref[fig] + shift})
    assert rc == 0 and figs["errors"] == errors


def test_function_t_end_cuts_late_disturbance(fn_dir, capsys):
    rc, whole, _ = fn_run(fn_dir, capsys, LOG.format(0), name="bump.txt", max_wake_ns=35)
    assert rc == 0 and whole["errors"] == 1 and whole["t_wake_ns"] == pytest.approx(115 - 30, abs=1)
    rc, cut, _ = fn_run(fn_dir, capsys, LOG.format(0), name="bump.txt", t_end=100e-9)
    assert rc == 0 and cut["errors"] == 0
    assert cut["t_wake_ns"] == pytest.approx(wake_ns(FAST), rel=5e-3)
    assert cut["cg_db"] == whole["cg_db"]                           # the gain ignores --t-end


def test_function_t_end_outside_data_fails(fn_dir, capsys):
    rc, figs, err = fn_run(fn_dir, capsys, LOG.format(0), t_end=150e-9)
    assert rc == 1 and figs == {} and "outside the data" in err


@pytest.mark.parametrize("text, words", [
    ("Circuit: x\n tm_errors_max = 9\n", "printed 0 times"),
    (LOG.format(0) + "tm_errors = 0\n", "printed 2 times"),
    (LOG.format("1.5"), "not a count"),
    (LOG.format("nan"), "not a count"),
    (LOG.format("-1"), "not a count"),
    (LOG.format("inf"), "not a count"),
])
def test_function_bad_log_fails(fn_dir, capsys, text, words):
    rc, figs, err = fn_run(fn_dir, capsys, text)
    assert rc == 1 and figs == {} and words in err


def test_logged_count_reads_ngspice_float(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(" tm_errors = 2.000000e+00\n")
    assert meas.logged_count(log, "tm_errors") == 2


def test_function_non_numeric_count_fails(fn_dir, capsys):
    rc, figs, err = fn_run(fn_dir, capsys, LOG.format("abc"))
    assert rc == 1 and figs == {} and "not a count" in err


def test_logged_count_empty_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tm_errors =\n5\n")
    with pytest.raises(meas.MeasError):
        meas.logged_count(log, "tm_errors")


def test_tone_within_007_db_at_density_floor():
    t = np.linspace(0, 20e-9, 421)                        # 21 points per period of 1 GHz
    a, = meas.tones(t, [np.sin(2 * np.pi * 1e9 * t + 0.3)], [1e9], 0, 20e-9)
    assert 20 * math.log10(a) == pytest.approx(0, abs=0.07)


def test_tone_below_density_floor_fails():
    t = np.linspace(0, 20e-9, 181)                        # 9 points per period of 1 GHz
    with pytest.raises(meas.MeasError):
        meas.tones(t, [np.sin(2 * np.pi * 1e9 * t + 0.3)], [1e9], 0, 20e-9)


# ---- sweeps as time windows of one transient ----------------------------------
def ramp_file(tmp_path, c_pos, c_neg):
    """Two test-mode ramps in one record: 100-200 ns at pol 1, 300-400 ns at pol 0."""
    t = np.linspace(0, 500e-9, 5001)
    x = np.interp(t, [0, 100e-9, 200e-9, 300e-9, 400e-9, 500e-9], [-0.2, -0.2, 0.2, 0.2, -0.2, -0.2])
    pos = 0.1 + 5 * x + c_pos * x**3
    neg = -(0.1 + 5 * x + c_neg * x**3)
    y = np.where(t < 250e-9, pos, neg)
    y = np.where((t > 200e-9) & (t < 300e-9), 3.0, y)       # the pol change: no sweep
    return write(tmp_path / "ramp.txt", ["time", "vrf", "vif"], t, x, y)


def ramp_dev(c):
    x = np.linspace(-0.2, 0.2, 1001)
    y = 0.1 + 5 * x + c * x**3
    b, a = np.polyfit(x, y, 1)
    return 100 * np.max(np.abs(y - (a + b * x))) / abs(a + b * 0.2)


RAMP_WINDOWS = ["--windows", "100e-9:200e-9", "300e-9:400e-9"]


@pytest.mark.parametrize("c_pos, c_neg", [(-8.0, -2.0), (-2.0, -8.0)])
def test_dclin_windows_worst_in_both_orders(tmp_path, capsys, c_pos, c_neg):
    f = ramp_file(tmp_path, c_pos, c_neg)
    rc, figs, _ = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d",
                       "--gain-name", "g"] + RAMP_WINDOWS, capsys)
    assert rc == 0
    assert figs["d"] == pytest.approx(ramp_dev(-8.0), rel=0.02)
    assert figs["d_0"] == pytest.approx(ramp_dev(c_pos), rel=0.02)
    assert figs["gain_1"] == pytest.approx(-(5 + 0.6 * 0.04 * c_neg), rel=0.05)
    assert figs["g"] > 0 > figs["gain_1"]


def test_dclin_window_across_the_pol_change_is_not_a_line(tmp_path, capsys):
    f = ramp_file(tmp_path, -8.0, -8.0)
    rc, figs, _ = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d",
                       "--windows", "100e-9:260e-9"], capsys)
    assert rc == 0 and figs["d"] > 10


def test_dclin_window_outside_the_record_fails(tmp_path, capsys):
    f = ramp_file(tmp_path, -8.0, -8.0)
    fails(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d",
           "--windows", "400e-9:600e-9"], capsys, "outside")


def test_dclin_windows_need_one_file(tmp_path, capsys):
    f = ramp_file(tmp_path, -8.0, -8.0)
    fails(["dclin", f, f, "--x-col", "vrf", "--y-col", "vif", "--name", "d"] + RAMP_WINDOWS,
          capsys, "exactly one")


@pytest.mark.parametrize("text", ["2e-7", "3e-7:1e-7", "a:b", "nan:1"])
def test_dclin_garbled_window_is_refused(tmp_path, capsys, text):
    f = ramp_file(tmp_path, -8.0, -8.0)
    with pytest.raises(SystemExit) as e:
        meas.main(["dclin", str(f), "--x-col", "vrf", "--y-col", "vif", "--name", "d",
                   "--windows", text])
    assert e.value.code != 0


def test_tmgain_dc_window_takes_the_slope_of_the_ramp(mixer, tmp_path, capsys):
    f = ramp_file(tmp_path, 0.0, 0.0)
    argv = ["tmgain", mixer, f] + TMGAIN + ["--dc-window", "100e-9:200e-9"]
    rc, figs, _ = run(argv, capsys)
    assert rc == 0
    assert figs["g_dc"] == pytest.approx(5.0, rel=1e-3)
    assert figs["tm_delta_db"] == pytest.approx(CG - 20 * math.log10(5.0) + 3.9224, abs=0.05)


# ---- staircase sweeps of one transient -------------------------------------------
def stair_file(tmp_path, c_pos, c_neg, lag=0.0):
    """21 levels a sweep, 60 ns each from 100 ns (pol 1 up) and from 1500 ns (pol 0 down);
    each level settles from the one before with a 5 ns time constant."""
    t = np.arange(0, 2800e-9, 0.5e-9)
    levels = np.linspace(-0.2, 0.2, 21)
    x = np.full_like(t, -0.2)
    y = np.zeros_like(t)
    for start, sweep, c, sign in ((100e-9, levels, c_pos, 1), (1500e-9, levels[::-1], c_neg, -1)):
        before = sign * (0.1 + 5 * sweep[0] + c * sweep[0]**3) + lag
        for k, v in enumerate(sweep):
            a = start + 60e-9 * k
            m = (t >= a) & (t < a + 60e-9)
            x[m] = v
            target = sign * (0.1 + 5 * v + c * v**3)
            y[m] = target + (before - target) * np.exp(-(t[m] - a) / 5e-9)
            before = target
    return write(tmp_path / "stair.txt", ["time", "vrf", "vif"], t, x, y)


STAIRS = ["--stairs", "158e-9:60e-9:21", "1558e-9:60e-9:21"]


def stair_dev(c):
    x = np.linspace(-0.2, 0.2, 21)
    y = 0.1 + 5 * x + c * x**3
    b, a = np.polyfit(x, y, 1)
    return 100 * np.max(np.abs(y - (a + b * x))) / abs(a + b * 0.2)


@pytest.mark.parametrize("c_pos, c_neg", [(-8.0, -2.0), (-2.0, -8.0)])
def test_dclin_stairs_worst_in_both_orders(tmp_path, capsys, c_pos, c_neg):
    f = stair_file(tmp_path, c_pos, c_neg)
    rc, figs, _ = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d"] + STAIRS,
                      capsys)
    assert rc == 0
    assert figs["d"] == pytest.approx(stair_dev(-8.0), rel=0.01)
    assert figs["d_1"] == pytest.approx(stair_dev(c_neg), rel=0.01)
    assert figs["gain_0"] > 0 > figs["gain_1"]


def test_dclin_stairs_read_early_see_the_settling(tmp_path, capsys):
    f = stair_file(tmp_path, -2.0, -2.0)
    early = ["--stairs", "103e-9:60e-9:21", "1503e-9:60e-9:21"]
    rc, figs, _ = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d"] + early,
                      capsys)
    assert rc == 0 and figs["d"] > 2 * stair_dev(-2.0)


def test_dclin_stairs_outside_the_record_fail(tmp_path, capsys):
    f = stair_file(tmp_path, -2.0, -2.0)
    fails(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d",
           "--stairs", "2500e-9:60e-9:21"], capsys, "outside")


def test_dclin_stairs_and_windows_together_fail(tmp_path, capsys):
    f = stair_file(tmp_path, -2.0, -2.0)
    fails(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--name", "d",
           "--windows", "100e-9:200e-9"] + STAIRS, capsys, "not both")


@pytest.mark.parametrize("text", ["1e-7:6e-8", "1e-7:-6e-8:21", "1e-7:6e-8:2", "a:b:c"])
def test_dclin_garbled_stairs_are_refused(tmp_path, text):
    f = stair_file(tmp_path, -2.0, -2.0)
    with pytest.raises(SystemExit) as e:
        meas.main(["dclin", str(f), "--x-col", "vrf", "--y-col", "vif", "--name", "d",
                   "--stairs", text])
    assert e.value.code != 0


def test_dclin_gain_prefix_renames_the_slopes(tmp_path, capsys):
    x = np.linspace(-0.2, 0.2, 21)
    a = write(tmp_path / "a.txt", ["vrf", "vif"], x, 4.9 * x)
    rc, figs, _ = run(["dclin", a, "--x-col", "vrf", "--y-col", "vif", "--name", "dev",
                       "--gain-prefix", "gain_untrimmed"], capsys)
    assert rc == 0
    assert figs["gain_untrimmed_0"] == pytest.approx(4.9, rel=1e-9)
    assert "gain_0" not in figs
