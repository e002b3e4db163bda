"""Model fit"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import loop  # noqa: E402

# Typical-corner figures of the shape the transistor runs give (N = 24, vreg 0.72 of vdd: tap 1)
TRUE = dict(f00=8.852e9, vnom=0.5035, kv=2.6, kv2=-15.0, kb=0.0433, kf=1.255e-3, kbv=1.34e-3,
            kfv=3.9e-5)


def grid():
    b, k, v = np.meshgrid([7, 8, 9, 10, 11], [0, 64, 128], [0.478, 0.5035, 0.529], indexing="ij")
    return b.ravel(), k.ravel(), v.ravel()


def test_fit_recovers_known():
    print("fit: known DCO data, 45 points")
    b, k, v = grid()
    f = fit.dco_frequency(TRUE, b, k, v)
    p = fit.fit_dco(b, k, v, f, vnom=TRUE["vnom"])
    for key in ("f00", "kv", "kv2", "kb", "kf", "kbv", "kfv"):
        assert p[key] == pytest.approx(TRUE[key], rel=1e-5), key
    assert p["max_pct"] < 1e-6


def test_fit_tolerates_small_noise():
    b, k, v = grid()
    rng = np.random.default_rng(3)
    f = fit.dco_frequency(TRUE, b, k, v) * (1 + 1e-4 * rng.standard_normal(len(b)))
    p = fit.fit_dco(b, k, v, f, vnom=TRUE["vnom"])
    assert p["kf"] == pytest.approx(TRUE["kf"], rel=0.02)
    assert p["kv"] == pytest.approx(TRUE["kv"], rel=0.05)
    assert p["max_pct"] < fit.MAX_RESIDUAL_PCT


def test_fit_refuses_large_residual():
    print("fit: a bank that is not linear in period must be refused")
    b, k, v = grid()
    f = fit.dco_frequency(TRUE, b, k, v) * (1 + 2e-3 * ((k / 64.0) - 1) ** 2)   # 0.2 % bow
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_dco(b, k, v, f)


def test_fit_refuses_wrong_sign():
    b, k, v = grid()
    p = dict(TRUE, kf=-1e-3)                     # the fine bank speeding the ring up
    with pytest.raises(fit.FitError, match="speeds"):
        fit.fit_dco(b, k, v, fit.dco_frequency(p, b, k, v))


@pytest.mark.parametrize("change, msg", [
    (lambda b, k, v, f: (b[:4], k[:4], v[:4], f[:4]), "at least 9"),
    (lambda b, k, v, f: (b, k, np.where(v > 0.51, 0.478, v), f), "3 levels"),
    (lambda b, k, v, f: (b, k, np.full_like(v, 0.5035), f), "vreg spans"),
    (lambda b, k, v, f: (np.full_like(b, 9), k, v, f), "two bands"),
    (lambda b, k, v, f: (b, k, v, np.where(np.arange(len(f)) == 3, np.nan, f)), "finite"),
    (lambda b, k, v, f: (b, k, v[:-1], f), "length"),
])
def test_fit_refuses_missing_input(change, msg):
    b, k, v = grid()
    f = fit.dco_frequency(TRUE, b, k, v)
    with pytest.raises(fit.FitError, match=msg):
        fit.fit_dco(*change(b, k, v, f))


def test_edge_delay_known_and_unpaired():
    t_in = np.arange(10) * 166.7e-12
    assert fit.edge_delay(t_in, t_in[2:] + 31e-12, 166.7e-12) == pytest.approx(31e-12)
    with pytest.raises(fit.FitError, match="paired"):
        fit.edge_delay(t_in, np.array([t_in[2] + 31e-12, t_in[5] + 120e-12]), 166.7e-12)
    with pytest.raises(fit.FitError):
        fit.edge_delay([], t_in, 166.7e-12)


def test_flip_lead_known_both_orders():
    leads = [k * 0.25e-12 for k in range(-8, 9)]
    early = [x > -1.6e-12 for x in leads]
    assert fit.flip_lead(leads, early) == pytest.approx(-1.625e-12)
    early = [x > 0.4e-12 for x in leads]                      # the other side of zero
    assert fit.flip_lead(leads, early) == pytest.approx(0.375e-12)
    with pytest.raises(fit.FitError, match="never"):
        fit.flip_lead(leads, [True] * len(leads))
    with pytest.raises(fit.FitError, match="more than once"):
        fit.flip_lead(leads, [False, True, False] + [True] * (len(leads) - 3))


def test_load_missing(tmp_path):
    with pytest.raises(fit.FitError, match="no fit"):
        fit.load(tmp_path / "fit.json")
    (tmp_path / "fit.json").write_text(json.dumps({"corner": "tt_0p70_25c", "tap": 0}))
    with pytest.raises(fit.FitError, match="vdd"):
        fit.load(tmp_path / "fit.json")


def params():
    d = dict(TRUE, rms_pct=0.0, max_pct=0.0)
    return dict(corner="tt_0p70_25c", vdd=0.7, temp=25, tap=0,
                dco={"n24": d, "n12": dict(d, f00=4.4e9)},
                divider=dict(t_div2_ps=20.0, t_divp_ps=40.0),
                detector=dict(flip_ps=-1.625, decision_ps=31.25))


def test_pick_nearest():
    p = params()
    assert fit.pick(p, 24)["f00"] == TRUE["f00"] and fit.pick(p, 20)["f00"] == TRUE["f00"]
    assert fit.pick(p, 12)["f00"] == 4.4e9 and fit.pick(p, 16)["f00"] == 4.4e9
    with pytest.raises(fit.FitError):
        fit.pick(dict(p, dco={}), 24)


def test_blocks_and_centring():
    b = loop.fitted_blocks(params(), 24)
    assert b.t_divp == pytest.approx(40e-12) and b.flip == pytest.approx(-1.625e-12)
    c = loop.centred(b, 9, 67.8, 6.0e9)
    assert loop.dco_frequency(c, 9, 67.8) == pytest.approx(6.0e9, rel=1e-12)
    assert c.dco["kf"] == b.dco["kf"] and c.dco["f00"] != b.dco["f00"]


def test_detector_delays_place_the_flip():
    for flip in (-1.625e-12, 0.8e-12, -0.2e-12):
        d_ref, d_fb = loop.detector_delays(flip)
        assert min(d_ref, d_fb) >= 1e-12
        assert d_fb - d_ref - 0.5e-12 == pytest.approx(flip)


def test_ref_pwl_moves_edges():
    import re
    text = loop.ref_pwl(3, 2, 25e-12, jitter=[0.0, 1e-12, 0.0])
    t = [float(x) for x in re.findall(r"([0-9.e+-]+) 0(?= |\))", text.split("PWL(")[1])][1::2]
    rises = [float(x) for x in re.findall(r"([0-9.e+-]+) \{0.51\*vdd\}", text)]
    want = [2e-9, 6e-9 + 1e-12, 10e-9 + 25e-12]
    assert np.allclose(np.array(rises) - 0.51 * loop.T_EDGE, want, atol=1e-16)


def test_bench_start_code_known():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    b = loop.fitted_blocks(params(), 24)
    band, whole, frac = bench.start_code(b)
    f = loop.dco_frequency(b, band, whole + frac / 64)
    assert f == pytest.approx(6.0e9, abs=loop.dco_frequency(b, band, whole) * b.dco["kf"] / 64)
    assert 0 <= frac < 64
    e = bench.error_transfer(dict(gain_hz=9e6, zero_hz=1.5e6, delay_s=10e-9))
    assert e(np.array([1e3]))[0] < 1e-3 and e(np.array([1e9]))[0] == pytest.approx(1.0, abs=0.1)


# The loop bench's subset: the trim's nine points at one supply, vreg held
def held_grid():
    b, k = np.meshgrid([8, 9, 10], [0, 64, 128], indexing="ij")
    return b.ravel(), k.ravel(), np.full(9, TRUE["vnom"])


def test_held_fit_recovers_known():
    print("fit: held-vreg DCO from nine trim points")
    b, k, v = held_grid()
    true = dict(TRUE, kv=0.0, kv2=0.0, kbv=0.0, kfv=0.0)
    p = fit.fit_dco_held(b, k, v, fit.dco_frequency(true, b, k, v))
    for key in ("f00", "kb", "kf"):
        assert p[key] == pytest.approx(true[key], rel=1e-9), key
    assert p["kv"] == 0.0 and p["vnom"] == pytest.approx(TRUE["vnom"]) and p["max_pct"] < 1e-6


def test_held_fit_refuses_wrong_sign_and_moving_vreg():
    b, k, v = held_grid()
    fast = dict(TRUE, kf=-1.2e-3, kv=0.0, kv2=0.0, kbv=0.0, kfv=0.0)
    with pytest.raises(fit.FitError, match="speeds"):
        fit.fit_dco_held(b, k, v, fit.dco_frequency(fast, b, k, v))
    v_moving = v + np.linspace(0, 0.5e-3, 9)
    with pytest.raises(fit.FitError, match="held-vreg"):
        fit.fit_dco_held(b, k, v_moving, fit.dco_frequency(TRUE, b, k, v_moving))


@pytest.mark.parametrize("change, msg", [
    (lambda b, k, v, f: (b[:6], k[:6], v[:6], f[:6]), "at least 9"),
    (lambda b, k, v, f: (b, k, v, np.where(np.arange(9) == 4, np.nan, f)), "finite"),
    (lambda b, k, v, f: (np.full_like(b, 9), k, v, f), "two bands"),
    (lambda b, k, v, f: (b, k[:-1], v, f), "length"),
])
def test_held_fit_refuses_missing_input(change, msg):
    b, k, v = held_grid()
    f = fit.dco_frequency(TRUE, b, k, v)
    with pytest.raises(fit.FitError, match=msg):
        fit.fit_dco_held(*change(b, k, v, f))


def test_loop_subset_refuses_no_points_before_any_run(tmp_path):
    with pytest.raises(fit.FitError, match="no trim points"):
        fit.run_loop_subset({"name": "tt_0p70_25c", "vdd": 0.7, "temp": 25}, tmp_path, 0, [])
    assert not any(tmp_path.iterdir())


def dco_deck(fine_nets):
    import spice
    return ("* deck\n" + spice.cells() + "Xdco vreg_dco 0 b0 b1 b2 b3 b4 b5 " + " ".join(fine_nets)
            + " ring lartic_dco\n.end\n")


def test_merged_dco_takes_the_instance_nets(tmp_path, monkeypatch):
    print("merged_dco: the dco bench's three fine nets give 7 devices of the 128 units")
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    out = fit.merged_dco(dco_deck(["fA"] + ["fB"] * 63 + ["fC"] * 64), tmp_path)
    include = next(x for x in out.splitlines() if "cells_merged_" in x).split()[1]
    assert "(128 units as 7 devices)" in Path(include).read_text().splitlines()[0]
    # one net for the 64 on and one for the 64 off: two groups a node
    out = fit.merged_dco(dco_deck(["f_on"] * 64 + ["f_off"] * 64), tmp_path)
    include = next(x for x in out.splitlines() if "cells_merged_" in x).split()[1]
    assert "(128 units as 6 devices)" in Path(include).read_text().splitlines()[0]


def test_merged_dco_leaves_other_decks(tmp_path, monkeypatch):
    import spice
    monkeypatch.delenv("LARTIC_MERGE", raising=False)
    plain = "* divider\n" + spice.cells() + "Xd2 vdd 0 clk en rst q qb lartic_div2\n"
    assert fit.merged_dco(plain, tmp_path) == plain
    monkeypatch.setenv("LARTIC_MERGE", "off")
    deck = dco_deck(["fA"] + ["fB"] * 127)
    assert fit.merged_dco(deck, tmp_path) == deck


def test_merged_dco_garbled_instance_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.merged_dco(dco_deck(["fA"] * 127), tmp_path)
    with pytest.raises(fit.FitError):
        fit.merged_dco(dco_deck(["fA"] * 128).replace(".include", "* no include"), tmp_path)
