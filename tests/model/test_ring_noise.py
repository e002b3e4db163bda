"""Ring phase noise"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import ring_noise as rn  # noqa: E402

F0 = 6.0e9
T = 1 / F0
GRID = np.logspace(3, 9, 61)


def close_db(a, b, tol_db=0.05):
    return np.all(np.abs(np.asarray(a) - np.asarray(b)) < tol_db)


# ---------------------------------------------------------------- jitter
def test_jitter_pure_inverse_square_known():
    # L = L0 (f1/f)^2: sigma_phi^2 = 2 L0 f1^2 (1/a - 1/b)
    L0, f1, a, b = 1e-10, 1e6, 1e4, 125e6
    L = 10 * np.log10(L0 * (f1 / GRID) ** 2)
    want = np.sqrt(2 * L0 * f1 ** 2 * (1 / a - 1 / b)) / (2 * np.pi * F0) * 1e12
    got = rn.jitter_rms_ps(GRID, L, lambda f: np.ones_like(f), a, b, carrier_hz=F0)
    print(f"1/f^2 jitter: {got:.5f} ps, analytic {want:.5f} ps")
    assert got == pytest.approx(want, rel=2e-3)


def test_jitter_through_highpass_known():
    # S_phi |H|^2 = 2 L0 f1^2 / (f^2 + fc^2): integral 2 L0 f1^2 / fc (atan(b/fc) - atan(a/fc))
    L0, f1, fc, a, b = 1e-10, 1e6, 10e6, 1e4, 125e6
    L = 10 * np.log10(L0 * (f1 / GRID) ** 2)
    var = 2 * L0 * f1 ** 2 / fc * (np.arctan(b / fc) - np.arctan(a / fc))
    want = np.sqrt(var) / (2 * np.pi * F0) * 1e12
    got = rn.jitter_rms_ps(GRID, L, rn.highpass_first_order(fc), a, b, carrier_hz=F0)
    print(f"high-passed jitter: {got:.5f} ps, analytic {want:.5f} ps")
    assert got == pytest.approx(want, rel=2e-3)


def test_jitter_catches_factor_of_two():
    L = 10 * np.log10(1e-10 * (1e6 / GRID) ** 2)
    one = rn.jitter_rms_ps(GRID, L, lambda f: np.ones_like(f), 1e4, 125e6, carrier_hz=F0)
    two = rn.jitter_rms_ps(GRID, L + 10 * np.log10(2), lambda f: np.ones_like(f), 1e4, 125e6, carrier_hz=F0)
    assert two / one == pytest.approx(np.sqrt(2), rel=1e-3)
    # the loop's transfer lowers it, never raises it
    hp = rn.jitter_rms_ps(GRID, L, rn.highpass_first_order(10e6), 1e4, 125e6, carrier_hz=F0)
    assert hp < 0.5 * one


def test_jitter_refuses_band_outside_data_and_garbled():
    L = -100 - 20 * np.log10(GRID / 1e6)
    flat = lambda f: np.ones_like(f)  # noqa: E731
    with pytest.raises(rn.NoiseInputError):
        rn.jitter_rms_ps(GRID, L, flat, 1e2, 125e6, carrier_hz=F0)
    with pytest.raises(rn.NoiseInputError):
        rn.jitter_rms_ps(GRID, L[:-1], flat, 1e4, 125e6, carrier_hz=F0)
    bad = L.copy()
    bad[10] = np.nan
    with pytest.raises(rn.NoiseInputError):
        rn.jitter_rms_ps(GRID, bad, flat, 1e4, 125e6, carrier_hz=F0)
    with pytest.raises(rn.NoiseInputError):
        rn.jitter_rms_ps(GRID[::-1], L, flat, 1e4, 125e6, carrier_hz=F0)


# ---------------------------------------------------------------- phase noise from the ISF
def test_white_known_hajimiri_lee():
    # Gamma = sin x, q_max 30 fC: L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2), Gamma_rms^2 = 1/2
    n, q_max, S = 360, 30e-15, 1e-22
    x = 2 * np.pi * np.arange(n) / n
    g = np.sin(x) / q_max
    f = np.array([1e6, 1e7, 1e8])
    want = 10 * np.log10(0.5 * S / (2 * q_max ** 2 * (2 * np.pi * f) ** 2))
    got = rn.phase_noise_dbc(g, np.full(n, S), f)
    print(f"white: {got} dBc/Hz, analytic {want}")
    assert close_db(got, want, 0.01)
    # a factor of two in the PSD is 3 dB
    assert close_db(rn.phase_noise_dbc(g, np.full(n, 2 * S), f) - got, 10 * np.log10(2), 0.01)


def test_white_weights_noise_where_isf_is():
    # noise only where Gamma is large against only where it is zero
    n = 360
    x = 2 * np.pi * np.arange(n) / n
    g = np.sin(x) / 30e-15
    at_peak = np.where(np.abs(np.sin(x)) > 0.9, 1e-22, 0.0)
    at_zero = np.where(np.abs(np.sin(x)) < 0.1, 1e-22, 0.0)
    hi = rn.phase_noise_dbc(g, at_peak, 1e6)
    lo = rn.phase_noise_dbc(g, at_zero, 1e6)
    assert hi > lo + 15


def test_flicker_sees_the_mean_known():
    # g = sin x, a device on for the first half cycle only:
    # mean(g sqrt S) = sqrt(S0) / pi; L = S0 / pi^2 (f/f_at)^-1 / (2 (2 pi f)^2)
    n, S0, f_at = 720, 1e-20, 1e5
    x = 2 * np.pi * np.arange(n) / n
    g = np.sin(x) / 30e-15
    s = np.where(x < np.pi, S0, 0.0)
    f = np.array([1e6, 1e7])
    want = 10 * np.log10(S0 / 30e-15 ** 2 / np.pi ** 2 * (f / f_at) ** -1 / (2 * (2 * np.pi * f) ** 2))
    got = rn.phase_noise_dbc(g, s, f, flicker_exponent=1.0, psd_at_hz=f_at)
    print(f"flicker half cycle: {got}, analytic {want}")
    assert close_db(got, want, 0.02)
    # on all cycle long, a symmetric ISF averages it away
    even = rn.phase_noise_dbc(g, np.full(n, S0), f, flicker_exponent=1.0, psd_at_hz=f_at)
    assert np.all(even < got - 40)


def test_flicker_sources_add_as_powers():
    n = 64
    g = np.ones(n) * 1e13
    s = np.full(n, 1e-20)
    one = rn.phase_noise_dbc(g, s, 1e6, flicker_exponent=1.0, psd_at_hz=1e5)
    two = rn.phase_noise_dbc(np.vstack([g, g]), np.vstack([s, s]), 1e6, flicker_exponent=1.0, psd_at_hz=1e5)
    assert close_db(two - one, 10 * np.log10(2), 0.01)


def test_phase_noise_refuses_garbled():
    g = np.ones(36)
    with pytest.raises(rn.NoiseInputError):
        rn.phase_noise_dbc(g, np.ones(35), 1e6)
    with pytest.raises(rn.NoiseInputError):
        rn.phase_noise_dbc(g, -np.ones(36), 1e6)
    s = np.ones(36)
    s[3] = np.inf
    with pytest.raises(rn.NoiseInputError):
        rn.phase_noise_dbc(g, s, 1e6)
    with pytest.raises(rn.NoiseInputError):
        rn.phase_noise_dbc(g, np.ones(36), 0.0)
    with pytest.raises(rn.NoiseInputError):
        rn.phase_noise_dbc(g, np.ones(36), 1e6, flicker_exponent=5.0)


def test_supply_known():
    # Kvreg 20 GHz/V, 1e-15 V^2/Hz at 1 MHz: L = Kv^2 Sv / f^2 / 2 = 2e-7
    got = rn.supply_phase_noise_dbc(20e9, np.array([1e-15]), np.array([1e6]))
    assert got[0] == pytest.approx(10 * np.log10(2e-7), abs=1e-6)
    with pytest.raises(rn.NoiseInputError):
        rn.supply_phase_noise_dbc(20e9, np.array([1e-15, 1e-15]), np.array([1e6]))


def test_sum_dbc():
    assert rn.sum_dbc(-100.0, -100.0) == pytest.approx(-100 + 10 * np.log10(2))
    assert rn.sum_dbc(-90.0, -120.0) == pytest.approx(-89.9957, abs=1e-3)


# ---------------------------------------------------------------- the ISF from kicks
def synthetic_runs(shifts_rad, settle_cycles=1.5):
    """Crossings every T/6 for both runs; the kicked run leads by the running sum of
    the shifts after each kick (kicks 3.34 cycles apart)."""
    kicks = 2e-9 + np.arange(len(shifts_rad)) * 3.344 * T
    ref = np.arange(0.0, kicks[-1] + 3.3 * T, T / 6) + 0.013e-12
    lead = np.zeros_like(ref)
    for t, p in zip(kicks, shifts_rad):
        lead[ref > t + 0.5 * T] += p * T / (2 * np.pi)
    return ref, ref - lead, kicks


def test_kick_shifts_known_with_sign():
    want = np.array([1e-3, -2e-3, 4e-3, 0.0, -0.5e-3])
    ref, kicked, kicks = synthetic_runs(want)
    got = rn.kick_phase_shifts_rad(ref, kicked, kicks, T, 1.5 * T)
    print(f"kick shifts: {got}")
    assert np.allclose(got, want, atol=1e-9)
    # a run that lags is a negative shift: the sign is not lost
    got_lag = rn.kick_phase_shifts_rad(ref, ref + (ref - kicked), kicks, T, 1.5 * T)
    assert np.allclose(got_lag, -want, atol=1e-9)


def test_kick_shifts_refuse_garbled():
    want = np.array([1e-3, -2e-3, 4e-3])
    ref, kicked, kicks = synthetic_runs(want)
    with pytest.raises(rn.NoiseInputError):
        rn.kick_phase_shifts_rad(ref, kicked[:-1], kicks, T, 1.5 * T)
    # an edge slipped: one run's crossing list is one edge off
    with pytest.raises(rn.NoiseInputError):
        rn.kick_phase_shifts_rad(ref[1:], kicked[:-1], kicks, T, 1.5 * T)
    # windows too short to read
    with pytest.raises(rn.NoiseInputError):
        rn.kick_phase_shifts_rad(ref, kicked, kicks, T, 3.3 * T)


def test_on_grid_and_isf_figures():
    # a measured triangle at uneven phases, in any order, back on an even grid
    x = np.array([0.9, 0.1, 0.5, 0.3, 0.7])
    y = 1 - 2 * np.abs(x - 0.5)
    got = rn.on_grid(x, y, 10)
    assert np.allclose(got[[1, 3, 5, 7, 9]], [0.2, 0.6, 1.0, 0.6, 0.2])
    assert np.allclose(rn.on_grid(x[::-1], y[::-1], 10), got)
    rms, dc = rn.isf_figures(np.sin(2 * np.pi * np.arange(100) / 100) / 30e-15 + 0.1 / 30e-15, 30e-15)
    assert rms == pytest.approx(np.sqrt(0.5 + 0.01), rel=1e-6)
    assert dc == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(rn.NoiseInputError):
        rn.on_grid(x[:3], y[:3], 10)


# ---------------------------------------------------------------- the bench's noise file reader
RAW = """Title: * test
Date: x
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xdco.nn1\tvoltage^2-density
\t3\tonoise_n.xdco.nn1_1overf\tvoltage^2-density
\t4\tonoise_n.xdco.nn1_id\tvoltage^2-density
\t5\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e5
\t9.0
\t3.0e-22
\t2.0e-22
\t1.0e-22
\t3.0e-22
 1\t1.0e7
\t9.0
\t1.02e-22
\t2.0e-24
\t1.0e-22
\t1.02e-22
"""


def test_read_raw_known_and_garbled(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import phase_noise  # noqa: E402
    path = tmp_path / "ok.raw"
    path.write_text(RAW)
    r = phase_noise.read_raw(path)
    assert np.allclose(r["frequency"], [1e5, 1e7])
    tot, fl = r["devices"]["n.xdco.nn1"]
    assert np.allclose(tot, [3e-22, 1.02e-22]) and np.allclose(fl, [2e-22, 2e-24])
    assert np.allclose(r["total"], [3e-22, 1.02e-22])
    # a file cut short, and one with no device noise, must fail
    cut = tmp_path / "cut.raw"
    cut.write_text(RAW[: RAW.rindex("\t1.0e-22")])
    with pytest.raises(phase_noise.spice.BenchError):
        phase_noise.read_raw(cut)
    bare = tmp_path / "bare.raw"
    bare.write_text(RAW.replace("_1overf", "_flick"))
    with pytest.raises(phase_noise.spice.BenchError):
        phase_noise.read_raw(bare)


def test_phase_noise_deck_ties_the_fine_lines():
    print("phase noise decks: fine 68 as 68 lines on one net, 60 on the other")
    import importlib.util
    spec = importlib.util.spec_from_file_location("phase_noise", ROOT / "benches/phase_noise.py")
    pn = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pn)
    nets = pn.fine_nets(68)
    assert nets[:68] == ["fine_on"] * 68 and nets[68:] == ["fine_off"] * 60
    assert pn.fine_nets(0) == ["fine_off"] * 128 and pn.fine_nets(128) == ["fine_on"] * 128
    text = pn.drive_codes(9, 68)
    assert "Vfine_on fine_on 0 0" in text and "Vfine_off fine_off 0 {vdd}" in text
    assert "Vband0 band0 0 {0}" in text and "Vband3 band3 0 {0}" in text   # 9: bits 0 and 3 on
    with pytest.raises(Exception):
        pn.fine_nets(129)
