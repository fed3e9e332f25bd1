# ---------------------------------------------------------------------------
# twotone.py  transistor two-tone of the whole mixer at 2.45 GHz
# ---------------------------------------------------------------------------
"""The transistor two-tone (make twotone, outside CI): a command bench of
benches/twotone.toml (bench `twotone`).

    python3 benches/twotone.py                     under signoff: run, measure, print
    python3 benches/twotone.py --doc RUN OUT.md    doc/twotone.md from a run's folder

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR),
benches/twotone.sp runs once at each level of LEVELS_DBM, two at once: tones at 2.450 and
2.451 GHz, LO 2.44 GHz, from power-down with en rising at 10 ns. Over one common period
after the wake (REC, 1 us) each record gives the tones' pin amplitudes (their mean power
in 50 ohm is the level quoted), the IF fundamentals at 10 and 11 MHz and the products at
9 and 12 MHz. IIP3 = P + (fundamental - IM3)/2 in dB, with the mean fundamental and the
worse product, as the iip3 row reads the model. The products must rise 3:1 between each
two neighbouring levels (SLOPE_TOL) before an intercept is quoted: a product that scales
1:1 is the run's floor, not IM3; the lowest level, 6 dB under the next, shows whether one
is near. iip3_dbm is the highest level's. Prints the figures, writes twotone.json; exits
1 when a simulation fails or a slope is not 3:1 (the figures measured still print).
"""
import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import model  # noqa: E402
import twotone_meas as tm  # noqa: E402

ROOT = model.ROOT
F1, F2, F_LO = 2.450e9, 2.451e9, 2.44e9
IF1, IF2 = F1 - F_LO, F2 - F_LO                   # 10 and 11 MHz
IM_LO, IM_HI = 2 * IF1 - IF2, 2 * IF2 - IF1       # 9 and 12 MHz
LEVELS_DBM = (-18.0, -12.0, -6.0)   # tone EMF into 50 ohm; the pin power is measured
REC = (100e-9, 1100e-9)      # one common period (1 us) after the wake
SLOPE_TOL = 0.3              # dB/dB about 3
AT_ONCE = 2                  # ngspice runs at a time
DECK = "benches/twotone.sp"


def amplitude(p_dbm):
    """Differential peak of a tone of p_dbm in 50 ohm."""
    return math.sqrt(2 * 50.0 * 1e-3 * 10 ** (p_dbm / 10))


def write_deck(wd, k, a):
    with open(os.path.join(ROOT, DECK), encoding="ascii") as f:
        body = f.read().split("\n", 1)[1]
    line = ".param a1 = 0.1 a2 = 0.1"
    if body.count(line) != 1:
        raise model.BenchError(f"{DECK}: no single line '{line}' to set the level in")
    body = body.replace(line, f".param a1 = {a:.9g} a2 = {a:.9g}")
    body = body.replace("wrdata twotone.dat", f"wrdata twotone{k}.dat")
    name = f"twotone{k}"
    with open(os.path.join(wd, name + ".sp"), "w", encoding="ascii") as f:
        f.write(f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}, {a:.6g} V a tone\n"
                f".include {model.env('SIGNOFF_HEADER')}\n"
                f".include {model.env('SIGNOFF_NETLIST')}\n" + body)
    out = os.path.join(wd, name + ".dat")
    if os.path.exists(out):
        os.remove(out)
    return name


def run_decks(wd, names):
    """ngspice on each deck, AT_ONCE at a time; CPU and wall seconds of each run."""
    procs, waiting = {}, list(names)
    cpu, failed = {}, []
    while procs or waiting:
        while waiting and len(procs) < AT_ONCE:
            name = waiting.pop(0)
            log = open(os.path.join(wd, name + ".log"), "w")
            p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=wd, stdout=log,
                                 stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=ROOT))
            procs[p.pid] = (name, log, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in procs:
            continue
        name, log, start = procs.pop(pid)
        log.close()
        cpu[name] = (usage.ru_utime + usage.ru_stime, time.monotonic() - start)
        with open(os.path.join(wd, name + ".log"), encoding="ascii", errors="replace") as f:
            bad = model.ERROR_LINE.search(f.read())
        rc = os.waitstatus_to_exitcode(status)
        if rc or bad:
            failed.append(f"ngspice {name}: " + (f"exit {rc}" if rc else
                                                 f"'{bad.group(0).strip()}'"))
        elif not os.path.exists(os.path.join(wd, name + ".dat")):
            failed.append(f"ngspice {name} wrote no {name}.dat")
    return cpu, failed


def level_figures(path):
    """Pin power, IF fundamentals and products of one record."""
    tab = meas.read_wrdata(path)
    t = meas.time_axis(tab, path)
    vif, vrf = meas.column(tab, "vif", path), meas.column(tab, "vrf", path)
    r1, r2 = tm.phasors(t, [vrf, vrf], [F1, F2], *REC)
    x1, x2, x_lo, x_hi = tm.phasors(t, [vif] * 4, [IF1, IF2, IM_LO, IM_HI], *REC)
    a_pin = (abs(r1) + abs(r2)) / 2
    fund, im3 = (abs(x1) + abs(x2)) / 2, max(abs(x_lo), abs(x_hi))
    p = meas.dbm_50(a_pin)
    return {"a1_v": abs(r1), "a2_v": abs(r2), "p_pin_dbm": p, "fund_v": fund,
            "im3_lo_v": abs(x_lo), "im3_hi_v": abs(x_hi), "im3_v": im3,
            "im3_dbc": 20 * math.log10(im3 / fund), "iip3_dbm": meas.iip3_dbm(p, fund, im3),
            "gain_db": 20 * math.log10(fund / a_pin)}


def bench():
    wd = model.env("SIGNOFF_DIR")
    result = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "levels_emf_dbm": LEVELS_DBM,
              "tones_hz": [F1, F2], "lo_hz": F_LO, "record_s": REC,
              "date": datetime.date.today().isoformat()}
    figures, error = [], None
    try:
        names = [write_deck(wd, k, amplitude(p)) for k, p in enumerate(LEVELS_DBM)]
        cpu, failed = run_decks(wd, names)
        result["cpu_s"] = {n: c for n, (c, _) in cpu.items()}
        result["wall_s"] = {n: w for n, (_, w) in cpu.items()}
        if failed:
            raise model.BenchError("; ".join(failed))
        levels = [level_figures(os.path.join(wd, n + ".dat")) for n in names]
        result["levels"] = levels
        ranked = sorted(levels, key=lambda v: v["p_pin_dbm"])
        for k, v in enumerate(ranked):
            figures += [(f"p{k}_dbm", v["p_pin_dbm"]), (f"im3_{k}_dbc", v["im3_dbc"]),
                        (f"iip3_{k}_dbm", v["iip3_dbm"])]
        pairs = []
        for k, (lo, hi) in enumerate(zip(ranked, ranked[1:])):
            slope = tm.im3_slope(lo["p_pin_dbm"], lo["im3_v"], hi["p_pin_dbm"], hi["im3_v"])
            sides = [tm.im3_slope(lo["p_pin_dbm"], lo[s], hi["p_pin_dbm"], hi[s])
                     for s in ("im3_lo_v", "im3_hi_v")]
            pairs.append({"from_dbm": lo["p_pin_dbm"], "to_dbm": hi["p_pin_dbm"],
                          "slope": slope, "slope_lo": sides[0], "slope_hi": sides[1]})
            figures += [(f"im3_slope_{k}{k + 1}", slope),
                        (f"im3_slope_{k}{k + 1}_lower", sides[0]),
                        (f"im3_slope_{k}{k + 1}_upper", sides[1])]
        result["slopes"] = pairs
        figures += [(f"cpu_{n}_s", c) for n, (c, _) in sorted(cpu.items())]
        for pair in pairs:
            tm.check_slope(pair["slope"], SLOPE_TOL, pair["from_dbm"], pair["to_dbm"])
        result["iip3_dbm"] = ranked[-1]["iip3_dbm"]
        figures.insert(0, ("iip3_dbm", ranked[-1]["iip3_dbm"]))
    except (model.BenchError, meas.MeasError) as e:
        error = str(e)
        result["error"] = error
    with open(os.path.join(wd, "twotone.json"), "w") as f:
        json.dump(result, f, indent=1)
    for n, x in figures:
        if math.isfinite(x):
            print(f"{n} = {x:.6g}")
    if error:
        print(f"twotone.py: {error}", file=sys.stderr)
        print(f"twotone.py failed: {error.replace('=', ':')}")
        return 1
    return 0


# ---- doc/twotone.md ------------------------------------------------------------------
def doc(run, out):
    with open(os.path.join(run, "twotone.json")) as f:
        r = json.load(f)
    rel = os.path.relpath(run, ROOT)
    lines = [
        "# Transistor two-tone at 2.45 GHz",
        "",
        f"Generated by benches/twotone.py (`make twotone`) from the run in {rel}, "
        f"{r['date']}; do not edit by hand.",
        "",
        f"Run: bench twotone (benches/twotone.toml, deck benches/twotone.sp), corner "
        f"{r['corner']}, view: schematic with the drawn core (zm_core) extracted, "
        "capacitance only; no mismatch sample; ngspice with the configuration's options "
        "(gear, reltol 1e-4), steps of at most 20 ps. Two tones at 2.450 and 2.451 GHz (1 MHz "
        "apart), each from 50 ohm a side on rfcm; LO 2.44 GHz, 0.4 V differential peak "
        "from 2 x 50 ohm; IF into 2 kohm || 2 pF. From power-down, en rising at 10 ns; "
        f"one common period, {1e9 * r['record_s'][0]:.0f}-{1e9 * r['record_s'][1]:.0f} ns, "
        "read after the wake. The level is the mean power of the two tones' differential "
        "pin voltage in 50 ohm, as the iip3 row; IIP3 = P + (fundamental - IM3)/2 with "
        "the mean fundamental and the worse product (9 or 12 MHz). Amplitudes are "
        "differential peak values at the IF pins.",
        "",
    ]
    if "levels" in r:
        lines += ["| tone EMF | level at the pins | IF fundamental (10, 11 MHz) | IM3 at 9 MHz "
                  "| IM3 at 12 MHz | IM3, worse | IIP3 |", "|---|---|---|---|---|---|---|"]
        for p, v in zip(r["levels_emf_dbm"], r["levels"]):
            lines.append(
                f"| {p:.1f} dBm | {v['p_pin_dbm']:.2f} dBm | {1e3 * v['fund_v']:.2f} mV "
                f"| {1e3 * v['im3_lo_v']:.4f} mV | {1e3 * v['im3_hi_v']:.4f} mV "
                f"| {v['im3_dbc']:.1f} dBc | {v['iip3_dbm']:.2f} dBm |")
        lines.append("")
    if "slopes" in r:
        lines += ["| between | IM3 slope, worse product | at 9 MHz | at 12 MHz |",
                  "|---|---|---|---|"]
        for q in r["slopes"]:
            lines.append(f"| {q['from_dbm']:.2f} and {q['to_dbm']:.2f} dBm | "
                         f"{q['slope']:.2f} dB/dB | {q['slope_lo']:.2f} | {q['slope_hi']:.2f} |")
        lines += ["", f"The check asks 3 +- {SLOPE_TOL} dB/dB between each two neighbouring "
                  "levels: a product that scales 1:1 with the tones would be the run's floor, "
                  "not IM3.", ""]
    if "error" in r:
        lines += [f"**Failed:** {r['error']}", ""]
    else:
        lines += [f"**IIP3 = {r['iip3_dbm']:.2f} dBm** (transistors, {r['corner']}, from "
                  "the highest level).", ""]
    if "cpu_s" in r:
        lines.append("CPU time: " + ", ".join(
            f"{n} {c:.0f} s" for n, c in sorted(r["cpu_s"].items())) + f" (ngspice, one "
            f"thread each, {AT_ONCE} at a time).")
        lines.append("")
    with open(out, "w") as f:
        f.write("\n".join(lines))


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--doc", nargs=2, metavar=("RUN", "OUT"))
    o = p.parse_args()
    if o.doc:
        doc(*o.doc)
        return 0
    return bench()


if __name__ == "__main__":
    sys.exit(main())
