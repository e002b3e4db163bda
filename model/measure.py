"""Loop figures"""
from __future__ import annotations

import csv
import re
from pathlib import Path

import numpy as np


class VcdError(ValueError):
    """The VCD is not one this reader understands (wrong data)."""


_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path_or_text) -> dict:
    """Scalar nets of a VCD: {name: (times in s, values as 0, 1 or -1 for x/z)}."""
    text = Path(path_or_text).read_text() if isinstance(path_or_text, Path) else path_or_text
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise VcdError("no $timescale")
    scale = int(m.group(1)) * _UNIT[m.group(2)]
    ids = {}
    for v in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", text):
        if v.group(1) != "1":
            raise VcdError(f"net {v.group(3)} is {v.group(1)} bits wide; scalars only")
        ids[v.group(2)] = v.group(3)
    if not ids:
        raise VcdError("no $var")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise VcdError("no $enddefinitions")
    data = {name: ([], []) for name in ids.values()}
    t = 0
    for tok in body[1].split():
        if tok.startswith("#"):
            tn = int(tok[1:])
            if tn < t:
                raise VcdError(f"time goes back at #{tn}")
            t = tn
        elif tok[0] in "01xXzZ" and len(tok) > 1:
            ident = tok[1:]
            if ident not in ids:
                raise VcdError(f"value for unknown id '{ident}'")
            ts, vs = data[ids[ident]]
            ts.append(t * scale)
            vs.append(int(tok[0]) if tok[0] in "01" else -1)
        elif tok.startswith("$"):
            continue
        else:
            raise VcdError(f"unexpected token '{tok}'")
    return {k: (np.array(ts), np.array(vs, dtype=int)) for k, (ts, vs) in data.items()}


def rising(ev: tuple) -> np.ndarray:
    """Times at which a net goes to 1 from anything else."""
    ts, vs = ev
    prev = np.concatenate(([0], vs[:-1]))
    return ts[(vs == 1) & (prev != 1)]


def level_at(ev: tuple, t: np.ndarray) -> np.ndarray:
    """A net's value at times t (the last change at or before each)."""
    ts, vs = ev
    i = np.searchsorted(ts, t, side="right") - 1
    out = np.where(i >= 0, vs[np.clip(i, 0, None)], 0)
    return out


def cycles(ev: dict, ref: str, fb: str, early: str, rst: str, lock: str, code: list,
           gear: list, t_ref: float = 4e-9) -> dict:
    """One record a ref cycle from the first ref edge after rst rose (see module doc)."""
    t_rst = rising(ev[rst])
    if len(t_rst) == 0:
        raise VcdError("rst_n never rose")
    tr_all = rising(ev[ref])
    k0 = int(np.searchsorted(tr_all, t_rst[0]))
    tr = tr_all[k0:]
    tf = rising(ev[fb])
    fb_to_ref = np.full(len(tr), np.nan)
    if len(tf):
        j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1) if len(tf) > 1 else np.zeros(len(tr), int)
        cand = np.stack([tf[np.maximum(j - 1, 0)], tf[j]])
        best = cand[np.argmin(np.abs(cand - tr), axis=0), np.arange(len(tr))]
        ok = np.abs(best - tr) < t_ref / 2
        fb_to_ref[ok] = (tr - best)[ok]
    mid = tr + t_ref / 2                 # after the edge's decision and register updates
    e = np.where(level_at(ev[early], mid) == 1, 1, -1)
    code_v = sum((level_at(ev[n], mid) == 1).astype(int) << i for i, n in enumerate(code))
    gear_v = sum((level_at(ev[n], mid) == 1).astype(int) << i for i, n in enumerate(gear))
    return dict(t_ref=tr, fb_to_ref=fb_to_ref, e=e, lock=(level_at(ev[lock], mid) == 1),
                code=code_v, gear=gear_v, k0=k0, cycle_of_ref=lambda k_pwl: k_pwl - k0)


# ---------------------------------------------------------------- times from the waveforms
def crossings(t, v, level: float) -> np.ndarray:
    """Times (s) at which V rises through LEVEL, linearly interpolated between time
    points. ValueError for unequal lengths, under two points, a value that is not
    finite or time running back."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v: one value a time point, two or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("t or v is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs back")
    a, b = v[:-1] - level, v[1:] - level
    i = np.flatnonzero((a < 0) & (b >= 0))
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def fb_to_ref_crossings(ref_digital, ref_up, fb_up, t_ref: float = 4e-9,
                        match: float = 10e-12) -> tuple[np.ndarray, np.ndarray]:
    """For each reference edge the logic saw (REF_DIGITAL, s), ref's own crossing and the
    fb-to-ref time to fb's nearest crossing (s, > 0 when fb rose first; nan where none
    lies within half a reference period). REF_UP and FB_UP are rising crossings. A
    bridge dates an edge at the first time point past it, so each digital edge must
    have a crossing at most MATCH before or after it; ValueError where none has."""
    ref_digital = np.asarray(ref_digital, dtype=float)
    ref_up, fb_up = np.asarray(ref_up, dtype=float), np.asarray(fb_up, dtype=float)
    if len(ref_up) == 0:
        raise ValueError("no rising reference crossing")
    t_cross = np.full(len(ref_digital), np.nan)
    fb_to_ref = np.full(len(ref_digital), np.nan)
    for k, t_digital in enumerate(ref_digital):
        j = int(np.argmin(np.abs(ref_up - t_digital)))
        if abs(ref_up[j] - t_digital) > match:
            raise ValueError(f"no reference crossing within {match * 1e12:.0f} ps of the logic's "
                             f"edge at {t_digital * 1e9:.4f} ns")
        t_cross[k] = ref_up[j]
        if len(fb_up):
            i = int(np.argmin(np.abs(fb_up - ref_up[j])))
            if abs(fb_up[i] - ref_up[j]) < t_ref / 2:
                fb_to_ref[k] = ref_up[j] - fb_up[i]
    return t_cross, fb_to_ref


def lock_cycle(lock: np.ndarray):
    """First cycle with lock asserted, or None."""
    idx = np.flatnonzero(lock)
    return int(idx[0]) if len(idx) else None


def lock_ppm(rec: dict, end: int, ratio: int, t_ref: float = 4e-9, window: int = 32,
             need_lock: bool = True):
    """Frequency error over the last `window` ref cycles before `end`, in ppm, from the fb
    edges; None unless lock is asserted on every cycle of the window (or, with
    need_lock False, the window that raised lock at `end`)."""
    if end < window + 1:
        return None
    if need_lock and not np.all(rec["lock"][end - window:end]):
        return None
    a, b = rec["fb_to_ref"][end - window - 1], rec["fb_to_ref"][end - 1]
    if np.isnan(a) or np.isnan(b):
        return None
    t_a = rec["t_ref"][end - window - 1] - a
    t_b = rec["t_ref"][end - 1] - b
    return (window * t_ref / (t_b - t_a) - 1.0) * 1e6


def longest_run(e) -> int:
    """Longest run of equal signs."""
    e = np.asarray(e)
    if len(e) == 0:
        return 0
    best = run = 1
    for a, b in zip(e[:-1], e[1:]):
        run = run + 1 if a == b else 1
        best = max(best, run)
    return best


def sign_changes(e) -> int:
    """Number of sign changes between consecutive decisions."""
    e = np.asarray(e)
    return int(np.count_nonzero(e[1:] != e[:-1])) if len(e) > 1 else 0


def moving_average(x, n: int) -> np.ndarray:
    """Trailing n-sample mean (nan for the first n-1 samples or where x has a nan)."""
    x = np.asarray(x, dtype=float)
    if n < 1:
        raise ValueError("n >= 1")
    out = np.full(len(x), np.nan)
    if len(x) < n:
        return out
    bad = np.isnan(x)
    c = np.concatenate(([0.0], np.cumsum(np.where(bad, 0.0, x))))
    nb = np.concatenate(([0], np.cumsum(bad)))
    mean = (c[n:] - c[:-n]) / n
    mean[(nb[n:] - nb[:-n]) > 0] = np.nan
    out[n - 1:] = mean
    return out


def lock_held(lock, start: int, stop: int) -> bool:
    """Lock asserted on every cycle from start to stop - 1."""
    return bool(np.all(np.asarray(lock)[start:stop])) and stop > start


def recovery_cycles(ma, start: int, base: float, step: float, frac: float = 0.1, hold: int = 16):
    """Cycles after start until the moving average is back within frac*|step| of base
    and stays there for hold cycles; None if it never is."""
    ma = np.asarray(ma)
    tol = frac * abs(step)
    inside = np.abs(ma - base) <= tol
    for k in range(start, len(ma) - hold + 1):
        if np.all(inside[k:k + hold]):
            return k - start
    return None


def write_csv(path: Path, rec: dict, ma: np.ndarray) -> None:
    """The per-cycle record: cycle, t_ref_ns, fb_to_ref_ps, ma16_ps, e, code, gear, lock."""
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cycle", "t_ref_ns", "fb_to_ref_ps", "ma16_ps", "e", "code", "gear", "lock"])
        for k in range(len(rec["t_ref"])):
            w.writerow([k, f"{rec['t_ref'][k] * 1e9:.6f}", f"{rec['fb_to_ref'][k] * 1e12:.4f}",
                        f"{ma[k] * 1e12:.4f}", int(rec["e"][k]), int(rec["code"][k]),
                        int(rec["gear"][k]), int(rec["lock"][k])])


def johnson_sequence(m: int, clocks: int) -> list[int]:
    """fb after each DCO/2 rising edge from reset, for the ideal ÷M Johnson counter that
    the DCO model's divided output follows (model/lartic_dco.va): k = ceil(M/2) flops,
    D0 = NOT Q(k-1) for even M, NOR(Q(k-1), Q(k-2)) for odd M; fb = Q0."""
    if not 3 <= m <= 16:
        raise ValueError("M from 3 to 16")
    k = (m + 1) // 2
    q = [0] * k
    out = []
    for _ in range(clocks):
        d0 = (1 - q[-1]) if m % 2 == 0 else int(not (q[-1] or q[-2]))
        q = [d0] + q[:-1]
        out.append(q[0])
    return out


# ---------------------------------------------------------------- model agreement (R7)
def step_gap_pct(a, b, phase_start: float, n: int = 16) -> float:
    """The largest gap between the n-cycle moving averages of two runs' fb-to-ref times
    (s, both from their first judged cycle), as % of the starting phase error. Windows
    with a missing edge in either run are skipped; ValueError when none is left."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if not np.isfinite(phase_start) or phase_start == 0:
        raise ValueError("the starting phase error must be finite and not 0")
    m = min(len(a), len(b))
    if m < n:
        raise ValueError(f"{m} common cycles; the average needs {n}")
    gap = np.abs(moving_average(a[:m], n) - moving_average(b[:m], n))
    if np.all(np.isnan(gap)):
        raise ValueError("no window with an edge in every cycle of both runs")
    return float(100 * np.nanmax(gap) / abs(phase_start))


def first_crossing(ma) -> int:
    """The first index at which a moving average has changed sign from its first
    defined value (the response's first zero crossing); ValueError if it never does."""
    ma = np.asarray(ma, dtype=float)
    ok = np.flatnonzero(~np.isnan(ma))
    if len(ok) == 0:
        raise ValueError("no defined value")
    sign = np.sign(ma[ok[0]])
    cross = ok[np.sign(ma[ok]) != sign]
    if len(cross) == 0:
        raise ValueError("the average never crosses zero")
    return int(cross[0])


# ---------------------------------------------------------------- jitter transfer and jitter
def displacement(t_edges, t_ref: float = 4e-9) -> np.ndarray:
    """Each edge's time less its place on the ideal grid of period t_ref, mean removed."""
    t = np.asarray(t_edges, dtype=float)
    if len(t) < 2 or not np.all(np.isfinite(t)):
        raise ValueError("edges: two or more, all finite")
    k = np.round((t - t[0]) / t_ref)
    if np.any(np.diff(k) != 1):
        raise ValueError("edges are not one a reference cycle")
    x = t - t[0] - k * t_ref
    return x - x.mean()


def jitter_transfer(x, y, segment: int = 128, t_ref: float = 4e-9):
    """Transfer from x to y (one sample a reference cycle) by Welch's cross-spectrum:
    H = S_xy / S_xx over Hann segments with half overlap. Returns frequencies (Hz, the
    bins above 0) and H."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y: one sample a cycle each, equal lengths")
    if len(x) < 2 * segment:
        raise ValueError(f"{len(x)} samples; two segments of {segment} at least")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("x or y is not finite")
    if np.std(x) == 0:
        raise ValueError("x does not move: no excitation")
    w = np.hanning(segment)
    sxx = np.zeros(segment // 2 + 1)
    sxy = np.zeros(segment // 2 + 1, dtype=complex)
    for i in range(0, len(x) - segment + 1, segment // 2):
        fx = np.fft.rfft(w * (x[i:i + segment] - np.mean(x[i:i + segment])))
        fy = np.fft.rfft(w * (y[i:i + segment] - np.mean(y[i:i + segment])))
        sxx += np.abs(fx) ** 2
        sxy += np.conj(fx) * fy
    f = np.fft.rfftfreq(segment, t_ref)
    return f[1:], sxy[1:] / sxx[1:]


def smooth(h, bins: int = 3) -> np.ndarray:
    """Centred running mean of a complex transfer over BINS bins (fewer at the ends)."""
    h = np.asarray(h, dtype=complex)
    half = bins // 2
    return np.array([h[max(0, i - half): i + half + 1].mean() for i in range(len(h))])


def bandwidth_3db(f, h) -> float:
    """The highest frequency at which |H| falls through -3 dB (1/sqrt 2) from above,
    interpolated in dB against log f: above it |H| stays below -3 dB. A noisy estimate
    that dips and recovers is read at its last fall, the wider bandwidth. ValueError if
    |H| starts below -3 dB or never falls there."""
    f, mag = np.asarray(f, dtype=float), np.abs(np.asarray(h))
    if len(f) < 2 or f.shape != mag.shape:
        raise ValueError("f and H: one value a frequency, two or more")
    db = 20 * np.log10(np.maximum(mag, 1e-12)) + 3.0103
    if db[0] < 0:
        raise ValueError(f"|H| is {db[0] - 3.0103:.1f} dB at the lowest frequency, {f[0]:.3g} Hz")
    above = np.flatnonzero(db >= 0)
    i = int(above[-1]) + 1
    if i >= len(f):
        raise ValueError("|H| never falls to -3 dB")
    a, b = db[i - 1], db[i]
    lf = np.log10(f[i - 1]) + (np.log10(f[i]) - np.log10(f[i - 1])) * a / (a - b)
    return float(10 ** lf)


def loop_transfer(f, gain_hz: float, zero_hz: float, delay_s: float) -> np.ndarray:
    """H = G / (1 + G) of a type-2 loop, G(s) = wk (s + wz) e^(-s delay) / s^2, with
    wk = 2 pi gain_hz and wz = 2 pi zero_hz: the linearised loop the jitter transfer is
    fitted to."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = 2 * np.pi * gain_hz * (s + 2 * np.pi * zero_hz) / s ** 2 * np.exp(-s * delay_s)
    return g / (1 + g)


LOOP_FIT_MAX_RMS = 0.35     # rms of H's misfit: worse is refused


def fit_loop(f, h, f_max: float = 62.5e6) -> dict:
    """gain_hz, zero_hz and delay_s of loop_transfer nearest a measured H (least squares on
    the complex values up to f_max, where a continuous loop stands for the sampled one),
    by a grid and then a finer grid about its best; rms is the misfit. ValueError when
    the misfit passes LOOP_FIT_MAX_RMS or the data are too few."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    m = f <= f_max
    if f.shape != h.shape or m.sum() < 6:
        raise ValueError("H: one value a frequency, 6 or more up to f_max")
    fm, hm = f[m], h[m]

    def search(gains, ratios, delays):
        best = None
        for gk in gains:
            for zr in ratios:
                for tau in delays:
                    e = np.sum(np.abs(hm - loop_transfer(fm, gk, zr * gk, tau)) ** 2)
                    if best is None or e < best[0]:
                        best = (e, gk, zr, tau)
        return best

    e, gk, zr, tau = search(np.logspace(6, 8.3, 47), np.logspace(-2.5, -0.3, 23), np.arange(0, 16.1e-9, 1e-9))
    e, gk, zr, tau = search(gk * np.logspace(-0.05, 0.05, 11), zr * np.logspace(-0.1, 0.1, 11),
                            tau + np.arange(-0.5e-9, 0.51e-9, 0.1e-9))
    rms = float(np.sqrt(e / len(fm)))
    if rms > LOOP_FIT_MAX_RMS:
        raise ValueError(f"the loop fits H with rms misfit {rms:.3f}, over {LOOP_FIT_MAX_RMS}")
    return dict(gain_hz=float(gk), zero_hz=float(gk * zr), delay_s=float(max(tau, 0.0)), rms=rms)


def integrated_jitter(y, f_lo: float, f_hi: float, t_ref: float = 4e-9) -> float:
    """rms (s) of the time displacement y (one sample a reference cycle) between f_lo and
    f_hi, from its periodogram (Hann window, power kept); ValueError if no bin lies in
    the band."""
    y = np.asarray(y, dtype=float)
    if len(y) < 16 or not np.all(np.isfinite(y)):
        raise ValueError("y: 16 finite samples at least")
    w = np.hanning(len(y))
    spec = np.abs(np.fft.rfft(w * (y - y.mean()))) ** 2
    # one-sided power a bin, scaled so that the sum is the variance
    p = spec / np.sum(w ** 2) / len(y)
    p[1:] *= 2
    if len(y) % 2 == 0:
        p[-1] /= 2
    f = np.fft.rfftfreq(len(y), t_ref)
    band = (f >= f_lo) & (f <= f_hi)
    if not band.any():
        raise ValueError(f"no bin between {f_lo:g} and {f_hi:g} Hz")
    return float(np.sqrt(np.sum(p[band])))
