"""Model loop around lartic_ctrl"""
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


class Args:
    slot, start, settle, label = 320, 24, 320, None


def test_analyse_saved_needs_a_finished_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.BenchError, match="no "):
        ctrl_loop.analyse_saved("cold", Args())
    folder = tmp_path / "cold"
    folder.mkdir()
    (folder / "ctrl_loop.vcd").write_text("")
    (folder / "steps.txt").write_text("cold steps=100 wall_s=1.0\n")
    (folder / "cold.log").write_text("tran_end = 1e-06\n")
    with pytest.raises(spice.BenchError, match="did not finish"):
        ctrl_loop.analyse_saved("cold", Args())
    (folder / "cold.log").write_text("tran_ended_early = 1\n")
    (folder / "steps.txt").write_text("warm steps=100 wall_s=1.0\n")
    with pytest.raises(spice.BenchError, match="no steps and wall time"):
        ctrl_loop.analyse_saved("cold", Args())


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


@pytest.mark.parametrize("m", range(6, 13))
def test_divider_period_and_duty(m):
    seq = ctrl_loop.divider_sequence(ctrl_loop.divider_states(), m, 3 * m)
    assert seq[0] == 1
    assert seq[:m] == seq[m:2 * m] == seq[2 * m:]
    assert sum(seq[:m]) == m // 2
    rises = [i for i in range(1, len(seq)) if seq[i] and not seq[i - 1]]
    assert rises == [m, 2 * m]


def test_divider_illegal_m_stays_in_reset():
    assert ctrl_loop.divider_sequence(ctrl_loop.divider_states(), 3, 10) == [0] * 10


def test_fit_ends_known():
    f00, kb, kf = 8.0e9, 0.04, 1.2e-3
    ends = [f00 / (1 + kb * b + kf * k) / 1e9 for b, k in ctrl_loop.ENDS_CODES]
    got = ctrl_loop.fit_ends(ends)
    assert got[0] == pytest.approx(f00, rel=1e-9)
    assert got[1] == pytest.approx(kb, rel=1e-9) and got[2] == pytest.approx(kf, rel=1e-9)


@pytest.mark.parametrize("bad", [(8.0, 7.0, 2.0), (8.0, 7.0, -2.0, 1.9), (8.0, float("nan"), 2.0, 1.9),
                                 (2.0, 2.2, 8.0, 7.0)])
def test_fit_ends_wrong(bad):
    with pytest.raises(ValueError):
        ctrl_loop.fit_ends(bad)


def test_dco_parameters_pick_the_tap():
    ss = ctrl_loop.dco_parameters("ss_0p665_125c")
    assert ss["tap"] == 2 and ss["vnom"] == pytest.approx(0.5235)
    assert ss["f00"] == pytest.approx(7.65e9, rel=2e-3)
    tt = ctrl_loop.dco_parameters("tt_0p70_25c")
    assert tt["tap"] == 0 and tt["kv"] == pytest.approx(ss["kv"])
    assert 2.0 < ss["kv"] < 2.8
    with pytest.raises(spice.BenchError):
        ctrl_loop.dco_parameters("nokit_corner")


def test_wrapper_ports_fit_the_shim():
    text = (ROOT / "model/lartic_model_ctrl.sv").read_text()
    assert "output logic [63:32] dout1" in text and "output logic [31:0]  dout0" in text
    assert "input  logic [7:0]   din" in text
    assert max(lo + w for lo, w in ctrl_loop.DOUT.values()) <= ctrl_loop.DOUT_W


def test_reference_repeats_one_period():
    text = ctrl_loop.ref_repeat()
    times = [float(x) for x in text.split("(")[1].split(")")[0].split()[::2]]
    assert times[1] == pytest.approx(ctrl_loop.T_REF0) and times[-1] - times[1] == pytest.approx(T)
    assert text.endswith(f"r={ctrl_loop.T_REF0:.7e}")


def test_logic_instance_lists_ports_msb_first(tmp_path):
    lines = ctrl_loop.logic_lines(tmp_path / "x.vvp")
    inst = next(x for x in lines if x.startswith("Alogic"))
    din, dout = [part.split("]")[0].split() for part in inst.split("[")[1:3]]
    assert din[0] == "d_q3" and din[-1] == "d_ref_pd" and len(din) == 8
    assert dout[0] == "d_o63" and dout[-1] == "d_o0" and len(dout) == 64
