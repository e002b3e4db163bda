"""Model loop around lartic_ctrl"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_loop  # noqa: E402
import spice  # noqa: E402

T = ctrl_loop.T_REF


def trace(n: int, lock_from: int | None, offset_ppm: float = 0.0, lost: tuple = ()):
    """A per-cycle record: ref edges every T, fb running offset_ppm fast from cycle 0,
    lock asserted from lock_from on (never if None) except at the cycles in lost."""
    t_ref = 1e-9 + T * np.arange(n)
    t_fb = 1e-9 + T / (1 + offset_ppm * 1e-6) * np.arange(n)
    lock = np.zeros(n, bool)
    if lock_from is not None:
        lock[lock_from:] = True
    lock[list(lost)] = False
    return dict(t_ref=t_ref, fb_to_ref=t_ref - t_fb, lock=lock)


def test_window_ppm_known_sign_and_size():
    rec = trace(200, 0, offset_ppm=1000.0)
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    assert np.all(np.isnan(ppm[:32]))
    assert np.allclose(ppm[32:], 1000.0, atol=1.0)
    slow = trace(200, 0, offset_ppm=-250.0)
    assert np.allclose(ctrl_loop.window_ppm(slow["t_ref"], slow["fb_to_ref"])[32:], -250.0, atol=1.0)


def test_window_ppm_missing_edge_is_nan():
    rec = trace(100, 0)
    rec["fb_to_ref"][50] = np.nan
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    assert np.isnan(ppm[50]) and np.isnan(ppm[82]) and np.isfinite(ppm[83])


def test_relock_from_known_trace():
    rec = trace(400, 150)
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    r = ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400)
    assert r == 150
    # a lock that drops once and comes back counts from its return
    rec = trace(400, 150, lost=(200,))
    assert ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400) == 201


def test_relock_never_locking_gives_none():
    rec = trace(400, None)
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    assert ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400) is None


def test_relock_held_too_briefly_gives_none():
    rec = trace(400, 380)
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    assert ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400) is None
    assert ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400, hold=20) == 380


@pytest.mark.parametrize("offset", [600.0, -600.0])
def test_relock_off_frequency_gives_none(offset):
    rec = trace(400, 150, offset_ppm=offset)
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    assert ctrl_loop.relock_cycle(rec["lock"], ppm, 100, 400) is None
    near = trace(400, 150, offset_ppm=offset / 2)
    ppm = ctrl_loop.window_ppm(near["t_ref"], near["fb_to_ref"])
    assert ctrl_loop.relock_cycle(near["lock"], ppm, 100, 400) == 150


def test_relock_bad_bounds():
    with pytest.raises(ValueError):
        ctrl_loop.relock_cycle(np.ones(10, bool), np.zeros(10), 5, 11)
    with pytest.raises(ValueError):
        ctrl_loop.relock_cycle(np.ones(10, bool), np.zeros(9), 0, 10)


def two_step_trace():
    """Writes at cycles 10 (first lock), 400 and 800; step 1 relocks at 500 (100
    cycles, 400 ns), step 2 at 860 (60 cycles, 240 ns)."""
    n = 1200
    rec = trace(n, None)
    rec["lock"][60:400] = True
    rec["lock"][500:800] = True
    rec["lock"][860:] = True
    return rec, [10, 400, 800]


def test_step_records_known():
    rec, writes = two_step_trace()
    ppm = ctrl_loop.window_ppm(rec["t_ref"], rec["fb_to_ref"])
    steps = [(24, 12, "cold"), (12, 14, "warm")]
    out = ctrl_loop.step_records(rec, ppm, writes, steps, [12, 6, 7], [8, 42, 33], len(rec["lock"]))
    assert [r["relock_cycles"] for r in out] == [100, 60]
    assert out[0]["relock_ns"] == pytest.approx(400.0) and out[1]["relock_ns"] == pytest.approx(240.0)
    assert [r["m_end"] for r in out] == [6, 7]
    with pytest.raises(ValueError, match="RATIO writes"):
        ctrl_loop.step_records(rec, ppm, writes[:2], steps, [12, 6], [8, 42], len(rec["lock"]))


def test_gear_entries_known():
    gear = [0] * 10 + [1] * 5 + [0] * 3 + [1] * 4 + [2] * 6 + [3] * 2 + [2] * 10
    assert ctrl_loop.gear_entries(gear, 0, len(gear)) == dict(settle_cycles=10, track_cycles=22)
    assert ctrl_loop.gear_entries(gear, 5, len(gear)) == dict(settle_cycles=5, track_cycles=17)
    # the slew gear alone counts as tracking; a gear never reached is None
    assert ctrl_loop.gear_entries([0, 0, 3, 2], 0, 4) == dict(settle_cycles=None, track_cycles=2)
    assert ctrl_loop.gear_entries(gear, 0, 10) == dict(settle_cycles=None, track_cycles=None)


def test_release_lag_known_sign_and_size():
    x = np.full(20, np.nan)
    x[3:] = -250e-12                 # fb 250 ps late from the first edge after the release
    assert ctrl_loop.release_lag_ps(x, 1, 20) == pytest.approx(-250.0)
    x[3] = +40e-12
    assert ctrl_loop.release_lag_ps(x, 1, 20) == pytest.approx(40.0)
    # held divider all through: no lag
    assert ctrl_loop.release_lag_ps(np.full(20, np.nan), 1, 20) is None


def test_median_known_and_missing():
    recs = [record(400.0, step=1), record(100.0, step=2), record(600.0, step=3)]
    assert ctrl_loop.median_ns(recs) == pytest.approx(400.0)
    assert ctrl_loop.median_ns(list(reversed(recs))) == pytest.approx(400.0)
    assert ctrl_loop.median_ns(recs + [record(300.0, "warm", 4)], "warm") == pytest.approx(300.0)
    assert ctrl_loop.median_ns(recs + [record(None, step=4)]) is None
    assert ctrl_loop.median_ns(recs, "warm") is None


def test_analyse_saved_needs_a_finished_run(tmp_path):
    with pytest.raises(spice.BenchError, match="no "):
        ctrl_loop.analyse_saved("cold", ctrl_loop.Plan(), tmp_path)
    folder = tmp_path / "cold"
    folder.mkdir()
    (folder / "ctrl_loop.vcd").write_text("")
    (folder / "steps.txt").write_text("cold steps=100 wall_s=1.0\n")
    (folder / "cold.log").write_text("tran_end = 1e-06\n")
    with pytest.raises(spice.BenchError, match="did not finish"):
        ctrl_loop.analyse_saved("cold", ctrl_loop.Plan(), tmp_path)
    (folder / "cold.log").write_text("tran_ended_early = 1\n")
    (folder / "steps.txt").write_text("warm steps=100 wall_s=1.0\n")
    with pytest.raises(spice.BenchError, match="no steps and wall time"):
        ctrl_loop.analyse_saved("cold", ctrl_loop.Plan(), tmp_path)


def record(ns, path="cold", step=1):
    return dict(run=path, step=step, n_from=12, n_to=24, path=path, relock_ns=ns,
                slot_cycles=320, write_cycle=0, relock_cycles=None if ns is None else ns / 4)


def test_worst_in_both_orders():
    a, b = record(400.0, step=1), record(600.0, step=2)
    assert ctrl_loop.worst([a, b])["step"] == 2
    assert ctrl_loop.worst([b, a])["step"] == 2
    c, d = record(300.0, "warm", 3), record(200.0, "warm", 4)
    assert ctrl_loop.worst([a, b, c, d], "warm")["step"] == 3
    assert ctrl_loop.worst([d, c, b, a], "warm")["step"] == 3


def test_worst_none_when_a_step_never_relocked():
    assert ctrl_loop.worst([record(400.0), record(None)]) is None
    assert ctrl_loop.worst([]) is None


def run_result(records, band_fail=0, bad_write=0):
    return dict(records=records, run=dict(search_cycles=3000, tap=0, band_fail=band_fail,
                                          bad_write=bad_write, steps=1000, wall_s=1.0))


def test_report_prints_relock_only_when_every_step_relocked(tmp_path, capsys):
    good = {"cold": run_result([record(400.0), record(600.0, step=2)]),
            "warm": run_result([record(300.0, "warm")])}
    assert ctrl_loop.report(good, tmp_path)
    out = capsys.readouterr().out
    assert "relock_ns = 600.0" in out and "relock_cold_ns = 600.0" in out
    assert "relock_warm_ns = 300.0" in out
    assert "relock_cold_median_ns = 500.0" in out and "relock_warm_median_ns = 300.0" in out
    assert (tmp_path / "relock_steps.csv").read_text().count("\n") == 4

    missed = {"cold": run_result([record(400.0), record(None, step=2)])}
    assert not ctrl_loop.report(missed, tmp_path)
    out = capsys.readouterr().out
    assert "relock_ns =" not in out and "never relocked" in out

    cold_only = {"cold": run_result([record(400.0), record(600.0, step=2)])}
    assert not ctrl_loop.report(cold_only, tmp_path)
    out = capsys.readouterr().out
    assert "relock_ns =" not in out and "relock_cold_ns = 600.0" in out and "only cold" in out

    refused = {"cold": run_result([record(400.0)], bad_write=1)}
    assert not ctrl_loop.report(refused, tmp_path)
    assert "relock_ns =" not in capsys.readouterr().out


def test_euler_tour_covers_every_step_once():
    tour = ctrl_loop.euler_tour(start=24)
    assert len(tour) == 42 and len(set(tour)) == 42
    assert all(a != b for a, b in tour)
    assert all(tour[i][1] == tour[i + 1][0] for i in range(41))
    assert tour[0][0] == 24 and tour[-1][1] == 24
    with pytest.raises(ValueError):
        ctrl_loop.euler_tour(start=13)


def test_schedule_cold_and_warm():
    entries, steps = ctrl_loop.schedule("cold", 320)
    assert len(steps) == 42 and all(p == "cold" for _, _, p in steps)
    ratio_writes = [e for e in entries if e[0] == ctrl_loop.OP_WRITE and e[2] == ctrl_loop.RATIO]
    assert len(ratio_writes) == 43
    assert entries[-1][0] == ctrl_loop.OP_END
    assert not any(e[2] == ctrl_loop.CTRL and e[3] & ctrl_loop.CTRL_WARM for e in entries)

    entries, steps = ctrl_loop.schedule("warm", 320)
    assert [p for _, _, p in steps].count("cold") == 6 and len(steps) == 48
    seen = {24}
    for a, b, p in steps:
        assert (b in seen) == (p == "warm")
        seen.add(b)
    assert any(e[2] == ctrl_loop.CTRL and e[3] & ctrl_loop.CTRL_WARM for e in entries)
    with pytest.raises(ValueError):
        ctrl_loop.schedule("hot", 320)
    with pytest.raises(ValueError):
        ctrl_loop.schedule("cold", 40)


def test_entries_hex_known_and_out_of_range():
    text = ctrl_loop.entries_hex([(1, 4, 0x1, 24), (0, 0xABCDE, 0, 0)])
    assert text.splitlines() == ["100000410018", "00abcde00000"]
    with pytest.raises(ValueError):
        ctrl_loop.entries_hex([(1, 1 << 24, 0, 0)])
    with pytest.raises(ValueError):
        ctrl_loop.entries_hex([(1, 0, 0, 1 << 16)])


# ---- one DCO set from the fit ----

TRUE = dict(f00=8.0e9, vnom=0.50, kv=2.9, kv2=-2.0, kb=0.043, kf=1.25e-3, kbv=0.0, kfv=0.0)
TAP_V = (0.50, 0.527, 0.554, 0.581, 0.608)


def fit_set(bands, **moved):
    """A fit set that is the true DCO over BANDS, its supply terms changed as the
    sweeps see them (they do not move f at vnom)."""
    return dict(TRUE, kv=3.0, kv2=-1.5, kbv=0.03, kfv=9e-4, bands=list(bands), **moved)


def params(sets=("n24", "n12"), tap=0):
    dco = {"n24": fit_set((7, 11)), "n12": fit_set((41, 45))}
    return dict(corner="tt_0p70_25c", vdd=0.7, temp=25.0, tap=tap,
                dco={k: v for k, v in dco.items() if k in sets},
                divider=dict(t_div2_ps=43.6, t_divp_ps=183.3),
                detector=dict(flip_ps=-1.625, decision_ps=31.2))


def taps(f00=TRUE["f00"], vnom=TAP_V[0]):
    """The power-up's f and vreg a tap for the true DCO at band 0, fine 0."""
    return {t: (f00 * (1 + TRUE["kv"] * (v - vnom) + TRUE["kv2"] * (v - vnom) ** 2), v)
            for t, v in enumerate(TAP_V)}


def f_true(band, fine):
    return TRUE["f00"] / (1 + TRUE["kb"] * band + TRUE["kf"] * fine)


def test_dco_from_fit_known_sets_give_f_at_both_bands():
    d = ctrl_loop.dco_from_fit(params(), taps())
    for band in (9, 43):
        got = d["f00"] / (1 + d["kb"] * band + d["kf"] * 64)
        assert got == pytest.approx(f_true(band, 64), rel=1e-9)
    assert d["f00"] == pytest.approx(TRUE["f00"], rel=1e-9)
    assert d["kb"] == pytest.approx(TRUE["kb"], rel=1e-9)
    assert d["kf"] == pytest.approx(TRUE["kf"], rel=1e-9)
    assert d["kv"] == pytest.approx(TRUE["kv"], rel=1e-6) and d["kv2"] == pytest.approx(TRUE["kv2"], rel=1e-6)
    assert d["kbv"] == 0 and d["kfv"] == 0
    assert d["tap"] == 0 and d["vreg"] == TAP_V and d["vnom"] == TAP_V[0]
    assert d["max_dev_pct"] < 1e-9


def test_dco_from_fit_takes_the_delays():
    d = ctrl_loop.dco_from_fit(params(), taps())
    assert d["t_div2"] == pytest.approx(43.6e-12) and d["t_divp"] == pytest.approx(183.3e-12)
    assert d["flip"] == pytest.approx(-1.625e-12) and d["t_dec"] == pytest.approx(31.2e-12)


@pytest.mark.parametrize("slow", ["n24", "n12"])
def test_dco_from_fit_midway_between_unequal_fine_gains(slow):
    p = params()
    p["dco"][slow]["kf"] = TRUE["kf"] * 1.02
    d = ctrl_loop.dco_from_fit(p, taps())
    ratio = d["fine_gain_ratio"]
    other = "n12" if slow == "n24" else "n24"
    assert ratio[slow] < 1.0 < ratio[other]
    assert 0.5 * (1 / ratio[slow] + 1 / ratio[other]) == pytest.approx(1.0, rel=1e-9)
    # both sets' f at their middle band, fine 64 still met
    for key in ("n24", "n12"):
        band = sum(p["dco"][key]["bands"]) / 2
        want = ctrl_loop.fit.dco_frequency(p["dco"][key], band, 64, TAP_V[0])
        assert d["f00"] / (1 + d["kb"] * band + d["kf"] * 64) == pytest.approx(want, rel=1e-9)
    assert d["max_dev_pct"] > 0.01


@pytest.mark.parametrize("have", [("n24",), ("n12",), ()])
def test_dco_from_fit_missing_a_set_fails(have):
    with pytest.raises(spice.BenchError, match="no DCO set"):
        ctrl_loop.dco_from_fit(params(sets=have), taps())


def test_dco_from_fit_refuses_a_tap_the_model_would_not_pick():
    # f00 7.5 GHz at tap 0: the model's band 0, fine 0 reaches 7.6 GHz only at tap 1
    p = params()
    for key in p["dco"]:
        p["dco"][key]["f00"] = 7.5e9
    with pytest.raises(spice.BenchError, match="picks tap 1"):
        ctrl_loop.dco_from_fit(p, taps(f00=7.5e9))
    # the same DCO fitted at tap 1 is taken
    p = params(tap=1)
    for key in p["dco"]:
        p["dco"][key].update(f00=7.5e9 * (1 + TRUE["kv"] * 0.027 + TRUE["kv2"] * 0.027 ** 2), vnom=TAP_V[1])
    assert ctrl_loop.dco_from_fit(p, taps(f00=7.5e9))["tap"] == 1


def test_dco_from_fit_refuses_missing_tap_and_vreg_gap():
    for gone in (3, 4):
        t = taps()
        del t[gone]
        with pytest.raises(spice.BenchError, match="taps"):
            ctrl_loop.dco_from_fit(params(), t)
    # the four-tap regulator's run is refused too
    with pytest.raises(spice.BenchError, match="not 0..4"):
        ctrl_loop.dco_from_fit(params(), {k: v for k, v in taps().items() if k < 4})
    far = {k: (f, v + 5e-3) for k, (f, v) in taps().items()}
    with pytest.raises(spice.BenchError, match="vnom"):
        ctrl_loop.dco_from_fit(params(), far)


def test_off_level_gives_a_tenth_of_f00():
    d = ctrl_loop.dco_from_fit(params(), taps())
    assert ctrl_loop.f00_at(d, d["v_off"]) == pytest.approx(0.1 * d["f00"], rel=1e-9)
    assert d["v_off"] < d["vnom"] - 0.2
    linear = dict(d, kv2=0.0)
    assert ctrl_loop.off_level(linear) == pytest.approx(d["vnom"] - 0.9 / d["kv"])


def write_power_up(folder, vdd=0.7, temp=25.0, f=(8.0e9, 8.6e9, 9.2e9, 9.8e9, 10.4e9), columns=6,
                   skip=()):
    """Power-up files as the dco bench writes them: a sine root at F, vreg a tap."""
    name = ctrl_loop.power_up_name(vdd, temp)
    t = np.arange(0, 1.2e-9, 0.5e-12)
    for tap, fx in enumerate(f):
        if tap in skip:
            continue
        cols = [t, vdd / 2 * (1 + np.sin(2 * np.pi * fx * t)), 0 * t, 0 * t, 0 * t, 0 * t + TAP_V[tap]]
        cols += [cols[1]] * (columns - 6)
        np.savetxt(folder / f"{name}_t{tap}.dat", np.stack(cols, axis=1))


@pytest.mark.parametrize("columns", [6, 7])
def test_power_up_taps_known(tmp_path, columns):
    f = (8.0e9, 8.6e9, 9.2e9, 9.8e9, 10.4e9)
    write_power_up(tmp_path, columns=columns, f=f)
    got = ctrl_loop.power_up_taps(tmp_path, 0.7, 25.0)
    assert sorted(got) == [0, 1, 2, 3, 4]
    for tap in range(5):
        assert got[tap][0] == pytest.approx(f[tap], rel=2e-3)
        assert got[tap][1] == pytest.approx(TAP_V[tap], abs=1e-9)


def test_power_up_taps_missing_or_garbled_fails(tmp_path):
    write_power_up(tmp_path, skip=(2,))
    with pytest.raises(spice.BenchError, match="no power-up run"):
        ctrl_loop.power_up_taps(tmp_path, 0.7, 25.0)
    write_power_up(tmp_path)
    (tmp_path / f"{ctrl_loop.power_up_name(0.7, 25.0)}_t1.dat").write_text("0 0.1 x\n")
    with pytest.raises(spice.BenchError):
        ctrl_loop.power_up_taps(tmp_path, 0.7, 25.0)
    # a corner at -40 C names its run with an m
    assert ctrl_loop.power_up_name(0.735, -40.0) == "pu_0.735_m40"


def test_fit_folder_beside_or_holding_fit_json(tmp_path):
    (tmp_path / "fit").mkdir()
    write_power_up(tmp_path / "fit")
    assert ctrl_loop.fit_folder(tmp_path / "fit.json") == tmp_path / "fit"
    assert ctrl_loop.fit_folder(tmp_path / "fit" / "fit.json") == tmp_path / "fit"
    with pytest.raises(spice.BenchError, match="no power-up run"):
        ctrl_loop.fit_folder(tmp_path / "elsewhere" / "fit.json")


def test_wrapper_ports_fit_the_shim():
    text = (ROOT / "model/lartic_model_ctrl.sv").read_text()
    assert "output logic [63:32] dout1" in text and "output logic [31:0]  dout0" in text
    assert "input  logic [7:0]   din" in text
    assert max(lo + w for lo, w in ctrl_loop.DOUT.values()) <= ctrl_loop.DOUT_W


def test_deck_reference_digital_with_a_time_point_each_period(tmp_path):
    corner = spice.corner("tt_0p70_25c")
    dco = ctrl_loop.dco_from_fit(params(), taps())
    text = ctrl_loop.deck(corner, dco, tmp_path / "x.osdi", tmp_path / "x.vvp", 1e-6, [], ref_file="r.txt")
    assert 'd_source(input_file="r.txt")' in text and "Vref" not in text
    assert "Apd_in d_ref_x d_ref_pd pd_in" in text and "pd_dac" not in text
    line = next(x for x in text.splitlines() if x.startswith("Vbreak"))
    times = [float(x) for x in line.split("(")[1].split(")")[0].split()[::2]]
    t_logic = (ctrl_loop.T_REF0 + ctrl_loop.REF_CROSS + ctrl_loop.detector_delays(dco["flip"])[0]
               + ctrl_loop.T_AFTER)
    assert times[1] == pytest.approx(t_logic, abs=1e-18) and times[2] - times[1] == pytest.approx(T)
    assert line.endswith(f"r={t_logic:.7e}")


def test_deck_carries_the_fitted_delays_and_taps(tmp_path):
    corner = spice.corner("tt_0p70_25c")
    dco = ctrl_loop.dco_from_fit(params(), taps())
    text = ctrl_loop.deck(corner, dco, tmp_path / "x.osdi", tmp_path / "x.vvp", 1e-6, [])
    # the divider's 43.6 + 183.3 ps: the bridge's 1 ps, the buffer and the reset gate's 1 ps
    late = next(x for x in text.splitlines() if x.startswith(".model dco_late"))
    assert "rise_delay=2.214e-10" in late and "fall_delay=2.214e-10" in late
    assert "Adco_clear [d_fb_late ~d_o18] d_fb dco_clear" in text
    assert "Ndco vreg band fine fm dco_rst dco_m dco_mon dco_out dco_fb lartic_dco_m" in text
    assert "Amon_any [d_o27 d_o28] d_mon_any mon_or" in text
    assert "rise_delay=3.02e-11" in next(x for x in text.splitlines() if x.startswith(".model pd_dff"))
    assert "flip at -1.625 ps" in text
    vreg = next(x for x in text.splitlines() if x.startswith("Bvreg"))
    assert all(f"{v:.5f}" in vreg for v in TAP_V) and f"{dco['v_off']:.4f}" in vreg
    assert "kv2=-2 " in text and "kbv=0 " in text


def test_output_layout_of_the_three_bit_tap():
    # model/lartic_model_ctrl.sv: {3'd0, mon_clr, mon_en, bypass, reg_en, vtrim[2:0], gear, ...}
    want = dict(gear=(20, 2), vtrim=(22, 3), reg_en=(25, 1), bypass=(26, 1), mon_en=(27, 1),
                mon_clr=(28, 1))
    assert {k: ctrl_loop.DOUT[k] for k in want} == want
    low = sorted((lo, lo + w) for k, (lo, w) in ctrl_loop.DOUT.items() if lo < 32)
    assert all(a[1] <= b[0] for a, b in zip(low, low[1:])) and low[-1][1] == 29


def test_logic_drives_three_tap_lines(tmp_path):
    lines = ctrl_loop.logic_lines(tmp_path / "x.vvp")
    out = next(x for x in lines if x.startswith("Alg_out"))
    digital, analog = [part.split("]")[0].split() for part in out.split("[")[1:3]]
    pairs = dict(zip(analog, digital))
    assert [pairs[f"vtrim{i}"] for i in range(3)] == ["d_o22", "d_o23", "d_o24"]
    assert pairs["reg_en"] == "d_o25" and "vtrim3" not in pairs


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tap_equation_picks_five_taps_and_flags_the_rest(tmp_path):
    v = (0.476, 0.504, 0.532, 0.560, 0.588)
    expr = ctrl_loop.tap_equation(v, "0.0500")
    # ngspice evaluates the equation at each code on the three lines
    lines = ["* tap equation", ".param vdd=0.7", *spice.tap_lines(0), f"Bvreg vreg 0 V = {expr}",
             "Rl vreg 0 1k", ".control"]
    for code in range(8):
        lines += [f"alter Vt{i} dc={((code >> i) & 1) * 0.7}" for i in range(3)]
        lines += ["op", f"let vreg_{code} = v(vreg)", f'echo "vreg_{code} = $&vreg_{code}"']
    lines += [".endc", ".end"]
    fig = spice.figures(spice.run("\n".join(lines) + "\n", tmp_path, "taps", kind="taps"))
    for code in range(8):
        want = v[code] if code < 5 else 0.05
        assert fig[f"vreg_{code}"] == pytest.approx(want, abs=1e-6), code
    with pytest.raises(spice.BenchError):
        ctrl_loop.tap_equation(v[:4], "0.0500")


def test_bad_taps_found_after_any_change_of_a_bit():
    lo = ctrl_loop.DOUT["vtrim"][0]
    ev = {f"d_o{lo}": (np.array([0.0, 2e-9]), np.array([0, 1])),
          f"d_o{lo + 1}": (np.array([0.0, 1e-9, 2e-9]), np.array([0, 1, 1])),
          f"d_o{lo + 2}": (np.array([0.0]), np.array([0]))}
    assert ctrl_loop.bad_taps(ev) == []          # 0, 2, 3
    ev[f"d_o{lo + 2}"] = (np.array([0.0, 3e-9]), np.array([0, 1]))
    assert ctrl_loop.bad_taps(ev) == [(3e-9, 7)]
    ev[f"d_o{lo}"] = (np.array([0.0, 2e-9, 3e-9]), np.array([0, 1, 0]))
    ev[f"d_o{lo + 1}"] = (np.array([0.0, 1e-9, 3e-9]), np.array([0, 1, 0]))
    assert ctrl_loop.bad_taps(ev) == []          # 0, 2, 3, then 4 at once


def test_logic_instance_lists_ports_msb_first(tmp_path):
    lines = ctrl_loop.logic_lines(tmp_path / "x.vvp")
    inst = next(x for x in lines if x.startswith("Alogic"))
    din, dout = [part.split("]")[0].split() for part in inst.split("[")[1:3]]
    assert din[0] == "d_q3" and din[-1] == "d_ref_pd" and len(din) == 8
    assert dout[0] == "d_o63" and dout[-1] == "d_o0" and len(dout) == 64
