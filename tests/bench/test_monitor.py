"""Monitor bench"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import monitor  # noqa: E402
import spice  # noqa: E402


def vcd_text(events: dict[str, list[tuple[int, int]]]) -> str:
    """A VCD in ps of scalar nets: {net: [(time ps, value)]}."""
    ids = {n: chr(33 + k) for k, n in enumerate(events)}
    head = ["$timescale 1ps $end"] + [f"$var wire 1 {ids[n]} {n} $end" for n in events]
    head.append("$enddefinitions $end")
    times = sorted({t for ev in events.values() for t, _ in ev})
    body = []
    for t in times:
        body.append(f"#{t}")
        body += [f"{v}{ids[n]}" for n, ev in events.items() for tt, v in ev if tt == t]
    return "\n".join(head + body) + "\n"


def one_window(count: int, flag: int, done_net: str = "d_o3") -> dict:
    ev = {"d_o0": [(0, 0), (10_000, 1), (266_000, 0)],
          "d_o1": [(0, 1), (6_000, 0)],
          "d_o2": [(0, 0)], "d_o3": [(0, 0)], "d_o4": [(0, flag)]}
    ev[done_net] = [(0, 0), (274_000, 1), (278_000, 0)]
    for i in range(16):
        ev[f"d_o{5 + i}"] = [(0, (count >> i) & 1)]
    return monitor.measure.read_vcd(vcd_text(ev))


def test_window_read_at_done():
    w = monitor.windows(one_window(771, 1))
    assert len(w) == 1
    assert w[0]["count"] == 771 and w[0]["flag"] == 1
    assert w[0]["en"] == pytest.approx((10e-9, 266e-9))
    assert w[0]["clr_end"] == pytest.approx(6e-9) and w[0]["read"] == pytest.approx(276e-9)


def test_sequencer_window_on_its_own_net():
    assert monitor.windows(one_window(5, 0, "d_o2"), done_net="d_o3") == []
    assert monitor.windows(one_window(5, 0, "d_o2"), done_net="d_o2")[0]["count"] == 5


def test_missing_net_fails():
    v = one_window(3, 0)
    del v["d_o0"]
    with pytest.raises(spice.BenchError):
        monitor.windows(v)


def test_judge_flags_one_percent_at_n12_not_locked():
    w = {"en": (0.0, 256e-9), "count": 388}
    up = monitor.judge(w, 1.01 * 3e9, 12)
    assert up["offset_pct"] == pytest.approx(1.0) and up["should_flag"]
    assert up["expected"] == pytest.approx(387.84) and up["count_err"] == pytest.approx(0.16)
    lock = monitor.judge(w, 3.0003e9, 12)
    assert not lock["should_flag"] and lock["offset_pct"] == pytest.approx(0.01)
    down = monitor.judge(w, 0.99 * 6e9, 24)
    assert down["should_flag"] and down["offset_pct"] == pytest.approx(-1.0)


def test_fine_nets_group_lines_that_switch_alike():
    nets, state = monitor.fine_nets([64, 40, 90])
    assert len(nets) == 128 and len(state) == 4
    assert nets[0] == nets[39] and nets[40] != nets[39] and nets[63] != nets[64]
    assert state[nets[50]] == [True, False, True]
    with pytest.raises(ValueError):
        monitor.fine_nets([129])


def test_schedule_changes_codes_between_windows():
    sched, stop = monitor.schedule([(20, 64), (20, 40), (20, 90)])
    starts = monitor.window_starts(3)
    assert [s[2] for s in sched] == [64, 40, 90] and sched[0][0] == 0.0
    # each change after the window before stops counting, before the next one clears
    for j in (1, 2):
        assert monitor.edge(starts[j] - 3) < sched[j][0] < monitor.edge(starts[j])
    assert stop > monitor.edge(starts[2] + monitor.WINDOW_CYCLES)


def test_offset_codes_from_a_falling_curve():
    # f falls linearly 1 % each 20 units from 6.3 GHz at fine 0
    pts = [(7, k, 0.5, 6.3e9 * (1 - 0.0005 * k)) for k in (0, 64, 128)]
    code = 20 / 0.0005 / 1000
    f0 = 6.3e9 * (1 - 0.0005 * 40)
    up, down = monitor.offset_codes(pts, 7, 40.0, f0)
    assert 6.3e9 * (1 - 0.0005 * up) >= 1.01 * f0 > 6.3e9 * (1 - 0.0005 * (up + 1))
    assert 6.3e9 * (1 - 0.0005 * down) <= 0.99 * f0 < 6.3e9 * (1 - 0.0005 * (down - 1))
    assert code == 40
    with pytest.raises(spice.BenchError):
        monitor.offset_codes(pts, 8, 40.0, f0)


@pytest.mark.parametrize("raw", ["13", "26", "x", "12.5"])
def test_bad_ratio_fails(raw, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RATIO", raw)
    with pytest.raises(spice.BenchError):
        monitor.ratio_from(None)


def test_ratio_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RATIO", "24.0")
    assert monitor.ratio_from(None) == 24
    assert monitor.ratio_from(12) == 12
    monkeypatch.delenv("SIGNOFF_RATIO")
    with pytest.raises(spice.BenchError):
        monitor.ratio_from(None)


def test_corrected_codes_from_measured_f():
    # 5 MHz a unit, falling; the trimmed code 57 runs 8 MHz slow
    f = lambda k: 6.0e9 - 8e6 - 5e6 * (k - 57)
    locked, up, down = monitor.corrected((57, 44, 71), (f(57), f(44), f(71)), 6.0e9)
    assert locked == 55 and abs(f(locked) - 6e9) <= 2.5e6
    assert f(up) >= 1.01 * 6e9 > f(up + 1)
    assert f(down) <= 0.99 * 6e9 < f(down - 1)
    with pytest.raises(spice.BenchError):
        monitor.corrected((57, 71, 44), (f(57), f(44), f(71)), 6.0e9)


def test_guess_on_the_trims_band_and_band0():
    pts = [(7, 0, 0.5, 6.3e9), (7, 64, 0.5, 6.0e9), (7, 128, 0.5, 5.7e9)]
    assert monitor.guess(pts, 7, 32) == pytest.approx(6.15e9)
    assert monitor.guess(pts, 0, 0) == monitor.BAND0_GUESS
    with pytest.raises(spice.BenchError):
        monitor.guess(pts, 9, 10)


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run stand-in: each call writes the next log and fails on it unless it is 'ok'."""
    decks = []

    def run(deck, folder, name, progress=False):
        decks.append(deck)
        said = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(said)
        if said != "ok":
            raise spice.BenchError(f"{name}: ngspice said 'Error'")
        (folder / f"{name}.dat").write_text("0 0.1\n1e-9 0.2\n")
        return "tran_steps = 10\n"

    monkeypatch.setattr(monitor.spice, "run", run)
    return decks


DECK = "* largest step 5.000 ps, smaller on a rerun\ntran 0.5p 1n 0 {MAXSTEP}\n"


def test_rerun_at_a_smaller_step_then_from_zero(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Timestep too small\ntran_steps = 7\n",
                                              "Error: Transient op failed, timestep too small\n", "ok"])
    data, _, steps = monitor.run_deck(DECK, tmp_path, "x", 0.0, vcd=False)
    assert "0 5.000p\n" in decks[0] and "0 3.850p\n" in decks[1] and "0 3.850p uic\n" in decks[2]
    assert steps == 17 and data.shape == (2, 2)


def test_other_errors_and_the_last_step_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["Error: no such vector\n"])
    with pytest.raises(spice.BenchError):
        monitor.run_deck(DECK, tmp_path, "x", 0.0, vcd=False)
    fake_runs(monkeypatch, tmp_path, ["Timestep too small\n"] * 3)
    with pytest.raises(spice.BenchError):
        monitor.run_deck(DECK, tmp_path, "y", 0.0, vcd=False)


def test_window_read_when_the_run_ends_at_done():
    ev = {"d_o0": [(0, 0), (10_000, 1), (266_000, 0)], "d_o1": [(0, 1), (6_000, 0)],
          "d_o3": [(0, 0), (274_000, 1)], "d_o4": [(0, 0)]}
    for i in range(16):
        ev[f"d_o{5 + i}"] = [(0, (383 >> i) & 1)]
    w = monitor.windows(monitor.measure.read_vcd(vcd_text(ev)))
    assert len(w) == 1 and w[0]["count"] == 383 and w[0]["read"] == pytest.approx(274e-9)
