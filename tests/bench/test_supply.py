"""Supply bench tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import spice  # noqa: E402
import supply  # noqa: E402

F0 = 6.0e9


def edges_with_tie(amp_s: float, n: int = 240, phase: float = 0.3) -> np.ndarray:
    k = np.arange(n)
    t = 1e-9 + k / F0
    return t + amp_s * np.sin(2 * math.pi * supply.F_RIPPLE * t + phase)


def test_tie_of_a_sine_modulation_is_its_peak_to_peak():
    err = supply.tie(edges_with_tie(1.5e-12))
    assert np.ptp(err) == pytest.approx(3.0e-12, rel=0.02)


def test_tie_removes_the_mean_period_and_phase():
    k = np.arange(100)
    assert np.ptp(supply.tie(3e-9 + k * 1.0 / 5.9e9)) < 1e-18


def test_tie_refuses_too_few_edges():
    with pytest.raises(spice.BenchError):
        supply.tie(np.array([0.0, 1e-10]))


def test_sine_amplitude_reads_the_peak():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.5 + 3e-4 * np.sin(2 * math.pi * supply.F_RIPPLE * t + 1.0) + 1e-4 * np.sin(2 * math.pi * 3e8 * t)
    assert supply.sine_amplitude(t, v, supply.F_RIPPLE, 0, 40e-9) == pytest.approx(3e-4, rel=1e-3)


def write_run(path: Path, amp_s: float, vreg_amp: float, stop: float | None = None) -> None:
    """A root clock at 6 GHz whose edges carry a TIE of AMP_S peak, with vreg and vdd sines."""
    stop = stop or supply.t_stop()
    t = np.arange(0, stop + 0.25e-12, 0.5e-12)
    w = 2 * math.pi * supply.F_RIPPLE
    on = t >= supply.T_RIPPLE_ON
    phase = 2 * math.pi * F0 * (t + amp_s * np.sin(w * t) * on)
    root = 0.35 + 0.35 * np.tanh(8 * np.sin(phase))
    vreg = 0.5 + vreg_amp * np.sin(w * t) * on
    vdd = 0.7 + 0.02 * np.sin(w * (t - supply.T_RIPPLE_ON)) * on
    np.savetxt(path, np.c_[t, root, vreg, vdd])


def test_measure_reads_a_known_run(tmp_path):
    p = tmp_path / "all.dat"
    write_run(p, 2e-12, 2e-4)
    m = supply.measure(p, 0.7)
    assert m["tie_pp_ps"] == pytest.approx(4.0, rel=0.03)
    assert m["f_ghz"] == pytest.approx(6.0, rel=1e-4)
    assert m["vreg_ripple_mv"] == pytest.approx(0.2, rel=0.02)
    assert m["vdd_ripple_mv"] == pytest.approx(20.0, rel=0.02)
    assert m["edges"] == pytest.approx(supply.TIE_CYCLES * F0 / supply.F_RIPPLE, abs=1)


def test_measure_refuses_missing_garbled_and_short_runs(tmp_path):
    with pytest.raises(spice.BenchError):
        supply.measure(tmp_path / "none.dat", 0.7)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 0.1 0.5\n1e-12 0.2 0.5\n")
    with pytest.raises(spice.BenchError):
        supply.measure(bad, 0.7)
    bad.write_text("0 0.1 0.5 x\n")
    with pytest.raises(spice.BenchError):
        supply.measure(bad, 0.7)
    short = tmp_path / "short.dat"
    write_run(short, 1e-12, 1e-4, stop=0.8 * supply.t_stop())
    with pytest.raises(spice.BenchError):
        supply.measure(short, 0.7)


def test_line_drivers_group_the_fine_lines_by_node_and_state():
    lines, nets = supply.line_drivers(band=5, fine=100, rail="vr")
    assert len(nets) == 134 and nets[:6] == [f"band{i}" for i in range(6)]
    assert nets[6 + 0] == "fine_n0_on" and nets[6 + 99] == "fine_n0_on"
    assert nets[6 + 100] == "fine_n1_off" and nets[6 + 127] == "fine_n1_off"
    sizes = {ln.split()[0]: int(ln.split("k=")[1]) for ln in lines if ln.startswith("Xdf")}
    assert sum(sizes.values()) == 128
    assert sizes["Xdf_0_1"] == 34 and sizes["Xdf_1_0"] == 10


def test_line_drivers_drive_a_one_low():
    lines, _ = supply.line_drivers(band=0b000101, fine=0, rail="vr")
    inputs = {ln.split()[0]: ln.split()[3] for ln in lines if ln.startswith("Xdb")}
    assert inputs == {"Xdb0": "vr", "Xdb1": "0", "Xdb2": "vr", "Xdb3": "0", "Xdb4": "0", "Xdb5": "0"}


def test_netlist_puts_the_ripple_on_the_named_paths_alone():
    c = spice.corner("tt_0p70_25c")
    text = supply.netlist(c, 1, 9, 64, ("buf",))
    assert "Xreg vdd_q " in text and "Xbuf vreg vdd_rip " in text and "Xdb0 0 vdd_q " in text
    with pytest.raises(ValueError):
        supply.netlist(c, 1, 9, 64, ("dco",))
    with pytest.raises(ValueError):
        supply.line_drivers(band=64, fine=0, rail="vr")


def test_deck_merges_the_fine_units_by_node_and_state(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    text = supply.deck(spice.corner("tt_0p70_25c"), 1, 9, 100, "all", supply.RUNS["all"], tmp_path)
    paths = [Path(ln.split()[1]) for ln in text.splitlines()
             if ln.startswith(".include") and "cells_merged" in ln]
    assert len(paths) == 1 and paths[0].parent == tmp_path
    fine = [ln for ln in paths[0].read_text().splitlines()
            if ln.startswith("Nf") and ln.split()[1].startswith("fine") and ln.split()[1] == ln.split()[3]]
    # Three ring nodes, on and off: six devices of 2 fins a unit
    assert len(fine) == 6
    assert sum(int(ln.split("nfin=")[1].split()[0]) for ln in fine) == 2 * 128


def test_ripple_runs_kinds_and_the_bench_runs_the_whole_path_alone():
    assert supply.DEFAULT_RUNS == ("all",)
    assert {supply.kind(n) for n in supply.SPLIT_RUNS} == {"split"}
    assert supply.kind("all") == "ripple" and supply.kind("lines_quiet") == "lines_quiet"
    assert set(supply.SPLIT_RUNS) == set(supply.PATHS)


def test_plot_takes_each_run_from_the_first_folder_holding_it(tmp_path):
    import supply_plot
    whole, split = tmp_path / "whole", tmp_path / "split"
    for folder, names in ((whole, ("all", "reg")), (split, ("reg", "buf", "lines"))):
        folder.mkdir()
        for n in names:
            (folder / f"{n}.dat").write_text("0 0 0 0\n")
    runs = supply_plot.found([whole, split])
    assert [(r[0], r[3].parent.name) for r in runs] == [
        ("all", "whole"), ("reg", "whole"), ("buf", "split"), ("lines", "split")]
    (tmp_path / "empty").mkdir()
    with pytest.raises(spice.BenchError):
        supply_plot.found([whole, tmp_path / "empty"])
