"""Monitor bench"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import merge  # noqa: E402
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


def test_corrected_codes_from_the_tap_at_the_trimmed_code():
    # the trim: 6.3 GHz at fine 0, 4.6875 MHz less a unit; the tap runs 0.15 % slow
    trim = lambda k: 6.3e9 - 4.6875e6 * k  # noqa: E731
    pts = [(7, k, 0.5, trim(k)) for k in (0, 64, 128)]
    tap = lambda k: 0.9985 * trim(k)  # noqa: E731
    locked, up, down = monitor.corrected(pts, 7, 64, tap(64), 6.0e9)
    assert (locked, up, down) == (62, 49, 75)
    assert abs(tap(locked) - 6e9) <= 0.5 * 4.6875e6 * 0.9985
    assert tap(up) >= 1.01 * 6e9 > tap(up + 1)
    assert tap(down) <= 0.99 * 6e9 < tap(down - 1)
    # a tap running fast moves the codes the other way
    assert monitor.corrected(pts, 7, 64, 1.0015 * trim(64), 6.0e9)[0] == 66


@pytest.mark.parametrize("band, f", [(8, 6.0e9), (7, 0.0), (7, 12.0e9)])
def test_corrected_without_the_trims_band_or_a_sane_tap_fails(band, f):
    pts = [(7, k, 0.5, 6.3e9 - 4.6875e6 * k) for k in (0, 64, 128)]
    with pytest.raises(spice.BenchError):
        monitor.corrected(pts, band, 64, f, 6.0e9)


def test_guess_on_the_trims_band_and_band0():
    pts = [(7, 0, 0.5, 6.3e9), (7, 64, 0.5, 6.0e9), (7, 128, 0.5, 5.7e9)]
    assert monitor.guess(pts, 7, 32) == pytest.approx(6.15e9)
    assert monitor.guess(pts, 0, 0) == monitor.BAND0_GUESS
    with pytest.raises(spice.BenchError):
        monitor.guess(pts, 9, 10)


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run stand-in: each call writes the next log and fails on it unless it is 'ok'."""
    decks = []

    def run(deck, folder, name, progress=False, kind=None):
        decks.append((deck, kind))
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
    monkeypatch.setattr(monitor, "RERUNS", {})
    data, _, steps = monitor.run_deck(DECK, tmp_path, "x", 0.0, vcd=False, kind="windows")
    texts = [d for d, _ in decks]
    assert "0 5.000p\n" in texts[0] and "0 3.850p\n" in texts[1] and "0 3.850p uic\n" in texts[2]
    assert steps == 17 and data.shape == (2, 2)
    # every run under the caller's kind; the stopped run and the one with no op counted
    assert [k for _, k in decks] == ["windows"] * 3
    assert monitor.RERUNS == {"windows": [2, 7]}


DRAWN = "* the cells as drawn\n" + DECK


def test_a_merged_deck_stopped_reruns_as_drawn_at_its_own_step(monkeypatch, tmp_path):
    monkeypatch.setattr(monitor, "RERUNS", {})
    decks = fake_runs(monkeypatch, tmp_path, ["Timestep too small\ntran_steps = 4\n", "ok"])
    monitor.run_deck(DECK, tmp_path, "x", 0.0, vcd=False, kind="tap", drawn=DRAWN)
    assert decks[1][0] == DRAWN.replace("{MAXSTEP}", "5.000p")
    assert monitor.RERUNS == {"tap": [1, 4]}
    # the drawn deck stopped too: the merged one at the next smaller step
    decks = fake_runs(monkeypatch, tmp_path, ["Timestep too small\n"] * 2 + ["ok"])
    monitor.run_deck(DECK, tmp_path, "y", 0.0, vcd=False, kind="tap", drawn=DRAWN)
    assert [d.startswith("* the cells") for d, _ in decks] == [False, True, False]
    assert "0 3.850p\n" in decks[2][0]


def test_other_errors_and_the_last_step_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["Error: no such vector\n"])
    with pytest.raises(spice.BenchError):
        monitor.run_deck(DECK, tmp_path, "x", 0.0, vcd=False, kind="tap")
    fake_runs(monkeypatch, tmp_path, ["Timestep too small\n"] * 3)
    with pytest.raises(spice.BenchError):
        monitor.run_deck(DECK, tmp_path, "y", 0.0, vcd=False, kind="tap")
    fake_runs(monkeypatch, tmp_path, ["Timestep too small\n"] * 4)
    with pytest.raises(spice.BenchError):
        monitor.run_deck(DECK, tmp_path, "z", 0.0, vcd=False, kind="tap", drawn=DRAWN)


def test_window_read_when_the_run_ends_at_done():
    ev = {"d_o0": [(0, 0), (10_000, 1), (266_000, 0)], "d_o1": [(0, 1), (6_000, 0)],
          "d_o3": [(0, 0), (274_000, 1)], "d_o4": [(0, 0)]}
    for i in range(16):
        ev[f"d_o{5 + i}"] = [(0, (383 >> i) & 1)]
    w = monitor.windows(monitor.measure.read_vcd(vcd_text(ev)))
    assert len(w) == 1 and w[0]["count"] == 383 and w[0]["read"] == pytest.approx(274e-9)


CORNER = {"name": "tt_0p70_25c", "process": "tt", "vdd": 0.7, "temp": 25.0,
          "params": {"res_scale": 1.0, "cap_scale": 1.0, "cwire": 3e-16}}
TAP_CODES = [(20, 60, 6.0e9), (20, 40, 6.06e9), (20, 80, 5.94e9)]


def fine_devices(path: Path) -> list[tuple[str, str, int]]:
    """(line port, gate, fins) of each fine device of lartic_dco in the netlist at PATH."""
    _, _, body, _ = merge.subckt(path.read_text(), "lartic_dco")
    out = []
    for line in body:
        m = re.match(r"^(Nf\S*)\s+(fine\d+)\s+(\S+)\s.*nfin=(\d+)", line)
        if m:
            out.append((m.group(2), m.group(3), int(m.group(4))))
    return out


def included(deck: str) -> list[Path]:
    return [Path(p) for p in re.findall(r"^\.include (\S+)$", deck, re.M)]


def test_tap_deck_merges_the_units_its_lines_step_alike(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    deck, wins = monitor.tap_deck(CORNER, None, 1, TAP_CODES, "tap", tmp_path)
    merged = [p for p in included(deck) if p.parent == tmp_path]
    assert len(merged) == 1 and len(wins) == 3
    devs = fine_devices(merged[0])
    # codes 40, 60 and 80 leave four groups of lines, each on all three ring nodes
    assert len(devs) == 12 and len({g for _, g, _ in devs}) == 3
    drawn = [p for p in monitor.spice.cell_files() if p.name == "lartic_dco.sp"][0]
    units = fine_devices(drawn)
    assert len(units) == 128 and sum(f for *_, f in devs) == sum(f for *_, f in units)
    # lines 40..59 are on one net: their units are one device on each node
    nets = re.search(r"^Xdco (.*) lartic_dco$", deck, re.M).group(1).split()[8:136]
    assert len(set(nets[40:60])) == 1 and nets[39] != nets[40] and nets[59] != nets[60]
    on_n1 = [f for p, g, f in devs if g == "n1" and int(p[4:]) in range(40, 60)]
    assert on_n1 == [sum(f for p, g, f in units if g == "n1" and int(p[4:]) in range(40, 60))]


def test_tap_deck_unmerged_when_asked(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    drawn, _ = monitor.tap_deck(CORNER, None, 1, TAP_CODES, "tap", tmp_path, merged=False)
    monkeypatch.setenv("LARTIC_MERGE", "off")
    deck, _ = monitor.tap_deck(CORNER, None, 1, TAP_CODES, "tap", tmp_path)
    assert deck == drawn
    assert not any(p.parent == tmp_path for p in included(deck))
    assert any(p.name == "lartic_dco.sp" for p in included(deck))


def test_tap_deck_with_a_code_off_the_range_fails(tmp_path):
    with pytest.raises(ValueError):
        monitor.tap_deck(CORNER, None, 1, [(20, 130, 6e9)], "tap", tmp_path)


def test_front_end_deck_holds_no_dco(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    shape = dict(period=1 / 6e9, high=0.5 / 6e9, rise=10e-12, fall=10e-12, lo=0.0, hi=0.7)
    deck = monitor.count_deck(CORNER, None, [(0.0, shape)], 30e-9, 24, tmp_path / "x.vvp", "main")
    assert "lartic_dco" not in "".join(ln for ln in deck.splitlines(True) if ln.startswith("X"))
    assert not any(p.parent == tmp_path for p in included(deck))

