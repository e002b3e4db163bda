"""Loop bench fine lines and supply gain"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import spice  # noqa: E402
from test_loop_model import tl  # noqa: E402  (the bench module, loaded once)


FINE = tl.mloop.DOUT["fine"][0]
CODE = tl.mloop.DOUT["code"][0]


# ---------------------------------------------------------------- window and nets
def test_fine_nets_window_known():
    print("loop fine lines: start code 57, lines 33..80 on their own nets")
    window = tl.fine_window(57)
    assert window == (57 - tl.FINE_WINDOW, 57 + tl.FINE_WINDOW)
    nets = tl.fine_nets(57, (33, 81))
    assert nets[:33] == [tl.FINE_ON] * 33 and nets[81:] == [tl.FINE_OFF] * 47
    assert nets[33] == "fine33" and nets[80] == "fine80"
    # no window: the lines below the code held on, the rest off
    held = tl.fine_nets(57)
    assert held.count(tl.FINE_ON) == 57 and held.count(tl.FINE_OFF) == 71 and held[56] == tl.FINE_ON


def test_fine_window_stays_in_the_bank():
    assert tl.fine_window(3) == (0, 3 + tl.FINE_WINDOW)
    assert tl.fine_window(125) == (125 - tl.FINE_WINDOW, 128)
    with pytest.raises(spice.BenchError, match="outside the bank"):
        tl.fine_nets(57, (40, 130))
    with pytest.raises(spice.BenchError, match="outside the bank"):
        tl.fine_nets(57, (60, 50))


def test_fine_routes_drive_each_group_from_its_edge_line():
    print("loop fine lines: line 32 drives the held-on net, line 81 the held-off net")
    nets = tl.fine_nets(57, (33, 81))
    r = tl.fine_routes(nets)
    assert r["fine32"] == tl.FINE_ON and r["fine81"] == tl.FINE_OFF
    assert r["fine0"] == "fine0_sense" and r["fine127"] == "fine127_sense"
    assert "fine33" not in r and "fine80" not in r
    assert sum(v.endswith("_sense") for v in r.values()) == 128 - 48 - 2


def test_route_outputs_renames_only_bridge_outputs():
    lines = ["Alg_out0 [d_o0 d_o1 d_o2] [fine0 fine1 fine2] lg_dac0",
             "Alogic [d_ref] [d_o0] lg_cosim", ".model lg_dac0 dac_bridge(out_low=0)"]
    out = tl.route_outputs(lines, {"fine0": "fine0_sense", "fine1": tl.FINE_ON, "d_o0": "x"})
    assert out[0] == f"Alg_out0 [d_o0 d_o1 d_o2] [fine0_sense {tl.FINE_ON} fine2] lg_dac0"
    assert out[1:] == lines[1:]


def test_fine_sources_hold_only_unused_nets_under_the_logic():
    nets = tl.fine_nets(57, (33, 81))
    assert tl.fine_sources(nets, logic=True) == []
    assert len(tl.fine_sources(nets, logic=False)) == 2
    low = tl.fine_nets(10, (0, 34))
    kept = tl.fine_sources(low, logic=True)
    assert len(kept) == 1 and kept[0].startswith(f"V{tl.FINE_ON} {tl.FINE_ON} 0 0")


# ---------------------------------------------------------------- the held lines checked
def _vcd(lines: dict) -> dict:
    """Fine outputs and code bits as read_vcd gives them: {net: (times s, values)}."""
    return {k: (np.asarray(tv[0], float), np.asarray(tv[1], int)) for k, tv in lines.items()}


def _held_run(nets, stray: int | None = None, at: float = 100e-9, value: int | None = None):
    """Every line's output: off in reset, the start code 57 loaded at 10 ns; line STRAY
    set to VALUE at AT."""
    ev = {}
    for k in range(128):
        on = 1 if k < 57 else 0
        t, v = [0.0, 10e-9], [0, on]
        if k == stray:
            t.append(at)
            v.append(value)
        ev[f"d_o{FINE + k}"] = (t, v)
    return _vcd(ev)


def test_check_held_passes_groups_that_follow_their_driver():
    print("loop fine lines: every held line follows its group's driver through reset and load")
    nets = tl.fine_nets(57, (33, 81))
    tl.check_held(_held_run(nets), nets, "test run")


@pytest.mark.parametrize("line, value", [(10, 0), (100, 1)])
def test_check_held_fails_a_line_that_leaves_its_group(line, value):
    nets = tl.fine_nets(57, (33, 81))
    with pytest.raises(spice.BenchError, match=rf"line\(s\) {line} at 100.000 ns"):
        tl.check_held(_held_run(nets, line, 100e-9, value), nets, "test run")


def test_check_held_fails_a_driver_that_leaves_alone():
    print("loop fine lines: the code falls to 32, so line 32 (the held-on driver) turns off alone")
    nets = tl.fine_nets(57, (33, 81))
    with pytest.raises(spice.BenchError, match="widen the window"):
        tl.check_held(_held_run(nets, 32, 50e-9, 0), nets, "test run")


def test_check_held_fails_a_missing_or_never_driven_line():
    nets = tl.fine_nets(57, (33, 81))
    ev = _held_run(nets)
    del ev[f"d_o{FINE + 5}"]
    with pytest.raises(spice.BenchError, match="fine line 5 is not in the VCD"):
        tl.check_held(ev, nets, "test run")
    ev = _held_run(nets)
    ev[f"d_o{FINE + 81}"] = (np.array([0.0]), np.array([-1]))
    with pytest.raises(spice.BenchError, match="never drove fine line 81"):
        tl.check_held(ev, nets, "test run")


def _code_run(codes, times, rst=0.5e-9):
    ev = {"d_rst_n": (np.array([0.0, rst]), np.array([0, 1]))}
    for i in range(8):
        ev[f"d_o{CODE + i}"] = (np.array([0.0] + list(times)),
                                np.array([-1] + [(c >> i) & 1 for c in codes]))
    return ev


def test_code_range_known_after_the_load():
    print("loop fine lines: code 0 in reset, then 57, 55, 61, 58: range 55..61")
    ev = _code_run([0, 57, 55, 61, 58], [0.1e-9, 10e-9, 20e-9, 30e-9, 40e-9])
    assert tl.code_range(ev, "test run") == (55, 61)
    # the order of the extremes does not matter
    ev = _code_run([0, 61, 55], [0.1e-9, 10e-9, 20e-9])
    assert tl.code_range(ev, "test run") == (55, 61)


def test_code_range_missing_or_never_loaded():
    ev = _code_run([0, 57], [0.1e-9, 10e-9])
    del ev[f"d_o{CODE + 3}"]
    with pytest.raises(spice.BenchError, match="not in the VCD"):
        tl.code_range(ev, "test run")
    with pytest.raises(spice.BenchError, match="never loaded"):
        tl.code_range(_code_run([0], [0.1e-9]), "test run")
    with pytest.raises(spice.BenchError, match="never released"):
        tl.code_range(_code_run([0, 57], [0.1e-9, 10e-9], rst=None) | {
            "d_rst_n": (np.array([0.0]), np.array([0]))}, "test run")


def _write_vcd(path, ev):
    ids = {n: f"i{k}" for k, n in enumerate(ev)}
    body = ["$timescale 1ps $end"] + [f"$var wire 1 {ids[n]} {n} $end" for n in ev] + ["$enddefinitions $end"]
    for t, n, v in sorted((t, n, v) for n, (ts, vs) in ev.items() for t, v in zip(ts, vs)):
        body += [f"#{int(round(t * 1e12))}", f"{'x' if v < 0 else v}{ids[n]}"]
    path.write_text("\n".join(body) + "\n")


def test_fine_check_reads_the_records(tmp_path, capsys):
    print("loop fine lines: 80 held lines in two records, the code 57 then 54")
    nets = tl.fine_nets(57, (33, 81))
    held = _held_run(nets)
    names = [f"d_o{FINE + k}" for k in list(range(33)) + list(range(81, 128))]
    _write_vcd(tmp_path / "loop_held0.vcd", {n: held[n] for n in names[:64]})
    _write_vcd(tmp_path / "loop_held1.vcd", {n: held[n] for n in names[64:]})
    _write_vcd(tmp_path / "loop.vcd", _code_run([0, 57, 54], [0.1e-9, 10e-9, 20e-9]))
    tl.fine_check(tmp_path, nets, (33, 81), "loop")
    fig = spice.figures(capsys.readouterr().out)
    assert (fig["loop_fine_code_min"], fig["loop_fine_code_max"]) == (54, 57)
    assert (fig["loop_fine_window_low"], fig["loop_fine_window_high"]) == (33, 80)
    (tmp_path / "loop_held1.vcd").unlink()
    with pytest.raises(spice.BenchError, match="loop_held1.vcd"):
        tl.fine_check(tmp_path, nets, (33, 81), "loop")


# ---------------------------------------------------------------- decks
def test_loop_deck_holds_lines_outside_the_window(tmp_path, monkeypatch):
    print("loop fine lines: the closed loop's deck, lines outside 33..80 merged by group")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    c = spice.corner("tt_0p70_25c")
    t = dict(tap=1, band=11)
    nets = tl.fine_nets(57, (33, 81))
    text, _ = tl.loop_deck(c, tmp_path / "logic.vvp", t, (57, 16), nets, tmp_path, 10)
    xpll = [ln for ln in text.splitlines() if ln.startswith("Xpll")][0]
    words = xpll.split()
    # vdd 0 ref en byp, three tap lines, six band lines, then fine0
    assert words[6:9] == ["vtrim0", "vtrim1", "vtrim2"]
    assert words[15 + 32] == tl.FINE_ON and words[15 + 33] == "fine33" and words[15 + 81] == tl.FINE_OFF
    assert f"\nV{tl.FINE_ON} " not in text and f"\nV{tl.FINE_OFF} " not in text
    outs = " ".join(ln for ln in text.splitlines() if ln.startswith("Alg_out")).replace("[", " ").replace("]", " ")
    assert {tl.FINE_ON, tl.FINE_OFF, "fine0_sense", "fine33", "fine127_sense"} <= set(outs.split())
    assert "fine0" not in outs.split() and "fine32" not in outs.split()
    records = [ln for ln in text.splitlines() if ln.startswith("eprvcd") and "_held" in ln]
    held = [w for ln in records for w in ln.split(">")[0].split()[1:]]
    assert held == [f"d_o{FINE + k}" for k in list(range(33)) + list(range(81, 128))]
    assert all(len(ln.split(">")[0].split()) - 1 <= 93 for ln in records) and len(records) == 2
    assert records[1].endswith("> loop_held1.vcd")
    merged = [ln for ln in text.splitlines() if "cells_merged_" in ln]
    assert len(merged) == 1
    cells = Path(merged[0].split()[1]).read_text()
    # 48 lines on their own nets, two groups on three ring nodes
    assert cells.splitlines()[0].endswith("(128 units as 54 devices)")


def test_start_deck_holds_every_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    c = spice.corner("tt_0p70_25c")
    text = tl.start_deck(c, dict(tap=1, band=11), 57, tmp_path)
    assert f"\nV{tl.FINE_ON} {tl.FINE_ON} 0 0" in text and f"\nV{tl.FINE_OFF} {tl.FINE_OFF} 0 {{vdd}}" in text
    assert "Vfine0 " not in text
    cells = Path([ln for ln in text.splitlines() if "cells_merged_" in ln][0].split()[1]).read_text()
    assert cells.splitlines()[0].endswith("(128 units as 6 devices)")


def test_supply_gain_deck_at_the_trimmed_code(tmp_path, monkeypatch):
    print("loop supply gain: band 11, fine 57 on five taps, merged")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    c = spice.corner("tt_0p70_25c")
    text, t_from, t_stop = tl.supply_gain_deck(c, dict(tap=1, band=11), 57, tmp_path)
    xdco = [ln for ln in text.splitlines() if ln.startswith("Xdco")][0].split()
    assert xdco[3:9] == [f"b{i}" for i in range(6)]
    assert xdco[9:9 + 57] == [tl.FINE_ON] * 57 and xdco[9 + 57:9 + 128] == [tl.FINE_OFF] * 71
    # band 11 = 001011: lines 0, 1 and 3 at 0 V (on)
    for i, level in enumerate(["0", "0", "{vsup}", "0", "{vsup}", "{vsup}"]):
        assert f"\nVb{i} b{i} 0 {level}\n" in text
    assert [f"kv_t{tap}.dat" in text for tap in range(5)] == [True] * 5
    # each transient sets all three tap lines: tap 4 is 100
    assert "alter Vt0 dc=0.0\nalter Vt1 dc=0.0\nalter Vt2 dc=0.7\n" in text
    assert "Xreg vdd 0 en byp vtrim0 vtrim1 vtrim2 vreg lartic_reg" in text
    assert 0.7e-9 < t_from < t_stop and "cells_merged_" in text


# ---------------------------------------------------------------- supply gain
def write_taps(folder, f_by_tap, vreg_by_tap, stop=2.6e-9, vdd=0.7):
    """Supply-gain waveforms as dco.control writes them: a square root clock at F, vreg held."""
    t = np.arange(0.0, stop, 0.25e-12)
    for tap, (f, vr) in enumerate(zip(f_by_tap, vreg_by_tap)):
        root = 0.5 * vdd * (1 + np.tanh(np.sin(2 * np.pi * f * t) / 0.05))
        cols = [t, root, 0 * t, 0 * t, 0 * t, vr + 0 * t, root]
        np.savetxt(folder / f"kv_t{tap}.dat", np.stack(cols, axis=1))


VREG = [0.503278, 0.529968, 0.556687, 0.583354]
F_BAND = [6.001632e9, 6.337802e9, 6.647712e9, 6.932271e9]
# the five taps' run: the fifth tap (0.68 of vdd) below the four above
VREG5, F_BAND5 = [0.476570] + VREG, [5.660e9] + F_BAND


def test_supply_gain_points_known(tmp_path):
    print("loop supply gain: five taps read back as the dco bench measures them")
    write_taps(tmp_path, F_BAND5, VREG5)
    pts = tl.supply_gain_points(dict(vdd=0.7), tmp_path, (1.37e-9, 2.6e-9))
    assert np.allclose([p[0] for p in pts], VREG5, rtol=0, atol=1e-9)
    assert np.allclose([p[1] for p in pts], F_BAND5, rtol=2e-4)


def test_supply_gain_points_missing(tmp_path):
    write_taps(tmp_path, F_BAND5[:4], VREG5[:4])
    with pytest.raises(spice.BenchError, match="no supply-gain run"):
        tl.supply_gain_points(dict(vdd=0.7), tmp_path, (1.37e-9, 2.6e-9))


def _lnf(kv, v, f0=6.0e9, curve=-5.0):
    v = np.asarray(v)
    return list(f0 * np.exp(kv * (v - v[0]) + curve * (v - v[0]) ** 2))


TRIM = [(b, k, 0.50328, 6.3e9 / (1 + 0.029 * (b - 10) + 0.0004 * k)) for b in (10, 11, 12) for k in (0, 64, 128)]


def test_subset_kv_at_the_band_known_and_beside_band_0():
    print("loop supply gain: kv 2.0 /V at the band, 2.9 /V at band 0, each at the trim's vreg")
    band = list(zip(VREG, _lnf(2.0, VREG)))
    band0 = list(zip(VREG, _lnf(2.9, VREG, f0=8.86e9)))
    p = fit.loop_subset_dco(TRIM, band, band0)
    at = p["vnom"] - VREG[0]
    assert p["kv"] == pytest.approx(2.0 - 2 * 5.0 * at, rel=1e-6)
    assert p["kv_band0"] == pytest.approx(2.9 - 2 * 5.0 * at, rel=1e-6)
    # the inputs swapped: the model's kv is band 0's, which the test sees
    q = fit.loop_subset_dco(TRIM, band0, band)
    assert q["kv"] == pytest.approx(p["kv_band0"]) and q["kv_band0"] == pytest.approx(p["kv"])


def test_subset_kv_catches_a_factor_of_two():
    band = list(zip(VREG, _lnf(2.0, VREG, curve=0.0)))
    double = list(zip(VREG, _lnf(4.0, VREG, curve=0.0)))
    assert fit.loop_subset_dco(TRIM, band)["kv"] == pytest.approx(2.0, rel=1e-6)
    assert fit.loop_subset_dco(TRIM, double)["kv"] == pytest.approx(4.0, rel=1e-6)
    assert "kv_band0" not in fit.loop_subset_dco(TRIM, band)


@pytest.mark.parametrize("points, msg", [
    (None, "no supply points"),
    ([], "no supply points"),
    ([(0.5033, 6.0e9), (0.53, float("nan")), (0.5567, 6.6e9)], "finite positive"),
    ([(0.5033, 6.0e9), (0.53, 6.3e9)], "at least 3"),
    ([(0.5033, 6.0e9, 1), (0.53, 6.3e9, 1), (0.5567, 6.6e9, 1)], "each is"),
    ([(0.5033, 6.6e9), (0.53, 6.3e9), (0.5567, 6.0e9)], "slows"),
])
def test_subset_kv_refuses_missing_or_garbled_points(points, msg):
    with pytest.raises(fit.FitError, match=msg):
        fit.loop_subset_dco(TRIM, points)


def test_subset_refuses_garbled_band0_points():
    band = list(zip(VREG, _lnf(2.0, VREG)))
    with pytest.raises(fit.FitError, match="band 0 points"):
        fit.loop_subset_dco(TRIM, band, [(0.5, 8e9, 0)] * 4)


# ---------------------------------------------------------------- compare runs
def test_edge_table_known(tmp_path):
    print("loop compare: fb 3.5 ps before ref at each edge, a 4 ns period")
    vdd = 0.7
    t = np.arange(0, 20e-9, 1e-12)
    t_ref = 2e-9 + 4e-9 * np.arange(4)

    def edges(times):
        v = np.zeros_like(t)
        for x in times:
            v += vdd * np.clip((t - x) / 10e-12 + 0.5, 0, 1) - vdd * np.clip((t - x - 2e-9) / 10e-12 + 0.5, 0, 1)
        return v
    cols = np.stack([t, 0 * t, 0 * t, edges(t_ref - 3.5e-12), edges(t_ref)], axis=1)
    np.savetxt(tmp_path / "inlock.dat", cols)
    tl.edge_table(dict(vdd=vdd), tmp_path, "inlock", tl.INLOCK_COLUMNS)
    rows = np.loadtxt(tmp_path / "inlock_edges.csv", delimiter=",", skiprows=1)
    assert np.allclose(rows[:, 2], 3.5, atol=0.01) and np.allclose(rows[1:, 3], 4000, atol=0.01)
    np.savetxt(tmp_path / "inlock.dat", cols[:, :4])
    with pytest.raises(spice.BenchError, match="4 columns"):
        tl.edge_table(dict(vdd=vdd), tmp_path, "inlock", tl.INLOCK_COLUMNS)


def test_open_loop_run_merges_the_dco_benchs_deck(tmp_path, monkeypatch):
    print("loop trim: the dco bench's deck run with its units merged by fA, fB and fC")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    ran = {}
    monkeypatch.setattr(tl.spice, "run", lambda text, folder, name, kind=None: ran.update(
        text=text, kind=kind) or "tran_steps = 12\n")
    c = spice.corner("tt_0p70_25c")
    text = tl.dco.deck("trim", c, 25.0, 0.7, 0, False, [(0.0, 11, 64)], [("trim_bands", 1e-9, "")])
    tl.open_loop_run(text, tmp_path, "trim_bands", "trim")
    assert ran["kind"] == "trim" and spice.cells() not in ran["text"]
    cells = Path([ln for ln in ran["text"].splitlines() if "cells_merged_" in ln][0].split()[1]).read_text()
    # fA on one ring node, fB and fC over three
    assert cells.splitlines()[0].endswith("(128 units as 7 devices)")
    with pytest.raises(spice.BenchError, match="does not include the cells"):
        tl.open_loop_run(text.replace(spice.cells(), ""), tmp_path, "trim_bands", "trim")
