# ---------------------------------------------------------------------------
# model.py  model bench: block runs, then the real-number model
# ---------------------------------------------------------------------------
"""The model bench, a command bench of signoff (bench `model`).

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR):

1. benches/model_dc.sp: the test-mode DC transfer at both polarities and a second trim
   code, and the IF response. A least-squares cubic per polarity gives G, C3 and the
   offsets; the code step gives K_TRIM; the AC sweep's -3 dB point gives F_IF.
2. benches/model_tran.sp: from power-down with the LO and the -30 dBm tone: the IF common
   mode gives T_WAKE, V_CM and V_CM_PD; one IF period the transistors' conversion gain.
3. benches/model_rf.sp: from power-down, two tones 10 MHz apart at RF_LEVEL_DBM each
   (2.46 and 2.47 GHz): over one common period the IF phasors of the tones (20, 30 MHz)
   and of the third-order products (10, 40 MHz) give C3, the mixing cubic, with the IF
   pole's shape taken out (benches/twotone_meas.py); the worse product counts. The
   product lies 90-115 degrees from a real cubic's (mostly AM-PM), so C3 is its size with
   the sign of the DC transfer's cubic. The model mixes with C3 and takes the DC
   transfer's cubic (step 1, quad held) as C3_DC in test mode; the two print side by side.
4. model/zanda_mixer.sv in Icarus (benches/model_tb.sv) with those parameters: the same
   tone (the RF pin amplitude of step 2) gives the model's conversion gain; two tones
   1 MHz apart at two levels 6 dB apart give IM3, whose 3:1 slope is checked before the
   intercept is quoted.

Prints iip3_dbm (two tones, referred to the differential pin voltage in 50 ohm, from the
higher level), cg_err_db (model less transistors), the parameters and each ngspice
run's CPU time. Writes model_params.json for `make model-sweep`. Exits 1 and prints no
figure when a simulation fails or a figure cannot be measured.
"""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import twotone_meas as tm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF, F_LO, F_IF = 2.45e9, 2.44e9, 10e6
T_EN = 10.1e-9              # en's edge ends
T0, T1 = 60e-9, 160e-9      # one IF period after the wake
TOL_WAKE = 0.01             # V, as the wake row
TRIM_STEP = 8               # codes between the two DC transfers at pol = 1
TONE_SPACING = 1e6          # Hz
IM3_DBC = -50               # aimed IM3 at the higher two-tone level
A_MAX = 0.1                 # V per tone: two tones stay within the fitted +-200 mV
SLOPE_TOL = 0.2             # IM3 against level, dB/dB about 3
REC_TWO = (100e-9, 1100e-9) # two-tone record: after the wake, 1 us of whole periods
DT = 1e-12                  # model step
F_RF2 = (2.46e9, 2.47e9)    # the cubic's tones: IF 20 and 30 MHz
F_IF2 = (20e6, 30e6, 10e6, 40e6)  # IF of the tones and of the lower and upper product
RF_LEVEL_DBM = -7           # each tone's EMF into 50 ohm: IM3 rises 3:1 to here from -10 dBm
RF_CUBIC_MAX_DBC = -30      # products above this are past the cubic: once more, lower,
RF_AIM_DBC = -45            # aimed at this as if they fell 2 dB a dB
CPU = {}                    # CPU seconds of each ngspice run
ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A simulation that failed."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return v


# ---- transistors -------------------------------------------------------------
def ngspice(deck, wd, outputs, params=None):
    """Run a deck of benches/ against signoff's header and netlist; check its files.
    params {name: value} replaces the deck's own .param line of exactly those names."""
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(os.path.join(ROOT, deck), encoding="ascii") as f:
        body = f.read().split("\n", 1)[1]
    if params:
        lines = body.split("\n")
        own = [k for k, s in enumerate(lines) if s.startswith(".param ") and
               sorted(re.findall(r"(\w+)\s*=", s)) == sorted(params)]
        if len(own) != 1:
            raise BenchError(f"{deck}: no single .param line of {', '.join(params)} to set")
        lines[own[0]] = ".param " + " ".join(f"{k} = {v:.9g}" for k, v in params.items())
        body = "\n".join(lines)
    run = os.path.join(wd, name + ".sp")
    with open(run, "w", encoding="ascii") as f:
        f.write(f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
                + body)
    for o in outputs:
        if os.path.exists(os.path.join(wd, o)):
            os.remove(os.path.join(wd, o))
    log = os.path.join(wd, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", run], cwd=wd, stdout=f, stderr=subprocess.STDOUT,
                            env=dict(os.environ, ROOT=ROOT)).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = CPU.get(name, 0.0) + (after.ru_utime - before.ru_utime) + (
        after.ru_stime - before.ru_stime)
    with open(log, encoding="ascii", errors="replace") as f:
        text = f.read()
    bad = ERROR_LINE.search(text)
    if rc != 0 or bad:
        why = f"exit {rc}" if rc else f"'{bad.group(0).strip()}'"
        raise BenchError(f"ngspice {name}: {why}; see {log}")
    for o in outputs:
        if not os.path.exists(os.path.join(wd, o)):
            raise BenchError(f"ngspice {name} wrote no {o}; see {log}")
    return text


def logged(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise meas.MeasError(f"{name} printed {len(found)} times, expected once")
    return float(found[0])


def dc_parameters(wd):
    files = ["model_dc_pol1.dat", "model_dc_pol0.dat", "model_dc_trim.dat", "model_ac.dat"]
    text = ngspice("benches/model_dc.sp", wd, files)
    fits = {}
    for key in ("pol1", "pol0", "trim"):
        path = os.path.join(wd, f"model_dc_{key}.dat")
        tab = meas.read_wrdata(path)
        fits[key] = meas.cubic_fit(meas.column(tab, "vrf", path), meas.column(tab, "vif", path))
    p1, p0, tr = fits["pol1"], fits["pol0"], fits["trim"]
    if not (p1[1] > 0 > p0[1]):
        raise meas.MeasError(f"pol does not flip the DC gain: {p1[1]:.4g} at pol 1, "
                             f"{p0[1]:.4g} at pol 0")
    path = os.path.join(wd, "model_ac.dat")
    tab = meas.read_wrdata(path)
    return {
        "G": (p1[1] - p0[1]) / 2,
        "C3": (p1[3] / p1[1] + p0[3] / p0[1]) / 2,
        "V_LO": (p1[0] - p0[0]) / 2,
        "V_IF": (p1[0] + p0[0]) / 2,
        "K_TRIM": (tr[0] - p1[0]) / TRIM_STEP,
        "F_IF": meas.pole_hz(meas.column(tab, "frequency", path),
                             meas.column(tab, "hif", path)),
        "V_RFCM": logged(text, "rfcm_v"),
    }


def tran_figures(wd):
    ngspice("benches/model_tran.sp", wd, ["model_tran.dat"])
    path = os.path.join(wd, "model_tran.dat")
    tab = meas.read_wrdata(path)
    t = meas.time_axis(tab, path)
    cm = meas.column(tab, "cm", path)
    cg, _, a_rf = meas.gain_db(t, meas.column(tab, "vif", path), meas.column(tab, "vrf", path),
                               F_IF, F_RF, T0, 1)
    t_wake = meas.settle(t, cm, T_EN, TOL_WAKE, 1 / F_LO, T1 - T0)
    v_cm = meas.mean(t, cm, T0, T1)
    v_pd = meas.mean(t, cm, 5e-9, 9.5e-9)
    if t_wake <= 0 or abs(v_pd - v_cm) <= TOL_WAKE:
        raise meas.MeasError(f"no wake to model: {1e9 * t_wake:.3g} ns from "
                             f"{v_pd:.4g} V to {v_cm:.4g} V")
    return cg, a_rf, {"T_WAKE": t_wake, "V_CM": v_cm, "V_CM_PD": v_pd}


def rf_cubic(wd, f_if, c3_dc):
    """The mixing cubic from two tones 10 MHz apart: (C3, figures of the run); its sign
    is c3_dc's. Products above RF_CUBIC_MAX_DBC are past the cubic (a healthy mixer reads
    -42 to -50 dBc): the run is made once more with the tones lowered to aim them at
    RF_AIM_DBC, and that run's products count, whatever they read (rf_runs = 2)."""
    c, rf = rf_products(wd, f_if, RF_LEVEL_DBM)
    rf["rf_runs"] = 1
    if rf["rf_im3_dbc"] > RF_CUBIC_MAX_DBC:
        c, rf = rf_products(wd, f_if, RF_LEVEL_DBM - (rf["rf_im3_dbc"] - RF_AIM_DBC) / 2)
        rf["rf_runs"] = 2
    # the product lies mostly in quadrature (AM-PM), which a real cubic cannot carry: the
    # model takes its size, with the sign of the DC transfer's cubic
    return math.copysign(abs(c), c3_dc), rf


def rf_products(wd, f_if, level):
    """One run of benches/model_rf.sp with each tone's EMF at level (dBm): the worse
    product's complex cubic and the run's figures."""
    a = math.sqrt(2 * 50.0 * 1e-3 * 10 ** (level / 10))
    ngspice("benches/model_rf.sp", wd, ["model_rf.dat"], {"a1": a, "a2": a})
    path = os.path.join(wd, "model_rf.dat")
    tab = meas.read_wrdata(path)
    t = meas.time_axis(tab, path)
    r1, r2 = tm.phasors(t, [meas.column(tab, "vrf", path)] * 2, F_RF2, T0, T1)
    x = tm.phasors(t, [meas.column(tab, "vif", path)] * 4, F_IF2, T0, T1)
    h = [tm.pole(f, f_if) for f in F_IF2]
    c_lo, c_hi = tm.cubic_from_products(*x, abs(r1), abs(r2), h)
    c = tm.worse(c_lo, c_hi)
    fund = (abs(x[0]) + abs(x[1])) / 2
    return c, {
        "rf_tone_dbm": meas.dbm_50((abs(r1) + abs(r2)) / 2),
        "rf_im3_dbc": 20 * math.log10(max(abs(x[2]), abs(x[3])) / fund),
        "c3_rf_lower": tm.signed(c_lo), "c3_rf_upper": tm.signed(c_hi),
        "c3_rf_deg": math.degrees(math.atan2(c.imag, c.real))}


# ---- the model -----------------------------------------------------------------
def compile_model(params, wd):
    vvp = os.path.join(wd, "model_tb.vvp")
    args = ["iverilog", "-g2012", "-s", "model_tb", "-o", vvp]
    for k, v in sorted(params.items()):
        args += ["-P", f"model_tb.{k}={v:.12g}"]
    args += [os.path.join(ROOT, "benches/model_tb.sv"), os.path.join(ROOT, "model/zanda_mixer.sv")]
    r = subprocess.run(args, cwd=wd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise BenchError(f"iverilog: exit {r.returncode}: {r.stderr.strip()[:400]}")
    return vvp


def run_model(vvp, wd, out, a1, a2, f1, f2, t_rec, t_end, every):
    path = os.path.join(wd, out)
    if os.path.exists(path):
        os.remove(path)
    args = ["vvp", "-n", vvp, f"+a1={a1:.12g}", f"+a2={a2:.12g}", f"+f1={f1:.12g}",
            f"+f2={f2:.12g}", f"+t_rec={t_rec:.12g}", f"+t_end={t_end:.12g}",
            f"+every={every}", f"+out={out}"]
    r = subprocess.run(args, cwd=wd, capture_output=True, text=True)
    if r.returncode != 0 or "$finish" not in r.stdout + r.stderr:
        raise BenchError(f"vvp {out}: exit {r.returncode}: {(r.stdout + r.stderr).strip()[:400]}")
    tab = meas.read_wrdata(path)
    return meas.time_axis(tab, path), tab


def model_figures(params, a_rf, wd):
    vvp = compile_model(params, wd)
    t, tab = run_model(vvp, wd, "model_one.dat", a_rf, 0.0, F_RF, F_RF + TONE_SPACING,
                       T0, T1, 2)
    cg, _, _ = meas.gain_db(t, tab["vif"], tab["vrf"], F_IF, F_RF, T0, 1)

    # two tones: the higher level aims IM3 at IM3_DBC from the fitted cubic
    a_ip3 = math.sqrt(4 / (3 * abs(params["C3"]))) if params["C3"] else math.inf
    a_hi = min(A_MAX, a_ip3 * 10 ** (IM3_DBC / 40))
    levels = []
    for k, a in enumerate((a_hi, a_hi / 2)):
        t, tab = run_model(vvp, wd, f"model_two{k}.dat", a, a, F_RF, F_RF + TONE_SPACING,
                           *REC_TWO, 10)
        fund, im3 = meas.two_tone(t, tab["vif"], F_IF, F_IF + TONE_SPACING, *REC_TWO)
        levels.append((meas.dbm_50(a), fund, im3))
    (p_hi, f_hi, i_hi), (p_lo, f_lo, i_lo) = levels
    slope = (20 * math.log10(i_hi / i_lo)) / (p_hi - p_lo)
    if abs(slope - 3) > SLOPE_TOL:
        raise meas.MeasError(f"IM3 rises {slope:.3f} dB/dB between {p_lo:.1f} and "
                             f"{p_hi:.1f} dBm, not 3: at the numerical floor or compressed")
    return cg, meas.iip3_dbm(p_hi, f_hi, i_hi), meas.iip3_dbm(p_lo, f_lo, i_lo), slope, p_hi


def main():
    try:
        wd = env("SIGNOFF_DIR")
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool: {tool}")
        params = dc_parameters(wd)
        cg_tr, a_rf, wake = tran_figures(wd)
        params.update(wake)
        params["DT"] = DT
        c3_dc = params["C3_DC"] = params["C3"]
        params["C3"], rf = rf_cubic(wd, params["F_IF"], c3_dc)
        cg_model, iip3, iip3_lo, slope, p_hi = model_figures(params, a_rf, wd)
    except (BenchError, meas.MeasError) as e:
        # signoff keeps only stdout in the run's log: the reason goes there too, with no
        # '=' in it, so that it is never read as a figure
        print(f"model.py: {e}", file=sys.stderr)
        print(f"model.py failed: {str(e).replace('=', ':')}")
        return 1
    with open(os.path.join(wd, "model_params.json"), "w") as f:
        json.dump(dict(params, corner=os.environ.get("SIGNOFF_CORNER"), cg_tr_db=cg_tr,
                       a_rf=a_rf, **rf), f, indent=1)
    figures = [("iip3_dbm", iip3), ("cg_err_db", cg_model - cg_tr),
               ("cg_model_db", cg_model), ("cg_tr_db", cg_tr),
               ("iip3_low_dbm", iip3_lo), ("im3_slope", slope), ("two_tone_dbm", p_hi),
               ("g_dc", params["G"]), ("c3_per_v2", params["C3"]), ("c3_dc_per_v2", c3_dc),
               ("c3_rf_lower_per_v2", rf["c3_rf_lower"]),
               ("c3_rf_upper_per_v2", rf["c3_rf_upper"]), ("c3_rf_deg", rf["c3_rf_deg"]),
               ("rf_tone_dbm", rf["rf_tone_dbm"]), ("rf_im3_dbc", rf["rf_im3_dbc"]),
               ("rf_runs", rf["rf_runs"]),
               ("iip3_dc_cubic_dbm", tm.iip3_from_cubic(c3_dc)),
               ("v_lo_mv", 1e3 * params["V_LO"]), ("v_if_mv", 1e3 * params["V_IF"]),
               ("k_trim_mv", 1e3 * params["K_TRIM"]), ("f_if_mhz", 1e-6 * params["F_IF"]),
               ("t_wake_ns", 1e9 * params["T_WAKE"]), ("v_cm_v", params["V_CM"]),
               ("v_cm_pd_v", params["V_CM_PD"])]
    figures += [(f"cpu_{name}_s", sec) for name, sec in CPU.items()]
    for n, x in figures:
        if not math.isfinite(x):
            print(f"model.py: non-finite {n}", file=sys.stderr)
            return 1
    for n, x in figures:
        print(f"{n} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
