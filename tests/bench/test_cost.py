"""CI cost table tests"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cost  # noqa: E402


def write(folder: Path, bench: str, run: str, text: str) -> None:
    d = folder / bench / run
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_table_sums_each_bench_over_its_runs(tmp_path):
    write(tmp_path, "supply", "tt", "jitter_pp_ps = 1.5\nwall_s = 900\ncore_s = 1800\n")
    write(tmp_path, "supply", "ss", "core_s = 2000\n")
    write(tmp_path, "model", "tt", "core_s = 900\n")
    write(tmp_path, "logic", "tt", "core_s = 500\n")
    lines, missing = cost.table(cost.read_runs(tmp_path))
    assert missing == []
    row = {ln.split()[0]: ln.split() for ln in lines[1:]}
    assert row["supply"][1:5] == ["2", "3800", "1000", "over"]
    assert row["logic"][1:5] == ["1", "500", "120", "over"]
    assert row["model"][1:5] == ["1", "900", "4000", "within"]
    assert row["all"][1:3] == ["4", "5200"]


def test_a_run_with_no_core_seconds_is_named(tmp_path):
    write(tmp_path, "dco", "tt", "f_high_ghz = 9.1\n")
    _, missing = cost.table(cost.read_runs(tmp_path))
    assert missing == ["dco/tt"]


def test_no_logs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cost.py", "--runs", str(tmp_path)])
    assert cost.main() == 1


def test_decks_sum_each_kind_over_a_benchs_runs(tmp_path):
    write(tmp_path, "loop", "tt", "deck_loop_steps = 100\ndeck_loop_core_s = 50\n"
          "deck_trim_steps = 10\ndeck_trim_core_s = 200\ncore_s = 300\n")
    write(tmp_path, "loop", "ss", "deck_loop_steps = 300\ndeck_loop_core_s = 70\ncore_s = 90\n")
    rows = [ln.split() for ln in cost.decks(cost.read_runs(tmp_path))[1:]]
    assert rows == [["loop", "trim", "10", "200"], ["loop", "loop", "400", "120"]]
