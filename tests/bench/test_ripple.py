"""Ripple bench analysis"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import ripple  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
STOP = 2e-9
END = 22e-9


def write_case(path, counts, change=None, step=0.1e-9, end=END):
    """A wrdata table of 4 q columns a counter holding COUNTS from the start; CHANGE =
    (counter, bit, time) flips one q by a 300 ps ramp starting there."""
    t = np.arange(0.0, end + step / 2, step)
    cols = [t]
    for k, count in enumerate(counts):
        for bit in range(4):
            v = np.full_like(t, VDD if (count >> bit) & 1 else 0.0)
            if change and change[0] == k and change[1] == bit:
                to = VDD - v[0]
                v = np.interp(t, [0, change[2], change[2] + 300e-12, end + 1],
                              [v[0], v[0], to, to])
            cols.append(v)
    np.savetxt(path, np.column_stack(cols))


def test_cases_stop_mid_phase_low_then_high():
    table = ripple.cases(5e9, 20e-9)
    assert len(table) == 32
    edges, stop, end = table[3]
    assert edges == 3 and stop == pytest.approx(ripple.T_FIRST + 2 * 200e-12 + 150e-12)
    assert end == pytest.approx(stop + 20e-9)
    edges, stop, _ = table[16 + 3]
    assert stop == pytest.approx(ripple.T_FIRST + 2 * 200e-12 + 50e-12)
    assert table[0][0] == 16 and table[16][0] == 16


def test_choose_picks_cases_and_refuses_bad_lists():
    table = ripple.cases(5e9, 20e-9)
    assert list(ripple.choose(table, "19,3")) == [3, 19]
    for bad in ("19,x", "32", "", "-1"):
        with pytest.raises(spice.BenchError):
            ripple.choose(table, bad)


def test_known_counts_read_and_held(tmp_path):
    write_case(tmp_path / "c.txt", [11, 4])
    out = ripple.read_case(tmp_path / "c.txt", ["s1", "s2"], VDD, STOP, END)
    assert out == {"s1": (11, None), "s2": (4, None)}


def test_change_mid_hold_found_at_its_time(tmp_path):
    # bit 2 of the second counter crosses vdd/2 7.37 ns after the stop, between samples
    write_case(tmp_path / "c.txt", [5, 6], change=(1, 2, STOP + 7.22e-9))
    out = ripple.read_case(tmp_path / "c.txt", ["s1", "s2"], VDD, STOP, END)
    assert out["s1"] == (5, None)
    count, first = out["s2"]
    assert count == 6 and first == pytest.approx(7.37e-9, abs=1e-12)


def test_change_before_the_read_is_a_wrong_count(tmp_path):
    write_case(tmp_path / "c.txt", [9], change=(0, 0, STOP + 0.1e-9))
    assert ripple.read_case(tmp_path / "c.txt", ["s1"], VDD, STOP, END) == {"s1": (8, None)}


def test_worst_picks_the_least_hold_in_either_order():
    a = {3: {"s1": (3, 3, 9e-9), "s2": (3, 3, None)}, 20: {"s1": (4, 4, 4e-9), "s2": (4, 4, None)}}
    b = {3: {"s1": (3, 3, 4e-9), "s2": (3, 3, None)}, 20: {"s1": (4, 4, 9e-9), "s2": (4, 4, None)}}
    assert ripple.worst(a, 25e-9) == (0, 4e-9, 20, "s1")
    assert ripple.worst(b, 25e-9) == (0, 4e-9, 3, "s1")
    c = {7: {"s1": (7, 6, None), "s2": (7, 7, None)}, 8: {"s1": (8, 8, None), "s2": (8, 0, None)}}
    assert ripple.worst(c, 25e-9) == (2, 25e-9, -1, "")


def test_held_levels_read_and_missing_fails():
    log = "held xs1.xb0.n1 1.2e-03\nheld q0_s1 6.99e-01\n"
    assert ripple.held_levels(log, ["xs1.xb0.n1", "q0_s1"]) == {"xs1.xb0.n1": 1.2e-3, "q0_s1": 0.699}
    with pytest.raises(spice.BenchError):
        ripple.held_levels(log, ["xs1.xb0.n1", "xs1.xb0.n2"])
    with pytest.raises(spice.BenchError):
        ripple.held_levels("held xs1.xb0.n1 nan-ish\n", ["xs1.xb0.n1"])
    with pytest.raises(spice.BenchError):
        ripple.held_levels("held xs1.xb0.n1 nan\n", ["xs1.xb0.n1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        ripple.read_case(tmp_path / "none.txt", ["s1"], VDD, STOP, END)


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path / "c.txt", [5])
    text = (tmp_path / "c.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "c.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(spice.BenchError):
        ripple.read_case(tmp_path / "c.txt", ["s1"], VDD, STOP, END)


def test_too_few_columns_fails(tmp_path):
    write_case(tmp_path / "c.txt", [5])
    with pytest.raises(spice.BenchError):
        ripple.read_case(tmp_path / "c.txt", ["s1", "s2"], VDD, STOP, END)


def test_short_file_fails(tmp_path):
    write_case(tmp_path / "c.txt", [5], end=END / 2)
    with pytest.raises(spice.BenchError):
        ripple.read_case(tmp_path / "c.txt", ["s1"], VDD, STOP, END)
