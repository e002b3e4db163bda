"""Loop bench model cases"""
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def _bench():
    spec = importlib.util.spec_from_file_location("transistor_loop", ROOT / "benches/transistor_loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tl = _bench()

# Typical-corner figures of the loop bench's subset fit (N = 24, vreg 0.72 of vdd: tap 0 of the
# four-tap regulator, whose fit the case file keeps; tap 1 now), vreg held
PARAMS = json.loads((Path(__file__).resolve().parents[1] / "cases/loop_fit_tt.json").read_text())


def test_trim_points_round_trip(tmp_path):
    print("loop model: trim points written and read back")
    pts = [(8, 0, 0.50346, 6.57543e9), (8, 64, 0.50346, 6.20618e9), (9, 128, 0.50347, 5.71077e9)]
    tl.write_trim_points(tmp_path, pts)
    back = tl.read_trim_points(tmp_path)
    assert [p[:2] for p in back] == [p[:2] for p in pts]
    assert np.allclose([p[3] for p in back], [p[3] for p in pts], rtol=1e-6)


def test_trim_points_missing_or_garbled(tmp_path):
    with pytest.raises(spice.BenchError, match="no trim points"):
        tl.read_trim_points(tmp_path)
    (tmp_path / "trim_points.csv").write_text("band,fine,vreg_v,f_hz\n8,0,0.5\n")
    with pytest.raises(spice.BenchError, match="unreadable"):
        tl.read_trim_points(tmp_path)
    (tmp_path / "trim_points.csv").write_text("f_hz,band\n6e9,8\n")
    with pytest.raises(spice.BenchError, match="not a trim point table"):
        tl.read_trim_points(tmp_path)


def test_init_code_known_and_its_direction():
    print("loop model: start code from the typical corner's start run")
    exact, init = tl.init_code(69, 5.99380e9, -5.124098e6)
    assert exact == pytest.approx(67.790, abs=5e-4) and init == (67, 51)
    # a ring running fast needs more capacitance: a higher code
    exact_fast, _ = tl.init_code(69, 6.0062e9, -5.124098e6)
    assert exact_fast == pytest.approx(70.210, abs=5e-4)
    assert tl.init_code(69, 6.0e9 + 5.124098e6 * 0.999, -5.124098e6)[1] == (70, 0)


def test_f_at_follows_the_fitted_gain():
    f_from = 5.99380e9
    assert tl.f_at(PARAMS, 9, 69, f_from, 69) == pytest.approx(f_from, rel=1e-12)
    d = PARAMS["dco"]["n24"]
    want = f_from * (1 + d["kb"] * 9 + d["kf"] * 69) / (1 + d["kb"] * 9 + d["kf"] * 67.79)
    got = tl.f_at(PARAMS, 9, 69, f_from, 67.79)
    assert got == pytest.approx(want, rel=1e-12)
    # fewer fine units: a faster ring, by about 1.2 units of 5.1 MHz
    assert 5.5e6 < got - f_from < 6.9e6


def _response(start=-23e-12, n=46):
    k = np.arange(n)
    return start * np.exp(-k / 12.0) * np.cos(k / 7.0)


def test_step_gap_known_answer_both_orders(tmp_path):
    print("loop model: a 2 ps offset on a 23 ps start gaps 8.7 %")
    a = _response()
    b = a + 2e-12
    assert tl.step_gap(a, b, a[0], tmp_path) == pytest.approx(100 * 2 / 23, rel=1e-9)
    assert tl.step_gap(b, a, a[0], tmp_path) == pytest.approx(100 * 2 / 23, rel=1e-9)
    assert (tmp_path / "model_gap.csv").read_text().startswith("cycle,transistor_ps,model_ps")


def test_step_gap_catches_a_swapped_sign(tmp_path):
    a = _response()
    ma = np.abs(np.convolve(a, np.ones(16) / 16, "valid")).max()
    assert tl.step_gap(a, -a, a[0], tmp_path) == pytest.approx(100 * 2 * ma / 23e-12, rel=1e-9)
    assert tl.step_gap(a, -a, a[0], tmp_path) > 40


def test_step_gap_fails_on_missing_input(tmp_path):
    a = _response()
    with pytest.raises(spice.BenchError, match="common cycles"):
        tl.step_gap(a, [], a[0], tmp_path)
    with pytest.raises(spice.BenchError, match="not 0"):
        tl.step_gap(a, a, 0.0, tmp_path)
    with pytest.raises(spice.BenchError, match="no window"):
        tl.step_gap(a, np.where(np.arange(len(a)) % 8 == 0, np.nan, a), a[0], tmp_path)


def _edges(t, times, vdd, ramp=10e-12):
    """A waveform rising through vdd/2 at each of TIMES and falling 2 ns later."""
    v = np.zeros_like(t)
    for x in times:
        v += vdd * np.clip((t - x) / ramp + 0.5, 0, 1) - vdd * np.clip((t - x - 2e-9) / ramp + 0.5, 0, 1)
    return v


def _logic(t_ref_digital, t_fb_digital, lock_from=0):
    """A record as measure.cycles gives it, from the logic's sampled edges."""
    n = len(t_ref_digital)
    t_ref, t_fb = np.asarray(t_ref_digital), np.asarray(t_fb_digital)
    return dict(t_ref=t_ref, fb_to_ref=t_ref - t_fb,
                e=np.where(np.arange(n) % 2 == 0, 1, -1), lock=np.arange(n) >= lock_from,
                code=np.full(n, 70), gear=np.full(n, 2))


def _sampled(t, times):
    """Each time as a bridge dates it: the first time point at or past it."""
    return t[np.searchsorted(t, times)]


def test_timed_known_and_signed():
    print("loop bench: fb-to-ref from the waveforms, fb first and fb last")
    vdd = 0.7
    t = np.arange(0, 20e-9, 3.3e-12)
    t_ref = 2e-9 + 4e-9 * np.arange(4)
    lead = np.array([5e-12, -7e-12, 12.5e-12, -0.4e-12])       # > 0: fb rose first
    v_ref = _edges(t, t_ref, vdd)
    v_fb = _edges(t, t_ref - lead, vdd)
    rec = _logic(_sampled(t, t_ref), _sampled(t, t_ref - lead))
    got = tl.timed(rec, t, v_fb, v_ref, vdd)
    assert np.allclose(got["fb_to_ref"], lead, rtol=0, atol=0.05e-12)
    assert np.allclose(got["t_ref"], t_ref, rtol=0, atol=0.05e-12)
    assert np.array_equal(got["fb_to_ref_sampled"], rec["fb_to_ref"])
    assert np.array_equal(got["e"], rec["e"]) and np.array_equal(got["lock"], rec["lock"])
    # fb and ref swapped: every sign turns
    swapped = tl.timed(_logic(_sampled(t, t_ref - lead), _sampled(t, t_ref)), t, v_ref, v_fb, vdd)
    assert np.allclose(swapped["fb_to_ref"], -lead, rtol=0, atol=0.05e-12)


def test_timed_lock_ppm_off_the_step_grid():
    print("loop bench: lock_ppm of a ring 120 ppm fast over the 32 cycles that raise lock")
    vdd = 0.7
    t = np.arange(0, 150e-9, 3.3e-12)
    t_ref = 2e-9 + 4e-9 * np.arange(36)
    t_fb = 2e-9 + 9e-12 + 4e-9 / (1 + 120e-6) * np.arange(36)
    rec = _logic(_sampled(t, t_ref), _sampled(t, t_fb), lock_from=34)
    got = tl.timed(rec, t, _edges(t, t_fb, vdd), _edges(t, t_ref, vdd), vdd)
    ppm = measure.lock_ppm(got, 34, 24, 4e-9, 32, need_lock=False)
    assert ppm == pytest.approx(120.0, abs=0.5)
    # the sampled edges of the same run read a value of the step grid (3.3 ps in 128 ns)
    assert measure.lock_ppm(rec, 34, 24, 4e-9, 32, need_lock=False) == pytest.approx(125.8, abs=0.1)
    # fb slow: the sign turns
    t_slow = 2e-9 - 9e-12 + 4e-9 / (1 - 120e-6) * np.arange(36)
    slow = tl.timed(_logic(_sampled(t, t_ref), _sampled(t, t_slow), lock_from=34), t,
                    _edges(t, t_slow, vdd), _edges(t, t_ref, vdd), vdd)
    assert measure.lock_ppm(slow, 34, 24, 4e-9, 32, need_lock=False) == pytest.approx(-120.0, abs=0.5)


def test_timed_missing_or_garbled():
    vdd = 0.7
    t = np.arange(0, 20e-9, 3.3e-12)
    t_ref = 2e-9 + 4e-9 * np.arange(4)
    v_ref = _edges(t, t_ref, vdd)
    rec = _logic(_sampled(t, t_ref), _sampled(t, t_ref - 5e-12))
    got = tl.timed(rec, t, _edges(t, t_ref[:2] - 5e-12, vdd), v_ref, vdd)
    assert np.allclose(got["fb_to_ref"][:2], 5e-12, atol=0.05e-12) and np.all(np.isnan(got["fb_to_ref"][2:]))
    with pytest.raises(spice.BenchError, match="within 10 ps"):
        tl.timed(_logic(t_ref + 50e-12, t_ref), t, v_ref, v_ref, vdd)
    with pytest.raises(spice.BenchError, match="no rising reference"):
        tl.timed(rec, t, v_ref, np.zeros_like(t), vdd)
    with pytest.raises(spice.BenchError, match="not finite"):
        tl.timed(rec, t, np.where(t > 5e-9, np.nan, v_ref), v_ref, vdd)


def test_read_waves_missing_or_garbled(tmp_path):
    columns = ("t", "clk_root", "i(Vdd)", "fb", "ref")
    with pytest.raises(spice.BenchError, match="no waveforms"):
        tl.read_waves(tmp_path / "inlock.dat", columns)
    np.savetxt(tmp_path / "inlock.dat", np.zeros((10, 4)))
    with pytest.raises(spice.BenchError, match="4 columns, 5 needed"):
        tl.read_waves(tmp_path / "inlock.dat", columns)
    np.savetxt(tmp_path / "inlock.dat", np.arange(50.0).reshape(10, 5))
    assert tl.read_waves(tmp_path / "inlock.dat", columns)[3, 4] == 19.0


def test_two_runs_rule_by_process():
    assert tl.two_runs("ff") and not tl.two_runs("tt") and not tl.two_runs("ss")
    with pytest.raises(spice.BenchError, match="no run rule"):
        tl.two_runs("nokit")


def test_power_and_spur_known_and_short(capsys):
    c = dict(vdd=0.7)
    t = np.arange(0, 40e-9, 0.5e-12)
    v = np.sin(2 * np.pi * 6e9 * t)
    tl.power_and_spur(c, t, v, np.full_like(t, -1e-3), 2e-9, 38e-9)
    fig = spice.figures(capsys.readouterr().out)
    assert fig["power_mw"] == pytest.approx(0.7, rel=1e-3) and fig["spur_dbc"] < -60
    with pytest.raises(spice.BenchError, match="does not cover"):
        tl.power_and_spur(c, t, v, np.full_like(t, -1e-3), 20e-9, 60e-9)


def _settling(lock_at, held=True, ppm=120.0):
    lock = np.zeros(80, bool)
    if lock_at is not None:
        lock[lock_at:] = True
        if not held:
            lock[70:] = False
    e = np.where(np.arange(80) % 5 < 3, 1, -1)
    return dict(lock=lock, e=e, lock_cycle=lock_at, lock_ppm=ppm, held=held and lock_at is not None)


def test_settling_figures_name_their_run(capsys):
    tl.settling_figures(_settling(45))
    out = capsys.readouterr().out
    assert "lock_ppm_run: model settling run" in out
    assert spice.figures(out)["lock_ppm"] == pytest.approx(120.0)
    tl.settling_figures(_settling(45, ppm=-80.0))
    assert spice.figures(capsys.readouterr().out)["lock_ppm"] == pytest.approx(80.0)


def test_settling_figures_withhold_lock_ppm_without_lock(capsys):
    tl.settling_figures(_settling(None))
    out = capsys.readouterr().out
    assert "lock_ppm" not in spice.figures(out) and "never asserted" in out
    tl.settling_figures(_settling(45, held=False))
    out = capsys.readouterr().out
    assert "lock_ppm" not in spice.figures(out) and "not held" in out


def write_root(folder, columns):
    """A root.dat of COLUMNS columns: vreg (column 3 of 6) rises 17 uV over 8 ns."""
    t = np.arange(0.0, 8e-9, 1e-12)
    cols = [t, 0.35 + 0.35 * np.sin(2 * np.pi * 6e9 * t), -1e-3 + 0 * t,
            0.50333 + 17e-6 * t / 8e-9, 0 * t, 0 * t][:columns]
    np.savetxt(folder / "root.dat", np.stack(cols, axis=1))
    return t


def test_read_vreg_known(tmp_path):
    print("loop model: the closed loop's vreg read from root.dat")
    t = write_root(tmp_path, 6)
    tv, v = tl.read_vreg(tmp_path)
    assert np.allclose(tv, t) and v[0] == pytest.approx(0.50333, abs=1e-9)
    assert v[-1] - v[0] == pytest.approx(17e-6, rel=1e-3)


def test_read_vreg_missing_column(tmp_path):
    with pytest.raises(spice.BenchError, match="no waveforms"):
        tl.read_vreg(tmp_path)
    write_root(tmp_path, 5)
    with pytest.raises(spice.BenchError, match="5 columns, 6 needed"):
        tl.read_vreg(tmp_path)


def write_power_up(folder, name, f_by_tap, vreg_by_tap, vdd=0.7):
    """Power-up waveforms as the dco bench writes them: a square root clock at F, vreg held."""
    t = np.arange(0.0, 1.2e-9, 0.25e-12)
    for tap, (f, vr) in enumerate(zip(f_by_tap, vreg_by_tap)):
        root = 0.5 * vdd * (1 + np.tanh(np.sin(2 * np.pi * f * t) / 0.05))
        cols = [t, root, 0 * t, 0 * t, 0 * t, vr + 0 * t, root]
        np.savetxt(folder / f"{name}_t{tap}.dat", np.stack(cols, axis=1))


def test_power_up_points_known(tmp_path):
    print("loop model: kv from the power-up run's five taps")
    vreg = [0.47666, 0.50345, 0.53017, 0.55691, 0.58359]
    f = [8.1585e9, 8.8585e9, 9.5334e9, 10.1784e9, 10.7992e9]
    write_power_up(tmp_path, "pu_0.700_25", f, vreg)
    c = dict(name="tt_0p70_25c", vdd=0.7, temp=25)
    pts = tl.power_up_points(c, tmp_path)
    assert np.allclose([p[0] for p in pts], vreg, rtol=0, atol=1e-9)
    assert np.allclose([p[1] for p in pts], f, rtol=2e-4)
    kv = fit.supply_slope(*zip(*pts), 0.50346)
    want = fit.supply_slope(vreg, f, 0.50346)
    assert kv == pytest.approx(want, rel=0.01) and 2.7 < kv < 3.0


def test_power_up_points_missing(tmp_path):
    write_power_up(tmp_path, "pu_0.700_25", [8.8e9] * 4, [0.5] * 4)
    with pytest.raises(spice.BenchError, match="no power-up run"):
        tl.power_up_points(dict(name="tt_0p70_25c", vdd=0.7, temp=25), tmp_path)


def _vcd_text(events: dict) -> str:
    """A VCD in ps of scalar nets: {net: [(time ps, value)]}."""
    ids = {n: chr(33 + k) for k, n in enumerate(events)}
    head = ["$timescale 1ps $end"] + [f"$var wire 1 {ids[n]} {n} $end" for n in events]
    head.append("$enddefinitions $end")
    body = []
    for t in sorted({t for ev in events.values() for t, _ in ev}):
        body.append(f"#{t}")
        body += [f"{v}{ids[n]}" for n, ev in events.items() for tt, v in ev if tt == t]
    return "\n".join(head + body) + "\n"


def _monitor_vcd(t_ref, k_en, cycles, count, flag=0, done=True):
    """The loop's monitor nets: clear at edge K_EN - 1, en over CYCLES edges from K_EN,
    done two edges after en falls, COUNT and FLAG there; 21 ps past each edge."""
    ps = lambda k: int(round((t_ref[k] + 21e-12) * 1e12))  # noqa: E731
    ev = {"dm_o0": [(0, 0), (ps(k_en), 1), (ps(k_en + cycles), 0)],
          "dm_o1": [(0, 0), (ps(k_en - 1), 1), (ps(k_en), 0)],
          "dm_o3": [(0, 0)] + ([(ps(k_en + cycles + 2), 1), (ps(k_en + cycles + 3), 0)] if done else []),
          "dm_o4": [(0, flag)]}
    for i in range(16):
        ev[f"dm_o{5 + i}"] = [(0, (count >> i) & 1)]
    return measure.read_vcd(_vcd_text(ev))


def test_monitor_window_edges_known():
    t_ref = 2e-9 + 4e-9 * np.arange(60)
    rec = dict(t_ref=t_ref)
    w, k0, k1 = tl.monitor_window(rec, _monitor_vcd(t_ref, 12, 32, 385))
    assert (k0, k1) == (12, 44) and w["count"] == 385 and w["flag"] == 0
    assert tl.monitor_window(rec, _monitor_vcd(t_ref, 12, 32, 385, done=False)) is None
    with pytest.raises(spice.BenchError, match="not 32 cycles"):
        tl.monitor_window(rec, _monitor_vcd(t_ref, 12, 31, 385))
    v = _monitor_vcd(t_ref, 12, 32, 385)
    del v["dm_o0"]
    with pytest.raises(spice.BenchError, match="no net"):
        tl.monitor_window(rec, v)


def _window_run(ppm=100.0, count=384):
    """A loop 100 ppm fast: fb-to-ref grows 0.4 ps a cycle; the clock at 24 (1 + ppm) fref."""
    vdd = 0.7
    k = np.arange(60)
    t_ref = 2e-9 + 4e-9 * k
    rec = dict(t_ref=t_ref, fb_to_ref=ppm * 4e-15 * k, lock=np.ones(60, bool))
    f = 6e9 * (1 + ppm * 1e-6)
    t = np.arange(0, 250e-9, 1e-12)
    col = {"t": t, "clk_root": vdd * (np.sin(2 * np.pi * f * t) > 0)}
    return dict(vdd=vdd), rec, col, dict(count=count, flag=0)


def test_window_figures_known_both_signs(capsys):
    print("loop bench: the monitor's window, a loop 100 ppm fast, reading 385 then 383")
    c, rec, col, w = _window_run(count=385)
    tl.window_figures(c, rec, col, w, 12, 44, "test run")
    out = capsys.readouterr().out
    fig = spice.figures(out)
    assert fig["monitor_err"] == 1 and fig["monitor_err_signed"] == 1 and fig["monitor_count"] == 385
    assert fig["monitor_count_from_f"] == pytest.approx(384.04, abs=0.02)
    assert fig["inlock_ppm_signed"] == pytest.approx(100.0, abs=0.5)
    assert fig["inlock_swing_ps"] == pytest.approx(12.8, abs=0.01)
    assert "monitor_err_run: test run" in out
    tl.window_figures(c, rec, col, dict(count=383, flag=0), 12, 44, "test run", swing_to=21)
    fig = spice.figures(capsys.readouterr().out)
    assert fig["monitor_err"] == 1 and fig["monitor_err_signed"] == -1
    assert fig["inlock_swing_ps"] == pytest.approx(3.6, abs=0.01)
    assert fig["inlock_ppm_signed"] == pytest.approx(100.0, abs=0.5)
    # fb slow: the frequency error turns
    c, rec, col, w = _window_run(ppm=-100.0)
    tl.window_figures(c, rec, col, w, 12, 44, "test run")
    assert spice.figures(capsys.readouterr().out)["inlock_ppm_signed"] == pytest.approx(-100.0, abs=0.5)


def test_window_figures_missing_input():
    c, rec, col, w = _window_run()
    rec["fb_to_ref"][20] = np.nan
    with pytest.raises(spice.BenchError, match="fb edge is missing"):
        tl.window_figures(c, rec, col, w, 12, 44, "test run")
    c, rec, col, w = _window_run()
    col["clk_root"] = np.zeros_like(col["t"])
    with pytest.raises(spice.BenchError, match="no clock edges"):
        tl.window_figures(c, rec, col, w, 12, 44, "test run")
