"""Ring phase noise from the ISF"""
from __future__ import annotations

import numpy as np


class NoiseInputError(ValueError):
    """An input that no figure can be made from (wrong shape, not finite, out of range)."""


def _finite(name: str, a) -> np.ndarray:
    a = np.asarray(a, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise NoiseInputError(f"{name}: empty or not finite")
    return a


# ---------------------------------------------------------------- the ISF from kicks
def kick_phase_shifts_rad(ref_crossings_s, kicked_crossings_s, kick_times_s, period_s: float,
                          settle_s: float) -> np.ndarray:
    """Lasting phase shift of each kick (rad, > 0 when the kick advanced the ring).

    Both runs' crossing times of the same nodes and edges, in order, one to one. A kick's
    shift is the mean lead of the kicked run over the crossings from SETTLE_S after the
    kick to the next kick, less that mean for the previous kick (zero before the first)."""
    ref = _finite("reference crossings", ref_crossings_s)
    kicked = _finite("kicked crossings", kicked_crossings_s)
    kicks = _finite("kick times", kick_times_s)
    if ref.shape != kicked.shape or ref.ndim != 1:
        raise NoiseInputError(f"crossings differ in number: {ref.shape} and {kicked.shape}")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseInputError("crossing or kick times not increasing")
    lead = ref - kicked

    # Refuse a pairing that slipped an edge: three nodes' two edges are T/6 apart
    if np.max(np.abs(lead)) > period_s / 12:
        raise NoiseInputError(f"the runs' crossings differ by {np.max(np.abs(lead)):.3e} s: "
                              "not the same edges")

    # Average the lead over each window after settling
    ends = np.append(kicks[1:], ref[-1] + 1e-15)
    before = (ref < kicks[0])
    if before.sum() < 2:
        raise NoiseInputError("fewer than two crossings before the first kick")
    level = [float(np.mean(lead[before]))]
    for t0, t1 in zip(kicks, ends):
        window = (ref > t0 + settle_s) & (ref < t1)
        if window.sum() < 2:
            raise NoiseInputError(f"fewer than two crossings in the window after the kick at {t0:.4e} s")
        level.append(float(np.mean(lead[window])))
    return 2 * np.pi * np.diff(level) / period_s


def on_grid(phase_cycles, values, n: int) -> np.ndarray:
    """VALUES at PHASE_CYCLES (any order, in cycles) on N even phases 0, 1/n, ..., periodic
    linear interpolation."""
    x = np.mod(_finite("phases", phase_cycles), 1.0)
    y = _finite("values", values)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 4:
        raise NoiseInputError(f"phases {x.shape} and values {y.shape}: need one value a phase, 4 or more")
    order = np.argsort(x)
    return np.interp(np.arange(n) / n, x[order], y[order], period=1.0)


def isf_figures(isf_rad_per_c, q_max_c: float) -> tuple[float, float]:
    """rms and dc of Gamma = g q_max over N even phases."""
    gamma = _finite("isf", isf_rad_per_c) * q_max_c
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# ---------------------------------------------------------------- phase noise
def phase_noise_dbc(isf_rad_per_c, noise_psd_a2_hz, offset_hz, flicker_exponent: float | None = None,
                    psd_at_hz: float = 1.0) -> np.ndarray:
    """Single-sideband phase noise L(offset) in dBc/Hz from noise currents into ring nodes,
    after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators".
    The ISF is kept per charge, g(x) = Gamma(x) / q_max in rad/C, as a kick measures it.

    isf_rad_per_c      (sources, phases): g(x) of the node each source drives, at even phases
    noise_psd_a2_hz    (sources, phases): one-sided PSD of each source at each phase of the
                       cycle (the bias it sees there), taken at PSD_AT_HZ
    flicker_exponent   None: white, L = sum mean(g^2 S) / (2 (2 pi f)^2);
                       a: slow noise, S ~ f^-a, which sees only the mean of g sqrt(S):
                       L = sum mean(g sqrt(S))^2 (f / psd_at)^-a / (2 (2 pi f)^2)
    Sources are independent of each other (one row a device and node)."""
    g = np.atleast_2d(_finite("isf", isf_rad_per_c))
    s = np.atleast_2d(_finite("noise psd", noise_psd_a2_hz))
    f = _finite("offset", offset_hz)
    if g.shape != s.shape:
        raise NoiseInputError(f"isf {g.shape} and noise psd {s.shape} differ in shape")
    if g.shape[1] < 4:
        raise NoiseInputError(f"{g.shape[1]} phases: need 4 or more")
    if np.any(s < 0):
        raise NoiseInputError("negative noise psd")
    if np.any(f <= 0) or psd_at_hz <= 0:
        raise NoiseInputError("offsets and psd_at_hz must be above 0 Hz")
    w2 = 2 * (2 * np.pi * f) ** 2
    if flicker_exponent is None:
        power = np.sum(np.mean(g ** 2 * s, axis=1)) * np.ones_like(f)
    else:
        if not 0 < flicker_exponent < 3:
            raise NoiseInputError(f"flicker exponent {flicker_exponent} out of 0..3")
        power = np.sum(np.mean(g * np.sqrt(s), axis=1) ** 2) * (f / psd_at_hz) ** -flicker_exponent
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / w2)


def supply_phase_noise_dbc(kvreg_hz_per_v: float, vreg_psd_v2_hz, offset_hz) -> np.ndarray:
    """L(offset) in dBc/Hz from noise on vreg: f moves by Kvreg v, phase is its integral."""
    sv = _finite("vreg psd", vreg_psd_v2_hz)
    f = _finite("offset", offset_hz)
    if sv.shape != f.shape or np.any(sv < 0) or np.any(f <= 0):
        raise NoiseInputError("vreg psd: one value an offset, not negative, offsets above 0")
    with np.errstate(divide="ignore"):
        return 10 * np.log10(kvreg_hz_per_v ** 2 * sv / f ** 2 / 2)


def sum_dbc(*levels_dbc) -> np.ndarray:
    """Power sum of phase noise levels in dBc/Hz."""
    return 10 * np.log10(np.sum([10 ** (np.asarray(x, dtype=float) / 10) for x in levels_dbc], axis=0))


# ---------------------------------------------------------------- jitter after the loop
def highpass_first_order(corner_hz: float):
    """Error transfer of a first-order loop to the DCO's phase: H = j f / (f_c + j f)."""
    if corner_hz <= 0:
        raise NoiseInputError("corner must be above 0 Hz")
    return lambda f: 1j * np.asarray(f) / (corner_hz + 1j * np.asarray(f))


def jitter_rms_ps(freqs_hz, L_dbc, transfer, f_lo_hz: float, f_hi_hz: float, *,
                  carrier_hz: float, points_a_decade: int = 400) -> float:
    """rms jitter (ps) of phase noise L(f) through TRANSFER from F_LO_HZ to F_HI_HZ.

    L is interpolated linearly in dB against log f (a power law between points) and never
    extrapolated; S_phi = 2 L |H|^2; jitter = sqrt(integral) / (2 pi carrier)."""
    f = _finite("freqs", freqs_hz)
    L = _finite("L", L_dbc)
    if f.shape != L.shape or f.ndim != 1 or len(f) < 2:
        raise NoiseInputError(f"freqs {f.shape} and L {L.shape}: one level a frequency, 2 or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseInputError("freqs must be positive and increasing")
    if not f[0] <= f_lo_hz < f_hi_hz <= f[-1]:
        raise NoiseInputError(f"band {f_lo_hz:g}..{f_hi_hz:g} Hz is not inside the data, {f[0]:g}..{f[-1]:g} Hz")
    if carrier_hz <= 0:
        raise NoiseInputError("carrier must be above 0 Hz")
    n = max(16, int(points_a_decade * np.log10(f_hi_hz / f_lo_hz)))
    fg = np.logspace(np.log10(f_lo_hz), np.log10(f_hi_hz), n)
    Lg = np.interp(np.log10(fg), np.log10(f), L)
    if callable(transfer):
        h2 = np.abs(np.asarray(transfer(fg))) ** 2
    else:
        h = np.abs(np.asarray(transfer))
        if h.shape != f.shape:
            raise NoiseInputError(f"transfer {h.shape}: one value a frequency of {f.shape}")
        h2 = np.interp(np.log10(fg), np.log10(f), h) ** 2
    if h2.shape != fg.shape or not np.all(np.isfinite(h2)):
        raise NoiseInputError("transfer gave no finite value a frequency")
    s_phi = 2 * 10 ** (Lg / 10) * h2
    # integrate over ln f: s f d(ln f)
    var = np.trapezoid(s_phi * fg, np.log(fg))
    return float(np.sqrt(var) / (2 * np.pi * carrier_hz) * 1e12)
