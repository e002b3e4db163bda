"""Model deck"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def edge_file(text):
    rows = [line.split() for line in text.splitlines()]
    t = np.array([float(r[0]) for r in rows])
    ref = np.array([r[1] == "1s" for r in rows])
    rst = np.array([r[2] == "1s" for r in rows])
    return t, ref, rst


def test_ref_times_moved_as_ref_pwl():
    t = loop.ref_times(4, 2, 25e-12, jitter=[0.0, 1e-12])
    want = [2e-9, 6e-9 + 1e-12, 10e-9 + 25e-12, 14e-9 + 25e-12]
    assert np.allclose(t, want, rtol=0, atol=1e-18)
    text = loop.ref_pwl(4, 2, 25e-12, jitter=[0.0, 1e-12])
    rises = [float(x) for x in re.findall(r"([0-9.e+-]+) \{0.51\*vdd\}", text)]
    assert np.allclose(np.array(rises) - loop.REF_CROSS, t, rtol=0, atol=1e-18)


def test_ref_edges_known():
    print("ref_edges: 3 cycles, rst_n at 9 ns")
    t, ref, rst = edge_file(loop.ref_edges(3, None, 0.0, t_rst=9e-9))
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    rise = t[1:][ref[1:] & ~ref[:-1]]
    fall = t[1:][~ref[1:] & ref[:-1]]
    assert np.allclose(rise, 2e-9 + 4e-9 * np.arange(3) + 5.1e-12, rtol=0, atol=1e-18)
    assert np.allclose(fall - rise, 2e-9, rtol=0, atol=1e-18)
    assert t[1:][rst[1:] & ~rst[:-1]] == pytest.approx([9.005e-9], abs=1e-18)


def test_ref_edges_out_of_order_fails():
    with pytest.raises(ValueError):
        loop.ref_edges(3, None, 0.0, jitter=[0.0, 2.5e-9, 0.0])
    with pytest.raises(ValueError):
        loop.ref_edges(3, 0, -2.5e-9)


def test_time_points_one_corner_each():
    text = loop.time_points([1e-9, 2.5e-9])
    pts = text.split("PWL(")[1].rstrip(")").split()
    assert pts == ["0", "0", "1.000000000000e-09", "0", "2.500000000000e-09", "0"]


def test_logic_lines_digital_inputs():
    lines = loop.logic_lines(Path("x.vvp"), 24, 2, 73, digital=("ref", "fb"))
    adc = next(x for x in lines if x.startswith("Alg_in"))
    assert adc.startswith("Alg_in [early rst_n] [d_early d_rst_n]")
    lines = loop.logic_lines(Path("x.vvp"), 24, 2, 73, digital=("ref", "early", "fb", "rst_n"))
    assert not any(x.startswith("Alg_in") for x in lines)
    assert any(x.startswith("Alg_in [ref early fb rst_n]") for x in loop.logic_lines(Path("x.vvp"), 24, 2, 73))
    with pytest.raises(ValueError):
        loop.logic_lines(Path("x.vvp"), 24, 2, 73, digital=("dco",))


def test_detector_digital_reference():
    d_ref, _ = loop.detector_delays(-1.625e-12)
    text = "\n".join(loop.detector_lines("dv_q0", 31e-12, -1.625e-12, ref_digital="d_ref_x",
                                         early_analog=False))
    assert "Apd_in d_ref_x d_ref_pd pd_in" in text and f"rise_delay={d_ref:.4g}" in text
    assert "adc_bridge" not in text and "dac_bridge" not in text
    assert "pd_adc adc_bridge" in "\n".join(loop.detector_lines("dv_q0", 31e-12))


def test_divider_digital_reset_and_fb():
    lines, fb = loop.divider_lines(22, t_div2=43.6e-12, t_divp=183.3e-12, reset="d_rs")
    flops = [x for x in lines if x.startswith(("Adv_t", "Adv_j"))]
    assert len(flops) == 1 + 6 and all(" NULL d_rs " in x for x in flops)
    assert fb == "dv_q0" and not any("dac_bridge" in x for x in lines)


def blocks():
    return loop.Blocks(vdd=0.7, vreg=0.5035, dco=dict(loop.PLACEHOLDER_TT, vnom=0.5035))


def test_deck_time_point_on_each_logic_reference_edge():
    s = loop.Start(ratio=24, band=9, fine=64, shift=30e-12, shift_edge=5, jitter=np.full(12, 0.4e-12))
    text, fb = loop.deck(blocks(), s, Path("x.osdi"), Path("x.vvp"), 10, ref_file="r.txt")
    corners = [float(x) for x in text.split("Vbreak break 0 PWL(")[1].split(")")[0].split()[2::2]]
    rises = loop.ref_times(11, 5, 30e-12, np.full(12, 0.4e-12)) + loop.REF_CROSS
    assert np.allclose(corners, rises + 1e-12 + loop.T_AFTER, rtol=0, atol=1e-19)
    assert "Alg_ref d_ref_x d_ref lg_bridge" in text and 'input_file="r.txt"' in text
    assert "Vref" not in text and "tres=1e-13" in text
    assert re.search(r"^tran 50p \S+ 0 1n$", text, re.M) and fb == "dv_q0"


def test_dco_lands_just_past_each_edge(tmp_path):
    print("DCO alone: 5 GHz for 40 cycles, edges and steps")
    osdi = loop.build_osdi(tmp_path)
    f = 5e9
    deck = "\n".join([
        "* DCO step rule", ".control", f"pre_osdi {osdi}", ".endc",
        "Vv vreg 0 0.56", "Vb band 0 0", "Vf fine 0 0", "Vm fm 0 0",
        "Ndco vreg band fine fm out dco", f".model dco lartic_dco f00={f:g} tres=0.02p",
        "Ain [out] [d_out] adc", ".model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)",
        spice.tran_control("50p", "8e-9", "0", "1n", after="eprvcd d_out > dco.vcd"), ".end"])
    log = spice.run(deck, tmp_path, "dco")
    steps = spice.figures(log)["tran_steps"]
    rise = measure.rising(measure.read_vcd(tmp_path / "dco.vcd")["d_out"])[1:]   # not the start
    late = rise - 1e-12 - np.arange(1, len(rise) + 1) / f
    assert len(rise) == 39
    assert np.all(late >= 0) and np.all(late <= 0.021e-12)
    assert steps < 2.5 * 40
