"""Logic bench's tally"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def run(lines, listed=None):
    t = logic.Tally(listed or {})
    out = [t.take(x) for x in lines]
    return t, out


# Listed misses
def test_listed_rows(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\nlogic:residual_ss   relock 262 cycles at N = 12\n"
                 "rtl:steady_swing_budget  7.1 ps\nlartic:spec:logic  not built\n")
    assert logic.read_listed(p) == {"residual_ss": "relock 262 cycles at N = 12"}


def test_listed_row_without_reason_fails(tmp_path):
    p = tmp_path / "pending"
    p.write_text("logic:residual_ss\n")
    with pytest.raises(logic.BenchError):
        logic.read_listed(p)


# Cases and figures
def test_counts_unlisted_failures_only():
    t, out = run(["corner tt", "PASS a_tt: x", "FAIL b_tt: y", "FAIL c_tt: z",
                  "figure band_fail_flagged 1", "figure steps 1234", "END"],
                 {"c_tt": "known"})
    assert t.failures() == 1
    assert out[2] == "FAIL b_tt: y"
    assert out[3] == "LISTED MISS c_tt: z"
    assert t.figures == {"band_fail_flagged": 1, "steps": 1234}


def test_listed_case_that_passes_is_not_a_failure():
    t, out = run(["PASS a_tt: x", "END"], {"a_tt": "known"})
    assert t.failures() == 0
    assert "can go" in out[0]


def test_two_failures_count_two():
    t, _ = run(["FAIL a_tt: x", "FAIL a_ss: y", "END"])
    assert t.failures() == 2


@pytest.mark.parametrize("line", ["PASS: no name", "FAILED a_tt: x", "pass a_tt: x",
                                  "figure steps many", "Segmentation fault", ""])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        run(["PASS a_tt: x", line, "END"])


def test_case_twice_fails():
    with pytest.raises(logic.BenchError):
        run(["PASS a_tt: x", "FAIL a_tt: y", "END"])


def test_stop_before_end_fails():
    t, _ = run(["PASS a_tt: x"])
    with pytest.raises(logic.BenchError):
        t.failures()


def test_no_case_fails():
    t, _ = run(["corner tt", "END"])
    with pytest.raises(logic.BenchError):
        t.failures()


# Reset test's unknown outputs
def test_reset_unknown_read():
    assert logic.count_unknown("vvp: 12 outputs\nreset_unknown = 3\n") == 3
    assert logic.count_unknown("reset_unknown = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown = x\n", "reset_unknown = 1\nreset_unknown = 0\n",
                                  "reset_unknown = -1\n"])
def test_reset_unknown_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.count_unknown(text)
