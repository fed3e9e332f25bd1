# ---------------------------------------------------------------------------
# test_maxmean.py  known-answer tests of the worst-state mean in meas.py
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("meas", ROOT / "benches" / "meas.py")
meas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(meas)


def record(tmp_path, levels, name="ipd.dat", col="isup"):
    """A supply current that holds levels[k] over [k, k + 1) us, with 1 ns edges."""
    t, y = [0.0], [levels[0]]
    for k, level in enumerate(levels):
        t += [k * 1e-6 + 1e-9, (k + 1) * 1e-6]
        y += [level, level]
    lines = [" " + "".join(f"{n:<16}" for n in ("time", col))]
    lines += [" " + "".join(f"{v:.8e}  " for v in row) for row in zip(t, y)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, windows=("0.2e-6:0.9e-6", "1.2e-6:1.9e-6"), col="isup"):
    rc = meas.main(["maxmean", str(path), "--col", col, "--windows", *windows,
                    "--scale", "1e6", "--name", "ipd_ua"])
    out, err = capsys.readouterr()
    return rc, {k: float(v) for k, v in (l.split(" = ") for l in out.splitlines())}, err


@pytest.mark.parametrize("levels", [(40e-9, 700e-9), (700e-9, 40e-9)])
def test_worst_state_in_either_order(tmp_path, capsys, levels):
    rc, f, _ = run(record(tmp_path, levels), capsys)
    assert rc == 0
    assert f["ipd_ua"] == pytest.approx(0.7, rel=1e-6)
    assert f["ipd_ua_0"] == pytest.approx(levels[0] * 1e6, rel=1e-6)
    assert f["ipd_ua_1"] == pytest.approx(levels[1] * 1e6, rel=1e-6)


def test_scale_is_applied_once(tmp_path, capsys):
    rc, f, _ = run(record(tmp_path, (2e-6, 2e-6)), capsys)
    assert f["ipd_ua"] == pytest.approx(2.0, rel=1e-6)


def test_window_outside_record_fails(tmp_path, capsys):
    rc, f, err = run(record(tmp_path, (1e-7, 1e-7)), capsys, windows=("0.2e-6:0.9e-6", "2.2e-6:2.9e-6"))
    assert rc != 0 and f == {}


def test_missing_column_fails(tmp_path, capsys):
    rc, f, err = run(record(tmp_path, (1e-7, 1e-7), col="ivcc"), capsys)
    assert rc != 0 and f == {} and "no column" in err


def test_garbled_window_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(record(tmp_path, (1e-7, 1e-7)), capsys, windows=("0.9e-6:0.2e-6",))
