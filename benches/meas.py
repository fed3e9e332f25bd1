# ---------------------------------------------------------------------------
# meas.py  measurements for the mixer benches
# ---------------------------------------------------------------------------
"""Figures from ngspice wrdata files, for the benches' post scripts.

    meas.py gain  FILE --if-col C --rf-col C --f-if F --f-rf F --t0 T --periods-if N --name NAME
    meas.py dclin FILE [FILE ...] --x-col C --y-col C --name NAME [--gain-name NAME]
                  [--gain-prefix NAME]
                  [--windows T0:T1 ... | --stairs T0:DT:N ...]   (one transient FILE:
                  a sweep a time window, or a staircase read at T0 + k DT)
                  [--x-max X]   (DC sweeps, one a FILE: the transfer over [-X, X],
                  resampled on a uniform grid of 1/2000 of the span, so that the line
                  is the least-squares line of the continuous transfer)
    meas.py wake  FILE --col C --t-start T --tol V --avg T --final-window T [--t-end T]
                  --name NAME
    meas.py tmgain GAIN_FILE DC_FILE --if-col C --rf-col C --x-col C --y-col C
                  --f-if F --f-rf F --t0 T --periods-if N [--dc-window T0:T1] --name NAME
    meas.py function FILE [--log LOG] --count-name NAME --if-col C --rf-col C --cm-col C
                  --f-if F --f-rf F --t0 T --periods-if N --min-gain-db G
                  --t-start T --tol V --avg T --final-window T --t-end T --max-wake-ns NS
                  [--points-per-period N] --name NAME
                  (N below 20 accepts coarser data in the tone window; the gain check
                  then takes off the most that linear interpolation can add)
    meas.py vce   FILE [FILE ...] --name NAME
    meas.py mean  FILE --col C --t0 T --t1 T [--scale K] --name NAME
    meas.py maxmean FILE --col C --windows T0:T1 [T0:T1 ...] [--scale K] --name NAME
                  (the largest of the windows' means, and each as NAME_k)
    meas.py trim  FILE --col C --out-col C --stairs T0:DT:N --name NAME
                  (one code a step: code k read at T0 + k DT, N = 2^bits)

Files are written after `set wr_singlescale` and `set wr_vecnames`; a relative FILE
is read from the run's folder $SIGNOFF_DIR. Figures go to stdout as `name = number`.
When a figure cannot be measured nothing is printed there: the reason goes to stderr
and the exit code is 1.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

GRID_PER_PERIOD = 64      # resample grid, highest tone (at least 16)
DATA_PER_PERIOD = 20      # coarsest data step in a tone window: linear resampling reads
                          # (pi/20)^2/3 = 0.8 % (0.07 dB) low there
WHOLE_TOL = 1e-6          # periods


class MeasError(Exception):
    """A figure that cannot be measured."""


# ---- reading wrdata files -------------------------------------------------
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_ROW = re.compile(rf"\s*{_NUM}(?:\s+{_NUM})*\s*")
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


def data_path(name):
    """A relative FILE lives in the run's folder."""
    base = os.environ.get("SIGNOFF_DIR")
    return os.path.join(base, name) if base and not os.path.isabs(name) else name


def read_wrdata(path):
    """Columns of a wrdata file as {name: array}, in file order."""
    try:
        with open(path, encoding="ascii", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    lines = [(n, s) for n, s in enumerate(text.splitlines(), 1) if s.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = lines[0][1].split()
    if _ROW.fullmatch(lines[0][1]):
        raise MeasError(f"{path}: no header line of column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header")
    rows = [parse_row(path, n, s, len(names)) for n, s in lines[1:]]
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value overflows to inf")
    return dict(zip(names, data.T))


def parse_row(path, n, line, width):
    """One data row: exactly `width` finite numbers."""
    fields = line.split()
    if len(fields) != width:
        raise MeasError(f"{path}:{n}: {len(fields)} fields, header has {width}")
    if not _ROW.fullmatch(line):
        bad = next(x for x in fields if not re.fullmatch(_NUM, x))
        what = "non-finite" if _NONFINITE.fullmatch(bad) else "garbled"
        raise MeasError(f"{path}:{n}: {what} value '{bad}'")
    return [float(x) for x in fields]


def column(table, name, path):
    if name not in table:
        raise MeasError(f"{path}: no column '{name}' (has {' '.join(table)})")
    return table[name]


def time_axis(table, path):
    """First column as a time axis: non-decreasing, with a span."""
    t = next(iter(table.values()))
    if np.any(np.diff(t) < 0):
        k = int(np.argmax(np.diff(t) < 0)) + 1
        raise MeasError(f"{path}: time decreases at data row {k + 1}")
    if t[-1] <= t[0]:
        raise MeasError(f"{path}: time has no span")
    return t


# ---- windows and integrals --------------------------------------------------
def check_window(t, t0, t1, what):
    """[t0, t1] must be non-empty and inside the data."""
    eps = 1e-9 * (t[-1] - t[0])
    if not (t1 > t0 and t0 >= t[0] - eps and t1 <= t[-1] + eps):
        raise MeasError(f"{what} window [{t0:.6g}, {t1:.6g}] s outside the data "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def cumtrapz(t, y):
    """Running trapezoid integral of y from t[0], at the data points."""
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))


def integral_at(t, y, big_i, tau):
    """Integral from t[0] to tau of the piecewise-linear y (trapezoid, exact)."""
    k = np.clip(np.searchsorted(t, tau, side="right") - 1, 0, len(t) - 2)
    h = t[k + 1] - t[k]
    s = tau - t[k]
    slope = np.divide(y[k + 1] - y[k], h, out=np.zeros_like(h, dtype=float), where=h > 0)
    return big_i[k] + y[k] * s + slope * s * s / 2


def mean(t, y, t0, t1):
    """Trapezoid mean of y over [t0, t1]."""
    check_window(t, t0, t1, "mean")
    big_i = cumtrapz(t, y)
    return float((integral_at(t, y, big_i, t1) - integral_at(t, y, big_i, t0)) / (t1 - t0))


# ---- tone: single-bin DFT on a uniform grid ---------------------------------
def whole_periods(f, t0, t1):
    """Number of periods of f in [t0, t1]; must be a whole number."""
    c = f * (t1 - t0)
    if c < 1 - WHOLE_TOL or abs(c - round(c)) > WHOLE_TOL:
        raise MeasError(f"window of {t1 - t0:.6g} s holds {c:.9g} periods of "
                        f"{f:.6g} Hz, not a whole number")
    return round(c)


def max_step(t, t0, t1):
    """Largest data step that touches [t0, t1]."""
    k0 = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    k1 = min(int(np.searchsorted(t, t1, side="left")), len(t) - 1)
    return float(np.max(np.diff(t[k0:k1 + 1])))


def check_density(t, t0, t1, f, per_period=DATA_PER_PERIOD):
    """The data must resolve f: no step above 1/(per_period f) in the window."""
    step = max_step(t, t0, t1)
    if step * f * per_period > 1:
        raise MeasError(f"too few points: a {step:.3g} s step in the window, "
                        f"need <= {1 / (per_period * f):.3g} s for {f:.6g} Hz")


def interp_bound_db(step, f):
    """Most that a gain can read high when its reference tone f is resampled linearly
    from steps up to `step`: linear interpolation keeps 1 - (pi f step)^2 / 3 of a
    tone's amplitude at worst."""
    keep = 1 - (math.pi * f * step) ** 2 / 3
    if keep <= 0:
        raise MeasError(f"a {step:.3g} s step does not resolve {f:.6g} Hz")
    return -20 * math.log10(keep)


def tone(t, y, f, t0, t1, n):
    """Peak amplitude at f over [t0, t1] (whole periods), from n uniform samples."""
    tg = t0 + (t1 - t0) * np.arange(n) / n
    yg = np.interp(tg, t, y)
    ph = 2 * np.pi * f * tg
    return float(2 / n * np.hypot(yg @ np.cos(ph), yg @ np.sin(ph)))


def tones(t, ys, freqs, t0, t1, per_period=DATA_PER_PERIOD):
    """Amplitudes of ys[i] at freqs[i], all over the same window of whole periods."""
    check_window(t, t0, t1, "tone")
    cycles = max(whole_periods(f, t0, t1) for f in freqs)
    check_density(t, t0, t1, max(freqs), per_period)
    inside = int(np.count_nonzero((t >= t0) & (t <= t1)))
    n = max(GRID_PER_PERIOD * cycles, inside)
    return [tone(t, y, f, t0, t1, n) for y, f in zip(ys, freqs)]


def gain_db(t, v_if, v_rf, f_if, f_rf, t0, periods_if, per_period=DATA_PER_PERIOD):
    """Conversion gain 20 log10(A_if / A_rf) over [t0, t0 + periods_if / f_if]."""
    t1 = t0 + periods_if / f_if
    a_if, a_rf = tones(t, [v_if, v_rf], [f_if, f_rf], t0, t1, per_period)
    if a_rf <= 0:
        raise MeasError("zero RF amplitude: no reference for the gain")
    if a_if <= 0:
        raise MeasError("zero IF amplitude: the gain is -inf dB")
    return 20 * math.log10(a_if / a_rf), a_if, a_rf


# ---- linfit: least-squares line and its worst deviation ---------------------
def linfit(x, y):
    """y = a + b x by least squares; worst |y - (a + b x)| in % of |a + b max|x||."""
    if len(x) < 3:
        raise MeasError(f"too few points: {len(x)} for a line, need at least 3")
    dx = x - x.mean()
    sxx = dx @ dx
    if sxx == 0:
        raise MeasError("the sweep does not vary x")
    b = float(dx @ (y - y.mean()) / sxx)
    a = float(y.mean() - b * x.mean())
    if abs(b) * np.max(np.abs(x)) <= 1e-9 * np.max(np.abs(y)):
        raise MeasError("flat sweep: the output does not follow the input")
    fs = abs(a + b * np.max(np.abs(x)))          # fitted output at +max|x|
    if fs <= 1e-9 * np.max(np.abs(y)):
        raise MeasError("zero full scale: the fitted output at +max|x| is 0")
    dev = float(np.max(np.abs(y - (a + b * x))))
    return a, b, 100 * dev / fs


# ---- settle: moving average, then the last exit from the band ---------------
def settle(t, y, t_start, tol, t_avg, w_final):
    """Time after t_start until the t_avg moving average stays within tol of the final mean."""
    if not (tol > 0 and t_avg > 0 and w_final > 0):
        raise MeasError("tolerance, averaging time and final window must be > 0")
    t_end = t[-1]
    check_window(t, t_start - t_avg, t_end, "settling (from t_start - avg)")
    check_window(t, t_end - w_final, t_end, "final-value")
    if t_start > t_end - w_final:
        raise MeasError(f"t_start {t_start:.6g} s lies inside the final window")
    if np.count_nonzero(t >= t_end - w_final) < 2:
        raise MeasError("too few points in the final window")
    big_i = cumtrapz(t, y)

    def avg(a, b):
        return (integral_at(t, y, big_i, b) - integral_at(t, y, big_i, a)) / (b - a)

    final = avg(t_end - w_final, t_end)
    te = np.concatenate(([t_start], t[t > t_start]))
    err = np.abs(avg(te - t_avg, te) - final) - tol
    out = np.flatnonzero(err > 0)
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k == len(te) - 1:
        raise MeasError(f"never settles: still {err[k] + tol:.3g} V off the final "
                        f"value {final:.6g} V at the end")
    t_exit = te[k] + (te[k + 1] - te[k]) * err[k] / (err[k] - err[k + 1])
    return float(t_exit - t_start)


# ---- peak: largest magnitude over columns -----------------------------------
def peak(columns):
    """Largest |value| over all columns and points, and the index of its column."""
    if not columns:
        raise MeasError("no columns to search")
    mags = [float(np.max(np.abs(v))) for v in columns]
    k = int(np.argmax(mags))
    return mags[k], k


# ---- command line -----------------------------------------------------------
def load(name):
    path = data_path(name)
    return path, read_wrdata(path)


def cmd_gain(o):
    path, tab = load(o.file)
    t = time_axis(tab, path)
    g, a_if, a_rf = gain_db(t, column(tab, o.if_col, path), column(tab, o.rf_col, path),
                            o.f_if, o.f_rf, o.t0, o.periods_if)
    return [(o.name, g), (o.name + "_if_mv", 1e3 * a_if), (o.name + "_rf_mv", 1e3 * a_rf)]


def window_pair(text):
    """A sweep's time window, T0:T1 in seconds."""
    try:
        t0, t1 = (float(v) for v in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a window T0:T1: {text}")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise argparse.ArgumentTypeError(f"not a window with T1 > T0: {text}")
    return t0, t1


def stair(text):
    """A staircase sweep's sample times, T0:DT:N (N samples, DT apart, from T0)."""
    try:
        t0, dt, n = text.split(":")
        t0, dt, n = float(t0), float(dt), int(n)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a staircase T0:DT:N: {text}")
    if not (math.isfinite(t0) and math.isfinite(dt) and dt > 0 and n >= 3):
        raise argparse.ArgumentTypeError(f"not a staircase with DT > 0 and N >= 3: {text}")
    return t0 + dt * np.arange(n)


def one_transient(files, x_col, y_col, what):
    """Time, x and y of the single transient file that windowed sweeps come from."""
    if len(files) != 1:
        raise MeasError(f"{what} need exactly one transient file")
    path, tab = load(files[0])
    return time_axis(tab, path), column(tab, x_col, path), column(tab, y_col, path)


def sampled(files, x_col, y_col, stairs):
    """(x, y) of each staircase sweep of a single transient, read at its sample times."""
    t, x, y = one_transient(files, x_col, y_col, "staircase sweeps")
    out = []
    for times in stairs:
        check_window(t, times[0], times[-1], "staircase")
        out.append((np.interp(times, t, x), np.interp(times, t, y)))
    return out


def sweeps(files, x_col, y_col, windows):
    """(x, y) of each DC sweep: one a file, or one a time window of a single transient."""
    if not windows:
        out = []
        for name in files:
            path, tab = load(name)
            out.append((column(tab, x_col, path), column(tab, y_col, path)))
        return out
    t, x, y = one_transient(files, x_col, y_col, "time windows")
    out = []
    for t0, t1 in windows:
        check_window(t, t0, t1, "sweep")
        keep = (t >= t0) & (t <= t1)
        out.append((x[keep], y[keep]))
    return out


UNIFORM_POINTS = 2001      # resampled grid of a DC sweep over [-X, X]


def over_range(x, y, x_max):
    """y resampled on a uniform grid over [-x_max, x_max]; the sweep must span it."""
    if not x_max > 0:
        raise MeasError("the range must be > 0")
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasError("the sweep's x does not rise at every point")
    if x[0] > -x_max or x[-1] < x_max:
        raise MeasError(f"the sweep spans [{x[0]:.6g}, {x[-1]:.6g}], not "
                        f"[{-x_max:.6g}, {x_max:.6g}]")
    inside = np.count_nonzero((x >= -x_max) & (x <= x_max))
    if inside < 11:
        raise MeasError(f"too few points: {inside} inside the range, need at least 11")
    xs = np.linspace(-x_max, x_max, UNIFORM_POINTS)
    return xs, np.interp(xs, x, y)


def cmd_dclin(o):
    if o.windows and o.stairs:
        raise MeasError("give time windows or staircases, not both")
    if o.x_max is not None and (o.windows or o.stairs):
        raise MeasError("a range applies to DC sweep files, not to a transient")
    if o.stairs:
        data = sampled(o.files, o.x_col, o.y_col, o.stairs)
    else:
        data = sweeps(o.files, o.x_col, o.y_col, o.windows)
    if o.x_max is not None:
        data = [over_range(x, y, o.x_max) for x, y in data]
    fits = [linfit(x, y) for x, y in data]
    out = [(o.name, max(dev for _, _, dev in fits))]
    out += [(f"{o.name}_{k}", dev) for k, (_, _, dev) in enumerate(fits)]
    out += [(f"{o.gain_prefix}_{k}", b) for k, (_, b, _) in enumerate(fits)]
    if o.gain_name:
        out.append((o.gain_name, fits[0][1]))
    return out


def until(t, y, t_end):
    """The record up to t_end (all of it when t_end is None)."""
    if t_end is None:
        return t, y
    check_window(t, t[0], t_end, "record end")
    keep = t <= t_end
    return t[keep], y[keep]


def cmd_wake(o):
    path, tab = load(o.file)
    t, y = until(time_axis(tab, path), column(tab, o.col, path), o.t_end)
    ts = settle(t, y, o.t_start, o.tol, o.avg, o.final_window)
    return [(o.name, 1e9 * ts)]


# ---- tmgain: RF gain against the test-mode DC gain less 2/pi ----------------
SWITCHING_DB = 20 * math.log10(2 / math.pi)      # -3.92 dB


def switching_delta(cg_db, g_dc):
    """RF conversion gain less (20 log10 |G_DC| + 20 log10(2/pi)), dB."""
    if g_dc == 0:
        raise MeasError("zero DC gain: no reference for the switching factor")
    return cg_db - (20 * math.log10(abs(g_dc)) + SWITCHING_DB)


def cmd_tmgain(o):
    path, tab = load(o.gain_file)
    t = time_axis(tab, path)
    cg, _, _ = gain_db(t, column(tab, o.if_col, path), column(tab, o.rf_col, path),
                       o.f_if, o.f_rf, o.t0, o.periods_if)
    (x, y), = sweeps([o.dc_file], o.x_col, o.y_col, [o.dc_window] if o.dc_window else None)
    _, g_dc, _ = linfit(x, y)
    return [(o.name, switching_delta(cg, g_dc)), ("cg_db", cg), ("g_dc", g_dc)]


# ---- function: the whole-circuit checks -------------------------------------
def logged_count(path, name):
    """The integer `name = N` that the deck printed into its log, exactly once."""
    try:
        with open(path, encoding="ascii", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise MeasError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasError(f"{path}: {name} = {found[0]} is not a count")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise MeasError(f"{path}: {name} = {found[0]} is not a count")
    return int(value)


def cmd_function(o):
    path, tab = load(o.file)
    t = time_axis(tab, path)
    per_period = o.points_per_period or DATA_PER_PERIOD
    if not 4 <= per_period <= DATA_PER_PERIOD:
        raise MeasError(f"points per period must lie in [4, {DATA_PER_PERIOD}]")
    cg, _, _ = gain_db(t, column(tab, o.if_col, path), column(tab, o.rf_col, path),
                       o.f_if, o.f_rf, o.t0, o.periods_if, per_period)
    # coarser data: the gain check takes off the most that interpolation can add
    bound = 0.0
    if o.points_per_period:
        bound = interp_bound_db(max_step(t, o.t0, o.t0 + o.periods_if / o.f_if), o.f_rf)
    tw, cm = until(t, column(tab, o.cm_col, path), o.t_end)
    t_wake = 1e9 * settle(tw, cm, o.t_start, o.tol, o.avg, o.final_window)
    logged = logged_count(data_path(o.log), o.count_name)
    errors = logged + int(cg - bound < o.min_gain_db) + int(t_wake > o.max_wake_ns)
    return [(o.name, errors), ("cg_db", cg), ("cg_bound_db", bound), ("t_wake_ns", t_wake),
            (o.count_name, logged)]


def cmd_vce(o):
    cols = []                                    # (file, column name, values)
    for name in o.files:
        path, tab = load(name)
        cols += [(path, c, v) for c, v in list(tab.items())[1:]]
    vmax, k = peak([v for _, _, v in cols])
    path, c, v = cols[k]
    i = int(np.argmax(np.abs(v)))
    print(f"{o.name}: |{c}| = {vmax:.4g} V (value {v[i]:.4g} V at point {i}), "
          f"column {k + 1} of {path}", file=sys.stderr)
    return [(o.name, vmax), (o.name + "_at", k + 1)]


def cmd_mean(o):
    path, tab = load(o.file)
    t = time_axis(tab, path)
    return [(o.name, o.scale * mean(t, column(tab, o.col, path), o.t0, o.t1))]


# ---- maxmean: the worst of several states' mean values -----------------------
def cmd_maxmean(o):
    path, tab = load(o.file)
    t = time_axis(tab, path)
    y = column(tab, o.col, path)
    means = [o.scale * mean(t, y, t0, t1) for t0, t1 in o.windows]
    return [(o.name, max(means))] + [(f"{o.name}_{k}", m) for k, m in enumerate(means)]


# ---- trim: the offset DAC stepped through every code ------------------------
def trim_figures(v, out):
    """Step, span, DNL, bit weights of a DAC read at codes 0..N-1, and output reversals.

    v is the trim voltage at each code, out the IF output there. The step is the
    end-point LSB (signed); each bit's weight is v[2^b] - v[0] against 2^b steps.
    """
    n = len(v)
    bits = int(round(math.log2(n))) if n > 1 else 0
    if n < 4 or 2 ** bits != n:
        raise MeasError(f"{n} codes: need a power of two, at least 4")
    if len(out) != n:
        raise MeasError("trim voltage and output have different lengths")
    span = float(v[-1] - v[0])
    if span == 0:
        raise MeasError("the trim voltage does not move: dead DAC")
    lsb = span / (n - 1)
    dnl = float(np.max(np.abs(np.diff(v) / lsb - 1)))
    bit_err = max(abs((v[2 ** b] - v[0]) / lsb - 2 ** b) for b in range(bits))
    trend = np.sign(out[-1] - out[0])
    reversals = int(np.count_nonzero(np.sign(np.diff(out)) == -trend)) if trend else n - 1
    return lsb, span, dnl, float(bit_err), reversals


def cmd_trim(o):
    if len(o.stairs) != 1:
        raise MeasError("give exactly one staircase of codes")
    (x, y), = sampled([o.file], o.col, o.out_col, o.stairs)
    lsb, span, dnl, bit_err, reversals = trim_figures(x, y)
    return [(o.name + "_lsb_mv", 1e3 * lsb), (o.name + "_span_mv", 1e3 * span),
            (o.name + "_dnl_lsb", dnl), (o.name + "_bit_err_lsb", bit_err),
            (o.name + "_out_reversals", reversals)]


# ---- model: cubic fit, IF pole, two-tone intercept ---------------------------
def cubic_fit(x, y):
    """y = a0 + a1 x + a2 x^2 + a3 x^3 by least squares; (a0, a1, a2, a3)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y):
        raise MeasError("x and y have different lengths")
    if len(x) < 6:
        raise MeasError(f"too few points: {len(x)} for a cubic, need at least 6")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("non-finite point in the sweep")
    scale = float(np.max(np.abs(x)))
    if scale == 0 or np.unique(x).size < 4:
        raise MeasError("the sweep does not vary x")
    u = x / scale                                  # conditioned on [-1, 1]
    coef, *_ = np.linalg.lstsq(np.vander(u, 4, increasing=True), y, rcond=None)
    return tuple(float(c / scale ** k) for k, c in enumerate(coef))


def pole_hz(f, mag):
    """First frequency where |H| falls to |H(f[0])|/sqrt(2), log-interpolated."""
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(mag, dtype=float))
    if len(f) < 2 or len(f) != len(mag) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasError("need rising positive frequencies, one magnitude each")
    if mag[0] <= 0:
        raise MeasError("zero response at the lowest frequency")
    below = np.flatnonzero(mag < mag[0] / math.sqrt(2))
    if below.size == 0:
        raise MeasError(f"no -3 dB point up to {f[-1]:.3g} Hz")
    k = int(below[0])
    l0, l1 = math.log(mag[k - 1] / mag[0]), math.log(mag[k] / mag[0])
    r = (math.log(1 / math.sqrt(2)) - l0) / (l1 - l0)
    return float(math.exp(math.log(f[k - 1]) + r * (math.log(f[k]) - math.log(f[k - 1]))))


def dbm_50(a_diff_peak):
    """Power of a differential sine of peak a in 50 ohm, dBm."""
    if not a_diff_peak > 0:
        raise MeasError("zero tone amplitude: no power")
    return 10 * math.log10(a_diff_peak ** 2 / (2 * 50.0) / 1e-3)


def two_tone(t, y, f1, f2, t0, t1):
    """Mean fundamental and the worse third-order product of tones f1 < f2 in y."""
    if not 0 < f1 < f2:
        raise MeasError("tones must satisfy 0 < f1 < f2")
    f_lo, f_hi = 2 * f1 - f2, 2 * f2 - f1
    if f_lo <= 0:
        raise MeasError("2 f1 - f2 is not a positive frequency")
    a1, a2, i_lo, i_hi = tones(t, [y] * 4, [f1, f2, f_lo, f_hi], t0, t1)
    return (a1 + a2) / 2, max(i_lo, i_hi)


def iip3_dbm(p_tone_dbm, a_fund, a_im3):
    """Input intercept: P_tone + (fundamental - IM3, dB) / 2."""
    if not (a_fund > 0 and a_im3 > 0):
        raise MeasError("zero fundamental or IM3: no intercept")
    return p_tone_dbm + 10 * math.log10(a_fund / a_im3)


def finite(s):
    v = float(s)
    if not math.isfinite(v):
        raise argparse.ArgumentTypeError(f"not a finite number: {s}")
    return v


def figure_name(s):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", s):
        raise argparse.ArgumentTypeError(f"not a figure name: {s}")
    return s


def parser():
    p = argparse.ArgumentParser(prog="meas.py", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)

    g = sub.add_parser("gain", help="conversion gain from two tones, dB")
    g.add_argument("file")
    g.add_argument("--if-col", required=True)
    g.add_argument("--rf-col", required=True)
    g.add_argument("--f-if", type=finite, required=True)
    g.add_argument("--f-rf", type=finite, required=True)
    g.add_argument("--t0", type=finite, required=True)
    g.add_argument("--periods-if", type=finite, required=True)
    g.set_defaults(run=cmd_gain)

    d = sub.add_parser("dclin", help="DC linearity: worst deviation from the LS line, %% FS")
    d.add_argument("files", nargs="+")
    d.add_argument("--x-col", required=True)
    d.add_argument("--y-col", required=True)
    d.add_argument("--gain-name", type=figure_name)
    d.add_argument("--gain-prefix", type=figure_name, default="gain")
    d.add_argument("--windows", type=window_pair, nargs="+", metavar="T0:T1")
    d.add_argument("--stairs", type=stair, nargs="+", metavar="T0:DT:N")
    d.add_argument("--x-max", type=finite)
    d.set_defaults(run=cmd_dclin)

    w = sub.add_parser("wake", help="settling time of a moving average, ns")
    w.add_argument("file")
    w.add_argument("--col", required=True)
    w.add_argument("--t-start", type=finite, required=True)
    w.add_argument("--tol", type=finite, required=True)
    w.add_argument("--avg", type=finite, required=True)
    w.add_argument("--final-window", type=finite, required=True)
    w.add_argument("--t-end", type=finite)
    w.set_defaults(run=cmd_wake)

    s = sub.add_parser("tmgain", help="RF gain less (DC gain - 3.92 dB), dB")
    s.add_argument("gain_file")
    s.add_argument("dc_file")
    for a in ("--if-col", "--rf-col", "--x-col", "--y-col"):
        s.add_argument(a, required=True)
    for a in ("--f-if", "--f-rf", "--t0", "--periods-if"):
        s.add_argument(a, type=finite, required=True)
    s.add_argument("--dc-window", type=window_pair, metavar="T0:T1")
    s.set_defaults(run=cmd_tmgain)

    f = sub.add_parser("function", help="failed checks of the whole-circuit run")
    f.add_argument("file")
    f.add_argument("--log", default="run.log")
    f.add_argument("--count-name", type=figure_name, required=True)
    for a in ("--if-col", "--rf-col", "--cm-col"):
        f.add_argument(a, required=True)
    for a in ("--f-if", "--f-rf", "--t0", "--periods-if", "--min-gain-db",
              "--t-start", "--tol", "--avg", "--final-window", "--t-end", "--max-wake-ns"):
        f.add_argument(a, type=finite, required=True)
    f.add_argument("--points-per-period", type=finite)
    f.set_defaults(run=cmd_function)

    v = sub.add_parser("vce", help="largest |v| over every column but the first")
    v.add_argument("files", nargs="+")
    v.set_defaults(run=cmd_vce)

    m = sub.add_parser("mean", help="trapezoid mean of a column over [t0, t1]")
    m.add_argument("file")
    m.add_argument("--col", required=True)
    m.add_argument("--t0", type=finite, required=True)
    m.add_argument("--t1", type=finite, required=True)
    m.add_argument("--scale", type=finite, default=1.0)
    m.set_defaults(run=cmd_mean)

    x = sub.add_parser("maxmean", help="largest trapezoid mean over several windows")
    x.add_argument("file")
    x.add_argument("--col", required=True)
    x.add_argument("--windows", type=window_pair, nargs="+", required=True, metavar="T0:T1")
    x.add_argument("--scale", type=finite, default=1.0)
    x.set_defaults(run=cmd_maxmean)

    r = sub.add_parser("trim", help="offset DAC through every code: step, DNL, bits")
    r.add_argument("file")
    r.add_argument("--col", required=True)
    r.add_argument("--out-col", required=True)
    r.add_argument("--stairs", type=stair, nargs="+", required=True, metavar="T0:DT:N")
    r.set_defaults(run=cmd_trim)

    for each in (g, d, w, v, m, s, f, x, r):
        each.add_argument("--name", type=figure_name, required=True)
    return p


def main(argv=None):
    o = parser().parse_args(argv)
    try:
        figures = o.run(o)
        bad = [n for n, x in figures if not math.isfinite(x)]
        if bad:
            raise MeasError(f"non-finite result for {', '.join(bad)}")
    except MeasError as e:
        print(f"meas.py {o.cmd}: {e}", file=sys.stderr)
        return 1
    for n, x in figures:
        print(f"{n} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
