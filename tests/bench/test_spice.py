"""Cases for the bench plumbing: log checks, figure parsing, bus sources, spur measure."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_check_log_passes_a_finished_transient():
    spice.check_log("tran_stop = 1e-08\ntran_end = 1E-08\ntran_steps = 10\n", "x")


def test_check_log_allows_the_echo_rounding_only():
    spice.check_log("tran_stop = 4.29875e-08\ntran_end = 4.29874E-08\n", "x")
    with pytest.raises(spice.BenchError):
        spice.check_log("tran_stop = 4.3e-08\ntran_end = 4.2e-08\n", "x")


@pytest.mark.parametrize("log", [
    "Error: no such vector v(x)\ntran_stop = 1e-9\ntran_end = 1e-9\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-12\ntran simulation(s) aborted\n",
    "tran_stop = 1e-9\n",                       # asked, never finished
])
def test_check_log_refuses_failed_runs(log):
    with pytest.raises(spice.BenchError):
        spice.check_log(log, "x")


def test_figures_reads_name_value_lines_only():
    fig = spice.figures("f_ghz = 6.25\nnote: x = y\nlock_ppm_note: not printed\n  vreg_v = 5.1e-01\n")
    assert fig == {"f_ghz": 6.25, "vreg_v": 0.51}
    with pytest.raises(spice.BenchError):
        spice.need(fig, "f_ghz", "missing")


def test_drive_bits_binary_and_thermometer():
    b = spice.drive_bits("band", 6, 5).splitlines()
    assert b[0].endswith("{vdd}") and b[1].endswith(" {0}") and b[2].endswith("{vdd}")
    t = spice.drive_bits("fine", 128, 3, thermo=True).splitlines()
    assert sum(line.endswith("{vdd}") for line in t) == 3 and t[2].endswith("{vdd}")


def test_corner_refuses_an_unknown_name():
    with pytest.raises(spice.BenchError):
        spice.corner("nokit_corner")
    assert spice.corner("ss_0p665_125c")["params"]["cap_scale"] == 1.2


def test_spur_of_a_phase_modulated_square():
    tl = _load("transistor_loop", ROOT / "benches/transistor_loop.py")
    f0, fm, beta = 6e9, 250e6, 0.02          # sidebands at beta/2: -40 dBc for a sine carrier
    t = np.arange(0, 64 * 4e-9, 0.5e-12)
    v = np.sin(2 * np.pi * f0 * t + beta * np.sin(2 * np.pi * fm * t))
    assert tl.spur_dbc(t, v, f0) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    clean = np.sin(2 * np.pi * f0 * t)
    assert tl.spur_dbc(t, clean, f0) < -80
