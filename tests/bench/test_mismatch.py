"""Mismatch copies"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import mismatch  # noqa: E402

CELLS = """* two cells
.subckt inner a b
N1 a b 0 0 nmos_lvt l=20n nfin=1 $ label
N2 a b 0 0 pmos_lvt l=20n nfin=1 delvtrand={dv}
.ends inner
.subckt outer a b
+ k=1
X1 a b inner
X2 b a inner
C1 a 0 1f
.ends outer
"""


def test_every_device_drawn_once_and_instances_apart():
    name, text, draws = mismatch.copy("outer", 7, "s7", CELLS)
    assert name == "outer_s7"
    assert [p for p, _ in draws] == ["outer.X1.N1", "outer.X1.N2", "outer.X2.N1", "outer.X2.N2"]
    assert len({v for _, v in draws}) == 4
    assert text.count(".subckt") == 3
    assert "X1 a b outer_s7_x1" in text and "X2 b a outer_s7_x2" in text
    assert "{dv}" not in text and text.count("delvtrand=") == 4
    assert "$ label" in text and ".subckt outer_s7 a b k=1" in text


def test_draws_fixed_by_seed_and_path():
    a = mismatch.copy("outer", 3, "a", CELLS)[2]
    b = mismatch.copy("outer", 3, "b", CELLS)[2]
    c = mismatch.copy("outer", 4, "a", CELLS)[2]
    assert a == b and a != c


def test_sigma_scales_the_draw():
    v1 = mismatch.draw(1, "x.N1", 15e-3)
    v2 = mismatch.draw(1, "x.N1", 30e-3)
    assert v2 == pytest.approx(2 * v1)


def test_spread_is_the_sigma():
    vals = [mismatch.draw(5, f"c.N{k}", 15e-3) for k in range(4000)]
    mean = sum(vals) / len(vals)
    sd = (sum((v - mean) ** 2 for v in vals) / len(vals)) ** 0.5
    assert abs(mean) < 1e-3 and sd == pytest.approx(15e-3, rel=0.05)


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        mismatch.copy("nocell", 1, "s1", CELLS)


def test_project_cells_copy():
    name, text, draws = mismatch.copy("lartic_ripple4", 1, "s1")
    assert name == "lartic_ripple4_s1" and len(draws) == text.count("delvtrand=")
    assert len(draws) >= 60


def test_either_inline_comment_kept_after_the_offset():
    assert mismatch.with_delvt("N1 a b 0 0 nmos_lvt nfin=1 ; note", 0.01) == \
        "N1 a b 0 0 nmos_lvt nfin=1 delvtrand=1.00000e-02 ; note"
    assert mismatch.with_delvt("N1 a b 0 0 nmos_lvt nfin=1 delvtrand=0.3 $ x", -0.01) == \
        "N1 a b 0 0 nmos_lvt nfin=1 delvtrand=-1.00000e-02 $ x"
