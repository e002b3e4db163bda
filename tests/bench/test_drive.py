"""Drive bench measures"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import drive  # noqa: E402
import spice  # noqa: E402

F0 = 5e9
T_EVENT = 8e-9


def _edges(step=0.0, bumps=(), drift=0.0, t_end=20e-9):
    """Rising edges of a clock at F0 that moves at T_EVENT to F0 (1 + step) (1 + drift t)
    times (1 + sum of bumps a exp(-((t - at) / width)^2 / 2)), each bump (a, at, width) or
    (a, 'exp', tau) for a exp(-t / tau); phase integrated on a 0.02 ps grid."""
    t = np.arange(0.0, t_end, 0.02e-12)
    x = t - T_EVENT
    f = np.full_like(t, F0)
    after = x >= 0
    g = np.ones_like(t)
    for a, at, width in bumps:
        if at == "exp":
            g += np.where(after, a * np.exp(-np.clip(x, 0, None) / width), 0.0)
        else:
            g += a * np.exp(-0.5 * ((x - at) / width) ** 2)
    f = np.where(after, F0 * (1 + step) * (1 + drift * x), f) * g
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    k = np.arange(1, int(phase[-1]))
    return np.interp(k, phase, t)


def test_rising_follows_a_moving_level():
    # a sine about half a supply that steps 35 mV: crossings of the moving half stay on the
    # sine's own zero crossings, a fixed level would move them
    t = np.arange(0.0, 4e-9, 0.1e-12)
    vdd = np.where(t < 2.05e-9, 0.70, 0.735)
    v = 0.5 * vdd + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    got = drive.rising(t, v, 0.5 * vdd)
    assert np.allclose(got, [1e-9, 2e-9, 3e-9], atol=0.05e-12)
    fixed = drive.rising(t, v, 0.35)
    assert abs(fixed[2] - 3e-9) > 5e-12


@pytest.mark.parametrize("bad", ["nan", "back", "short"])
def test_rising_refuses_a_garbled_waveform(bad):
    t = np.arange(0.0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * 5e9 * t)
    if bad == "nan":
        v[10] = np.nan
    elif bad == "back":
        t[20] = t[19]
    else:
        v = v[:-1]
    with pytest.raises(spice.BenchError):
        drive.rising(t, v, 0.0)


def test_transient_reads_a_step_with_a_decaying_overshoot():
    # +1 % step, then +1 % more decaying with 0.5 ns: the clock runs ahead by d tau = 5 ps;
    # a run of 4 periods (4T = 0.79 ns) from x averages d tau / 4T (1 - exp(-4T / tau))
    # exp(-x / tau) = 0.0050 exp(-x / tau), over 0.045 % up to x = 1.21 ns: settled at 2.0 ns
    m = drive.transient(_edges(step=0.01, bumps=[(0.01, "exp", 0.5e-9)]), T_EVENT)
    assert m["f_before"] == pytest.approx(F0, rel=1e-6)
    assert m["step"] == pytest.approx(0.01, abs=2e-5)
    # the first period averages the overshoot: d tau / T (1 - exp(-T / tau)), T = 1 / 1.01 F0
    T = 1 / (1.01 * F0)
    assert m["size"] == pytest.approx(0.01 * 0.5e-9 / T * (1 - np.exp(-T / 0.5e-9)), rel=0.02)
    assert m["duration"] == pytest.approx(2.0e-9, abs=0.2e-9)
    assert m["phase"] == pytest.approx(-5e-12, rel=0.05)


def test_transient_signs_a_dip_and_a_late_clock():
    # a dip gives a negative size and a clock that falls behind
    m = drive.transient(_edges(bumps=[(-0.02, 1.1e-9, 0.3e-9)]), T_EVENT)
    assert m["step"] == pytest.approx(0.0, abs=2e-5)
    # the period centred on the dip averages it: a (1 - T^2 / 24 w^2)
    assert m["size"] == pytest.approx(-0.02 * (1 - 0.2 ** 2 / (24 * 0.3 ** 2)), rel=0.01)
    assert m["size_at"] == pytest.approx(1.1e-9, abs=0.02e-9)
    # phase: -a width sqrt(2 pi) = +15.0 ps late
    assert m["phase"] == pytest.approx(0.02 * 0.3e-9 * np.sqrt(2 * np.pi), rel=0.05)


@pytest.mark.parametrize("first, second", [(0.004, -0.008), (-0.008, 0.004), (-0.004, 0.008),
                                           (0.008, -0.004)])
def test_transient_takes_the_larger_departure_in_either_order(first, second):
    m = drive.transient(_edges(bumps=[(first, 1.0e-9, 0.3e-9), (second, 2.6e-9, 0.3e-9)]), T_EVENT)
    big = first if abs(first) > abs(second) else second
    assert m["size"] == pytest.approx(big, rel=0.1)
    assert m["size_at"] == pytest.approx(1.0e-9 if big == first else 2.6e-9, abs=0.2e-9)


def test_transient_follows_the_trend_of_a_slow_drift():
    # 0.1 %/ns after a -2 % step: the step is the line at the event, with no transient
    m = drive.transient(_edges(step=-0.02, drift=1e6, t_end=24e-9), T_EVENT)
    assert m["step"] == pytest.approx(-0.02, abs=5e-5)
    assert m["slope"] == pytest.approx(1e6, rel=0.02)
    assert m["duration"] == 0.0
    assert abs(m["phase"]) < 0.2e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_trend_splits_the_three_paths(sign):
    # 0.05 % at once, 0.5 % through 100 ns, 5.7 % in all through 8 us, either way
    a, b, tau_b, total, tau_r = 5e-4 * sign, 5e-3 * sign, 100e-9, 0.057 * sign, 8e-6
    x0 = np.arange(0.0, 200e-9, 0.1e-12)
    g = 1 + a + b * (1 - np.exp(-x0 / tau_b)) + (total - a - b) * (1 - np.exp(-x0 / tau_r))
    f = np.concatenate([np.full(int(T_EVENT / 0.1e-12), F0), F0 * g])
    t = np.arange(len(f)) * 0.1e-12
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    m = drive.transient(edges, T_EVENT, trend_from=2e-9, trend=drive.supply_trend(total, tau_r))
    assert m["step"] == pytest.approx(a, rel=0.03)
    assert m["bias"] == pytest.approx(b, rel=0.01)
    assert m["tau_bias"] == pytest.approx(tau_b, rel=0.03)
    assert m["slow"] == pytest.approx(total - a - b, rel=1e-3)
    assert m["fit_rms"] < 5e-6
    assert m["duration"] == 0.0


def test_supply_trend_refuses_a_path_beyond_its_search():
    # a drift with no bias path: its time constant runs to the search's end
    x = np.linspace(0, 200e-9, 1000)
    f = 6e9 * (1 + 0.01 * x / 200e-9)
    with pytest.raises(spice.BenchError):
        drive.supply_trend(0.0, 8e-6, taus=[20e-9, 50e-9, 100e-9])(x, f, 6e9)


def test_transient_refuses_too_few_periods():
    e = _edges(t_end=10e-9)
    with pytest.raises(spice.BenchError):
        drive.transient(e, T_EVENT)
    with pytest.raises(spice.BenchError):
        drive.transient(e[e > 6e-9], T_EVENT)
    with pytest.raises(spice.BenchError):
        drive.periods([1e-9, 2e-9, 1.5e-9, 3e-9])


def test_code_for_reads_a_period_linear_in_the_code():
    # 200 ps at fine 0, 250 ps at fine 128: 225 ps is fine 64
    assert drive.code_for(1 / 225e-12, 5e9, 4e9) == pytest.approx(64.0)
    assert drive.code_for(1 / 240e-12, 5e9, 4e9) == pytest.approx(102.4)
    with pytest.raises(spice.BenchError):
        drive.code_for(5.5e9, 5e9, 4e9)
    with pytest.raises(spice.BenchError):
        drive.code_for(4.5e9, 4e9, 5e9)


def test_scheduled_drivers_switch_the_hop_lines_on_one_edge():
    # 15 fine 113 -> 16 fine 100: band4's input rises, bands 0..3 fall; units 100..112 off
    lines, nets = drive.scheduled_drivers([(0.0, 15, 113), (8e-9, 16, 100)])
    text = "\n".join(lines)
    assert len(nets) == 134 and nets[:6] == [f"band{i}" for i in range(6)]
    pwl = {m.group(1): m.group(2) for m in re.finditer(r"^Vin_(\S+) \S+ 0 PWL\((.*)\)$", text, re.M)}
    held = {m.group(1): m.group(2) for m in re.finditer(r"^Vin_(\S+) \S+ 0 (\S+)$", text, re.M)}
    assert pwl["band4"].startswith("0 0 8.000000000e-09 0 ")
    assert pwl["band4"].endswith("{vsup}")
    for i in range(4):
        assert pwl[f"band{i}"].startswith("0 {vsup} 8.000000000e-09 {vsup}")
        assert pwl[f"band{i}"].endswith(" 0")
    assert held["band5"] == "0" and "band5" not in pwl
    # every unit has one driver; the drivers' fingers add up to the 128 units
    sizes = [int(k) for k in re.findall(r"^Xdf\d+ .* k=(\d+)$", text, re.M)]
    assert sum(sizes) == 128
    switched = [n for n in set(nets[6:]) if n in pwl and pwl[n].endswith(" 0") and pwl[n].startswith("0 {vsup}")]
    assert all(n in pwl or n in held for n in nets[6:])
    assert sum(nets[6:].count(n) for n in switched) == 13
    with pytest.raises(ValueError):
        drive.scheduled_drivers([(0.0, 64, 0)])


def test_load_refuses_missing_garbled_and_short_runs(tmp_path):
    p = tmp_path / "run.dat"
    with pytest.raises(spice.BenchError):
        drive.load(p, 1e-9)
    p.write_text("0 0.1 0.2 0.5 0.7\n1e-9 0.2 0.3 0.5 0.7\n")
    assert drive.load(p, 1e-9).shape == (2, 5)
    with pytest.raises(spice.BenchError):
        drive.load(p, 2e-9)
    p.write_text("0 0.1 0.2 0.5\n1e-9 0.2 0.3 0.5\n")
    with pytest.raises(spice.BenchError):
        drive.load(p, 1e-9)
    p.write_text("0 0.1 0.2 0.5 0.7\n1e-9 nan 0.3 0.5 0.7\n")
    with pytest.raises(spice.BenchError):
        drive.load(p, 1e-9)
    p.write_text("0 0.1 0.2 0.5 0.7\n1e-9 x 0.3 0.5 0.7\n")
    with pytest.raises(spice.BenchError):
        drive.load(p, 1e-9)
