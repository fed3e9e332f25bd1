# ---------------------------------------------------------------------------
# test_dclin_sweep.py  known-answer tests of the DC-sweep mode of meas.py dclin
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("meas", ROOT / "benches" / "meas.py")
meas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(meas)


def write(path, names, *cols):
    """A file as ngspice wrdata writes a DC sweep (wr_singlescale, wr_vecnames)."""
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [" " + "".join(f"{v:.10e}  " for v in row) for row in zip(*cols)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, name, g, c, x_end=0.21, step=0.002, a0=0.0):
    """A DC sweep of y = a0 + g x + c x^3 past +-x_end, x being the pin voltage."""
    emf = np.arange(-x_end, x_end + step / 2, step)
    x = 0.98 * emf
    return write(tmp_path / name, ["v-sweep", "vrf", "vif"], emf, x, a0 + g * x + c * x ** 3)


def run(argv, capsys):
    rc = meas.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    figs = dict(line.split(" = ") for line in out.splitlines())
    return rc, {k: float(v) for k, v in figs.items()}, err


def continuous_dev(g, c, x_max):
    """% FS of y = g x + c x^3 from its continuous LS line over [-x_max, x_max]:
    the line's slope is g + (3/5) c x_max^2, the residual peaks at the ends."""
    b = g + 0.6 * c * x_max ** 2
    return 100 * abs(c) * 0.4 * x_max ** 3 / abs(b * x_max)


def test_sweep_over_range_is_the_continuous_line(tmp_path, capsys):
    f = sweep(tmp_path, "s.dat", 4.9, -1.6)
    rc, figs, _ = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                       "--name", "dev"], capsys)
    assert rc == 0
    assert figs["dev"] == pytest.approx(continuous_dev(4.9, -1.6, 0.2), rel=2e-3)
    # the 21-point staircase reads about 14 % less for the same transfer
    x21 = np.linspace(-0.2, 0.2, 21)
    dev21 = meas.linfit(x21, 4.9 * x21 - 1.6 * x21 ** 3)[2]
    assert dev21 < 0.9 * figs["dev"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sweep_worst_of_two_files(tmp_path, capsys, order):
    files = [sweep(tmp_path, "a.dat", 4.9, -1.0), sweep(tmp_path, "b.dat", -4.9, 3.0)]
    files = [files[k] for k in order]
    rc, figs, _ = run(["dclin", *files, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                       "--name", "dev"], capsys)
    assert rc == 0
    assert figs["dev"] == pytest.approx(continuous_dev(-4.9, 3.0, 0.2), rel=2e-3)


def test_sweep_short_of_the_range_fails(tmp_path, capsys):
    f = sweep(tmp_path, "s.dat", 4.9, -1.6, x_end=0.19)
    rc, figs, err = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                         "--name", "dev"], capsys)
    assert rc != 0 and figs == {} and "spans" in err


def test_sweep_with_falling_x_fails(tmp_path, capsys):
    x = np.linspace(0.21, -0.21, 50)
    f = write(tmp_path / "s.dat", ["v-sweep", "vrf", "vif"], x, x, 4.9 * x)
    rc, figs, err = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                         "--name", "dev"], capsys)
    assert rc != 0 and figs == {} and "does not rise" in err


def test_range_with_a_transient_fails(tmp_path, capsys):
    f = sweep(tmp_path, "s.dat", 4.9, -1.6)
    rc, figs, err = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                         "--windows", "0:1", "--name", "dev"], capsys)
    assert rc != 0 and figs == {} and "not to a transient" in err


def test_garbled_sweep_fails(tmp_path, capsys):
    f = sweep(tmp_path, "s.dat", 4.9, -1.6)
    f.write_text(f.read_text().replace("e-01", "e-0x", 1))
    rc, figs, err = run(["dclin", f, "--x-col", "vrf", "--y-col", "vif", "--x-max", "0.2",
                         "--name", "dev"], capsys)
    assert rc != 0 and figs == {}
