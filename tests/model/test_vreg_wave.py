"""Model vreg waveform"""
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

# Typical-corner figures of the loop bench's subset fit (N = 24, vreg 0.72 of vdd: tap 0 of the
# four-tap regulator, whose fit the case file keeps; tap 1 now), vreg held
PARAMS = json.loads((Path(__file__).resolve().parents[1] / "cases/loop_fit_tt.json").read_text())


def pwl_points(line):
    """Corners of a PWL source line, as (time text, volts)."""
    body = re.search(r"PWL\(([^)]*)\)", line).group(1).split()
    return [(body[i], float(body[i + 1])) for i in range(0, len(body), 2)]


def ramp_wave(t_end=40e-9, rise=20e-6):
    """0.5034 V rising RISE over T_END, with 2 mV of ripple at 6 GHz and at 250 MHz."""
    t = np.arange(0.0, t_end, 2e-12)
    v = 0.5034 + rise * t / t_end + 1e-3 * np.sin(2 * np.pi * 6e9 * t) \
        + 1e-3 * np.sin(2 * np.pi * 250e6 * t)
    return t, v


def test_vreg_pwl_written_and_read_back():
    print("vreg waveform: a ramp under ripple, averaged at each reference mark")
    t, v = ramp_wave()
    marks = loop.ref_times(20, None, 0.0) + loop.REF_CROSS + 1e-12 + loop.T_AFTER
    pts = pwl_points(loop.vreg_pwl(marks, (t, v)))
    assert pts[0][0] == "0"
    times = np.array([float(x) for x, _ in pts])
    inside = marks[marks <= t[-1]]
    assert np.allclose(times[1:], inside, rtol=0, atol=1e-21)
    # the ripple averages out over a reference period; the ramp stays
    levels = np.array([lv for _, lv in pts[1:]])
    want = 0.5034 + 20e-6 * inside / 40e-9
    interior = (inside > loop.T_REF / 2) & (inside < t[-1] - loop.T_REF / 2)
    assert np.allclose(levels[interior], want[interior], rtol=0, atol=0.2e-6)
    # past the waveform's end the PWL holds its last corner
    assert len(pts) - 1 == np.sum(marks <= t[-1]) < len(marks)


def test_vreg_corners_add_no_time_point():
    print("vreg waveform: the deck's vreg corners lie on its own time points")
    b = loop.fitted_blocks(PARAMS, 24)
    s = loop.Start(ratio=24, band=9, fine=67, fine_frac=51, force_gear=2, t_rst=0.5e-9,
                   shift=-0.4e-9, shift_edge=4)
    held, _ = loop.deck(b, s, Path("x.osdi"), Path("x.vvp"), 10)
    assert "Vvreg vreg 0 0.503460" in held
    text, _ = loop.deck(replace(b, vreg_wave=ramp_wave()), s, Path("x.osdi"), Path("x.vvp"), 10)
    vreg = next(x for x in text.splitlines() if x.startswith("Vvreg"))
    marks = next(x for x in text.splitlines() if x.startswith("Vbreak"))
    corners = {x for x, _ in pwl_points(vreg)}
    assert len(corners) == 11 and corners <= {x for x, _ in pwl_points(marks)}
    # the rest of the deck is the held one
    rest = [x for x in text.splitlines() if not x.startswith("Vvreg")]
    assert rest == [x for x in held.splitlines() if not x.startswith("Vvreg")]


def test_vreg_pwl_refuses_a_garbled_wave():
    t, v = ramp_wave(4e-9)
    marks = [2e-9]
    with pytest.raises(ValueError, match="equal length"):
        loop.vreg_pwl(marks, (t, v[:-1]))
    with pytest.raises(ValueError, match="equal length"):
        loop.vreg_pwl(marks, (t[::-1], v))
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(ValueError, match="finite positive"):
        loop.vreg_pwl(marks, (t, v2))


def test_vreg_wave_needs_kv(tmp_path):
    print("vreg waveform: refused with a held-vreg fit, before any run")
    with pytest.raises(spice.BenchError, match="kv"):
        loop.run_fitted(PARAMS, tmp_path, 9, 67, 51, 1, -23e-12, 10, f_start=6.0e9,
                        vreg_wave=ramp_wave(), vreg_start=0.50333)
    params = dict(PARAMS, dco={"n24": dict(PARAMS["dco"]["n24"], kv=2.87)})
    with pytest.raises(spice.BenchError, match="measured at"):
        loop.run_fitted(params, tmp_path, 9, 67, 51, 1, -23e-12, 10, f_start=6.0e9,
                        vreg_wave=ramp_wave())
    assert not list(tmp_path.iterdir())


def test_centred_at_the_start_vreg():
    print("vreg waveform: f00 centred at the start run's vreg, kv about it")
    params = dict(PARAMS, dco={"n24": dict(PARAMS["dco"]["n24"], kv=2.87)})
    b = replace(loop.fitted_blocks(params, 24), vreg=0.50333)
    c = loop.centred(b, 9, 67.8, 6.0e9)
    assert loop.dco_frequency(c, 9, 67.8) == pytest.approx(6.0e9, rel=1e-12)
    up = loop.dco_frequency(replace(c, vreg=0.50333 + 17e-6), 9, 67.8) / 6.0e9 - 1
    assert up == pytest.approx(2.87 * 17e-6 / (1 + 2.87 * (0.50333 - 0.50346)), rel=1e-9)


def test_supply_slope_known():
    print("supply slope: ln f quadratic in vreg, slope known at each tap")
    v = np.array([0.50345, 0.53017, 0.55691, 0.58359])
    lnf = np.log(8.858e9) + 2.867 * (v - v[0]) - 4.962 * (v - v[0]) ** 2
    f = np.exp(lnf)
    assert fit.supply_slope(v, f, v[0]) == pytest.approx(2.867, rel=1e-6)
    assert fit.supply_slope(v, f, v[2]) == pytest.approx(2.867 - 2 * 4.962 * (v[2] - v[0]), rel=1e-6)
    # points in either order
    assert fit.supply_slope(v[::-1], f[::-1], 0.5033) == pytest.approx(
        2.867 - 2 * 4.962 * (0.5033 - v[0]), rel=1e-6)


def test_supply_slope_refusals():
    v = np.array([0.50345, 0.53017, 0.55691, 0.58359])
    f = 8.858e9 * (1 + 2.867 * (v - v[0]))
    with pytest.raises(fit.FitError, match="slows"):
        fit.supply_slope(v, f[::-1], v[0])
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.supply_slope(v[:2], f[:2], v[0])
    with pytest.raises(fit.FitError, match="outside"):
        fit.supply_slope(v, f, 0.495)
    with pytest.raises(fit.FitError, match="spans"):
        fit.supply_slope(v[0] + 1e-3 * np.arange(4) / 4, f, v[0])
    with pytest.raises(fit.FitError, match="finite positive"):
        fit.supply_slope(v, np.array([f[0], np.nan, f[2], f[3]]), v[0])
