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


def test_dco_lines_delays_and_reset():
    p = dict(loop.PLACEHOLDER_TT)
    lines = loop.dco_lines(p, "d_rs", "dco_m", "0", 43.6e-12, 183.3e-12, t_logic=1.5e-12, fb="d_fbx")
    text = "\n".join(lines)
    # 1 ps bridge, the rest but 1 ps in the buffer, 1 ps in the reset gate
    assert "d_buffer(rise_delay=2.214e-10 fall_delay=2.214e-10)" in text    # less trel
    assert "Adco_clear [d_fb_late ~d_rs] d_fbx dco_clear" in text
    assert "Adco_rst [d_rs d_dco_rst_late]" in text and "out_undef={vdd}" in text
    assert "d_buffer(rise_delay=2e-12 fall_delay=2e-12)" in text
    assert "Ndco vreg band fine fm dco_rst dco_m 0 dco_out dco_fb lartic_dco_m" in text
    assert "trel=3.5e-12" in text and "tlog=2.24901e-10" in text


def blocks():
    return loop.Blocks(vdd=0.7, vreg=0.5035, dco=dict(loop.PLACEHOLDER_TT, vnom=0.5035))


def test_deck_time_point_on_each_logic_reference_edge():
    s = loop.Start(ratio=24, band=9, fine=64, shift=30e-12, shift_edge=5, jitter=np.full(12, 0.4e-12))
    text, fb = loop.deck(blocks(), s, Path("x.osdi"), Path("x.vvp"), 10, ref_file="r.txt")
    corners = [float(x) for x in text.split("Vbreak break 0 PWL(")[1].split(")")[0].split()[2::2]]
    rises = loop.ref_times(11, 5, 30e-12, np.full(12, 0.4e-12)) + loop.REF_CROSS
    assert np.allclose(corners, rises + 1e-12 + loop.T_MARK, rtol=0, atol=1e-19)
    assert "Alg_ref d_ref_x d_ref lg_bridge" in text and 'input_file="r.txt"' in text
    assert "Vref" not in text and "tres=1e-13" in text
    assert re.search(r"^tran 50p \S+ 0 1n$", text, re.M) and fb == "d_fb_div"


def dco_alone(osdi, f, m, mon, stop, release=True):
    """The DCO model alone at F, its divider at M (0: off) released at 3.0123 ns, or held
    in reset; MON high lands a step on each edge of out."""
    rst = "PWL(0 0.7 3.0123n 0.7 3.0124n 0)" if release else "0.7"
    return "\n".join([
        "* DCO alone", ".control", f"pre_osdi {osdi}", ".endc", ".param vdd=0.7",
        "Vv vreg 0 0.56", "Vb band 0 0", "Vf fine 0 0", "Vm fm 0 0", f"Vdiv m 0 {m}",
        f"Vmon mon 0 {0.7 * mon}", f"Vrst rst 0 {rst}",
        "Ndco vreg band fine fm rst m mon out fb dco",
        f".model dco lartic_dco f00={f:g} tres=0.02p trel=1.05p",
        "Ain [out fb] [d_out d_fb] adc",
        ".model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)",
        spice.tran_control("50p", f"{stop:g}", "0", "1n", after="eprvcd d_out d_fb > dco.vcd"), ".end"])


def test_dco_lands_just_past_each_edge(tmp_path):
    print("DCO alone: 5 GHz for 40 cycles, its edges counted (mon high)")
    osdi = loop.build_osdi(tmp_path)
    f = 5e9
    log = spice.run(dco_alone(osdi, f, 0, 1, 8e-9, release=False), tmp_path, "dco")
    steps = spice.figures(log)["tran_steps"]
    ev = measure.read_vcd(tmp_path / "dco.vcd")
    rise = measure.rising(ev["d_out"])[1:]   # not the start
    late = rise - 1e-12 - np.arange(1, len(rise) + 1) / f
    assert len(rise) == 39
    assert np.all(late >= 0) and np.all(late <= 0.021e-12)
    assert not np.any(ev["d_fb"][1] == 1)     # held in reset: fb stays low

    # Forty cycles more take under 2.5 steps each
    log = spice.run(dco_alone(osdi, f, 0, 1, 16e-9, release=False), tmp_path, "dco80")
    assert spice.figures(log)["tran_steps"] - steps < 2.5 * 40


def test_dco_unread_edges_take_no_steps(tmp_path):
    print("DCO alone: 5 GHz for 40 cycles, mon low and the divider held in reset")
    osdi = loop.build_osdi(tmp_path)
    log = spice.run(dco_alone(osdi, 5e9, 12, 0, 8e-9, release=False), tmp_path, "dco")
    assert spice.figures(log)["tran_steps"] < 40     # the start, then the 1 ns largest step


@pytest.mark.parametrize("m,f", [(6, 3.0e9), (7, 3.5e9), (12, 6.0e9)])
def test_dco_divides_as_the_johnson_counter(tmp_path, m, f):
    print(f"DCO alone: {f / 1e9:g} GHz, divider at M = {m} released at 3.0123 ns")
    osdi = loop.build_osdi(tmp_path)
    stop = 3.05e-9 + 3 * 2 * m / f                       # three periods of fb
    log = spice.run(dco_alone(osdi, f, m, 0, stop), tmp_path, "div")
    steps = spice.figures(log)["tran_steps"]
    ev = measure.read_vcd(tmp_path / "dco.vcd")
    t, v = ev["d_fb"]
    got_rise, got_fall = t[1:][(v[1:] == 1) & (v[:-1] == 0)], t[1:][(v[1:] == 0) & (v[:-1] == 1)]

    # The first DCO rising edge the divider counts comes after the release less trel
    release = 3.01235e-9 - 1e-12
    k0 = int(np.floor(release * f)) + 1
    n = 3 * m
    seq = [0] + measure.johnson_sequence(m, n)
    t_half = (k0 + 2 * np.arange(n)) / f + 1.05e-12 + 1e-12   # DCO/2 rises, trel late, bridged
    want_rise = [t_half[i] for i in range(n) if seq[i + 1] and not seq[i] and t_half[i] < stop]
    want_fall = [t_half[i] for i in range(n) if seq[i] and not seq[i + 1] and t_half[i] < stop]
    assert len(got_rise) == len(want_rise) >= 2 and len(got_fall) == len(want_fall) >= 2
    assert np.allclose(got_rise, want_rise, rtol=0, atol=0.03e-12)
    assert np.allclose(got_fall, want_fall, rtol=0, atol=0.03e-12)

    # Ten periods more take a few steps each, not one a DCO cycle
    log = spice.run(dco_alone(osdi, f, m, 0, stop + 10 * 2 * m / f), tmp_path, "div10")
    assert (spice.figures(log)["tran_steps"] - steps) / 10 < 8


@pytest.mark.parametrize("before_edge", [True, False])
def test_dco_lines_count_from_the_release(tmp_path, before_edge):
    # The divider counts from the first DCO edge after the digital reset falls, less 1 ps
    f = 5e9
    t_fall = 3.0e-9 + 1e-12 + (-0.2e-12 if before_edge else 0.2e-12)
    print(f"dco_lines: 5 GHz, reset falls {'0.2 ps before' if before_edge else '0.2 ps after'} "
          "an edge's 1 ps bridge")
    osdi = loop.build_osdi(tmp_path)
    (tmp_path / "rst.txt").write_text(f"0 1s\n{t_fall:.15e} 0s\n")
    p = dict(loop.PLACEHOLDER_TT, f00=f, kb=0.0, kf=0.0, kv=0.0)
    text = "\n".join(["* release", ".control", f"pre_osdi {osdi}", ".endc", ".param vdd=0.7",
                      "Vv vreg 0 0.56", "Vb band 0 0", "Vf fine 0 0", "Vfm fm 0 0", "Vm dco_m 0 12",
                      "Arst [d_rst] rsrc", '.model rsrc d_source(input_file="rst.txt")',
                      *loop.dco_lines(p, "d_rst", "dco_m", "0", 43.6e-12, 183.3e-12),
                      spice.tran_control("50p", "12e-9", "0", "1n", after="eprvcd d_fb_div > fb.vcd"),
                      ".end"])
    spice.run(text, tmp_path, "release")
    rise = measure.rising(measure.read_vcd(tmp_path / "fb.vcd")["d_fb_div"])
    first = 3.0e-9 if before_edge else 3.2e-9
    assert len(rise) == 2
    assert np.allclose(rise, first + np.arange(2) * 24 / f + 226.9e-12, rtol=0, atol=0.2e-12)
