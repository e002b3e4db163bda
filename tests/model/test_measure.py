"""Loop figures"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import loop  # noqa: E402

VCD = """$date x $end
$timescale 1 fs $end
$var wire 1 ! ref $end
$var wire 1 " fb $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000
1!
#1500
1"
#2000
0!
x"
"""


def test_read_vcd_known():
    ev = measure.read_vcd(VCD)
    t, v = ev["ref"]
    assert np.allclose(t, [0, 1e-12, 2e-12]) and list(v) == [0, 1, 0]
    t, v = ev["fb"]
    assert np.allclose(t, [0, 1.5e-12, 2e-12]) and list(v) == [0, 1, -1]
    assert np.allclose(measure.rising(ev["ref"]), [1e-12])


@pytest.mark.parametrize("bad, msg", [
    (VCD.replace("$timescale 1 fs $end\n", ""), "timescale"),
    (VCD.replace("#2000", "#500"), "back"),
    (VCD + "1?\n", "unknown id"),
    (VCD.replace("$var wire 1 \" fb $end", "$var wire 8 \" fb $end"), "scalars"),
    (VCD + "garbage\n", "unexpected"),
])
def test_read_vcd_wrong(bad, msg):
    with pytest.raises(measure.VcdError, match=msg):
        measure.read_vcd(bad)


def test_level_at():
    ev = (np.array([0.0, 1.0, 3.0]), np.array([0, 1, 0]))
    assert list(measure.level_at(ev, np.array([-1, 0.5, 1.0, 2.9, 5.0]))) == [0, 0, 1, 1, 0]


def test_runs_and_changes_known():
    e = [1, 1, 1, -1, -1, 1, -1, -1, -1, -1]
    assert measure.longest_run(e) == 4
    assert measure.sign_changes(e) == 3
    assert measure.longest_run([]) == 0 and measure.sign_changes([1]) == 0


def test_moving_average_known():
    ma = measure.moving_average([1, 2, 3, 4, 5], 2)
    assert np.isnan(ma[0]) and np.allclose(ma[1:], [1.5, 2.5, 3.5, 4.5])
    ma = measure.moving_average([np.nan, 1, 3, 5], 2)       # a gap spoils only its windows
    assert np.isnan(ma[1]) and np.allclose(ma[2:], [2, 4])
    with pytest.raises(ValueError):
        measure.moving_average([1, 2], 0)


def _rec(n, t_fb_offset, lock_from):
    t_ref = 4e-9 * np.arange(n)
    return dict(t_ref=t_ref, fb_to_ref=t_ref - (t_ref + t_fb_offset(np.arange(n))),
                lock=np.arange(n) >= lock_from)


def test_lock_ppm_known():
    # fb period 4 ns * (1 - 100e-6): the DCO is 100 ppm fast
    n = 100
    rec = _rec(n, lambda k: -k * 4e-9 * 100e-6, lock_from=50)
    ppm = measure.lock_ppm(rec, n, 24)
    assert ppm == pytest.approx(100.0, rel=1e-3)


def test_lock_ppm_wrong():
    n = 100
    rec = _rec(n, lambda k: 0 * k, lock_from=n - 10)     # lock only 10 cycles: no figure
    assert measure.lock_ppm(rec, n, 24) is None
    rec = _rec(n, lambda k: 0 * k, lock_from=0)
    rec["fb_to_ref"][n - 1] = np.nan                       # no fb edge near ref: no figure
    assert measure.lock_ppm(rec, n, 24) is None


def test_lock_ppm_window_before_lock():
    # the 32 cycles that raise lock at cycle 60: 250 ppm slow, lock not yet asserted
    n = 100
    rec = _rec(n, lambda k: k * 4e-9 * 250e-6, lock_from=60)
    assert measure.lock_ppm(rec, 60, 24) is None
    ppm = measure.lock_ppm(rec, 60, 24, need_lock=False)
    assert ppm == pytest.approx(-250.0, rel=1e-3)
    assert measure.lock_ppm(rec, 20, 24, need_lock=False) is None      # window before the run


# ---- times from the waveforms ----
def _edges(t, times, vdd=0.7, ramp=10e-12):
    """A waveform rising through vdd/2 at each of TIMES and falling 2 ns later."""
    v = np.zeros_like(t)
    for x in times:
        v += vdd * np.clip((t - x) / ramp + 0.5, 0, 1) - vdd * np.clip((t - x - 2e-9) / ramp + 0.5, 0, 1)
    return v


def test_crossings_known_between_time_points():
    print("measure: rising crossings on a 3.3 ps grid, off the grid")
    t = np.arange(0, 12e-9, 3.3e-12)
    rises = np.array([1.0011e-9, 5.0027e-9, 9.0002e-9])
    got = measure.crossings(t, _edges(t, rises), 0.35)
    assert np.allclose(got, rises, rtol=0, atol=1e-15)
    # falling edges 2 ns later are not counted; a higher level crosses later on the ramp
    assert len(got) == 3
    assert np.allclose(measure.crossings(t, _edges(t, rises), 0.4375), rises + 1.25e-12, rtol=0, atol=1e-15)


@pytest.mark.parametrize("t, v", [
    (np.arange(4.0), np.arange(3.0)),                   # unequal lengths
    (np.arange(1.0), np.arange(1.0)),                   # one point
    (np.arange(4.0), np.array([0, np.nan, 1, 0])),      # a value lost
    (np.array([0, 2, 1, 3.0]), np.array([0, 1, 0, 1.0])),   # time runs back
])
def test_crossings_refuse_garbled(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_fb_to_ref_crossings_known_and_signed():
    print("measure: fb-to-ref from crossings, fb first and fb last, digital edges a step late")
    t_ref = 2e-9 + 4e-9 * np.arange(5)
    lead = np.array([5e-12, -7e-12, 12.5e-12, -0.4e-12, 26.3e-12])      # > 0: fb rose first
    late = np.array([3.2e-12, 0.1e-12, 1.7e-12, 3.3e-12, 2.0e-12])      # the bridge's lag
    got_ref, got = measure.fb_to_ref_crossings(t_ref + late, t_ref, t_ref - lead)
    assert np.allclose(got_ref, t_ref, rtol=0, atol=1e-18)
    assert np.allclose(got, lead, rtol=0, atol=1e-18)
    # ref and fb swapped: every sign turns
    _, swapped = measure.fb_to_ref_crossings(t_ref - lead, t_ref - lead, t_ref)
    assert np.allclose(swapped, -lead, rtol=0, atol=1e-18)


def test_fb_to_ref_crossings_missing_edges():
    t_ref = 2e-9 + 4e-9 * np.arange(4)
    _, got = measure.fb_to_ref_crossings(t_ref, t_ref, t_ref[:2] - 5e-12)
    assert np.allclose(got[:2], 5e-12) and np.all(np.isnan(got[2:]))
    _, none = measure.fb_to_ref_crossings(t_ref, t_ref, [])
    assert np.all(np.isnan(none))
    with pytest.raises(ValueError, match="within 10 ps"):
        measure.fb_to_ref_crossings(t_ref + 11e-12, t_ref, t_ref)
    with pytest.raises(ValueError, match="no rising reference"):
        measure.fb_to_ref_crossings(t_ref, [], t_ref)


def test_recovery_and_hold():
    ma = np.array([0.0] * 10 + [25.0, 20, 10, 4, 2, 1, 0, 0, 0, 0, 0])
    assert measure.recovery_cycles(ma, 10, 0.0, 25.0, frac=0.1, hold=4) == 4
    assert measure.recovery_cycles(np.full(30, 25.0), 10, 0.0, 25.0) is None
    assert measure.lock_held([1, 1, 1, 0, 1], 0, 3) and not measure.lock_held([1, 1, 1, 0, 1], 0, 5)


@pytest.mark.parametrize("m", range(6, 13))
def test_divider_period_and_duty(m):
    s = measure.johnson_sequence(m, 4 * m)
    assert s[m:2 * m] == s[2 * m:3 * m]                   # period M after the first
    assert sum(s[m:2 * m]) == m // 2                      # high floor(M/2) of M
    assert s[0] == 1                                      # fb rises at the first clock


def test_divider_wrong():
    with pytest.raises(ValueError):
        measure.johnson_sequence(2, 10)


def test_trimmed_start_known():
    p = loop.PLACEHOLDER_TT
    band, fine, resid = loop.trimmed_start(p, 0.56, 24, 0.0)
    f = p["f00"] / (1 + p["kb"] * band + p["kf"] * (fine - resid))
    assert f == pytest.approx(6.0e9, rel=1e-9)
    assert 0 <= fine <= 128 and abs(resid) <= 0.5


def test_trimmed_start_wrong():
    p = dict(loop.PLACEHOLDER_TT, f00=3.0e9)               # cannot reach 6 GHz
    with pytest.raises(ValueError):
        loop.trimmed_start(p, 0.56, 24, 0.0)


def test_logic_lines_ports():
    lines = loop.logic_lines(Path("x.vvp"), 24, 2, 73)
    inst = next(l for l in lines if l.startswith("Alogic"))
    din, dout = [g.split() for g in re.findall(r"\[([^\]]*)\]", inst)]
    assert len(din) == 32 and din[-1] == "d_ref" and din[0] == "d_zero"   # MSB first
    assert din[31 - 29] == "d_zero"                                       # not forced
    assert len(dout) == 176 and dout[0] == "d_o175" and dout[-1] == "d_o0"
    with pytest.raises(ValueError):
        loop.logic_lines(Path("x.vvp"), 23, 2, 73)


def test_logic_lines_forced_tracking():
    lines = loop.logic_lines(Path("x.vvp"), 24, 2, 73, fine_frac=33, force_gear=2)
    inst = next(l for l in lines if l.startswith("Alogic"))
    din = list(reversed(re.findall(r"\[([^\]]*)\]", inst)[0].split()))   # LSB first
    bits = lambda lo, w: sum((din[lo + i] == "d_one") << i for i in range(w))
    assert bits(10, 8) == 73 and bits(23, 6) == 33                    # code 73 + 33/64
    assert bits(29, 1) == 1 and bits(30, 2) == 2                      # forced tracking
    with pytest.raises(ValueError):
        loop.logic_lines(Path("x.vvp"), 24, 2, 73, fine_frac=64)
    with pytest.raises(ValueError):
        loop.logic_lines(Path("x.vvp"), 24, 2, 73, force_gear=3)


# ---- model agreement (R7) ----
def _response(n, start, tau, offset=0.0):
    k = np.arange(n)
    return start * np.exp(-k / tau) + offset


def test_step_gap_known_both_orders():
    a = _response(80, 26e-12, 12.0)
    b = _response(80, 26e-12, 12.0, offset=1.3e-12)        # 1.3 ps apart: 5 %
    assert measure.step_gap_pct(a, b, 26e-12) == pytest.approx(5.0, rel=1e-9)
    assert measure.step_gap_pct(b, a, 26e-12) == pytest.approx(5.0, rel=1e-9)
    assert measure.step_gap_pct(a, b, -26e-12) == pytest.approx(5.0, rel=1e-9)
    # twice as slow a response is a large gap, not a small one
    slow = _response(80, 26e-12, 24.0)
    assert measure.step_gap_pct(a, slow, 26e-12) > 20.0
    # a swapped sign is the whole response apart
    assert measure.step_gap_pct(a, -a, 26e-12) > 100.0


def test_step_gap_skips_gaps_and_refuses_missing():
    a = _response(80, 26e-12, 12.0)
    b = a.copy()
    b[40] = np.nan                                      # one missing edge
    assert measure.step_gap_pct(a, b, 26e-12) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.step_gap_pct(a[:10], b[:10], 26e-12)   # shorter than the average
    with pytest.raises(ValueError):
        measure.step_gap_pct(a, b, 0.0)
    with pytest.raises(ValueError):
        measure.step_gap_pct(a, np.full(80, np.nan), 26e-12)


def test_first_crossing_known_and_wrong():
    ma = np.array([np.nan, np.nan, 20.0, 10.0, 1.0, -2.0, 3.0])
    assert measure.first_crossing(ma) == 5
    assert measure.first_crossing(-ma) == 5
    with pytest.raises(ValueError):
        measure.first_crossing(np.array([np.nan, 3.0, 2.0]))
    with pytest.raises(ValueError):
        measure.first_crossing(np.full(4, np.nan))


# ---- jitter transfer and jitter ----
def _lowpass(x, alpha):
    y = np.zeros_like(x)
    for i in range(1, len(x)):
        y[i] = y[i - 1] + alpha * (x[i] - y[i - 1])
    return y


def test_bandwidth_known_lowpass():
    print("bandwidth: white x through a first-order low-pass of known corner")
    rng = np.random.default_rng(7)
    x = 1e-12 * rng.standard_normal(8192)
    alpha = 0.2
    # -3 dB of y[k] = y[k-1] + a (x[k] - y[k-1]), sampled at 250 MHz
    w = np.linspace(1e-4, np.pi, 200000)
    h = alpha / np.abs(1 - (1 - alpha) * np.exp(-1j * w))
    f3 = w[np.argmax(h < 1 / np.sqrt(2))] / (2 * np.pi * 4e-9)
    f, H = measure.jitter_transfer(x, _lowpass(x, alpha))
    bw = measure.bandwidth_3db(f, H)
    assert bw == pytest.approx(f3, rel=0.08)
    # the sign of y does not change |H|; half the corner is found as half
    assert measure.bandwidth_3db(*measure.jitter_transfer(x, -_lowpass(x, alpha))) == pytest.approx(bw, rel=1e-9)
    slow = measure.bandwidth_3db(*measure.jitter_transfer(x, _lowpass(x, alpha / 2)))
    assert slow == pytest.approx(bw / 2, rel=0.15)


def test_bandwidth_wrong():
    x = np.random.default_rng(1).standard_normal(1024)
    with pytest.raises(ValueError):
        measure.jitter_transfer(np.zeros(1024), x)             # no excitation
    with pytest.raises(ValueError):
        measure.jitter_transfer(x, x[:-1])
    with pytest.raises(ValueError):
        measure.jitter_transfer(x[:200], x[:200])
    with pytest.raises(ValueError, match="never"):
        measure.bandwidth_3db(*measure.jitter_transfer(x, x))   # all-pass: no -3 dB
    with pytest.raises(ValueError, match="lowest"):
        measure.bandwidth_3db([1e6, 2e6], [0.1, 0.05])


def test_bandwidth_reads_the_last_fall_both_orders():
    f = np.array([1, 2, 3, 4, 5, 6, 7, 8]) * 1e6
    db = np.array([2.0, 1.0, -4.0, -1.0, -2.0, -5.0, -9.0, -12.0])    # a dip, then the fall
    h = 10 ** (db / 20)
    bw = measure.bandwidth_3db(f, h)
    assert 5e6 < bw < 6e6
    # the dip moved above the fall: the fall is still read
    db2 = np.array([2.0, 1.0, 0.0, -1.0, -2.0, -5.0, -1.0, -12.0])
    assert 7e6 < measure.bandwidth_3db(f, 10 ** (db2 / 20)) < 8e6


def test_fit_loop_known_and_wrong():
    print("loop fit: a known type-2 loop, then noise")
    f = np.arange(1, 64) * 1.953125e6
    true = dict(gain_hz=9e6, zero_hz=1.5e6, delay_s=10e-9)
    h = measure.loop_transfer(f, **true)
    p = measure.fit_loop(f, h)
    assert p["gain_hz"] == pytest.approx(9e6, rel=0.03)
    assert p["delay_s"] == pytest.approx(10e-9, abs=0.2e-9)
    assert p["rms"] < 0.02
    rng = np.random.default_rng(4)
    noisy = h + 0.1 * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f)))
    assert measure.fit_loop(f, noisy)["gain_hz"] == pytest.approx(9e6, rel=0.15)
    # half the gain is found as half
    assert measure.fit_loop(f, measure.loop_transfer(f, 4.5e6, 0.75e6, 10e-9))["gain_hz"] == \
        pytest.approx(4.5e6, rel=0.03)
    with pytest.raises(ValueError, match="misfit"):
        measure.fit_loop(f, -h)                                   # a swapped sign fits no loop
    with pytest.raises(ValueError):
        measure.fit_loop(f[:4], h[:4])


def test_smooth_known():
    h = np.array([1, 2, 3, 4, 5], dtype=complex)
    assert np.allclose(measure.smooth(h, 3), [1.5, 2, 3, 4, 4.5])
    assert np.allclose(measure.smooth(h, 1), h)


def test_integrated_jitter_known():
    n = 4096
    k = np.arange(n)
    f0 = 100 * 250e6 / n                                      # a bin: 6.1 MHz
    y = 2e-12 * np.sin(2 * np.pi * f0 * k * 4e-9)             # 2 ps peak: 1.414 ps rms
    assert measure.integrated_jitter(y, 1e6, 125e6) == pytest.approx(np.sqrt(2) * 1e-12, rel=0.01)
    assert measure.integrated_jitter(y, 10e6, 125e6) < 0.05e-12   # outside the band
    rng = np.random.default_rng(2)
    w = 1e-12 * rng.standard_normal(n)                        # white: half the power below 62.5 MHz
    assert measure.integrated_jitter(w, 0, 62.5e6) == pytest.approx(1e-12 / np.sqrt(2), rel=0.05)
    with pytest.raises(ValueError):
        measure.integrated_jitter(y[:8], 1e6, 125e6)
    with pytest.raises(ValueError):
        measure.integrated_jitter(y, 200e6, 300e6)


def test_displacement_known_and_wrong():
    t = 2e-9 + 4e-9 * np.arange(10) + np.array([0, 1, 0, -1, 0, 1, 0, -1, 0, 0]) * 1e-12
    x = measure.displacement(t)
    assert np.allclose(x, np.array([0, 1, 0, -1, 0, 1, 0, -1, 0, 0]) * 1e-12 - 0.0)
    with pytest.raises(ValueError):
        measure.displacement(np.delete(t, 4))                  # a missing edge
