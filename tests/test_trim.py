# ---------------------------------------------------------------------------
# test_trim.py  known-answer tests of the trim measurement in meas.py
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("meas", ROOT / "benches" / "meas.py")
meas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(meas)

T0, DT, N = 100e-9, 25e-9, 64


# ---- a DAC stepped through every code ------------------------------------------
def staircase(tmp_path, v_codes, out_codes, name="trim.dat", cols=("vtrim", "vif")):
    """A wrdata file holding each code's level over its 25 ns step (1 ns ramps)."""
    t, v, out = [0.0], [v_codes[0]], [out_codes[0]]
    for k in range(N):
        start = T0 + k * DT
        t += [start + 1e-9, start + DT]
        v += [v_codes[k]] * 2
        out += [out_codes[k]] * 2
    lines = [" " + "".join(f"{n:<16}" for n in ("time",) + cols)]
    lines += [" " + "".join(f"{x:.8e}  " for x in row) for row in zip(t, v, out)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(lsb=1e-3, offset=-31.5e-3):
    codes = np.arange(N)
    return offset + lsb * codes, -33 * (offset + lsb * codes)


def figures(path, capsys, stairs=f"{T0 + 24e-9}:{DT}:{N}"):
    rc = meas.main(["trim", str(path), "--col", "vtrim", "--out-col", "vif",
                    "--stairs", stairs, "--name", "trim"])
    out, err = capsys.readouterr()
    return rc, {k: float(x) for k, x in (l.split(" = ") for l in out.splitlines())}, err


# ---- known answers ---------------------------------------------------------------
def test_ideal_dac(tmp_path, capsys):
    rc, f, _ = figures(staircase(tmp_path, *ideal()), capsys)
    assert rc == 0
    assert f["trim_lsb_mv"] == pytest.approx(1.0, rel=1e-6)
    assert f["trim_span_mv"] == pytest.approx(63.0, rel=1e-6)
    assert f["trim_dnl_lsb"] < 1e-6
    assert f["trim_bit_err_lsb"] < 1e-6
    assert f["trim_out_reversals"] == 0


def test_half_step_is_read_as_half(tmp_path, capsys):
    rc, f, _ = figures(staircase(tmp_path, *ideal(lsb=0.5e-3, offset=-15.75e-3)), capsys)
    assert f["trim_lsb_mv"] == pytest.approx(0.5, rel=1e-6)
    assert f["trim_span_mv"] == pytest.approx(31.5, rel=1e-6)


def test_swapped_sides_read_negative(tmp_path, capsys):
    v, out = ideal()
    rc, f, _ = figures(staircase(tmp_path, -v, -out), capsys)
    assert rc == 0
    assert f["trim_lsb_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert f["trim_dnl_lsb"] < 1e-6 and f["trim_out_reversals"] == 0


@pytest.mark.parametrize("dead", [0, 3, 5])
def test_dead_bit(tmp_path, capsys, dead):
    codes = np.arange(N)
    live = codes & ~(1 << dead)
    v = -31.5e-3 + 1e-3 * live
    rc, f, _ = figures(staircase(tmp_path, v, -33 * v), capsys)
    assert rc == 0
    assert f["trim_bit_err_lsb"] >= 0.5 * 2 ** dead
    assert f["trim_dnl_lsb"] >= 0.5


def test_worst_bit_either_order(tmp_path, capsys):
    """Bit 1 long by 0.2 LSB and bit 4 short by 0.6 LSB, then the other way round."""
    codes = np.arange(N)
    for first, second in ((0.2, -0.6), (-0.6, 0.2)):
        v = 1e-3 * (codes + first * ((codes >> 1) & 1) + second * ((codes >> 4) & 1))
        rc, f, _ = figures(staircase(tmp_path, v, -v), capsys)
        lsb = (v[-1] - v[0]) / (N - 1)
        expect = max(abs((v[2] - v[0]) / lsb - 2), abs((v[16] - v[0]) / lsb - 16))
        assert f["trim_bit_err_lsb"] == pytest.approx(expect, rel=1e-6)
        assert f["trim_bit_err_lsb"] > 0.4      # the larger error, not the first one


def test_output_reversal_counted(tmp_path, capsys):
    v, out = ideal()
    out = out.copy()
    out[1] = out[0] + 5e-3
    rc, f, _ = figures(staircase(tmp_path, v, out), capsys)
    assert f["trim_out_reversals"] == 1


# ---- inputs that must fail -------------------------------------------------------
def test_dead_dac_fails(tmp_path, capsys):
    rc, f, err = figures(staircase(tmp_path, np.zeros(N), np.zeros(N)), capsys)
    assert rc != 0 and f == {} and "dead DAC" in err


def test_codes_not_power_of_two_fail(tmp_path, capsys):
    rc, f, err = figures(staircase(tmp_path, *ideal()), capsys, stairs=f"{T0 + 24e-9}:{DT}:60")
    assert rc != 0 and f == {} and "power of two" in err


def test_missing_column_fails(tmp_path, capsys):
    path = staircase(tmp_path, *ideal(), cols=("vtrim", "vout"))
    rc, f, err = figures(path, capsys)
    assert rc != 0 and f == {} and "no column 'vif'" in err


def test_short_record_fails(tmp_path, capsys):
    rc, f, err = figures(staircase(tmp_path, *ideal()), capsys, stairs=f"{T0 + 24e-9}:{DT * 2}:{N}")
    assert rc != 0 and f == {}


def test_garbled_file_fails(tmp_path, capsys):
    path = staircase(tmp_path, *ideal())
    text = path.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    rc, f, _ = figures(path, capsys)
    assert rc != 0 and f == {}
