# ---------------------------------------------------------------------------
# model_sweep.py  the model's long records at one corner
# ---------------------------------------------------------------------------
"""The model's long records, from the parameters of one model bench run.

    python3 benches/model_sweep.py RUN_FOLDER WORK_FOLDER

RUN_FOLDER is the model bench's run folder (model_params.json and the transistor
records model_dc_pol1.dat, model_dc_pol0.dat, model_tran.dat). The model runs in
Icarus in WORK_FOLDER: the single-tone conversion gain against RF level up to its
1 dB compression, two tones 1 MHz apart against level with the extrapolated IIP3,
the test-mode DC transfer at 1 mV steps at each polarity, and the wake. The records
and sweep.json stay in WORK_FOLDER for doc/plot_model.py; doc/model-sweep.md is
written from them. Exits 1 and writes no document when a run or a figure fails.
"""
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import model  # noqa: E402

ROOT = model.ROOT
DOC = os.path.join(ROOT, "doc", "model-sweep.md")
PARAMS = ("G", "C3", "V_LO", "V_IF", "K_TRIM", "F_IF", "V_CM", "V_CM_PD", "T_WAKE", "V_RFCM")

# single tone
TONE_FROM_DBM = -40.0
TONE_STEP_DB = 1.0
TONE_MAX_DBM = 20.0         # no compression below this fails the sweep
PAST_1DB = 2                # levels recorded beyond the 1 dB point
COMPRESSION_DB = 1.0

# two tones
TWO_FROM_DBM = -40.0
TWO_STEP_DB = 2.0
LINEAR_TOL_DB = 0.1         # fundamentals within this of their small-signal line
SPECTRUM_TO = 50e6          # Hz, kept for the plot

# test-mode DC transfer
DC_SPAN = 0.25              # V, each side
DC_FIT = 0.2                # V, the least-squares line's span, as the dc_linearity row
DC_STEP = 1e-3              # V
DC_DT = 100e-12             # model step without RF
DC_START = 200e-9           # first stair, after the wake
DC_IF_TAUS = 25             # IF pole time constants a stair


# ---- measurements --------------------------------------------------------------
def compression_point(levels, gains, drop_db=COMPRESSION_DB):
    """Input level where the gain first falls drop_db below its value at the lowest level.

    levels in dBm, gains in dB, in any order; linear interpolation between the two
    levels that bracket the first crossing.
    """
    p = np.asarray(levels, dtype=float)
    g = np.asarray(gains, dtype=float)
    if p.shape != g.shape or p.ndim != 1:
        raise meas.MeasError("levels and gains differ in length")
    if p.size < 3:
        raise meas.MeasError(f"{p.size} levels, need at least 3")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(g))):
        raise meas.MeasError("non-finite level or gain")
    order = np.argsort(p)
    p, g = p[order], g[order]
    if np.any(np.diff(p) == 0):
        raise meas.MeasError("a level is repeated")
    drop = g[0] - g
    past = np.flatnonzero(drop >= drop_db)
    if past.size == 0:
        raise meas.MeasError(f"no {drop_db:g} dB compression up to {p[-1]:.4g} dBm "
                             f"(gain {g[-1] - g[0]:+.3g} dB from the lowest level)")
    k = int(past[0])
    r = (drop_db - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(p[k - 1] + r * (p[k] - p[k - 1]))


def intercept(levels, fund, im3, slope_tol=model.SLOPE_TOL, linear_tol=LINEAR_TOL_DB):
    """Extrapolated IIP3 of a two-tone sweep, dBm; and the levels it is taken from.

    levels are the tone levels (dBm), fund and im3 the output amplitudes, in any order.
    A level counts when the fundamentals lie within linear_tol dB of their line through
    the lowest level and IM3 rises 3 +- slope_tol dB/dB to each neighbour. The intercept
    of lines of slope 1 and 3 fitted there is the mean of P + (fund - IM3, dB) / 2.
    """
    p = np.asarray(levels, dtype=float)
    f = np.asarray(fund, dtype=float)
    i = np.asarray(im3, dtype=float)
    if not (p.shape == f.shape == i.shape and p.ndim == 1):
        raise meas.MeasError("levels, fundamentals and IM3 differ in length")
    if p.size < 3:
        raise meas.MeasError(f"{p.size} levels, need at least 3")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(f)) and np.all(np.isfinite(i))):
        raise meas.MeasError("non-finite level or amplitude")
    if np.any(f <= 0) or np.any(i <= 0):
        raise meas.MeasError("zero fundamental or IM3")
    order = np.argsort(p)
    p, f_db, i_db = p[order], 20 * np.log10(f[order]), 20 * np.log10(i[order])
    if np.any(np.diff(p) == 0):
        raise meas.MeasError("a level is repeated")
    slope = np.diff(i_db) / np.diff(p)
    good = np.abs(slope - 3) <= slope_tol
    linear = np.abs((f_db - p) - (f_db[0] - p[0])) <= linear_tol
    keep = [k for k in range(p.size) if linear[k]
            and (k == 0 or good[k - 1]) and (k == p.size - 1 or good[k])]
    if len(keep) < 2:
        raise meas.MeasError("fewer than two levels with a 3:1 IM3 slope and linear "
                             "fundamentals: at the numerical floor or compressed")
    per_level = p[keep] + (f_db[keep] - i_db[keep]) / 2
    return float(np.mean(per_level)), [float(x) for x in p[keep]]


def deviation(x, y, a, b):
    """Deviation from the line a + b x in % of its value at +max|x|, as meas.linfit."""
    return 100 * (y - (a + b * x)) / abs(a + b * np.max(np.abs(x)))


def bow(x, y, a=DC_FIT):
    """Even-order bow of a DC transfer, V(+a) + V(-a) - 2 V(0)."""
    x = np.asarray(x, dtype=float)
    if np.any(np.diff(x) <= 0) or not (x[0] <= -a + 1e-3 and x[-1] >= a - 1e-3):
        raise meas.MeasError(f"the sweep does not rise through +-{1e3 * a:.0f} mV")
    return float(np.interp(a, x, y) + np.interp(-a, x, y) - 2 * np.interp(0.0, x, y))


def cubic_iip3_dbm(c3):
    """IIP3 of x + c3 x^3: tone peak sqrt(4 / (3 |c3|)) in 50 ohm."""
    if c3 == 0 or not math.isfinite(c3):
        raise meas.MeasError("no cubic term: no intercept")
    return meas.dbm_50(math.sqrt(4 / (3 * abs(c3))))


def cubic_p1db_dbm(c3):
    """Single-tone 1 dB compression of x + c3 x^3, c3 < 0: 1 + (3/4) c3 a^2 = -1 dB."""
    if not c3 < 0:
        raise meas.MeasError(f"c3 = {c3:.4g} /V^2 expands: no compression")
    return meas.dbm_50(math.sqrt((1 - 10 ** (-COMPRESSION_DB / 20)) / (0.75 * abs(c3))))


def peak_of_dbm(p_dbm):
    """Differential peak in 50 ohm of a tone of p_dbm (inverse of meas.dbm_50)."""
    return math.sqrt(2 * 50.0 * 1e-3 * 10 ** (p_dbm / 10))


def spectrum(t, y, t0, t1, df):
    """Peak amplitude at each multiple of df over [t0, t1] (whole periods of df)."""
    meas.check_window(t, t0, t1, "spectrum")
    cycles = meas.whole_periods(df, t0, t1)
    inside = int(np.count_nonzero((t >= t0) & (t <= t1)))
    n = max(inside, 64 * cycles)
    yg = np.interp(t0 + (t1 - t0) * np.arange(n) / n, t, y)
    amp = np.abs(np.fft.rfft(yg)) * 2 / n
    amp[0] /= 2
    return np.arange(amp.size) * df, amp


# ---- running the model ---------------------------------------------------------
def compile_bench(top, bench, params, wd):
    vvp = os.path.join(wd, top + ".vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    args = ["iverilog", "-g2012", "-s", top, "-o", vvp]
    for k, v in sorted(params.items()):
        args += ["-P", f"{top}.{k}={v:.12g}"]
    args += [os.path.join(ROOT, bench), os.path.join(ROOT, "model/zanda_mixer.sv")]
    r = subprocess.run(args, cwd=wd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise model.BenchError(f"iverilog {top}: exit {r.returncode}: {r.stderr.strip()[:400]}")
    return vvp


def run_dc(vvp, wd, pol, hold):
    out = f"sweep_dc_pol{pol}.dat"
    path = os.path.join(wd, out)
    if os.path.exists(path):
        os.remove(path)
    n = int(round(2 * DC_SPAN / DC_STEP)) + 1
    args = ["vvp", "-n", vvp, f"+pol={pol}", f"+x0={-DC_SPAN:.12g}", f"+dx={DC_STEP:.12g}",
            f"+n={n}", f"+t_start={DC_START:.12g}", f"+hold={hold:.12g}", f"+out={out}"]
    r = subprocess.run(args, cwd=wd, capture_output=True, text=True)
    if r.returncode != 0 or "$finish" not in r.stdout + r.stderr:
        raise model.BenchError(f"vvp {out}: exit {r.returncode}: "
                               f"{(r.stdout + r.stderr).strip()[:400]}")
    tab = meas.read_wrdata(path)
    t = meas.time_axis(tab, path)
    stairs = t >= DC_START
    x, y = meas.column(tab, "vrf", path)[stairs], meas.column(tab, "vif", path)[stairs]
    if x.size != n or np.max(np.abs(np.diff(x) - DC_STEP)) > 1e-9:
        raise meas.MeasError(f"{path}: {x.size} stairs of uneven step, expected {n}")
    wake = ~stairs
    return (x, y), (t[wake], meas.column(tab, "cm", path)[wake])


def dc_transfer(params, wd, run):
    """Model and transistor DC transfer at each polarity, and their fits over +-DC_FIT."""
    params = dict(params, DT=DC_DT)
    tau_if = 1 / (2 * math.pi * params["F_IF"])
    hold = DC_DT * math.ceil(DC_IF_TAUS * tau_if / DC_DT)
    tau_w = params["T_WAKE"] / math.log(abs(params["V_CM_PD"] - params["V_CM"]) / model.TOL_WAKE)
    if DC_START - 10e-9 < 25 * tau_w:
        raise meas.MeasError(f"the wake (tau {1e9 * tau_w:.3g} ns) is not over by the first stair")
    vvp = compile_bench("model_sweep_tb", "benches/model_sweep_tb.sv", params, wd)
    out = {}
    for pol in (1, 0):
        (x, y), cm = run_dc(vvp, wd, pol, hold)
        if pol == 1:
            wake = cm
        path = os.path.join(run, f"model_dc_pol{pol}.dat")
        tab = meas.read_wrdata(path)
        xt, yt = meas.column(tab, "vrf", path), meas.column(tab, "vif", path)
        inside = np.abs(x) <= DC_FIT + 1e-9
        a, b, dev = meas.linfit(x[inside], y[inside])
        at, bt, devt = meas.linfit(xt, yt)
        diff = np.interp(xt, x, y) - yt
        out[pol] = {"x": x, "y": y, "xt": xt, "yt": yt, "fit": (a, b, dev),
                    "fit_tr": (at, bt, devt), "worst_diff": float(np.max(np.abs(diff))),
                    "worst_diff_at": float(xt[int(np.argmax(np.abs(diff)))]),
                    "dev_x": x[inside], "dev": deviation(x[inside], y[inside], a, b),
                    "dev_t": deviation(xt, yt, at, bt)}
    bows = {"model": bow(out[1]["x"], out[1]["y"]),
            "mid": bow(out[1]["xt"], out[1]["yt"])}
    path = os.path.join(run, "model_dc_trim.dat")
    tab = meas.read_wrdata(path)
    bows["trim"] = bow(meas.column(tab, "vrf", path), meas.column(tab, "vif", path))
    return out, wake, hold, bows


def single_tone(vvp, wd, a_rf):
    """Conversion gain from TONE_FROM_DBM up past the 1 dB point; and at the pins' a_rf."""
    levels, gains = [], []
    p, past = TONE_FROM_DBM, None
    while past is None or len(levels) < past + PAST_1DB:
        if p > TONE_MAX_DBM:
            raise meas.MeasError(f"no {COMPRESSION_DB:g} dB compression up to {TONE_MAX_DBM} dBm")
        t, tab = model.run_model(vvp, wd, "sweep_one.dat", peak_of_dbm(p), 0.0, model.F_RF,
                                 model.F_RF + model.TONE_SPACING, model.T0, model.T1, 2)
        g, _, _ = meas.gain_db(t, tab["vif"], tab["vrf"], model.F_IF, model.F_RF, model.T0, 1)
        levels.append(p)
        gains.append(g)
        if past is None and gains[0] - g >= COMPRESSION_DB:
            past = len(levels)
        p += TONE_STEP_DB
    t, tab = model.run_model(vvp, wd, "sweep_one.dat", a_rf, 0.0, model.F_RF,
                             model.F_RF + model.TONE_SPACING, model.T0, model.T1, 2)
    g_at, _, _ = meas.gain_db(t, tab["vif"], tab["vrf"], model.F_IF, model.F_RF, model.T0, 1)
    return levels, gains, compression_point(levels, gains), g_at


def two_tones(vvp, wd, top_dbm, spectrum_dbm):
    """Fundamentals and IM3 from TWO_FROM_DBM to top_dbm; the IF spectrum at spectrum_dbm."""
    rows, spec = [], None
    f1, f2 = model.F_IF, model.F_IF + model.TONE_SPACING
    for p in np.arange(TWO_FROM_DBM, top_dbm + 1e-9, TWO_STEP_DB):
        a = peak_of_dbm(p)
        t, tab = model.run_model(vvp, wd, "sweep_two.dat", a, a, model.F_RF,
                                 model.F_RF + model.TONE_SPACING, *model.REC_TWO, 10)
        fund, im3 = meas.two_tone(t, tab["vif"], f1, f2, *model.REC_TWO)
        rows.append((float(p), fund, im3))
        if abs(p - spectrum_dbm) < 1e-9:
            spec = spectrum(t, tab["vif"], *model.REC_TWO, model.TONE_SPACING)
    if spec is None:
        raise meas.MeasError(f"no two-tone level at {spectrum_dbm} dBm for the spectrum")
    iip3, used = intercept(*zip(*rows))
    return rows, iip3, used, spec


# ---- the document --------------------------------------------------------------
def git_revision():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True)
    s = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode != 0:
        return "unknown revision"
    return r.stdout.strip() + (" with uncommitted changes" if s.stdout.strip() else "")


def view_of(run):
    with open(os.path.join(run, "cells.spice"), encoding="ascii", errors="replace") as f:
        head = f.read(4000)
    if "zm_core, extracted" in head:
        return "schematic with the drawn core (zm_core) extracted, capacitance only"
    return "schematic"


def document(r):
    p = r["params"]
    lines = [
        f"# Model sweep at {p['corner']}",
        "",
        "Generated by benches/model_sweep.py (`make model-sweep`); do not edit by hand.",
        f"Run: bench model, corner {p['corner']}, view {r['view']}, `signoff sim "
        f"signoff/zanda_mixer.toml model --corner {p['corner']} --samples 0`, run folder "
        f"{r['run']}, "
        f"revision {r['revision']}. Every figure below is from the real-number model "
        "(model/zanda_mixer.sv in Icarus) with the parameters of that run, except those "
        "marked transistors, which are the same run's block simulations.",
        "",
        "## 1. Model parameters",
        "",
        "The model bench fitted the following parameters at this corner.",
        "",
        "| parameter | value | from |",
        "|---|---|---|",
        f"| G | {p['G']:.4f} V/V | test-mode DC transfer, both polarities |",
        f"| C3 | {p['C3']:.4f} /V^2 | the same, cubic over the gain |",
        f"| V_LO | {1e3 * p['V_LO']:.3f} mV | the same, offset ahead of the quad |",
        f"| V_IF | {1e3 * p['V_IF']:.3g} mV | the same, offset behind the quad |",
        f"| K_TRIM | {1e3 * p['K_TRIM']:.3f} mV a code | DC transfer 8 codes above the mid code |",
        f"| F_IF | {1e-6 * p['F_IF']:.2f} MHz | IF response, -3 dB |",
        f"| V_CM | {p['V_CM']:.4f} V | IF common mode, {r['window']} |",
        f"| V_CM_PD | {p['V_CM_PD']:.4f} V | IF common mode in power-down, 5-9.5 ns |",
        f"| T_WAKE | {1e9 * p['T_WAKE']:.2f} ns | en to the common mode within 10 mV |",
        f"| V_RFCM | {p['V_RFCM']:.4f} V | rfcm, operating point |",
        f"| DT | {1e12 * p['DT']:.0f} ps with RF, {1e12 * DC_DT:.0f} ps without | model step |",
        "",
        "## 2. Conversion gain and compression",
        "",
        f"A single tone at {1e-9 * model.F_RF:.3f} GHz with the LO at "
        f"{1e-9 * model.F_LO:.2f} GHz gives the conversion gain at 10 MHz, read over one IF "
        f"period ({r['window']}). The level is the power of the differential pin voltage "
        f"in 50 ohm, as for the IIP3 row. The model's gain falls {COMPRESSION_DB:g} dB below its "
        f"value at {TONE_FROM_DBM:g} dBm at **P1dB = {r['p1db']:.2f} dBm** (the cubic alone "
        f"gives {r['p1db_cubic']:.2f} dBm), a pin voltage of "
        f"{1e3 * peak_of_dbm(r['p1db']):.0f} mV peak. C3 is fitted to the transistors over "
        f"+-{1e3 * DC_FIT:.0f} mV only and the cubic "
        "has no limit, so this point is the cubic's extrapolation, not a figure of the "
        "transistors, whose test-mode transfer this run does not record beyond "
        f"+-{1e3 * DC_FIT:.0f} mV. At the transistor "
        f"run's pin amplitude ({1e3 * p['a_rf']:.3f} mV, {meas.dbm_50(p['a_rf']):.2f} dBm) the "
        f"model gives {r['cg_at']:.3f} dB and the transistors {p['cg_tr_db']:.3f} dB, a "
        f"difference of {r['cg_at'] - p['cg_tr_db']:+.3f} dB (row model_agreement: within "
        "+-1 dB).",
        "",
        "The following table gives the model's conversion gain against RF level.",
        "",
        "| RF level (dBm) | pin voltage (mV peak) | gain (dB) | change (dB) |",
        "|---|---|---|---|",
    ]
    g0 = r["tone"]["gains"][0]
    for lv, g in zip(r["tone"]["levels"], r["tone"]["gains"]):
        if lv % 5 == 0 or g0 - g > 0.2:
            change = round(g - g0, 3) + 0.0
            lines.append(f"| {lv:.0f} | {1e3 * peak_of_dbm(lv):.2f} | {g:.3f} | {change:+.3f} |")
    lines += [
        "",
        "## 3. Two tones and IIP3",
        "",
        f"Two tones of equal level at {1e-9 * model.F_RF:.3f} and "
        f"{1e-9 * (model.F_RF + model.TONE_SPACING):.3f} GHz give fundamentals at 10 and "
        f"11 MHz and third-order products at 9 and 12 MHz, read over whole periods from "
        f"{1e9 * model.REC_TWO[0]:.0f} to {1e9 * model.REC_TWO[1]:.0f} ns; the larger "
        "product is kept. Lines of slope 1 and 3 through the "
        f"levels where IM3 rises 3 +- {model.SLOPE_TOL:g} dB/dB and the fundamentals lie within "
        f"{LINEAR_TOL_DB:g} dB of their small-signal line ({r['iip3_levels'][0]:.0f} to "
        f"{r['iip3_levels'][-1]:.0f} dBm a tone) meet at **IIP3 = {r['iip3']:.2f} dBm**, "
        f"referred to the differential pin voltage in 50 ohm (the cubic alone gives "
        f"{r['iip3_cubic']:.2f} dBm; the IIP3 row asks for at least 0 dBm).",
        "",
        "The following table gives the two-tone sweep, level a tone.",
        "",
        "| level (dBm) | fundamental (dBV peak) | IM3 (dBV peak) | IM3 (dBc) | "
        "IIP3 at this level (dBm) |",
        "|---|---|---|---|---|",
    ]
    for lv, fund, im3 in r["two"]:
        lines.append(f"| {lv:.0f} | {20 * math.log10(fund):.2f} | {20 * math.log10(im3):.2f} | "
                     f"{20 * math.log10(im3 / fund):.2f} | {meas.iip3_dbm(lv, fund, im3):.2f} |")
    lines += [
        "",
        f"The IF spectrum of the record at {r['spectrum_dbm']:.0f} dBm a tone is drawn in "
        "doc/if_spectrum.png. From 1 to "
        f"{r['floor_to_mhz']:.0f} MHz nothing but the tones and the IM3 products rises above "
        f"{r['floor_dbc']:.0f} dBc, so the model's intercept is the same at every level "
        "below compression. The products at 30 to 33 MHz are the cubic's third-order terms "
        "mixed down by the LO's third harmonic. Above 35 MHz, outside the band read here, "
        f"no line rises above {r['far_dbc']:.0f} dBc.",
        "",
        "## 4. Test-mode DC transfer",
        "",
        f"In test mode the model's DC transfer is read at {1e3 * DC_STEP:.0f} mV steps over "
        f"+-{1e3 * DC_SPAN:.0f} mV at the RF pins, trim at the mid code, and fitted by least "
        f"squares over +-{1e3 * DC_FIT:.0f} mV as the dc_linearity row does; the "
        f"transistor transfer is the model bench's own sweep ({r['tr_step_mv']:.0f} mV steps "
        f"over +-{r['tr_span_mv']:.0f} mV). The following table gives both.",
        "",
        "| pol | slope, model | slope, transistors | deviation, model (% FS) | "
        "deviation, transistors (% FS) | largest difference (mV at the IF) |",
        "|---|---|---|---|---|---|",
    ]
    for pol in (1, 0):
        d = r["dc"][pol]
        lines.append(f"| {pol} | {d['fit'][1]:.4f} | {d['fit_tr'][1]:.4f} | {d['fit'][2]:.3f} | "
                     f"{d['fit_tr'][2]:.3f} | {1e3 * d['worst_diff']:.2f} at "
                     f"{1e3 * d['worst_diff_at']:+.0f} mV |")
    lines += [
        "",
        "The model has no even-order term, so its deviation is the cubic's alone, and the "
        "transistors' includes their bow. The trim, which the tester sets by that bow, "
        "moves only the model's offset (K_TRIM). The bow V(+200 mV) + V(-200 mV) - 2 V(0) at "
        f"pol 1 is {1e3 * r['bows']['mid']:.2f} mV on the transistors at the mid code and "
        f"{1e3 * r['bows']['trim']:.2f} mV 8 codes above it, and "
        f"{round(1e3 * r['bows']['model'], 3) + 0.0:.3f} mV on the model.",
        "",
        "## 5. Wake",
        "",
        f"The model's IF common mode leaves {p['V_CM_PD']:.3f} V when en rises at 10 ns and "
        f"falls exponentially to {p['V_CM']:.3f} V with a time constant of "
        f"{1e9 * r['tau_w']:.2f} ns, so it is within 10 mV {1e9 * p['T_WAKE']:.1f} ns after "
        f"en by construction. The transistors' common mode (model_tran.dat) first rises to "
        f"{r['tr_wake'][0]:.3f} V, {1e9 * r['tr_wake'][1]:.1f} ns after en, then falls to "
        f"{r['tr_wake'][2]:.3f} V, {1e9 * r['tr_wake'][3]:.1f} ns after en and "
        f"{1e3 * (p['V_CM'] - r['tr_wake'][2]):.0f} mV below final, before it settles. The "
        "model's first-order fall draws neither excursion, only the settling time "
        "(doc/wake.png).",
        "",
        "## 6. Figures",
        "",
        "![Test-mode DC transfer](dc_transfer.png)",
        "",
        "![Conversion gain and IM3 against RF level](gain_im3.png)",
        "",
        "![Wake](wake.png)",
        "",
        "![IF spectrum of two tones](if_spectrum.png)",
        "",
        "## 7. Runs",
        "",
        "The following table gives the runs behind this page and their wall time.",
        "",
        "| run | what | wall time |",
        "|---|---|---|",
        f"| model bench, tt | block runs (DC, AC, wake transient) and the model's own "
        f"figures | {r['bench_time']} |",
        f"| benches/model_sweep.py | {len(r['tone']['levels']) + 1} single-tone, "
        f"{len(r['two'])} two-tone and 2 DC runs of the model in Icarus | "
        f"{r['sweep_seconds']:.0f} s |",
        "",
    ]
    return "\n".join(lines)


def wake_shape(run, t_en):
    """Highest and lowest common mode of the transistors after en, with their times from en."""
    path = os.path.join(run, "model_tran.dat")
    tab = meas.read_wrdata(path)
    t = meas.time_axis(tab, path)
    cm = meas.column(tab, "cm", path)
    after = np.flatnonzero(t >= t_en)
    if after.size < 2:
        raise meas.MeasError(f"{path}: no record after en")
    hi, lo = after[np.argmax(cm[after])], after[np.argmin(cm[after])]
    return float(cm[hi]), float(t[hi] - t_en), float(cm[lo]), float(t[lo] - t_en)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    run, wd = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    start = time.time()
    try:
        os.makedirs(wd, exist_ok=True)
        with open(os.path.join(run, "model_params.json")) as f:
            stored = json.load(f)
        missing = [k for k in PARAMS + ("DT", "corner", "cg_tr_db", "a_rf") if k not in stored]
        if missing:
            raise meas.MeasError(f"model_params.json lacks {', '.join(missing)}")
        params = {k: float(stored[k]) for k in PARAMS + ("DT",)}
        if not all(math.isfinite(v) for v in params.values()):
            raise meas.MeasError("model_params.json holds a non-finite parameter")

        dc, wake, hold, bows = dc_transfer(params, wd, run)
        vvp = model.compile_model(params, wd)
        levels, gains, p1db, cg_at = single_tone(vvp, wd, stored["a_rf"])
        a_ip3 = math.sqrt(4 / (3 * abs(params["C3"])))
        a_hi = min(model.A_MAX, a_ip3 * 10 ** (model.IM3_DBC / 40))
        spectrum_dbm = TWO_FROM_DBM + TWO_STEP_DB * round((meas.dbm_50(a_hi) - TWO_FROM_DBM)
                                                          / TWO_STEP_DB)
        top = TWO_FROM_DBM + TWO_STEP_DB * math.floor((p1db - TWO_FROM_DBM) / TWO_STEP_DB)
        two, iip3, used, (freq, amp) = two_tones(vvp, wd, top, spectrum_dbm)

        lines_mhz = {0, 9, 10, 11, 12}
        floor_to = 25e6
        fund = np.mean([amp[int(round(f / model.TONE_SPACING))] for f in (10e6, 11e6)])
        others = [amp[k] for k, f in enumerate(freq)
                  if 0 < f <= floor_to and int(round(f / 1e6)) not in lines_mhz]
        floor_dbc = 20 * math.log10(max(others) / fund)
        far_dbc = 20 * math.log10(max(amp[(freq > 35e6) & (freq <= SPECTRUM_TO)]) / fund)
        tau_w = params["T_WAKE"] / math.log(abs(params["V_CM_PD"] - params["V_CM"])
                                            / model.TOL_WAKE)
        tr_wake = wake_shape(run, model.T_EN)
    except (model.BenchError, meas.MeasError, OSError, ValueError) as e:
        print(f"model_sweep.py: {e}", file=sys.stderr)
        return 1
    sweep_seconds = time.time() - start

    bench_time = "not recorded"
    stamp = os.path.join(wd, "bench_seconds")
    if os.path.exists(stamp):
        with open(stamp) as f:
            bench_time = f"{int(f.read().strip())} s"
    result = {
        "params": dict(params, corner=stored["corner"], cg_tr_db=stored["cg_tr_db"],
                       a_rf=stored["a_rf"]),
        "run": os.path.relpath(run, ROOT), "view": view_of(run), "revision": git_revision(),
        "tone": {"levels": levels, "gains": gains}, "p1db": p1db,
        "p1db_cubic": cubic_p1db_dbm(params["C3"]), "cg_at": cg_at,
        "two": two, "iip3": iip3, "iip3_levels": used, "iip3_cubic": cubic_iip3_dbm(params["C3"]),
        "spectrum_dbm": spectrum_dbm, "floor_dbc": floor_dbc, "far_dbc": far_dbc,
        "floor_to_mhz": floor_to / 1e6, "window": f"{1e9 * model.T0:.0f}-{1e9 * model.T1:.0f} ns",
        "dc": {pol: {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in d.items()}
               for pol, d in dc.items()},
        "tr_step_mv": 1e3 * float(np.mean(np.diff(dc[1]["xt"]))),
        "tr_span_mv": 1e3 * float(np.max(np.abs(dc[1]["xt"]))),
        "dc_hold_ns": 1e9 * hold, "bows": bows, "tau_w": tau_w,
        "tr_wake": tr_wake,
        "wake_model": {"t": wake[0].tolist(), "cm": wake[1].tolist()},
        "spectrum": {"f": freq[freq <= SPECTRUM_TO].tolist(),
                     "amp": amp[freq <= SPECTRUM_TO].tolist()},
        "bench_time": bench_time, "sweep_seconds": sweep_seconds,
    }
    with open(os.path.join(wd, "sweep.json"), "w") as f:
        json.dump(result, f)
    with open(DOC, "w") as f:
        f.write(document(result))
    for n, x in [("p1db_dbm", p1db), ("p1db_cubic_dbm", result["p1db_cubic"]),
                 ("cg_model_db", cg_at), ("cg_err_db", cg_at - stored["cg_tr_db"]),
                 ("iip3_sweep_dbm", iip3), ("iip3_cubic_dbm", result["iip3_cubic"]),
                 ("floor_dbc", floor_dbc), ("dev_model_pol1_pct_fs", dc[1]["fit"][2]),
                 ("dev_model_pol0_pct_fs", dc[0]["fit"][2]),
                 ("dev_tr_pol1_pct_fs", dc[1]["fit_tr"][2]),
                 ("dev_tr_pol0_pct_fs", dc[0]["fit_tr"][2]), ("sweep_s", sweep_seconds)]:
        print(f"{n} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
