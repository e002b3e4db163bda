"""dco bench measures"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
import spice  # noqa: E402

VSUP = 0.7


def _square(t, f, duty, high, delay=0.0):
    """A square wave of F and DUTY from 0 to HIGH with 1 ps edges, DELAY late."""
    phase = ((t - delay) * f) % 1.0
    ramp = 1e-12 * f
    v = np.where(phase < duty, high, 0.0)
    v = np.where(phase < ramp, high * phase / ramp, v)
    return np.where((phase >= duty) & (phase < duty + ramp), high * (1 - (phase - duty) / ramp), v)


def _clock(f, duty, t_end, step, spike_amp=0.0, ring_f=None):
    """Columns of a clock at F with DUTY on the root, sampled every STEP; the ring node a
    0.5 V square at RING_F (default F), 30 ps earlier; the buffer current is 1 mA plus a
    2 ps spike of SPIKE_AMP at each rising edge of the root."""
    t = np.arange(0.0, t_end, step)
    v = _square(t, f, duty, VSUP)
    ring = _square(t, ring_f or f, 0.5, 0.5, -30e-12)
    spike = np.where((t * f) % 1.0 < 2e-12 * f, spike_amp, 0.0)
    imd = np.full_like(t, -0.5e-3)
    imb = np.zeros_like(t)
    idb = 1e-3 + spike
    vreg = np.full_like(t, 0.5)
    return [list(c) for c in (t, v, imd, imb, idb, vreg, ring)]


def test_measure_reads_a_known_clock():
    data = _clock(5e9, 0.4, 3e-9, 0.25e-12)
    m = dco.measure(data, 0.0, 3e-9, VSUP, nper=2, nsettle=1)
    assert m["f"] == pytest.approx(5.0, rel=1e-5)
    assert m["duty"] == pytest.approx(0.4, abs=1e-3)
    assert m["p_dco"] == pytest.approx(0.25e-3, rel=1e-6)
    assert m["p_buf"] == pytest.approx(0.7e-3, rel=1e-6)


def test_measure_times_the_ring_node_when_asked():
    # a ring at another f shows which node was timed
    data = _clock(5e9, 0.4, 3e-9, 0.25e-12, ring_f=4e9)
    assert dco.measure(data, 0.0, 3e-9, VSUP, 2, 1)["f"] == pytest.approx(5.0, rel=1e-5)
    assert dco.measure(data, 0.0, 3e-9, VSUP, 2, 1, ring=True)["f"] == pytest.approx(4.0, rel=1e-5)
    same = dco.measure(_clock(5e9, 0.4, 3e-9, 0.25e-12), 0.0, 3e-9, VSUP, 2, 1, ring=True)
    assert same["f"] == pytest.approx(5.0, rel=1e-5) and same["duty"] == pytest.approx(0.4, abs=1e-3)


def test_measure_counts_the_spikes_at_the_window_edges():
    # 1 ps steps: the steps cut by the window hold half of a 2 ps spike at each end
    t, v, imd, imb, idb, vreg, ring = data = _clock(5e9, 0.5, 3e-9, 1e-12, 20e-3)
    m = dco.measure(data, 0.0, 3e-9, VSUP, nper=2, nsettle=1)
    ups = [x for x in dco.crossings(t, v, VSUP / 2) if x < 3e-9]
    a, b = ups[-3], ups[-1]
    grid = np.linspace(a, b, 400001)
    expected = np.trapezoid(np.interp(grid, t, idb), grid) / (b - a) * VSUP
    assert m["p_buf"] == pytest.approx(expected, rel=1e-4)
    assert expected > 1.05e-3 * VSUP


def test_mean_interpolates_the_cut_steps():
    t, y = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]
    assert dco.mean(t, y, 0.5, 2.5) == pytest.approx(1.5)
    assert dco.mean(t, y, 0.25, 0.75) == pytest.approx(0.5)
    assert dco.mean(t, [3.0, 2.0, 1.0, 0.0], 0.5, 2.5) == pytest.approx(1.5)


def test_measure_refuses_a_window_without_enough_edges():
    data = _clock(5e9, 0.5, 3e-9, 0.25e-12)
    with pytest.raises(spice.BenchError):
        dco.measure(data, 0.0, 0.5e-9, VSUP, nper=2, nsettle=1)
    flat = [data[0], [0.0] * len(data[0])] + data[2:]
    with pytest.raises(spice.BenchError):
        dco.measure(flat, 0.0, 3e-9, VSUP, nper=2, nsettle=1)
    still_ring = data[:6] + [[0.25] * len(data[0])]
    with pytest.raises(spice.BenchError):
        dco.measure(still_ring, 0.0, 3e-9, VSUP, nper=2, nsettle=1, ring=True)


def test_load_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("0 0.1 0 0 0 0.5 0.2\n1e-12 0.2 nan? 0 0 0.5 0.2\n")
    with pytest.raises(spice.BenchError):
        dco.load(path)
    path.write_text("0 0.1 0 0 0 0.5 0.2\n1e-12 0.2 0 0 0.5 0.2\n")
    with pytest.raises(spice.BenchError):
        dco.load(path)


def test_schedule_gives_each_point_its_dwell():
    sched, wins = dco.schedule([(0, 0, 100e-12), (1, 0, 200e-12)], 1e-9, dwell=4)
    assert [x[1:] for x in sched] == [(0, 0), (1, 0)]
    assert [x[0] for x in sched] == [0.0, pytest.approx(1.4e-9)]
    assert wins[0][2:] == (0.0, pytest.approx(1.4e-9))
    assert wins[1][2:] == (pytest.approx(1.4e-9), pytest.approx(2.2e-9))


def _ends(f00, f0128, f630, f63128):
    return {(0, 0): {"f": f00}, (0, 128): {"f": f0128}, (63, 0): {"f": f630}, (63, 128): {"f": f63128}}


def test_groups_cover_every_point_once_with_rising_steps():
    pts = dco.sweep_points(_ends(8.85, 7.63, 2.38, 2.28))
    parts = dco.groups(pts, 4)
    assert sorted(p for grp, _ in parts for p in grp) == sorted(pts)
    bands = [sorted({b for b, _, _ in grp}) for grp, _ in parts]
    assert all(a[-1] + 1 == b[0] for a, b in zip(bands, bands[1:]))
    steps = [h for _, h in parts]
    assert steps == sorted(steps) and steps[-1] > 2.5 * steps[0]
    # the fastest point of each group gets STEPS_A_PERIOD steps
    assert steps[0] == pytest.approx(1e-9 / 8.85 / dco.STEPS_A_PERIOD, rel=1e-9)


def test_sweep_points_find_the_6ghz_band_from_the_ends():
    pts = dco.sweep_points(_ends(8.85, 7.63, 2.38, 2.28))
    mid = sorted({b for b, f, _ in pts if f == 64})
    # the lowest band whose fine-128 end, 1/f linear in band, falls to 6.0 GHz
    b6 = math.ceil((1 / 6.0 - 1 / 7.63) / ((1 / 2.28 - 1 / 7.63) / 63))
    assert mid == [b6 - 1, b6, b6 + 1] and b6 == 8
    # the estimate is the period with its margin, never shorter
    per = {(b, f): p for b, f, p in pts}
    assert per[(0, 0)] == pytest.approx(dco.SWEEP_MARGIN / 8.85e9)
    assert per[(63, 128)] == pytest.approx(dco.SWEEP_MARGIN / 2.28e9)


def _bank(duty=None):
    """A linear bank: T = 110 ps + 5 ps a band + 0.12 ps a fine unit, duty 0.5."""
    s = {}
    for b in range(64):
        for k in (0, 64, 128):
            s[(b, k)] = {"f": 1e3 / (110 + 5 * b + 0.12 * k), "duty": 0.5, "p_dco": 2.7e-4,
                         "p_buf": 1.1e-4, "vreg": 0.5}
    for key, d in (duty or {}).items():
        s[key]["duty"] = d
    return s


def test_figures_of_a_linear_bank():
    fr = dco.Bench.figures(None, _bank())
    assert fr["f_high_ghz"] == pytest.approx(1e3 / 110)
    assert fr["f_low_ghz"] == pytest.approx(1e3 / (110 + 315 + 15.36))
    # band b+1 starts 5 ps above band b, whose fine range is 15.36 ps long
    t = 110 + 5 * np.arange(64)
    ov = ((1 / (t[1:]) - 1 / (t[:-1] + 15.36)) / (1 / t[:-1] - 1 / (t[:-1] + 15.36)))
    assert fr["overlap_min"] == pytest.approx(ov.min())
    assert fr["fine_unit_6g_pct"] == pytest.approx(100 * 6.0 * 0.12e-3, rel=1e-6)
    assert fr["duty_err_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("low, high", [(0.47, 0.52), (0.52, 0.47)])
def test_figures_take_the_worst_duty_either_side(low, high):
    plain = dco.Bench.figures(None, _bank())
    b3, b6 = int(plain["band_3g"]), int(plain["band_6g"])
    fr = dco.Bench.figures(None, _bank({(b3, 0): low, (b6, 128): high}))
    assert fr["duty_err_pct"] == pytest.approx(3.0)


def test_cover_band_predicts_the_band_the_figures_take():
    s = _bank()
    fr = dco.Bench.figures(None, s)
    e = {k: s[k] for k in ((0, 0), (0, 128), (63, 0), (63, 128))}
    assert dco.cover_band(e, 3.0) == fr["band_3g"]
    assert dco.cover_band(e, 6.0) == fr["band_6g"]
    # outside the range: the nearest end, as the figures take it
    assert (dco.cover_band(e, 20.0), dco.cover_band(e, 1.0)) == (0, 63)


def test_rise_time_of_a_known_edge():
    # 1 ps linear edges: 20 to 80 % takes 0.6 ps
    data = _clock(5e9, 0.5, 3e-9, 0.05e-12)
    assert dco.rise_time(data, 0.0, 3e-9, VSUP) == pytest.approx(0.6e-12, rel=0.02)
    flat = [data[0], [0.0] * len(data[0])] + data[2:]
    with pytest.raises(spice.BenchError):
        dco.rise_time(flat, 0.0, 3e-9, VSUP)


# ---- the corner's own point: the duty alone
def _env(folder, corner="ss_0p665_125c", temp="125"):
    return {"SIGNOFF_DIR": f"/x/build/signoff/lartic/dco/{folder}", "SIGNOFF_CORNER": corner,
            "SIGNOFF_TEMP": temp}


def test_own_point_told_from_the_run_folder():
    # ss at 125 C: the same variables at both kinds of run, the folder's name alone differs
    assert dco.own_point(_env("ss_0p665_125c")) is True
    assert dco.own_point(_env("ss_0p665_125c_temp_125")) is False
    assert dco.own_point(_env("ss_0p665_125c_temp_-40", temp="-40")) is False
    assert dco.own_point(_env("ss_0p665_125c_cwire_3e-16")) is True
    assert dco.own_point(_env("ss_0p665_125c_cwire_3e-16_temp_125")) is False
    assert dco.own_point({}) is False


@pytest.mark.parametrize("folder, corner, temp", [
    ("ss_0p665_125c_temp_-40", "ss_0p665_125c", "125"), ("tt_0p70_25c", "tt_0p70_25c", "125"),
    ("ss_0p665_125c_temp_hot", "ss_0p665_125c", "125"), ("ss_0p665_125c_-40", "ss_0p665_125c", "125"),
    ("temp_125", "ss_0p665_125c", "125"), ("ss_0p665_125c", "nokit_corner", "125")])
def test_own_point_runs_the_whole_bench_where_the_folder_is_not_known(folder, corner, temp):
    assert dco.own_point(_env(folder, corner=corner, temp=temp)) is False


def _part(s, bands):
    return {k: v for k, v in s.items() if k[0] in bands and k[1] in (0, 128)}


def test_duty_from_the_bands_near_3_and_6_ghz_alone():
    full = dco.Bench.figures(None, _bank())
    b3, b6 = int(full["band_3g"]), int(full["band_6g"])
    s = _bank({(b3, 128): 0.535, (b6, 0): 0.48, (b3 - 2, 0): 0.40})
    part = dco.duty_figures(_part(s, {b3 - 1, b3, b3 + 1, b6 - 1, b6, b6 + 1}))
    assert (part["band_3g"], part["band_6g"]) == (b3, b6)
    assert part["duty_err_pct"] == pytest.approx(3.5)
    assert dco.Bench.figures(None, s)["duty_err_pct"] == pytest.approx(part["duty_err_pct"])


def test_duty_alone_refuses_bands_that_miss_the_lower_neighbour():
    s = _bank()
    b3 = int(dco.Bench.figures(None, s)["band_3g"])
    with pytest.raises(spice.BenchError):
        dco.duty_figures(_part(s, {b3, b3 + 1, 0, 1, 2}))
    with pytest.raises(spice.BenchError):
        dco.duty_figures(_part(s, {b3 + 5, b3 + 6, 0, 1}))
    with pytest.raises(spice.BenchError):
        dco.duty_figures({k: v for k, v in _part(s, {b3 - 1, b3, 0, 1}).items() if k != (b3, 128)})


def test_duty_bands_alone_run_at_the_finer_edge_step():
    pts = [p for p in dco.sweep_points(_ends(8.85, 7.63, 2.38, 2.28)) if p[0] in (40, 41, 42)]
    parts = dco.groups(pts, 1, 8e-12, {40, 41, 42}, dco.DUTY_STEPS_AN_EDGE)
    assert [h for _, h in parts] == [pytest.approx(8e-12 / dco.DUTY_STEPS_AN_EDGE)]
    assert sorted(p for grp, _ in parts for p in grp) == sorted(pts)


# ---- mismatch seeds at the typical corner's own point
def _seed(f00, f0128, f10, f1128, f63128):
    return {(0, 0): {"f": f00}, (0, 128): {"f": f0128}, (1, 0): {"f": f10}, (1, 128): {"f": f1128},
            (63, 128): {"f": f63128}}


def test_seed_figures_of_known_points():
    # band 0 spans 9.0 .. 8.0 GHz; band 1 starts at 8.7 GHz: 0.7 of band 0's span
    fr = dco.seed_figures(_seed(9.0, 8.0, 8.7, 7.75, 2.5))
    assert fr["f_high_ghz"] == pytest.approx(9.0)
    assert fr["f_low_ghz"] == pytest.approx(2.5)
    assert fr["overlap"] == pytest.approx(0.7)
    # a band 1 that starts below band 0's fine 128 end leaves a gap: a negative overlap
    assert dco.seed_figures(_seed(9.0, 8.0, 7.9, 7.0, 2.5))["overlap"] == pytest.approx(-0.1)


def test_seed_figures_agree_with_the_sweep_overlap():
    s = _bank()
    fr = dco.seed_figures(s)
    ov = dco.Bench.figures(None, s)
    f0, f1 = s[(0, 0)]["f"], s[(0, 128)]["f"]
    assert fr["overlap"] == pytest.approx((s[(1, 0)]["f"] - f1) / (f0 - f1))
    assert fr["overlap"] >= ov["overlap_min"] - 1e-12
    assert fr["f_high_ghz"] == pytest.approx(ov["f_high_ghz"])
    assert fr["f_low_ghz"] == pytest.approx(ov["f_low_ghz"])


@pytest.mark.parametrize("swap", [False, True])
def test_seed_figures_take_each_end_at_its_tap(swap):
    low, high = _seed(9.0, 8.0, 8.7, 7.75, 2.5), _seed(9.6, 8.6, 9.4, 8.4, 2.6)
    fr = dco.seed_figures(high, low) if swap else dco.seed_figures(low, high)
    first, second = (high, low) if swap else (low, high)
    assert fr["f_high_ghz"] == pytest.approx(first[(0, 0)]["f"])
    assert fr["f_low_ghz"] == pytest.approx(second[(63, 128)]["f"])
    # the lesser overlap of the two taps: 0.7 at LOW, 0.8 at HIGH
    assert fr["overlap"] == pytest.approx(0.7)


def test_seed_figures_of_another_pair():
    s = _bank()
    fr = dco.seed_figures(s, pair=5)
    f0, f1 = s[(5, 0)]["f"], s[(5, 128)]["f"]
    assert fr["overlap"] == pytest.approx((s[(6, 0)]["f"] - f1) / (f0 - f1))


@pytest.mark.parametrize("key, value", [((1, 0), None), ((0, 128), float("nan")), ((63, 128), 0.0),
                                        ((0, 0), "9.0"), ((1, 0), -8.7)])
def test_seed_figures_refuse_a_missing_or_garbled_point(key, value):
    s = _seed(9.0, 8.0, 8.7, 7.75, 2.5)
    if value is None:
        del s[key]
    else:
        s[key] = {"f": value}
    with pytest.raises(spice.BenchError):
        dco.seed_figures(s)
    with pytest.raises(spice.BenchError):
        dco.seed_figures(_seed(9.0, 8.0, 8.7, 7.75, 2.5), s)


def test_seed_figures_refuse_a_reversed_fine_range():
    with pytest.raises(spice.BenchError):
        dco.seed_figures(_seed(8.0, 9.0, 8.7, 7.75, 2.5))
    with pytest.raises(spice.BenchError):
        dco.seed_figures(_seed(8.0, 8.0, 8.7, 7.75, 2.5))


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_seed_worst_picks_each_figure_in_any_order(order):
    figs = {1: {"f_high_ghz": 8.2, "f_low_ghz": 2.40, "overlap": 0.71},
            2: {"f_high_ghz": 9.1, "f_low_ghz": 2.68, "overlap": 0.69},
            3: {"f_high_ghz": 10.5, "f_low_ghz": 2.33, "overlap": 0.70}}
    w = dco.seed_worst({k: figs[k] for k in order})
    assert w["seed_f_high_min_ghz"] == (pytest.approx(8.2), 1)
    assert w["seed_f_low_max_ghz"] == (pytest.approx(2.68), 2)
    assert w["seed_overlap_min"] == (pytest.approx(0.69), 2)


def test_seed_worst_refuses_no_seeds():
    with pytest.raises(spice.BenchError):
        dco.seed_worst({})


def test_seed_points_start_at_band_0_and_run_slow():
    e = _ends(9.17, 7.90, 2.58, 2.48)
    pts = dco.seed_points(e)
    assert [(b, f) for b, f, _ in pts] == [(0, 0), (0, 128), (1, 128), (1, 0), (63, 128)]
    per = {(b, f): p for b, f, p in pts}
    assert per[(0, 0)] == pytest.approx(dco.SEED_MARGIN / 9.17e9)
    assert per[(63, 128)] == pytest.approx(dco.SEED_MARGIN / 2.48e9)
    assert per[(0, 0)] < per[(1, 0)] < per[(0, 128)] < per[(1, 128)]
    assert [(b, f) for b, f, _ in dco.seed_points(e, pair=5)] == [
        (0, 0), (5, 128), (6, 128), (6, 0), (5, 0), (63, 128)]


def test_seed_copies_name_their_cells_in_the_deck():
    text = dco.netlist(0.7, 0, False, ("lartic_reg_s1", "lartic_dco_s1", "lartic_buf_s1"))
    assert " lartic_reg_s1\n" in text and " ring lartic_dco_s1\n" in text
    assert "root tap lartic_buf_s1\n" in text
    plain = dco.netlist(0.7, 0, False)
    assert " lartic_reg\n" in plain and " ring lartic_dco\n" in plain and "root tap lartic_buf\n" in plain


def _merged_fine_devices(text: str, folder: Path) -> list[str]:
    """The fine-bank device lines of the cells file a deck's TEXT includes from FOLDER."""
    paths = [Path(ln.split()[1]) for ln in text.splitlines() if ln.startswith(".include")
             and Path(ln.split()[1]).parent == folder]
    assert len(paths) == 1
    return [ln for ln in paths[0].read_text().splitlines() if ln.startswith("Nf") and " fine" in ln
            and ln.split()[1] == ln.split()[3]]


def _short_deck(**kw) -> str:
    return dco.deck("test", spice.corner("tt_0p70_25c"), 25.0, 0.7, 0, False, [(0.0, 0, 0)],
                    [("t", 1e-9, "")], **kw)


def test_deck_merges_the_three_fine_sources_into_seven_devices(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    devices = _merged_fine_devices(_short_deck(folder=tmp_path), tmp_path)
    # fA: unit 0 alone; fB: units 1..63 on three nodes; fC: units 64..127 on three nodes
    # (a merged device sits on its first unit's port)
    fins = {"fA": 0, "fB": 0, "fC": 0}
    for ln in devices:
        k = int(ln.split()[1][len("fine"):])
        fins[dco.FINE_NETS[k]] += int(ln.split("nfin=")[1].split()[0])
    assert len(devices) == 7
    assert fins == {"fA": 2, "fB": 126, "fC": 128}


def test_deck_without_a_folder_or_with_merge_off_keeps_every_unit(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    plain = _short_deck()
    assert "cells_merged" not in plain and "lartic_dco.sp" in plain
    monkeypatch.setenv("LARTIC_MERGE", "off")
    off = _short_deck(folder=tmp_path)
    assert "cells_merged" not in off and "lartic_dco.sp" in off
    assert not list(tmp_path.glob("cells_merged*"))


def test_deck_refuses_to_merge_mismatch_copies(tmp_path):
    with pytest.raises(spice.BenchError):
        _short_deck(folder=tmp_path, cells=("lartic_reg_s1", "lartic_dco_s1", "lartic_buf_s1"),
                    copies=".subckt lartic_dco_s1 a\n.ends lartic_dco_s1\n")


def test_deck_kind_by_run_name():
    names = {"pu_0.665_m40": "power-up", "ends_t1": "ends", "sweep_t0_g3": "sweep",
             "duty_t1_g0": "duty", "reference_t1": "reference", "seed12_t0": "seeds",
             "trim_bands": "trim_bands"}
    assert {n: dco.deck_kind(n) for n in names} == names


# ---- five taps on three lines
def test_netlist_drives_three_tap_lines():
    text = dco.netlist(0.7, 3, False)
    assert "Vt0 vtrim0 0 {1*vsup}\nVt1 vtrim1 0 {1*vsup}\nVt2 vtrim2 0 {0*vsup}\n" in text
    assert "Xreg vdd 0 en byp vtrim0 vtrim1 vtrim2 vreg lartic_reg\n" in text
    # the operating point's seed: vreg at 0.80 of vdd, the ring at half of it
    assert "v(vreg)=0.560" in text and "v(ring)=0.280" in text
    ideal = dco.netlist(0.7, 0, True)
    assert "Vreg vreg 0 {vsup*0.68}" in ideal and "Xreg" not in ideal
    with pytest.raises(spice.BenchError):
        dco.netlist(0.7, 5, False)


def test_power_up_runs_every_tap_on_three_lines(tmp_path):
    b = dco.Bench("tt_0p70_25c", 25.0, False, str(tmp_path))
    seen = {}

    def sim(name, text):
        seen[name] = text
        raise spice.BenchError("stop")
    b.sim = sim
    with pytest.raises(spice.BenchError, match="stop"):
        b.power_up(0.735, -40.0)
    text = seen["pu_0.735_m40"]
    assert dco.TAPS == (0, 1, 2, 3, 4)
    for tap in dco.TAPS:
        assert f"pu_0.735_m40_t{tap}.dat" in text
    assert "alter Vt0 dc=0.0\nalter Vt1 dc=0.0\nalter Vt2 dc=0.735\ntran" in text


# ---- range seeds: the tap a seed's own power-up picks
@pytest.mark.parametrize("thr", [5.0, 7.6, 8.05, 8.5, 9.0, 20.0])
@pytest.mark.parametrize("start", [0, 1, 2, 3, 4])
def test_tap_search_equals_the_scan_from_any_start(thr, start):
    f = {0: 7.4, 1: 7.8, 2: 8.1, 3: 8.5, 4: 8.9}
    runs = []

    def f_of(t):
        runs.append(t)
        return f[t]
    tap, seen = dco.tap_search(f_of, start, thr)
    assert tap == next((t for t in dco.TAPS if f[t] >= thr), 4)
    assert len(runs) == len(set(runs)) and seen == {t: f[t] for t in runs}
    # never more runs than the distance walked, and one more
    assert len(runs) <= abs(tap - start) + 2


def test_tap_search_refuses_an_f_that_falls_with_the_tap():
    f = {0: 7.4, 1: 7.3, 2: 8.1, 3: 8.5, 4: 8.9}
    with pytest.raises(spice.BenchError, match="rise with the tap"):
        dco.tap_search(lambda t: f[t], 0, 7.6)
    with pytest.raises(spice.BenchError):
        dco.tap_search(lambda t: f[t], 5, 7.6)


def test_range_limits_read_the_locked_rows():
    lim = dco.range_limits()
    assert lim["f_low"] == ("range_low", 3.0, "max") and lim["f_high"] == ("range_high", 6.0, "min")


def test_range_limits_missing_row_fails(tmp_path, monkeypatch):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "range_low"\nfigure = "dco.f_low_ghz"\nmax = 3.0\n')
    monkeypatch.setattr(spice, "LIMITS", path)
    with pytest.raises(spice.BenchError, match="range_high"):
        dco.range_limits()


def test_seed_stats_known():
    v = {1: 2.6, 2: 2.8, 3: 2.7, 4: 2.9}
    st = dco.seed_stats(v, "f_low")
    sd = float(np.std(list(v.values()), ddof=1))
    assert st["mean"] == pytest.approx(2.75) and st["sigma"] == pytest.approx(sd)
    assert st["hi3"] == pytest.approx(2.75 + 3 * sd) and st["tail"] == st["hi3"]
    assert (st["worst"], st["seed"]) == (2.9, 4)
    hi = dco.seed_stats({1: 6.6, 2: 6.2, 3: 7.0}, "f_high")
    assert (hi["worst"], hi["seed"]) == (6.2, 2) and hi["tail"] == pytest.approx(hi["lo3"])
    one = dco.seed_stats({7: 2.5}, "f_low")
    assert math.isnan(one["sigma"]) and not dco.holds(one["tail"], 3.0, "max")
    assert dco.holds(2.99, 3.0, "max") and not dco.holds(3.01, 3.0, "max")
    assert dco.holds(6.01, 6.0, "min") and not dco.holds(5.99, 6.0, "min")


@pytest.mark.parametrize("values", [{}, {1: float("nan"), 2: 2.5}, {1: 0.0, 2: 2.5}])
def test_seed_stats_refuse_no_or_garbled_seeds(values):
    with pytest.raises(spice.BenchError):
        dco.seed_stats(values, "f_low")


def test_worst_seeds_by_end():
    v = {1: 2.6, 2: 2.8, 3: 2.8, 4: 2.9, 5: 2.5}
    assert dco.worst_seeds(v, "f_low", 3) == [4, 2, 3]
    assert dco.worst_seeds(v, "f_high", 2) == [5, 1]


def test_seed_period_from_the_nearest_tap():
    ref = {0: 2.5, 3: 3.0}
    est, guess = dco.seed_period(ref, 0)
    assert est == pytest.approx(0.4e-9) and guess == pytest.approx(dco.RANGE_SEED_MARGIN * 0.4e-9)
    # tap 1 is nearest tap 0: faster there, the guess kept at tap 0's period
    est, guess = dco.seed_period(ref, 1)
    assert est == pytest.approx(0.4e-9 * (0.68 / 0.72) ** 1.4)
    assert guess == pytest.approx(dco.RANGE_SEED_MARGIN * 0.4e-9)
    # tap 2 is nearest tap 3: slower there, the guess lengthened as the square
    est, guess = dco.seed_period(ref, 2)
    assert guess == pytest.approx(dco.RANGE_SEED_MARGIN / 3.0e9 * (0.80 / 0.76) ** 2)
    with pytest.raises(spice.BenchError):
        dco.seed_period({}, 1)


def test_range_points_and_their_runs():
    assert dco.range_point("ff_0p735_m40c", -40) == "ff_m40c"
    assert dco.range_point("ss_0p665_125c", 125.0) == "ss_125c"
    assert dco.range_point("tt_0p70_25c", -40.0) == "tt_m40c"
    assert dco.range_point("tt_0p70_25c", 25.0) is None and dco.range_point("ss_0p665_125c", -40) is None
    corners = spice.corners()
    for point, (corner, temp, end) in dco.RANGE_POINTS.items():
        assert corner in corners and end in dco.END_CODE
        assert all(k in dco.RANGE_POINTS for k in dco.SHORT_SEEDS)
        assert all(1 <= k <= dco.SEEDS for k in dco.SHORT_SEEDS[point])
    # the own tap's power-up sits at the judged temperature
    assert dco.OWN_PU["f_low"][1] == -40 and dco.OWN_PU["f_high"][1] == 125


def test_deck_kind_of_the_range_seeds():
    names = {"spu_s3_0.735_m40_t0": "range-seed-power-up", "send_s3_t1": "range-seed-end",
             "send_ref_t0": "range-reference", "seed3_t0": "seeds", "reference_t0": "reference"}
    assert {n: dco.deck_kind(n) for n in names} == names


def _fake_bench(tmp_path, corner, temp, pu_f, end_f):
    """A Bench whose seed runs are stubs: PU_F(seed, pu, tap) and END_F(seed, tap) in GHz."""
    b = dco.Bench(corner, temp, False, str(tmp_path))
    calls = []
    b.seed_cells = lambda seed, cells, name: ((f"r{seed}", f"d{seed}", f"b{seed}"), "")

    def pu(seed, names, copies, p, tap):
        calls.append(("pu", seed, p, tap))
        return pu_f(seed, p, tap)

    def end(seed, names, copies, kind, tap, ref):
        calls.append(("end", seed, kind, tap))
        return {"f": end_f(seed, tap), "vreg": 0.5}
    b.seed_power_up, b.seed_end = pu, end
    return b, calls


def test_range_seed_takes_the_own_and_the_worst_tap(tmp_path, capsys, monkeypatch):
    # f_low at ff -40 C: the fast power-up picks tap 0, the slow one tap 2 (seed 2: tap 1)
    monkeypatch.setattr(dco.mismatch, "cell_text", lambda: "")

    def pu_f(seed, p, tap):
        return (11.0 if p == dco.PU_FAST else 6.8 + (0.4 if seed == 2 else 0.0)) + 0.45 * tap
    b, calls = _fake_bench(tmp_path, "ff_0p735_m40c", -40.0, pu_f,
                           lambda seed, tap: 2.6 + 0.05 * tap + 0.01 * seed)
    start = {dco.PU_FAST: 0, dco.PU_SLOW: 2}
    res = b.range_seeds("ff_m40c", [1, 2], start, {0: 2.6, 2: 2.7})
    assert (res[1]["own"], res[1]["worst"]) == (0, 2) and (res[2]["own"], res[2]["worst"]) == (0, 1)
    assert res[1]["f"] == {0: pytest.approx(2.61), 2: pytest.approx(2.71)}
    assert res[1]["taps"] == {dco.PU_FAST: 0, dco.PU_SLOW: 2}
    ends = sorted((c[1], c[3]) for c in calls if c[0] == "end")
    assert ends == [(1, 0), (1, 2), (2, 0), (2, 1)]
    out = capsys.readouterr().out
    assert "# range seed 1 at ff_m40c:" in out and "own tap 0, worst tap 2" in out
    csv = (tmp_path / "range_seeds.csv").read_text().splitlines()
    assert csv[0].startswith("point,seed,tap_fast,tap_slow") and csv[2].startswith("ff_m40c,2,0,1,0,1,")
    st = dco.emit_range_figures("range_seed", "f_low", res)
    out = capsys.readouterr().out
    # worst tap: 2.71 (seed 1, tap 2) against 2.67 (seed 2, tap 1); own tap 0: 2.61, 2.62
    assert "range_seeds = 2" in out and "range_seed_f_low_max_ghz = 2.7100" in out
    assert "range_seed_f_low_max_seed = 1" in out and "range_seed_own_f_low_max_ghz = 2.6200" in out
    assert "range_seed_own_f_low_max_seed = 2" in out
    assert st["worst"]["seed"] == 1 and st["own"]["seed"] == 2


def test_range_seed_f_high_at_the_lower_tap(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.mismatch, "cell_text", lambda: "")

    def pu_f(seed, p, tap):
        return (8.0 if p == dco.PU_FAST else 6.5) + 0.4 * tap
    b, _ = _fake_bench(tmp_path, "ss_0p665_125c", 125.0, pu_f, lambda seed, tap: 6.4 + 0.3 * tap)
    res = b.range_seeds("ss_125c", [5], {dco.PU_FAST: 1, dco.PU_SLOW: 1}, {0: 6.4})
    # own: the slow power-up's tap 3 (6.5 + 1.2 = 7.7); worst: the fast one's tap 0
    assert (res[5]["own"], res[5]["worst"]) == (3, 0)
    assert dco.seed_stats(dco.rule_values(res, "worst"), "f_high")["worst"] == pytest.approx(6.4)


def test_range_seeds_refuse_another_point_or_an_ideal_regulator(tmp_path):
    b = dco.Bench("ff_0p735_m40c", 125.0, False, str(tmp_path))
    with pytest.raises(spice.BenchError, match="not ff_0p735_m40c at 125"):
        b.range_seeds("ff_m40c", [1], {}, {})
    b = dco.Bench("ff_0p735_m40c", -40.0, True, str(tmp_path))
    with pytest.raises(spice.BenchError, match="regulator"):
        b.range_seeds("ff_m40c", [1], {}, {})


def _result(seed, fast, slow, f, end="f_low"):
    own = fast if end == "f_low" else slow
    worst = (max if end == "f_low" else min)(fast, slow)
    return dict(seed=seed, taps={dco.PU_FAST: fast, dco.PU_SLOW: slow}, pu_f={dco.PU_FAST: {fast: 9.0},
                dco.PU_SLOW: {slow: 8.0}}, own=own, worst=worst, f=f, vreg={t: 0.5 for t in f})


def test_seeds_doc_says_what_ran_and_how_it_was_made(tmp_path):
    res = {1: _result(1, 0, 1, {0: 2.70, 1: 2.86}), 2: _result(2, 0, 0, {0: 2.95})}
    stats = {r: dco.seed_stats(dco.rule_values(res, r), "f_low") for r in ("own", "worst")}
    run = dict(point="ff_m40c", nominal=_result(None, 0, 0, {0: 2.69}), seeds=res, stats=stats,
               steps=12345, folder=tmp_path, wall_s=10.0, core_s=20.0)
    text = dco.seeds_doc([run], "python3 benches/dco.py --seeds-at ff_m40c --seeds 2", [1, 2], "abc1234",
                         {"range-seed-end": (3, 1000, 12.0, 8.0)})
    assert text.startswith("# DCO range over mismatch")
    assert "Generated by `python3 benches/dco.py --seeds-at ff_m40c --seeds 2` (`make seeds`)" in text
    assert "abc1234" in text and "2 of the 32 seeds (1, 2)" in text and "a partial run" in text
    assert "| nominal | 0 | 0 | 2.6900 | 2.6900 | 0.5000 |" in text
    assert "| 1 | 0 | 1 | 2.7000 | 2.8600 | 0.5000 |" in text
    assert "range_low <= 3: worst, 3 sigma" in text
    # worst tap: 2.86 and 2.95, mean 2.905; the budget 2.85 is missed by both seeds
    assert "| worst | 2.9050 |" in text and "| 2.9500 (2) | holds, misses | misses, misses |" in text
    assert 'SHORT_SEEDS = {"ff_m40c": (2, 1)}' in text and "| range-seed-end | 3 | 1,000 | 12 |" in text


def test_range_seeds_main_writes_the_page(tmp_path, monkeypatch):
    res = {1: _result(1, 0, 1, {0: 2.70, 1: 2.86}), 2: _result(2, 0, 0, {0: 2.95})}
    ran = []

    def fake(point, seeds, folder):
        ran.append((point, seeds, folder))
        stats = {r: dco.seed_stats(dco.rule_values(res, r), "f_low") for r in ("own", "worst")}
        return dict(point=point, nominal=_result(None, 0, 0, {0: 2.69}), seeds=res, stats=stats,
                    steps=1, folder=folder, wall_s=1.0, core_s=1.0)
    monkeypatch.setattr(dco, "run_range_point", fake)
    doc = tmp_path / "seeds.md"
    dco.range_seeds_main(["tt_m40c", "ff_m40c"], [1, 2], tmp_path / "runs", str(doc))
    assert [r[0] for r in ran] == ["tt_m40c", "ff_m40c"] and ran[1][2] == tmp_path / "runs" / "ff_m40c"
    text = doc.read_text()
    assert "## tt_m40c: f_low at tt_0p70_25c, -40 C" in text and "## ff_m40c" in text
    for bad in (["nokit_m40c"], []):
        with pytest.raises(spice.BenchError):
            dco.range_seeds_main(bad, [1], tmp_path, None)
    with pytest.raises(spice.BenchError):
        dco.range_seeds_main(["ff_m40c"], [0, 1], tmp_path, None)


def test_short_seeds_print_their_figures_and_cost(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(dco.mismatch, "cell_text", lambda: "")
    monkeypatch.setitem(dco.SHORT_SEEDS, "ss_125c", (16, 4))

    def pu_f(seed, p, tap):
        return (8.0 if p == dco.PU_FAST else 6.5) + 0.4 * tap - (0.45 if seed == 4 else 0.0)
    b, calls = _fake_bench(tmp_path, "ss_0p665_125c", 125.0, pu_f,
                           lambda seed, tap: 6.4 + 0.3 * tap - 0.01 * seed)
    # the nominal taps as the range run's power-up gave them (temperatures as ints there)
    b.short_seeds("ss_125c", {(0.735, -40): 0, (0.665, 125): 3},
                  {0: {(0, 0): {"f": 6.5}}, 3: {(0, 0): {"f": 7.4}}})
    out = capsys.readouterr().out
    # seed 16: taps 0 (fast) and 3; seed 4: taps 1 and 4 -> worst f_high 6.24 at seed 16
    assert "range_seeds = 2" in out and "range_seed_f_high_min_ghz = 6.2400" in out
    assert "range_seed_f_high_min_seed = 16" in out and "range_seed_core_s = " in out
    assert sorted((c[1], c[3]) for c in calls if c[0] == "end") == [(4, 1), (4, 4), (16, 0), (16, 3)]
    monkeypatch.setitem(dco.SHORT_SEEDS, "ss_125c", ())
    b.short_seeds("ss_125c", {}, {})
    assert "range_seed" not in capsys.readouterr().out


def test_run_range_point_nominal_then_seeds(tmp_path, capsys, monkeypatch):
    pu = {dco.PU_FAST: (0, {0: 7.97}), dco.PU_SLOW: (3, {2: 7.48, 3: 7.95})}
    monkeypatch.setattr(dco.Bench, "power_up", lambda self, v, t: pu[(v, t)])
    monkeypatch.setattr(dco.Bench, "ends",
                        lambda self, tap: {(0, 0): {"f": 6.5 + 0.5 * tap, "vreg": 0.45}})
    monkeypatch.setattr(dco.Bench, "seed_end",
                        lambda self, seed, names, copies, end, tap, ref: {"f": ref[tap], "vreg": 0.45})
    seen = {}

    def seeds(self, point, ks, start, ref):
        seen.update(point=point, ks=ks, start=start, ref=ref)
        return {k: _result(k, 0, 3, {0: 6.3 + 0.1 * k, 3: 7.9}, "f_high") for k in ks}
    monkeypatch.setattr(dco.Bench, "range_seeds", seeds)
    r = dco.run_range_point("ss_125c", [1, 2], tmp_path)
    assert seen["start"] == {dco.PU_FAST: 0, dco.PU_SLOW: 3} and seen["ref"] == {0: 6.5, 3: 8.0}
    assert (r["nominal"]["own"], r["nominal"]["worst"]) == (3, 0)
    out = capsys.readouterr().out
    assert "# range reference at ss_125c:" in out and "ss_125c_seed_f_high_min_ghz = 6.4000" in out
    # worst tap: 6.4 and 6.5 GHz, mean - 3 sigma 6.238
    assert "worst 6.4000 GHz at seed 1; range_high >= 6: worst holds, 3 sigma holds; budget 6.3: " \
           "worst holds, 3 sigma misses" in out
