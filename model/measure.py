"""Loop figures from the VCD"""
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
    """fb after each DCO/2 rising edge from reset, for the ideal ÷M Johnson counter of
    model/loop.py (divider_lines): k = ceil(M/2) flops, D0 = NOT Q(k-1) for even M,
    NOR(Q(k-1), Q(k-2)) for odd M; fb = Q0."""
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
