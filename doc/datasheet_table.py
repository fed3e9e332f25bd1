# ---------------------------------------------------------------------------
# datasheet_table.py  the datasheet's table of rows from a sign-off run
# ---------------------------------------------------------------------------
"""Writes the table of every row, its limit and its figure per corner into doc/datasheet.md.

Usage: python3 doc/datasheet_table.py RUN LABEL doc/datasheet.md

RUN is a `signoff run` folder of signoff/zanda_mixer.toml (build/signoff/zanda_mixer), LABEL
names that run in the text. The table of rows (from RUN/spec/values.csv) replaces the text
between the markers <!-- rows: begin --> and <!-- rows: end -->; the model bench's figures
per corner (from RUN/spec/model/CORNER/command.log) replace <!-- model: begin --> ...
<!-- model: end -->.
Rows at one corner with several entries (a temperature and supply sweep, or mismatch
samples) show the worst entry against the row's limit; a row with a statistic shows its
value. A row with no figure reads "not measured".
"""
import csv
import json
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MODEL_FIGURES = [("g_dc", "test-mode DC gain G at the RF pins", "V/V"),
                 ("c3_per_v2", "cubic coefficient C3, mixing, from the RF two-tone", "1/V^2"),
                 ("c3_dc_per_v2", "cubic coefficient C3_DC, test mode, from the DC transfer", "1/V^2"),
                 ("rf_im3_dbc", "IM3 of the RF two-tone behind C3 (tones 10 MHz apart)", "dBc"),
                 ("f_if_mhz", "IF pole F_IF", "MHz"),
                 ("t_wake_ns", "wake time T_WAKE", "ns"),
                 ("v_lo_mv", "offset ahead of the quad V_LO (mid code)", "mV"),
                 ("k_trim_mv", "IF offset per trim code K_TRIM", "mV"),
                 ("cg_tr_db", "conversion gain, transistors, -30 dBm, 60-160 ns", "dB"),
                 ("cg_model_db", "conversion gain, model, same tone", "dB"),
                 ("cg_err_db", "model less transistors (row model_agreement)", "dB"),
                 ("iip3_dbm", "IIP3, model, two tones 1 MHz apart (row iip3)", "dBm"),
                 ("iip3_dc_cubic_dbm", "IIP3 that the DC cubic alone would give", "dBm"),
                 ("im3_slope", "IM3 against level between the two tone levels", "dB/dB")]


def limits_of(path):
    """Rows in file order with min, max, unit, stretch and about, from a limits TOML."""
    try:
        import tomllib
    except ImportError:                      # Python < 3.11
        import tomli as tomllib
    with open(path, "rb") as f:
        data = tomllib.load(f)
    rows = []
    for s in data.get("spec", []):
        rows.append(s)
    return rows


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    return f"<= {hi:g}"


def worst(values, s):
    """The entry that stands worst against the row's limit."""
    lo, hi = s.get("min"), s.get("max")
    def margin(v):
        m = []
        if hi is not None:
            m.append(hi - v)
        if lo is not None:
            m.append(v - lo)
        return min(m)
    return min(values, key=margin)


def table(values_csv, limit_files):
    by_row = {}
    with open(values_csv, newline="") as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0].rstrip(",")
            try:
                v = float(r["value"])
            except ValueError:
                continue
            by_row.setdefault(r["row"], {}).setdefault(corner, []).append(v)
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | view |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for path in limit_files:
        for s in limits_of(path):
            name = s["name"] + (" (stretch)" if s.get("stretch") else "")
            cells = []
            for c in CORNERS:
                vs = by_row.get(s["name"], {}).get(c)
                cells.append(f"{worst(vs, s):.4g}" if vs else "")
            if not any(cells):
                cells = ["not measured"] + [""] * (len(CORNERS) - 1)
            view = "model" if s["figure"].startswith("model.") else (
                "logic" if s["figure"].startswith("seq_") else "schematic, core extracted")
            lines.append(f"| {name} | {limit_text(s)} | {s.get('unit', '')} | "
                         + " | ".join(cells) + f" | {view} |")
    return "\n".join(lines)


def model_table(run):
    """The model bench's printed figures at each corner."""
    got = {}
    for c in CORNERS:
        path = os.path.join(run, "spec", "model", c, "command.log")
        with open(path) as f:
            text = f.read()
        got[c] = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for key, what, unit in MODEL_FIGURES:
        cells = [f"{float(got[c][key]):.4g}" if key in got[c] else "not measured"
                 for c in CORNERS]
        lines.append(f"| {what} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace(text, tag, body):
    begin, end = f"<!-- {tag}: begin -->", f"<!-- {tag}: end -->"
    if begin not in text or end not in text:
        raise ValueError(f"no {begin} ... {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + body + "\n" + end + tail


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, label, doc = argv
    with open(os.path.join(run, "report.json")) as f:
        verdict = json.load(f).get("verdict")
    if verdict is None:
        print(f"{run}/report.json: no verdict", file=sys.stderr)
        return 1
    note = (f"Generated by doc/datasheet_table.py from {label} "
            f"(its verdict: SIGNOFF {verdict}).")
    try:
        with open(doc) as f:
            text = f.read()
        text = replace(text, "rows", table(os.path.join(run, "spec", "values.csv"),
                                           ["signoff/zanda_mixer.limits.toml",
                                            "signoff/zanda_mixer.toml"]) + "\n\n" + note)
        text = replace(text, "model", model_table(run) + "\n\n" + note)
    except (OSError, ValueError) as e:
        print(f"datasheet_table.py: {e}", file=sys.stderr)
        return 1
    with open(doc, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
