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


def test_tap_lines_drive_three_lines_lsb_first():
    assert spice.tap_nets() == "vtrim0 vtrim1 vtrim2"
    assert spice.tap_lines(0) == ["Vt0 vtrim0 0 {0*vdd}", "Vt1 vtrim1 0 {0*vdd}", "Vt2 vtrim2 0 {0*vdd}"]
    assert spice.tap_lines(3, "vsup") == ["Vt0 vtrim0 0 {1*vsup}", "Vt1 vtrim1 0 {1*vsup}",
                                          "Vt2 vtrim2 0 {0*vsup}"]
    assert spice.tap_lines(4)[2] == "Vt2 vtrim2 0 {1*vdd}" and spice.tap_lines(4)[0] == "Vt0 vtrim0 0 {0*vdd}"
    assert spice.tap_alters(1, 0.7).splitlines() == ["alter Vt0 dc=0.7", "alter Vt1 dc=0.0",
                                                     "alter Vt2 dc=0.0"]
    assert spice.tap_alters(4, 0.665).splitlines()[2] == "alter Vt2 dc=0.665"


def test_tap_ratio_of_the_five_taps():
    # the old tap 0 (0.72) is the new tap 1; tap 0 is the fifth tap, below it
    assert [round(spice.tap_ratio(t), 6) for t in spice.TAPS] == [0.68, 0.72, 0.76, 0.80, 0.84]


@pytest.mark.parametrize("tap", [-1, 5, 7, 1.0, True, "2"])
def test_taps_never_driven_are_refused(tap):
    for fn in (spice.tap_ratio, spice.tap_lines, lambda t: spice.tap_alters(t, 0.7)):
        with pytest.raises(spice.BenchError):
            fn(tap)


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


def test_tran_control_runs_actions_at_their_pause():
    text = spice.tran_control("1p", "10n", progress=[2e-9, 6e-9], actions={4e-9: "alter v1 dc=1"})
    lines = text.splitlines()
    assert lines.index("alter v1 dc=1") > lines.index("tran 1p 10n 0")
    stops = [x for x in lines if x.startswith("stop when")]
    assert stops == ["stop when time > 2.000000e-09", "stop when time > 4.000000e-09",
                     "stop when time > 6.000000e-09"]
    # the action follows the second pause's progress line, before its resume
    k = lines.index("alter v1 dc=1")
    assert lines[k - 1] == "delete all" and lines.index("stop when time > 6.000000e-09") > k


def _release_run(tmp_path, t_fb):
    """The release action on a reference and an fb edge at T_FB: its log."""
    tl = _load("transistor_loop", ROOT / "benches/transistor_loop.py")
    vdd = 0.7
    t_pause, action = tl.release_action(vdd)
    fb = "Vfb fb 0 0" if t_fb is None else \
        f"Vfb fb 0 PWL(0 0 {t_fb - 5e-12:.6e} 0 {t_fb + 5e-12:.6e} {vdd})"
    after = "\n".join(f"meas tran ref{k} when v(ref)={vdd / 2} rise={k}" for k in (4, 5, 6))
    deck = "\n".join(["* release action test", f".param vdd={vdd}", tl.mloop.ref_pwl(8, None, 0.0), fb,
                      "Rref ref 0 1k", "Rfb fb 0 1k",
                      spice.tran_control("1p", "26n", "0", "10p", after=after, actions={t_pause: action}),
                      ".end"]) + "\n"
    return spice.run(deck, tmp_path, "release")


@pytest.mark.parametrize("t_fb, natural_ps", [(14.40e-9, -395.0), (14.20e-9, -195.0)])
def test_release_action_aims_the_reference(tmp_path, t_fb, natural_ps):
    fig = spice.figures(_release_run(tmp_path, t_fb))
    shift_ps = -26.0 - natural_ps
    assert fig["phase_natural_ps"] == pytest.approx(natural_ps, abs=0.2)
    assert fig["reference_shift_ps"] == pytest.approx(shift_ps, abs=0.2)
    # the edge before the judged one stays, the judged one and the next move
    assert fig["ref4"] == pytest.approx(14.005e-9, abs=0.2e-12)
    assert fig["ref5"] == pytest.approx(18.005e-9 + shift_ps * 1e-12, abs=0.2e-12)
    assert fig["ref6"] == pytest.approx(22.005e-9 + shift_ps * 1e-12, abs=0.2e-12)
    # the loop then starts PHASE_AIM off: fb's judged edge one period on
    assert (fig["ref5"] - (t_fb + 4e-9)) * 1e12 == pytest.approx(-26.0, abs=0.2)


def test_release_action_fails_without_an_fb_edge(tmp_path):
    with pytest.raises(spice.BenchError):
        _release_run(tmp_path, None)


def test_count_per_cycle_counts_edges_between_reference_edges():
    tl = _load("transistor_loop", ROOT / "benches/transistor_loop.py")
    t_ref = 2e-9 + 4e-9 * np.arange(4)
    t_clock = np.concatenate([np.arange(1.9e-9, 6.0e-9, 1 / 6e9), np.arange(6.01e-9, 14e-9, 1 / 3e9)])
    counts = tl.count_per_cycle(t_clock, t_ref)
    assert list(counts) == [24, 12, 12]


def _inlock_run(tmp_path, edges, high=2e-9):
    """The in-lock action on a reference and fb edges at EDGES: its log."""
    tl = _load("transistor_loop", ROOT / "benches/transistor_loop.py")
    vdd = 0.7
    t_pause, action = tl.inlock_action(vdd)
    pts = ["0 0"] + [f"{x - 5e-12:.9e} 0 {x + 5e-12:.9e} {vdd} {x + high:.9e} {vdd} {x + high + 10e-12:.9e} 0"
                     for x in edges]
    after = "\n".join(f"meas tran ref{k} when v(ref)={vdd / 2} rise={k}" for k in (6, 7, 8))
    deck = "\n".join(["* in-lock action test", f".param vdd={vdd}", tl.mloop.ref_pwl(12, None, 0.0),
                      "Vfb fb 0 PWL(" + " ".join(pts) + ")", "Rref ref 0 1k", "Rfb fb 0 1k",
                      spice.tran_control("1p", "46n", "0", "10p", after=after, actions={t_pause: action}),
                      ".end"]) + "\n"
    return spice.run(deck, tmp_path, "inlock")


@pytest.mark.parametrize("fb_first, period", [(3.1e-9, 3.9975e-9), (5.2e-9, 4.0020e-9)])
def test_inlock_action_aligns_the_judged_edge_with_fb(tmp_path, fb_first, period):
    edges = fb_first + period * np.arange(11)
    fig = spice.figures(_inlock_run(tmp_path, edges))
    assert fig["inlock_fb_period_ns"] == pytest.approx(period * 1e9, abs=1e-5)
    # the edges before stay, the judged edge (the 8th) crosses with fb's nearest edge
    assert fig["ref6"] == pytest.approx(22.005e-9, abs=0.2e-12)
    nearest = edges[np.argmin(np.abs(edges - fig["ref8"]))]
    assert fig["ref8"] == pytest.approx(nearest, abs=0.2e-12)
    assert fig["ref7"] - fig["ref6"] >= 2.5e-9
    assert fig["inlock_reference_shift_ps"] == pytest.approx((fig["ref8"] - 30.005e-9) * 1e12, abs=0.2)


def test_inlock_action_refuses_an_fb_off_its_period(tmp_path):
    with pytest.raises(spice.BenchError):
        _inlock_run(tmp_path, 3.1e-9 + 1.01e-9 * np.arange(40), high=0.5e-9)


def test_sign_agreement_follows_the_integrator():
    tl = _load("transistor_loop", ROOT / "benches/transistor_loop.py")
    # a decision moves the integrator one cycle later: up after early, down after late
    e = np.array([1, 1, -1, -1])
    integ = np.array([100, 100, 140, 180, 140, 100])
    assert list(tl.sign_agreement(e, integ)) == [1, 1, 1, 1]
    # the step that follows at once belongs to the decision before
    assert list(tl.sign_agreement(np.array([1, -1]), np.array([100, 140, 180, 140]))) == [1, 1]
    # across the 17-bit wrap
    wrap = np.array([(1 << 17) - 60, (1 << 17) - 20, 20, 60])
    assert list(tl.sign_agreement(np.array([1, 1]), wrap)) == [1, 1]
    # with the error, or standing still
    assert list(tl.sign_agreement(np.array([1, -1]), np.array([100, 100, 60, 100]))) == [-1, -1]
    assert list(tl.sign_agreement(np.array([-1]), np.array([7, 7, 7]))) == [0]
    with pytest.raises(spice.BenchError):
        tl.sign_agreement(np.array([1, 1]), np.array([1, 2, 3]))


def test_main_guard_prints_core_seconds_once(capsys, monkeypatch):
    monkeypatch.setattr(spice, "_core_emitted", False)
    monkeypatch.setattr(spice, "_costs", {})
    spice.main_guard(lambda: None)
    spice.main_guard(spice.emit_core_seconds)
    out = capsys.readouterr().out
    assert out.count("core_s = ") == 2


def test_header_under_signoff_keeps_a_moved_temperature(monkeypatch, tmp_path):
    head = tmp_path / "header.spice"
    head.write_text(".temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    c = spice.corner("ff_0p735_m40c")
    moved = dict(c, temp=125.0)
    assert spice.header(moved, 125.0).splitlines()[-1] == ".temp 125.0"
    assert spice.header(c).splitlines() == [f".include {head}"]
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert ".temp 125.0" in spice.header(moved, 125.0)
