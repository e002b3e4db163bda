"""Merged units: known netlists"""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import merge  # noqa: E402
import spice  # noqa: E402

CELL = """* a small bank
.subckt lartic_dco vreg vss f0 f1 f2 f3 f4 out
Nn1 out n1 vss vss nmos_slvt l=20n nfin=40
Nu0 f0 n1 f0 f0 nmos_slvt l=78n nfin=2
Nu1 f1 n1 f1 f1 nmos_slvt l=78n nfin=2   $ a tail comment
Nu2 f2 n2 f2 f2 nmos_slvt l=78n nfin=2
Nu3 f3 n1 f3 f3 nmos_slvt l=78n
+ nfin=3
Nu4 f4 n1 f4 f4 nmos_slvt l=80n nfin=2
Cw1 n1 0 {cwire}
.ends lartic_dco
.subckt other a b
Nx a b a a nmos_slvt l=78n nfin=2
.ends other
"""


def devices(text: str, cell: str = "lartic_dco") -> list[str]:
    _, _, body, _ = merge.subckt(text, cell)
    return [ln for ln in body if ln.startswith("N")]


def test_units_on_one_net_and_node_become_one_device_of_summed_fins():
    nets = {"f0": "on", "f1": "on", "f2": "on", "f3": "on", "f4": "on"}
    text, before, after = merge.merge_units(CELL, "lartic_dco", nets)
    devs = devices(text)
    assert (before, after) == (5, 4)
    assert "Nu0_x2 f0 n1 f0 f0 nmos_slvt l=78n nfin=4" in devs
    # another gate, other fins counted apart, another length: each stays its own device
    assert any(d.startswith("Nu2 f2 n2") for d in devs)
    assert any(d.startswith("Nu3 f3 n1") and d.endswith("nfin=3") for d in devs)
    assert any(d.startswith("Nu4 f4 n1") and "l=80n" in d for d in devs)
    assert "Nn1 out n1 vss vss nmos_slvt l=20n nfin=40" in devs


def test_the_group_takes_its_first_units_port_whichever_order_the_lines_come_in():
    nets = {"f0": "a", "f1": "a", "f2": "a"}
    cell = CELL.replace("Nu2 f2 n2", "Nu2 f2 n1")
    text, _, _ = merge.merge_units(cell, "lartic_dco", nets)
    assert "Nu0_x3 f0 n1 f0 f0 nmos_slvt l=78n nfin=6" in devices(text)
    turned = cell.replace("Nu0 f0 n1 f0 f0", "Nu0 f0 n3 f0 f0")
    text, _, _ = merge.merge_units(turned, "lartic_dco", nets)
    assert "Nu1_x2 f1 n1 f1 f1 nmos_slvt l=78n nfin=4" in devices(text)


def test_lines_on_different_nets_stay_apart():
    nets = {"f0": "on", "f1": "off"}
    text, before, after = merge.merge_units(CELL, "lartic_dco", nets)
    assert (before, after) == (2, 2)
    assert len(devices(text)) == 6


def test_a_unit_with_its_own_parameter_stays_apart():
    cell = CELL.replace("Nu1 f1 n1 f1 f1 nmos_slvt l=78n nfin=2", "Nu1 f1 n1 f1 f1 nmos_slvt l=78n nfin=2 delvtrand=0.01")
    text, before, after = merge.merge_units(cell, "lartic_dco", {"f0": "on", "f1": "on"})
    assert (before, after) == (2, 2)


def test_other_cells_are_left_as_they_are():
    text, _, _ = merge.merge_units(CELL, "lartic_dco", {"f0": "on", "f1": "on"})
    assert devices(text, "other") == ["Nx a b a a nmos_slvt l=78n nfin=2"]


@pytest.mark.parametrize("text, nets, says", [
    ("* no cell here\n", {"f0": "on"}, "0 definitions"),
    (CELL + CELL, {"f0": "on"}, "2 definitions"),
    (".subckt lartic_dco a f0\nNu0 f0 a f0 f0 nmos_slvt l=78n nfin=2\n", {"f0": "on"}, "no .ends"),
    (CELL, {"fine9": "on"}, "no port"),
    ("+ nfin=2\n" + CELL, {"f0": "on"}, "continuation"),
])
def test_a_netlist_or_net_map_that_does_not_fit_fails(text, nets, says):
    with pytest.raises(merge.MergeError, match=says):
        merge.merge_units(text, "lartic_dco", nets)


def test_fine_nets_needs_all_128_lines():
    assert merge.fine_nets(["A"] * 128)["fine127"] == "a"
    with pytest.raises(merge.MergeError):
        merge.fine_nets(["a"] * 127)


def test_the_dco_merges_to_six_devices_when_three_nets_drive_its_lines(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    nets = merge.fine_nets(["fa"] + ["fb"] * 63 + ["fc"] * 64)
    line = spice.cells(merge=nets, folder=tmp_path)
    path = Path(line.split()[1])
    _, _, body, _ = merge.subckt(path.read_text(), "lartic_dco")
    fine = [ln for ln in body if ln.startswith("Nf")]
    assert len(fine) == 7          # fine0 alone; fb and fc on each of the three nodes
    assert sum(int(ln.rsplit("nfin=", 1)[1]) for ln in fine) == 2 * 128


def test_merge_off_keeps_every_unit(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("LARTIC_MERGE", "off")
    line = spice.cells(merge=merge.fine_nets(["x"] * 128), folder=tmp_path)
    assert "cells_merged" not in line and "lartic_dco.sp" in line


def test_a_merge_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    with pytest.raises(spice.BenchError):
        spice.cells(merge=merge.fine_nets(["x"] * 128))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_counts_steps_and_core_seconds_by_kind(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_costs", {})
    deck = ("* rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
            + spice.tran_control("10p", "20n") + ".end\n")
    spice.run(deck, tmp_path, "one", kind="rc")
    spice.run(deck, tmp_path, "two", kind="rc")
    runs, steps, core, _ = spice.deck_costs()["rc"]
    assert runs == 2 and steps > 20 and core >= 0
    assert "kind=rc" in (tmp_path / "steps.txt").read_text()
