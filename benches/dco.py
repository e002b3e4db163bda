"""DCO bench"""
from __future__ import annotations

import argparse
import bisect
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
F_THR_GHZ = 7.6          # sequencer threshold for band 0, fine 0 at power-up (doc/blocks/dco.md)
PU_VDD = (0.665, 0.735)  # power-up supply ends
PU_TEMP = (-40, 125)     # power-up temperature ends
TAPS = spice.TAPS          # vtrim 0..4: vreg = vdd x (0.68 + 0.04 x tap)
TSTEP = "1p"
MAXSTEP = "3p"           # power-up and end points: 24 steps a cycle at 14 GHz, more below
CROOT = "20f"            # the clock root, as the specification models it
NPER = 4                 # periods measured a point (other benches' trim and fit)
NSETTLE = 2              # periods allowed to settle after a code change
EDGE = 20e-12            # code edges: 5 ps edges on the 64-fin band MSB switch stalled the step

# this bench's own runs
FAST_NPER = 2            # periods measured a point
FAST_NSETTLE = 1         # whole periods before them, at least
PU_STOP = 1.2e-9         # power-up transient
PU_FROM = 0.7e-9         # power-up window start: f within 0.1 % of its end value
SWEEP_MARGIN = 1.03      # period estimate over 1/f linear in band (within 0.31 % in CI)
SWEEP_GROUPS = 5         # transients a swept tap, each with its own max step
STEPS_A_PERIOD = 45      # at the fastest point of a group, timed on the ring node
STEPS_AN_EDGE = 2        # on the root's 20-80 % rise, where the duty is read
DUTY_STEPS_AN_EDGE = 4   # the same, where the duty alone is run: 2 scattered it by 0.4 points
DUTY_BANDS = 1           # bands either side of the predicted 3 and 6 GHz bands
WORKERS = 2              # ngspice runs at a time
LEAD_IN = 0.4e-9         # band 0, fine 0 before a group's first code
START = 0.8e-9           # start-up added to a group's first dwell
CELLS = ("lartic_reg", "lartic_dco", "lartic_buf")
FINE_NETS = ["fA"] + ["fB"] * 63 + ["fC"] * 64   # the fine lines' nets, fine0..fine127

# Deck kinds by run name, for the cost by deck
KINDS = (("pu_", "power-up"), ("ends_", "ends"), ("sweep_", "sweep"), ("duty_", "duty"),
         ("reference_", "reference"), ("seed", "seeds"), ("spu_", "range-seed-power-up"),
         ("send_ref", "range-reference"), ("send_", "range-seed-end"))

# mismatch seeds, at the typical corner's own point
SEEDS = 32               # fixed seeds 1..SEEDS: 656 core-seconds with the reference at tt
# Take the least-overlap pair from the whole sweep at tt 25 C (bands 0 and 1, overlap 0.699):
# the own point runs only the bands near 3 and 6 GHz
SEED_PAIR = 0
SEED_MARGIN = 1.3        # period guesses this slow: the regulator's offset moves f by 8 % sigma

# Range seeds (G1, G6): the seeds at the range's thin ends, each at the tap its own power-up
# picks. f(band 0) is highest at the power-up point 0.735 V, -40 C, which so picks the
# lowest tap, and lowest at 0.665 V, 125 C, which picks the highest (the nominal runs' taps)
PU_FAST = (0.735, -40.0)
PU_SLOW = (0.665, 125.0)
RANGE_POINTS = {          # point: corner, temperature, the end judged there
    "tt_m40c": ("tt_0p70_25c", -40.0, "f_low"),
    "ff_m40c": ("ff_0p735_m40c", -40.0, "f_low"),
    "ss_125c": ("ss_0p665_125c", 125.0, "f_high"),
}
# Two taps a seed: "own", from the power-up at the judged point's temperature; "worst", the
# one of the two power-up points' taps that is worse for the end, as the range rows take
# the worst over the power-up points (f_low at the highest tap, f_high at the lowest)
OWN_PU = {"f_low": PU_FAST, "f_high": PU_SLOW}
END_CODE = {"f_low": (63, 128), "f_high": (0, 0)}
RANGE_SEED_MARGIN = 1.5   # period guesses this slow over the nominal die at the nearest tap
F_LOW_BUDGET = 2.85       # GHz: the architecture's f(band 63, fine 128) budget (R1)
F_HIGH_BUDGET = 6.3       # GHz: f(band 0, fine 0) (R1)

# CI's short set: the worst seeds by number at each point, run where signoff runs the bench
# at that point. Until `make seeds` has run with the five-tap regulator they are the worst
# of run ttseeds (tt 25 C, the four-tap regulator; doc/blocks/dco.md): f_low at seed 26,
# f_high at seed 16
SHORT_SEEDS = {"tt_m40c": (26,), "ff_m40c": (26,), "ss_125c": (16,)}
SHORT_SEEDS_FROM = "run ttseeds (tt 25 C, four-tap regulator): worst f_low seed 26, worst f_high seed 16"
SHORT_COUNT = 2           # the worst seeds a point that `make seeds` names for the short set


def own_point(env: dict) -> bool:
    """True where signoff runs the bench at the corner's own point, which judges the duty
    alone; False at a point of the range rows' temperatures, and outside signoff.

    signoff sets the same variables at both kinds of run (ss at 125 C, ff at -40 C), and
    names the range rows' run folder <corner>[_<param>_<value>...]_temp_<T>; only that
    name tells them apart. A folder of any form not known for the own point runs the
    whole bench, which costs time but never leaves a range figure out."""
    folder, corner = env.get("SIGNOFF_DIR"), env.get("SIGNOFF_CORNER", "")
    if not folder or not corner:
        return False
    name = Path(folder).name
    rest = name[len(corner):] if name.startswith(corner) else None
    if rest is None or not re.fullmatch(r"(_[a-z]\w*?_[^_]+)*", rest):
        return False
    if any(key == "temp" for key in re.findall(r"_([a-z]\w*?)_[^_]+", rest)):
        return False
    try:
        own_temp = float(spice.corners()[corner]["temp"])
        return float(env.get("SIGNOFF_TEMP", own_temp)) == own_temp
    except (KeyError, ValueError):
        return False


def netlist(vsup: float, tap: int, ideal_reg: bool, cells: tuple = CELLS) -> str:
    """Regulator, DCO and buffer (subcircuits CELLS) at supply VSUP with tap TAP; band and
    fine by sources named Vb0..Vb5, VfA (fine0), VfB (fine1..63), VfC (fine64..127), set by
    the caller."""
    reg, dco, buf = cells
    fine = " ".join(FINE_NETS)
    lines = [f".param vsup={vsup}",
             "Vdd vdd 0 {vsup}",
             "Ven en 0 {vsup}",
             "Vbyp byp 0 0",
             *spice.tap_lines(tap, "vsup")]
    if ideal_reg:
        lines.append(f"Vreg vreg 0 {{vsup*{spice.tap_ratio(tap):.2f}}}   $ ideal regulator")
    else:
        lines.append(f"Xreg vdd 0 en byp {spice.tap_nets()} vreg {reg}")

    # Seed the operating point near the ring's metastable point: from 0 V, gmin and source
    # stepping failed at tt, 0.735 V, -40 C (tap 2, nmos bank all off)
    vreg = vsup * spice.tap_ratio(tap)
    seeds = ([] if ideal_reg else [f"v(vreg)={vreg:.3f}"]) + [f"v({n})={vreg / 2:.3f}" for n in
                                                              ("ring", "xdco.n1", "xdco.n2")]
    lines.append(".nodeset " + " ".join(seeds))
    lines += ["Vmd vreg vreg_dco 0            $ DCO current",
              "Vmb vreg vreg_buf 0            $ buffer first-stage current",
              "Vdb vdd vdd_buf 0              $ buffer current from vdd",
              f"Xdco vreg_dco 0 b0 b1 b2 b3 b4 b5 {fine} ring {dco}",
              f"Xbuf vreg_buf vdd_buf 0 ring root tap {buf}",
              f"Croot root 0 {{{CROOT}*cap_scale}}   $ clock root",
              "Ctap tap 0 {2f*cap_scale}       $ divider clock inputs",
              "Cw1 ring 0 {cwire}",
              "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node"]
    return "\n".join(lines) + "\n"


def pwl(points: list[tuple[float, str]], edge: float = EDGE) -> str:
    """PWL text for a level ('0' or '{vsup}') held between changes, EDGE long edges."""
    out, last = [], None
    for t, v in points:
        if last is None:
            out.append(f"0 {v}")
        elif v != last:
            out.append(f"{t:.9e} {last} {t + edge:.9e} {v}")
        last = v
    return "PWL(" + " ".join(out) + ")"


def code_sources(sched: list[tuple[float, int, int]]) -> str:
    """Band and fine line sources for a schedule of (start time, band, fine code); a line
    at 0 V switches its capacitor on."""
    lines = []
    for i in range(6):
        pts = [(t, spice.line_level((b >> i) & 1, "{vsup}")) for t, b, _ in sched]
        lines.append(f"Vb{i} b{i} 0 {pwl(pts)}")
    for name, lo in (("A", 1), ("B", 64), ("C", 128)):
        pts = [(t, spice.line_level(f >= lo, "{vsup}")) for t, _, f in sched]
        lines.append(f"Vf{name} f{name} 0 {pwl(pts)}")
    return "\n".join(lines) + "\n"


def control(runs: list[tuple[str, float, str]], maxstep: str = MAXSTEP) -> str:
    """A .control block running one transient a (label, stop, alters) and writing
    time, v(root), i(Vmd), i(Vmb), i(Vdb), v(vreg), v(ring) for each; echoes the stop
    checks."""
    body = ["set noaskquit", "set wr_singlescale", "option method=trap"]
    for label, stop, alters in runs:
        body.append(alters)
        body += [f"tran {TSTEP} {stop:.5e} 0 {maxstep}",
                 f"let tran_stop_v = {stop:.5e}",
                 "let tran_end_v = time[length(time)-1]",
                 "let tran_steps_v = length(time)",
                 'echo "tran_stop = $&tran_stop_v"',
                 'echo "tran_end = $&tran_end_v"',
                 'echo "tran_steps = $&tran_steps_v"',
                 f"wrdata {label}.dat v(root) i(Vmd) i(Vmb) i(Vdb) v(vreg) v(ring)"]
    return ".control\n" + "\n".join(b for b in body if b) + "\n.endc\n"


# The nmos bank's devices, off with source, drain and body on one line, left the operating
# point singular at tt, 0.665 V, -40 C, and the transient then stopped at 16 fs
RSHUNT = ".option rshunt=1e10                $ 70 pA a node: off bank devices made the op singular\n"


def deck(title: str, c: dict, temp: float, vsup: float, tap: int, ideal: bool,
         sched: list, runs: list, maxstep: str = MAXSTEP, cells: tuple = CELLS,
         copies: str = "", folder: Path | None = None) -> str:
    """The deck of netlist, code_sources and control. With FOLDER (the run folder) the
    cells come with the DCO's identical fine units merged, written there; without it,
    as drawn. Mismatch COPIES are never merged."""
    if folder is not None and copies:
        raise spice.BenchError("a deck with mismatch copies is never merged: give no folder")
    include = (spice.cells(merge=merge.fine_nets(FINE_NETS), folder=folder) if folder is not None
               else spice.cells())
    return (f"* {title}\n" + spice.KLU + RSHUNT + spice.header(c, temp) + include + copies
            + netlist(vsup, tap, ideal, cells) + code_sources(sched) + control(runs, maxstep)
            + ".end\n")


def deck_kind(name: str) -> str:
    """The kind of deck a run NAME of this bench is (power-up, ends, sweep, duty,
    reference, seeds), else NAME itself."""
    return next((kind for prefix, kind in KINDS if name.startswith(prefix)), name)


def load(path: Path):
    """Columns of a wrdata file: t, v(root), i(Vmd), i(Vmb), i(Vdb), v(vreg), v(ring)."""
    try:
        rows = [list(map(float, ln.split())) for ln in path.read_text().splitlines() if ln.strip()]
    except ValueError as exc:
        raise spice.BenchError(f"{path}: unreadable number: {exc}") from exc
    if not rows or any(len(r) != 7 for r in rows):
        raise spice.BenchError(f"{path}: not seven columns in every row")
    return [list(col) for col in zip(*rows)]


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def rise_time(data, t0: float, t1: float, vsup: float) -> float:
    """Mean 20-80 % rise of the clock root in [t0, t1] (s)."""
    t, v = data[0], data[1]
    i0, i1 = max(0, bisect.bisect_left(t, t0) - 1), bisect.bisect_right(t, t1) + 1
    lows = [x for x in crossings(t[i0:i1], v[i0:i1], 0.2 * vsup, True) if t0 < x < t1]
    highs = [x for x in crossings(t[i0:i1], v[i0:i1], 0.8 * vsup, True) if t0 < x < t1]
    rises = [min([h for h in highs if h > x] or [x]) - x for x in lows[:-1]]
    if not rises or min(rises) <= 0:
        raise spice.BenchError(f"no whole root edge in {t0:.3e}..{t1:.3e} s")
    return sum(rises) / len(rises)


def mean(t, y, a: float, b: float) -> float:
    """Mean of Y over exactly [A, B], the steps cut at A and B interpolated."""
    s = 0.0
    for i in range(max(1, bisect.bisect_right(t, a)), min(len(t), bisect.bisect_left(t, b) + 1)):
        lo, hi = max(t[i - 1], a), min(t[i], b)
        if hi <= lo:
            continue
        slope = (y[i] - y[i - 1]) / (t[i] - t[i - 1])
        s += (y[i - 1] + slope * (0.5 * (lo + hi) - t[i - 1])) * (hi - lo)
    return s / (b - a)


def measure(data, t0: float, t1: float, vsup: float, nper: int = NPER, nsettle: int = NSETTLE,
            ring: bool = False) -> dict:
    """Frequency, duty and supply powers over the last NPER periods in [t0, t1]: the
    period from the clock root, or with RING from the ring node, the duty from the root."""
    t, v, imd, imb, idb, vreg, vring = data
    i0, i1 = max(0, bisect.bisect_left(t, t0) - 1), bisect.bisect_right(t, t1) + 1
    ts = t[i0:i1]
    ups = [x for x in crossings(ts, v[i0:i1], vsup / 2, True) if t0 < x < t1]
    dns = [x for x in crossings(ts, v[i0:i1], vsup / 2, False) if t0 < x < t1]
    if len(ups) < nper + 1 + nsettle:
        raise spice.BenchError(f"too few edges in {t0:.3e}..{t1:.3e} s: {len(ups)}")
    a, b = ups[-nper - 1], ups[-1]
    highs = [min([d for d in dns if d > u] or [u]) - u for u in ups[-nper - 1:-1]]

    # Time the ring node where steps are long: its edges slow down with the band, the root's do not
    if ring:
        level = 0.5 * mean(t, vreg, a, b)
        rups = [x for x in crossings(ts, vring[i0:i1], level, True) if t0 < x < t1]
        if len(rups) < nper + 1 + nsettle:
            raise spice.BenchError(f"too few ring edges in {t0:.3e}..{t1:.3e} s: {len(rups)}")
        a, b = rups[-nper - 1], rups[-1]
    per = (b - a) / nper
    duty = sum(highs) / len(highs) / per

    # Average over whole periods: the buffer's current peaks at the window's own edges
    vr = mean(t, vreg, a, b)
    return {"f": 1e-9 / per, "duty": duty, "vreg": vr,
            "p_dco": abs(mean(t, imd, a, b)) * vr,
            "p_buf": abs(mean(t, imb, a, b)) * vr + abs(mean(t, idb, a, b)) * vsup}


def schedule(points: list[tuple[int, int, float]], t_first: float,
             dwell: float = NPER + NSETTLE + 0.5) -> tuple[list, list]:
    """(band, fine, period) -> PWL schedule [(start, band, fine)] and windows of DWELL
    periods a point."""
    sched, wins, t = [], [], t_first
    for k, (b, f, per) in enumerate(points):
        length = dwell * per
        start = 0.0 if k == 0 else t
        sched.append((start, b, f))
        wins.append((b, f, start, t + length if k else t_first + length))
        t = (t + length) if k else (t_first + length)
    return sched, wins


# end points, with slow period guesses so that every dwell is long enough
END_POINTS = [(0, 0, 1 / 4e9), (63, 128, 1 / 1.2e9), (63, 0, 1 / 1.2e9), (0, 128, 1 / 4e9)]


def read_points(path: Path, wins: list, vsup: float, nper: int = NPER, nsettle: int = NSETTLE,
                ring: bool = False) -> dict:
    data = load(path)
    return {(b, f): measure(data, s, e, vsup, nper, nsettle, ring) for b, f, s, e in wins}


def sweep_points(e: dict) -> list:
    """Every band at fine 0 and 128, and fine 64 at the band predicted to hold 6.0 GHz
    and either side, with a period estimate a point (1/f linear in band code between the
    measured ends)."""
    p0 = {f: 1 / (e[(0, f)]["f"] * 1e9) for f in (0, 128)}
    p63 = {f: 1 / (e[(63, f)]["f"] * 1e9) for f in (0, 128)}
    def per(b, f):
        f = 0 if f == 0 else 128
        return p0[f] + (p63[f] - p0[f]) * b / 63

    # Take the fine unit's half-span slopes at the band whose fine range holds 6.0 GHz
    b6 = cover_band(e, 6.0)
    pts = []
    for b in range(64):
        codes = (0, 64, 128) if abs(b - b6) <= 1 else (0, 128)
        codes = codes if b % 2 == 0 else tuple(reversed(codes))
        pts += [(b, f, SWEEP_MARGIN * per(b, f)) for f in codes]
    return pts


def cover_band(e: dict, fx: float) -> int:
    """The band the figures take for FX GHz (the lowest whose fine range holds it, else
    the nearest), predicted from the end points with 1/f linear in band."""
    def f(b, k):
        p0, p63 = 1 / e[(0, k)]["f"], 1 / e[(63, k)]["f"]
        return 1 / (p0 + (p63 - p0) * b / 63)
    return min(range(64), key=lambda b: 0 if f(b, 128) <= fx <= f(b, 0) else
               min(abs(f(b, 128) - fx), abs(f(b, 0) - fx)))


def holding_band(f0: dict, f1: dict, fx: float) -> int:
    """The band the figures take for FX GHz, from f at fine 0 (F0) and 128 (F1) by band:
    the lowest whose fine range holds it, else the nearest. A partial sweep must hold the
    band below that one (no lower band then holds FX), or the range's end beyond FX."""
    bands = sorted(f0)
    whole = bands == list(range(64))
    held = [b for b in bands if f1[b] <= fx <= f0[b]]
    if held:
        b = held[0]
        if whole or b == 0 or b - 1 in f0:
            return b
        raise spice.BenchError(f"{fx} GHz: band {b - 1}, below band {b}, was not run")
    if whole:
        return min(bands, key=lambda b: min(abs(f1[b] - fx), abs(f0[b] - fx)))
    if 0 in f0 and fx > f0[0]:
        return 0
    if 63 in f0 and fx < f1[63]:
        return 63
    raise spice.BenchError(f"{fx} GHz: no band of {bands} holds it")


def duty_figures(s: dict) -> dict:
    """The duty error at the root (worst over fine 0 and 128 of the bands holding 3 and
    6 GHz) from the points S[(band, fine)], a whole or a partial sweep."""
    f0 = {b: m["f"] for (b, k), m in s.items() if k == 0}
    f1 = {b: m["f"] for (b, k), m in s.items() if k == 128}
    if set(f0) != set(f1):
        raise spice.BenchError(f"bands run at one fine end only: {sorted(set(f0) ^ set(f1))}")
    b3, b6 = holding_band(f0, f1, 3.0), holding_band(f0, f1, 6.0)
    duty = max(abs(s[(b, f)]["duty"] - 0.5) for b in (b3, b6) for f in (0, 128))
    return {"duty_err_pct": 100 * duty, "band_3g": float(b3), "band_6g": float(b6)}


def seed_points(e: dict, pair: int = SEED_PAIR) -> list:
    """A seed's points (band, fine, period guess): band 0 at fine 0 first, the band pair
    PAIR, PAIR + 1 at fine 0 and 128, band 63 at fine 128; each guess SEED_MARGIN slow
    over 1/f linear in band between the nominal end points E."""
    def per(b, f):
        p0, p63 = 1 / (e[(0, f)]["f"] * 1e9), 1 / (e[(63, f)]["f"] * 1e9)
        return SEED_MARGIN * (p0 + (p63 - p0) * b / 63)
    codes = [(0, 0), (pair, 128), (pair + 1, 128), (pair + 1, 0), (pair, 0), (63, 128)]
    codes = list(dict.fromkeys(codes))
    return [(b, f, per(b, f)) for b, f in codes]


def seed_figures(low: dict, high: dict | None = None, pair: int = SEED_PAIR) -> dict:
    """One seed's f_high (band 0, fine 0 at the lowest tap, points LOW), f_low (band 63,
    fine 128 at the highest tap, points HIGH, default LOW) and the overlap of bands PAIR
    and PAIR + 1 (the lesser over the taps), from points [(band, fine)] of f in GHz."""
    sets = [low] if high is None else [low, high]
    for s in sets:
        for key in ((0, 0), (63, 128), (pair, 0), (pair, 128), (pair + 1, 0)):
            m = s.get(key)
            f = m.get("f") if isinstance(m, dict) else None
            if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
                raise spice.BenchError(f"seed point (band {key[0]}, fine {key[1]}): no frequency read")

    # Overlap as the sweep defines it: the part of band PAIR's fine range that band PAIR + 1 covers
    def overlap(s):
        span = s[(pair, 0)]["f"] - s[(pair, 128)]["f"]
        if span <= 0:
            raise spice.BenchError(f"band {pair}: fine 128 not below fine 0 ({s[(pair, 0)]['f']:.4f}"
                                   f" .. {s[(pair, 128)]['f']:.4f} GHz)")
        return (s[(pair + 1, 0)]["f"] - s[(pair, 128)]["f"]) / span
    return {"f_high_ghz": low[(0, 0)]["f"], "f_low_ghz": sets[-1][(63, 128)]["f"],
            "overlap": min(overlap(s) for s in sets)}


def seed_worst(figs: dict) -> dict:
    """The worst over seeds of FIGS {seed: seed_figures(...)}: (value, seed) for the least
    f_high, the highest f_low and the least overlap."""
    if not figs:
        raise spice.BenchError("no mismatch seed was run")
    pick = {"seed_f_high_min_ghz": ("f_high_ghz", min), "seed_f_low_max_ghz": ("f_low_ghz", max),
            "seed_overlap_min": ("overlap", min)}
    out = {}
    for name, (key, fn) in pick.items():
        seed = fn(sorted(figs), key=lambda k: figs[k][key])
        out[name] = (figs[seed][key], seed)
    return out


def tap_search(f_of, start: int, thr: float = F_THR_GHZ) -> tuple[int, dict]:
    """The sequencer's tap, the lowest whose f(band 0, fine 0) = F_OF(tap) reaches THR (none:
    the highest), found from START: down while a tap reaches THR, up while it does not. With
    f rising with the tap it equals the scan over every tap, at fewer runs. Returns the tap
    and the f of each tap run; BenchError if those f do not rise with the tap."""
    spice.tap_code(start)
    f: dict[int, float] = {}
    tap = start
    while True:
        if tap not in f:
            f[tap] = f_of(tap)
        if f[tap] >= thr:
            if tap == TAPS[0] or tap - 1 in f:
                break
            tap -= 1
        else:
            if tap == TAPS[-1]:
                break
            tap += 1
            if tap in f:
                break
    taps = sorted(f)
    for a, b in zip(taps, taps[1:]):
        if not f[b] > f[a]:
            raise spice.BenchError(f"f(band 0, fine 0) does not rise with the tap: "
                                   f"{f[a]:.4f} GHz at tap {a}, {f[b]:.4f} GHz at tap {b}")
    return tap, f


def range_limits() -> dict:
    """The range rows of the locked limits: {end: (row, limit in GHz, 'max' or 'min')}."""
    with open(spice.LIMITS, "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh).get("spec", [])}
    out = {}
    for end, (row, key) in {"f_low": ("range_low", "max"), "f_high": ("range_high", "min")}.items():
        r = rows.get(row)
        if r is None or key not in r or r.get("figure") != f"dco.{end}_ghz":
            raise spice.BenchError(f"the limits hold no row {row} ({key} of dco.{end}_ghz)")
        out[end] = (row, float(r[key]), key)
    return out


def seed_stats(values: dict, end: str) -> dict:
    """Mean, sigma (n - 1), mean -+ 3 sigma and the worst seed of VALUES {seed: f in GHz}:
    the highest for f_low, the lowest for f_high."""
    if end not in END_CODE:
        raise ValueError(f"end {end!r}: f_low or f_high")
    if not values:
        raise spice.BenchError("no range seed was run")
    x = [float(v) for v in values.values()]
    if not all(math.isfinite(v) and v > 0 for v in x):
        raise spice.BenchError("a range seed's f is not a finite positive number")
    n = len(x)
    mu = sum(x) / n
    sd = math.sqrt(sum((v - mu) ** 2 for v in x) / (n - 1)) if n > 1 else float("nan")
    pick = max if end == "f_low" else min
    seed = pick(sorted(values), key=lambda k: values[k])
    return dict(n=n, mean=mu, sigma=sd, lo3=mu - 3 * sd, hi3=mu + 3 * sd,
                worst=float(values[seed]), seed=seed,
                tail=mu + 3 * sd if end == "f_low" else mu - 3 * sd)


def worst_seeds(values: dict, end: str, count: int) -> list:
    """The COUNT worst seeds of VALUES {seed: f}, worst first (ties by seed number)."""
    order = sorted(values, key=lambda k: (-values[k] if end == "f_low" else values[k], k))
    return order[:count]


def holds(x: float, limit: float, key: str) -> bool:
    """X within LIMIT, a 'max' or a 'min'; a nan (one seed: no sigma) never holds."""
    return math.isfinite(x) and (x <= limit if key == "max" else x >= limit)


def seed_period(ref: dict, tap: int) -> tuple[float, float]:
    """A seed's period estimate at TAP and its guess RANGE_SEED_MARGIN slow (s), from the
    nominal die's f in GHz at the nearest tap of REF {tap: f}: f taken as vreg^1.4 for the
    estimate (G1's seeds: vreg^1.42 at band 0), and the guess never shorter than the
    nearest tap's period, lengthened as the square where TAP lies below it."""
    if not ref:
        raise spice.BenchError("no nominal f to guess a seed's period from")
    near = min(ref, key=lambda t: (abs(t - tap), t))
    per = 1e-9 / float(ref[near])
    scale = spice.tap_ratio(near) / spice.tap_ratio(tap)
    return per * scale ** 1.4, RANGE_SEED_MARGIN * per * max(1.0, scale) ** 2


def range_point(corner: str, temp: float) -> str | None:
    """The range seeds' point a run at CORNER and TEMP is, else None."""
    return next((k for k, (c, t, _) in RANGE_POINTS.items() if c == corner and t == float(temp)), None)


def groups(points: list, count: int, edge: float = 0.0, duty: set = frozenset(),
           per_edge: int = STEPS_AN_EDGE) -> list[tuple[list, float]]:
    """POINTS split by band into runs of equal period ratio (COUNT in all), each with the
    max step that gives STEPS_A_PERIOD at its fastest point (s); bands in DUTY get their
    own run, with at most EDGE / PER_EDGE."""
    fast = {b: per for b, f, per in points if f == 0}
    lo, hi = min(fast.values()), max(fast.values())
    base = lambda b: min(count - 1, int(count * math.log(fast[b] / lo) / math.log(hi / lo)))  # noqa: E731
    step = {}
    for b in sorted(fast):
        step.setdefault(base(b), fast[b] / SWEEP_MARGIN / STEPS_A_PERIOD)

    def h(b):
        return min(step[base(b)], edge / per_edge) if edge and b in duty else step[base(b)]

    runs = []
    for b in sorted(fast):
        if runs and h(runs[-1][-1]) == h(b):
            runs[-1].append(b)
        else:
            runs.append([b])
    return [([p for p in points if p[0] in run], h(run[0])) for run in runs]


def seed_line(point: str, r: dict) -> str:
    """One range seed's line: its taps at both power-up points, its end at each tap."""
    end = RANGE_POINTS[point][2]
    who = "reference" if r["seed"] is None else f"seed {r['seed']}"
    pus = "; ".join(f"tap {r['taps'][pu]} at {pu[0]} V, {pu[1]:g} C ("
                    + ", ".join(f"{t}: {f:.4f}" for t, f in sorted(r["pu_f"][pu].items())) + " GHz)"
                    for pu in (PU_FAST, PU_SLOW))
    at = ", ".join(f"{r['f'][t]:.4f} GHz at tap {t} (vreg {r['vreg'][t]:.4f} V)" for t in sorted(r["f"]))
    return f"# range {who} at {point}: {pus}; {end} {at}; own tap {r['own']}, worst tap {r['worst']}"


def rule_values(res: dict, rule: str) -> dict:
    """{seed: f} at each seed's RULE tap ('own' or 'worst'), the reference left out."""
    return {k: r["f"][r[rule]] for k, r in res.items() if k is not None}


def emit_range_figures(prefix: str, end: str, res: dict) -> dict:
    """The worst seed's f and its number at both taps: PREFIX_END_max_ghz (f_low) or
    _min_ghz (f_high) at the worst tap, PREFIX_own_... at the own tap; returns the stats."""
    word = "max" if end == "f_low" else "min"
    stats = {}
    spice.emit(f"{prefix}s", len([k for k in res if k is not None]), "{:d}")
    for rule, tag in (("worst", ""), ("own", "own_")):
        st = stats[rule] = seed_stats(rule_values(res, rule), end)
        spice.emit(f"{prefix}_{tag}{end}_{word}_ghz", st["worst"], "{:.4f}")
        spice.emit(f"{prefix}_{tag}{end}_{word}_seed", st["seed"], "{:d}")
    return stats


class Bench:
    def __init__(self, cname: str | None, temp: float | None, ideal: bool, folder: str | None = None):
        self.c = spice.corner(cname)
        self.temp = float(temp) if temp is not None else float(self.c["temp"])
        self.ideal = ideal
        self.vop = float(self.c["vdd"])
        label = f"{self.c['name']}_{self.temp:g}c" + ("_ideal" if ideal else "")
        if folder:
            self.dir = Path(folder).resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
        else:
            self.dir = spice.run_dir("dco", "" if os.environ.get("SIGNOFF_DIR") else label)
        self.steps = 0
        self.lock = threading.Lock()
        self.t0 = time.time()

    def sim(self, name: str, text: str) -> str:
        log = spice.run(text, self.dir, name, kind=deck_kind(name))
        n = sum(int(float(s)) for s in spice.re.findall(r"^tran_steps\s*=\s*(\S+)", log, spice.re.M))
        with self.lock:
            self.steps += n
            print(f"dco: {name} done, {n} steps, wall {time.time() - self.t0:.0f} s", flush=True)
        return log

    # ---- power-up: tap choice --------------------------------------------------------
    def power_up(self, vsup: float, temp: float) -> tuple[int, dict]:
        name = f"pu_{vsup:.3f}_{temp:g}".replace("-", "m")
        runs = []
        for tap in TAPS:
            alters = (spice.tap_alters(tap, vsup) if not self.ideal
                      else f"alter Vreg dc={vsup * spice.tap_ratio(tap)}")
            runs.append((f"{name}_t{tap}", PU_STOP, alters))
        text = deck(f"dco bench, power-up point vdd {vsup} V, {temp} C: f(band 0, fine 0) a tap",
                    self.c, temp, vsup, 0, self.ideal, [(0.0, 0, 0)], runs, folder=self.dir)
        self.sim(name, text)
        f = {}
        for tap in TAPS:
            m = measure(load(self.dir / f"{name}_t{tap}.dat"), PU_FROM, PU_STOP, vsup, FAST_NPER, 0)
            f[tap] = m["f"]
        chosen = next((t for t in TAPS if f[t] >= F_THR_GHZ), TAPS[-1])
        return chosen, f

    # ---- operating point: ends, then the sweep ----------------------------------------
    def ends(self, tap: int) -> dict:
        # Hold each point three guessed periods: the guesses are 1.7x slow or more
        sched, wins = schedule(END_POINTS, 1.0e-9, FAST_NPER + FAST_NSETTLE)
        stop = wins[-1][3]
        text = deck(f"dco bench, end points at the operating point, tap {tap}",
                    self.c, self.temp, self.vop, tap, self.ideal, sched, [(f"ends_t{tap}", stop, "")],
                    folder=self.dir)
        self.sim(f"ends_t{tap}", text)
        e = read_points(self.dir / f"ends_t{tap}.dat", wins, self.vop, FAST_NPER, FAST_NSETTLE)
        e[(0, 0)]["rise"] = rise_time(load(self.dir / f"ends_t{tap}.dat"), *wins[0][2:], self.vop)
        return e

    def sweep_group(self, tap: int, k: int, pts: list, maxstep: float, kind: str = "sweep") -> dict:
        name = f"{kind}_t{tap}_g{k}"
        sched, wins = schedule(pts, START, FAST_NPER + FAST_NSETTLE + 1)

        # Start from band 0, fine 0, as every other deck does: at ff, -40 C an operating
        # point at band 39, fine 128 needed source stepping and the transient then stopped
        # at 55 fs (time step too small)
        sched = [(0.0, 0, 0), (LEAD_IN, *sched[0][1:])] + sched[1:]
        text = deck(f"dco bench, band sweep at the operating point, tap {tap}, bands "
                    f"{pts[0][0]}..{pts[-1][0]}", self.c, self.temp, self.vop, tap, self.ideal,
                    sched, [(name, wins[-1][3], "")], f"{maxstep * 1e12:.2f}p", folder=self.dir)
        with self.lock:
            print(f"dco: {name} bands {pts[0][0]}..{pts[-1][0]}, max step {maxstep * 1e12:.2f} ps",
                  flush=True)
        self.sim(name, text)
        return read_points(self.dir / f"{name}.dat", wins, self.vop, FAST_NPER, FAST_NSETTLE, ring=True)

    def sweep(self, tap: int, e: dict, duty_only: bool = False) -> dict:
        # Give the bands near 3 and 6 GHz the root's step: the duty is read there
        # (the duty alone: one band more below, which shows that no lower band holds it)
        below = DUTY_BANDS + (1 if duty_only else 0)
        near = [{b for b in range(cover_band(e, fx) - below, cover_band(e, fx) + DUTY_BANDS + 1)
                 if 0 <= b <= 63} for fx in (3.0, 6.0)]
        duty = near[0] | near[1]
        kind = "duty" if duty_only else "sweep"
        if duty_only:
            # Run the duty bands alone at both fine ends, one transient a frequency
            pts = [p for p in sweep_points(e) if p[1] in (0, 128)]
            sets = [duty] if near[0] & near[1] else near
            parts = list(enumerate(g for x in sets for g in groups(
                [p for p in pts if p[0] in x], 1, e[(0, 0)]["rise"], duty, DUTY_STEPS_AN_EDGE)))
        else:
            parts = list(enumerate(groups(sweep_points(e), SWEEP_GROUPS, e[(0, 0)]["rise"], duty)))

        # Run the longest groups first
        cost = lambda p: (START + sum(x[2] for x in p[1][0]) * (FAST_NPER + FAST_NSETTLE + 1)) / p[1][1]  # noqa: E731
        parts.sort(key=cost, reverse=True)
        s = {}
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
            for part in ex.map(lambda p: self.sweep_group(tap, p[0], *p[1], kind), parts):
                s.update(part)

        # Write the sweep table
        with open(self.dir / f"{kind}_t{tap}.csv", "w") as fh:
            fh.write("band,fine,f_ghz,duty,p_dco_mw,p_buf_mw\n")
            for (b, f), m in sorted(s.items()):
                fh.write(f"{b},{f},{m['f']:.6f},{m['duty']:.5f},{1e3 * m['p_dco']:.5f},{1e3 * m['p_buf']:.5f}\n")

        # Refuse a duty read at a band that ran at the long step
        fr = duty_figures(s) if duty_only else self.figures(s)
        for k in ("band_3g", "band_6g"):
            if int(fr[k]) not in duty:
                raise spice.BenchError(f"tap {tap}: {k} = {fr[k]:.0f} is outside the bands run at "
                                       f"the root's step {sorted(duty)}")
        return s

    def run(self, duty_only: bool = False):
        if duty_only:
            print(f"dco: the corner's own point ({self.dir.name}): the duty alone, at the bands "
                  "holding 3 and 6 GHz; range and overlap are judged at the range points", flush=True)
        else:
            print(f"dco: the whole band sweep ({self.dir.name})", flush=True)

        # Choose the tap at the four power-up points
        pu = [(v, t) for v in PU_VDD for t in PU_TEMP]
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
            res = list(ex.map(lambda p: self.power_up(*p), pu))
        taps = {}
        for (v, t), (tap, f) in zip(pu, res):
            key = f"{v:.3f}_{t:g}".replace(".", "p").replace("-", "m")
            for k, x in f.items():
                spice.emit(f"pu_{key}_tap{k}_f_ghz", x, "{:.4f}")
            spice.emit(f"pu_{key}_tap", tap, "{:d}")
            taps.setdefault(tap, []).append((v, t))

        # Sweep the lowest and the highest chosen tap only
        # f(band 0) is lowest at the lowest tap and f(band 63, fine 128) highest at the
        # highest; the shares (unit, span, band step) barely move with the tap, and the
        # taps between are covered by their end points
        swept = sorted({min(taps), max(taps)})

        # Run the end points at every chosen tap (the duty alone: at the swept taps)
        ended = swept if duty_only else sorted(taps)
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
            end = dict(zip(ended, ex.map(self.ends, ended)))
        swp = {tap: self.sweep(tap, end[tap], duty_only) for tap in swept}

        # Print the end points a tap
        worst = {}
        for tap in ended:
            e = end[tap]
            spice.emit(f"tap{tap}_end_f_b0_f0_ghz", e[(0, 0)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b63_f128_ghz", e[(63, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b63_f0_ghz", e[(63, 0)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b0_f128_ghz", e[(0, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_bank_ratio", e[(0, 0)]["f"] / e[(63, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_vreg_v", e[(0, 0)]["vreg"], "{:.4f}")
            spice.emit(f"tap{tap}_root_rise_ps", 1e12 * e[(0, 0)]["rise"], "{:.2f}")
            for k, x in (("f_high_ghz", e[(0, 0)]["f"]), ("f_low_ghz", e[(63, 128)]["f"])):
                worst[k] = x if k not in worst else (min if k == "f_high_ghz" else max)(worst[k], x)

        # Print the duty a swept tap, then the worst over the taps
        if duty_only:
            for tap in swept:
                for k, x in duty_figures(swp[tap]).items():
                    spice.emit(f"tap{tap}_{k}", x, "{:.4f}")
            spice.emit("duty_err_pct", max(duty_figures(swp[t])["duty_err_pct"] for t in swept), "{:.4f}")
            if self.c["process"] == "tt":
                self.seeds(swept, end)
            self.close(taps)
            return

        # Print the swept figures a tap, then the worst over the taps
        for tap in swept:
            fr = self.figures(swp[tap])
            for k, x in fr.items():
                spice.emit(f"tap{tap}_{k}", x, "{:.4f}")
            for k, x in fr.items():
                low = k in ("f_high_ghz", "overlap_min", "fine_span_3g_pct", "fine_span_6g_pct")
                if k in ("overlap_band", "band_3g", "band_6g", "vreg_v", "f_min_step_ghz"):
                    continue
                worst[k] = x if k not in worst else (min if low else max)(worst[k], x)
        order = ["f_high_ghz", "f_low_ghz", "overlap_min", "fine_span_3g_pct", "fine_span_6g_pct",
                 "fine_unit_6g_pct", "duty_err_pct", "dco_power_mw", "buf_power_mw",
                 "band_step_6g_pct", "band_to_span_6g", "kdco_6g_mhz"]
        for k in order:
            spice.emit(k, worst[k], "{:.4f}")

        # CI's short set of range seeds, where this run is one of their points
        point = range_point(self.c["name"], self.temp)
        if point is not None and not self.ideal:
            self.short_seeds(point, {p: r[0] for p, r in zip(pu, res) if p in (PU_FAST, PU_SLOW)}, end)
        self.close(taps)

    # ---- mismatch seeds: the typical corner's own point --------------------------------
    def seed_cells(self, seed: int | None, cells: str, name: str) -> tuple[tuple, str]:
        """SEED's copies of CELLS (None: the cells as drawn): their names and netlist; the
        draws' count and rms printed under NAME."""
        names, copies, draws = list(CELLS), "", []
        for i, cell in enumerate(CELLS):
            if seed is None or (self.ideal and cell == "lartic_reg"):
                continue
            names[i], text, d = mismatch.copy(cell, seed, f"s{seed}", cells)
            copies += text
            draws += d
        if seed is not None:
            offsets = [v for _, v in draws]
            sd = math.sqrt(sum(v * v for v in offsets) / len(offsets))
            with self.lock:
                print(f"dco: {name}: {len(offsets)} thresholds drawn, rms {1e3 * sd:.1f} mV", flush=True)
        return tuple(names), copies

    def seed_run(self, tap: int, e: dict, seed: int | None, cells: str) -> dict:
        """One transient at TAP of SEED's copies of the cells (None: the cells as drawn),
        the codes of seed_points stepped by PWL; its points [(band, fine)]."""
        name = f"seed{seed}_t{tap}" if seed is not None else f"reference_t{tap}"
        names, copies = self.seed_cells(seed, cells, name)

        pts = seed_points(e)
        sched, wins = schedule(pts, START, FAST_NPER + FAST_NSETTLE + 1)
        maxstep = 1e-9 / e[(0, 0)]["f"] / STEPS_A_PERIOD
        text = deck(f"dco bench, mismatch {'reference, no offsets' if seed is None else f'seed {seed}'}"
                    f", tap {tap}", self.c, self.temp, self.vop, tap, self.ideal, sched,
                    [(name, wins[-1][3], "")], f"{maxstep * 1e12:.2f}p", names, copies,
                    folder=self.dir if seed is None else None)
        self.sim(name, text)
        return read_points(self.dir / f"{name}.dat", wins, self.vop, FAST_NPER, FAST_NSETTLE, ring=True)

    def seeds(self, swept: list, end: dict) -> None:
        # Take f_high at the lowest chosen tap and f_low at the highest, as the range rows do
        lo, hi = min(swept), max(swept)
        taps = sorted({lo, hi})
        print(f"dco: mismatch seeds 1..{SEEDS} and the reference at tap {', '.join(map(str, taps))}, "
              f"{1e3 * mismatch.SIGMA_VT:g} mV sigma a device: bands {SEED_PAIR} and {SEED_PAIR + 1} "
              "at fine 0 and 128, band 63 at fine 128, one transient a seed", flush=True)
        cells, core = mismatch.cell_text(), spice.core_seconds()
        jobs = [(tap, seed) for seed in [None] + list(range(1, SEEDS + 1)) for tap in taps]
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
            pts = dict(zip(jobs, ex.map(lambda j: self.seed_run(j[0], end[j[0]], j[1], cells), jobs)))

        # Write the seeds' table
        with open(self.dir / "seeds.csv", "w") as fh:
            fh.write("seed,tap,band,fine,f_ghz\n")
            for (tap, seed), s in pts.items():
                for (b, f), m in sorted(s.items()):
                    fh.write(f"{'reference' if seed is None else seed},{tap},{b},{f},{m['f']:.6f}\n")

        # Print a line a seed, then the worst over the seeds
        figs = {}
        for seed in [None] + list(range(1, SEEDS + 1)):
            fr = seed_figures(pts[(lo, seed)], pts[(hi, seed)])
            label = "reference" if seed is None else f"seed {seed}"
            print(f"# {label}: f_high {fr['f_high_ghz']:.4f} GHz, f_low {fr['f_low_ghz']:.4f} GHz, "
                  f"overlap of bands {SEED_PAIR} and {SEED_PAIR + 1} {fr['overlap']:.4f}, "
                  f"vreg {pts[(lo, seed)][(0, 0)]['vreg']:.4f} V at band 0", flush=True)
            if seed is not None:
                figs[seed] = fr
        worst = seed_worst(figs)
        print(f"# worst: f_high at seed {worst['seed_f_high_min_ghz'][1]}, f_low at seed "
              f"{worst['seed_f_low_max_ghz'][1]}, overlap at seed {worst['seed_overlap_min'][1]}", flush=True)
        spice.emit("mismatch_seeds", SEEDS, "{:d}")
        for k, (x, _) in worst.items():
            spice.emit(k, x, "{:.4f}")
        spice.emit("seed_core_s", spice.core_seconds() - core, "{:.0f}")

    # ---- range seeds: each seed at the tap its own power-up picks (G1, G6) ---------------
    def seed_power_up(self, seed: int | None, names: tuple, copies: str, pu: tuple, tap: int) -> float:
        """f(band 0, fine 0) in GHz of SEED's die (None: as drawn, merged) at the power-up
        point PU = (vdd, temp) and TAP: one transient, measured as power_up measures."""
        vsup, temp = pu
        who = "ref" if seed is None else f"s{seed}"
        name = f"spu_{who}_{vsup:.3f}_{temp:g}_t{tap}".replace("-", "m")
        text = deck(f"dco bench, range seed {who}: power-up point vdd {vsup} V, {temp:g} C, tap {tap}",
                    self.c, temp, vsup, tap, False, [(0.0, 0, 0)], [(name, PU_STOP, "")],
                    cells=names, copies=copies, folder=self.dir if seed is None else None)
        try:
            self.sim(name, text)
        except spice.BenchError as exc:
            # A seed's operating point can fail from the ring's nodeset (seed 16, ss
            # models at 0.735 V -40 C, tap 0: singular at the bank devices); the same
            # deck without it runs
            with self.lock:
                print(f"dco: {name} failed ({exc}); run again without its .nodeset", flush=True)
            self.sim(name, "\n".join(x for x in text.split("\n") if not x.startswith(".nodeset")))
        return measure(load(self.dir / f"{name}.dat"), PU_FROM, PU_STOP, vsup, FAST_NPER, 0)["f"]

    def seed_end(self, seed: int | None, names: tuple, copies: str, end: str, tap: int,
                 ref: dict) -> dict:
        """SEED's END (f_low: band 63, fine 128; f_high: band 0, fine 0) at the operating
        point and TAP: one transient from band 0, fine 0, timed on the ring node, the step
        and dwell from the nominal die's f at the nearest tap of REF {tap: GHz}."""
        band, fine = END_CODE[end]
        est, guess = seed_period(ref, tap)
        sched, wins = schedule([(band, fine, guess)], START, FAST_NPER + FAST_NSETTLE + 1)
        if (band, fine) != (0, 0):
            sched = [(0.0, 0, 0), (LEAD_IN, band, fine)]
        who = "ref" if seed is None else f"s{seed}"
        name = f"send_{who}_t{tap}"
        text = deck(f"dco bench, range seed {who}: band {band}, fine {fine} at tap {tap}",
                    self.c, self.temp, self.vop, tap, False, sched, [(name, wins[-1][3], "")],
                    f"{est / STEPS_A_PERIOD * 1e12:.2f}p", names, copies,
                    folder=self.dir if seed is None else None)
        self.sim(name, text)
        return read_points(self.dir / f"{name}.dat", wins, self.vop, FAST_NPER, FAST_NSETTLE,
                           ring=True)[(band, fine)]

    def range_seed(self, point: str, seed: int | None, cells: str, start: dict, ref: dict) -> dict:
        """One seed at POINT: its tap at both power-up points, searched from START {pu: tap},
        then its end at the own and the worst tap (REF: the nominal f a tap)."""
        end = RANGE_POINTS[point][2]
        names, copies = self.seed_cells(seed, cells, f"range seed {seed}") if seed is not None \
            else (CELLS, "")
        taps, pu_f = {}, {}
        for pu in (PU_FAST, PU_SLOW):
            taps[pu], pu_f[pu] = tap_search(
                lambda t, pu=pu: self.seed_power_up(seed, names, copies, pu, t), start[pu])
        own = taps[OWN_PU[end]]
        worst = (max if end == "f_low" else min)(taps.values())
        m = {tap: self.seed_end(seed, names, copies, end, tap, ref) for tap in sorted({own, worst})}
        r = dict(seed=seed, taps=taps, pu_f=pu_f, own=own, worst=worst,
                 f={t: x["f"] for t, x in m.items()}, vreg={t: x["vreg"] for t, x in m.items()})
        with self.lock:
            print(seed_line(point, r), flush=True)
        return r

    def range_seeds(self, point: str, seeds: list, start: dict, ref: dict) -> dict:
        """SEEDS at POINT, WORKERS at a time (a seed's runs one after another): {seed: result}."""
        if self.ideal:
            raise spice.BenchError("the range seeds need the regulator: its offset sets the tap")
        corner, temp, end = RANGE_POINTS[point]
        if (self.c["name"], self.temp) != (corner, temp):
            raise spice.BenchError(f"point {point} is {corner} at {temp:g} C, not {self.c['name']} "
                                   f"at {self.temp:g} C")
        print(f"dco: range seeds {', '.join(map(str, seeds))} at {point}: {end} at band "
              f"{END_CODE[end][0]}, fine {END_CODE[end][1]}, {1e3 * mismatch.SIGMA_VT:g} mV sigma a "
              f"device, unmerged; each seed's tap from its own power-up at {PU_FAST[0]} V, "
              f"{PU_FAST[1]:g} C and {PU_SLOW[0]} V, {PU_SLOW[1]:g} C", flush=True)
        cells = mismatch.cell_text()
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
            out = dict(zip(seeds, ex.map(lambda k: self.range_seed(point, k, cells, start, ref), seeds)))
        path = self.dir / "range_seeds.csv"
        new = not path.exists()
        with open(path, "a") as fh:
            if new:
                fh.write("point,seed,tap_fast,tap_slow,tap_own,tap_worst,f_own_ghz,f_worst_ghz,vreg_own_v\n")
            for k, r in out.items():
                fh.write(f"{point},{k},{r['taps'][PU_FAST]},{r['taps'][PU_SLOW]},{r['own']},{r['worst']},"
                         f"{r['f'][r['own']]:.6f},{r['f'][r['worst']]:.6f},{r['vreg'][r['own']]:.6f}\n")
        return out

    def short_seeds(self, point: str, pu_taps: dict, end: dict) -> None:
        """CI's short set at POINT: SHORT_SEEDS from the nominal power-up taps PU_TAPS
        {pu: tap} and end points END {tap: points}; its worst figures, each with its seed."""
        seeds = list(SHORT_SEEDS.get(point, ()))
        if not seeds:
            return
        kind = RANGE_POINTS[point][2]
        core = spice.core_seconds()
        print(f"dco: CI's short set of range seeds at {point}: {SHORT_SEEDS_FROM}", flush=True)
        ref = {t: e[END_CODE[kind]]["f"] for t, e in end.items()}
        res = self.range_seeds(point, seeds, pu_taps, ref)
        emit_range_figures("range_seed", kind, res)
        spice.emit("range_seed_core_s", spice.core_seconds() - core, "{:.0f}")

    def close(self, taps: dict) -> None:
        spice.emit("f_thr_ghz", F_THR_GHZ)
        spice.emit("tap", max(taps), "{:d}")
        spice.emit("tap_min", min(taps), "{:d}")
        spice.emit("steps", self.steps, "{:d}")
        spice.emit("wall_s", time.time() - self.t0, "{:.1f}")
        spice.emit_core_seconds()

    def figures(self, s: dict) -> dict:
        f0 = [s[(b, 0)]["f"] for b in range(64)]
        f1 = [s[(b, 128)]["f"] for b in range(64)]
        span = [a - b for a, b in zip(f0, f1)]
        # overlap of bands b and b+1: the part of band b's fine range that band b+1 also
        # covers, as a share of band b's fine range
        ov = [(f0[b + 1] - f1[b]) / span[b] for b in range(63)]
        dty = duty_figures(s)
        b3, b6 = int(dty["band_3g"]), int(dty["band_6g"])
        # fine unit as a share of f where f = 6.0 GHz: the period grows by the same step a
        # unit (caps add linearly), so a unit moves f there by (dT/dk) / T6; dT/dk is the
        # larger of the two half-span slopes of the band that holds 6.0 GHz
        per = lambda b, k: 1.0 / s[(b, k)]["f"]  # noqa: E731  (ns)
        slopes = [(per(b6, 64) - per(b6, 0)) / 64, (per(b6, 128) - per(b6, 64)) / 64] \
            if (b6, 64) in s else [(per(b6, 128) - per(b6, 0)) / 128]
        units = [6.0 * 6.0 * x for x in slopes]   # GHz a unit at 6.0 GHz: f^2 dT
        return {
            "f_high_ghz": f0[0], "f_low_ghz": f1[63], "overlap_min": min(ov),
            "overlap_band": float(min(range(63), key=lambda b: ov[b])),
            "fine_span_3g_pct": 100 * span[b3] / 3.0, "fine_span_6g_pct": 100 * span[b6] / 6.0,
            "fine_unit_6g_pct": 100 * max(units) / 6.0,
            "kdco_6g_mhz": 1e3 * max(units),
            "band_step_6g_pct": 100 * (f0[b6] - f0[min(b6 + 1, 63)]) / 6.0,
            "band_to_span_6g": (f0[b6] - f0[min(b6 + 1, 63)]) / span[b6],
            "duty_err_pct": dty["duty_err_pct"],
            "dco_power_mw": 1e3 * s[(b6, 0)]["p_dco"], "buf_power_mw": 1e3 * s[(b6, 0)]["p_buf"],
            "vreg_v": s[(b6, 0)]["vreg"],
            "band_3g": float(b3), "band_6g": float(b6),
            "f_min_step_ghz": min(f0[b] - f0[b + 1] for b in range(63)),
        }


# ---- the range seeds as a make target: every seed at the three points, then the doc -------
def run_range_point(point: str, seeds: list, folder: Path) -> dict:
    """The nominal die's taps and end, then SEEDS, at POINT in FOLDER."""
    corner, temp, end = RANGE_POINTS[point]
    b = Bench(corner, temp, False, str(folder))
    t0, core = time.time(), spice.core_seconds()
    print(f"dco: range point {point} ({corner} at {temp:g} C, {end}) in {b.dir}", flush=True)

    # The nominal die: its taps at both power-up points, its end at each tap taken
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        pu = dict(zip((PU_FAST, PU_SLOW), ex.map(lambda p: b.power_up(*p), (PU_FAST, PU_SLOW))))
    start = {p: r[0] for p, r in pu.items()}
    taps = sorted(set(start.values()))
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        ends = dict(zip(taps, ex.map(b.ends, taps)))
    guess = {t: e[END_CODE[end]]["f"] for t, e in ends.items()}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        m = dict(zip(taps, ex.map(lambda t: b.seed_end(None, CELLS, "", end, t, guess), taps)))
    nominal = dict(seed=None, taps=start, pu_f={p: r[1] for p, r in pu.items()}, own=start[OWN_PU[end]],
                   worst=(max if end == "f_low" else min)(start.values()),
                   f={t: x["f"] for t, x in m.items()}, vreg={t: x["vreg"] for t, x in m.items()})
    print(seed_line(point, nominal), flush=True)

    res = b.range_seeds(point, seeds, start, nominal["f"])
    stats = emit_range_figures(f"{point}_seed", end, res)
    row, lim, key = range_limits()[end]
    budget = F_LOW_BUDGET if end == "f_low" else F_HIGH_BUDGET
    sign = "<=" if key == "max" else ">="
    word = lambda x, limit: "holds" if holds(x, limit, key) else "misses"  # noqa: E731
    for rule, st in stats.items():
        print(f"# {point}, {rule} tap: {end} mean {st['mean']:.4f} GHz, sigma {st['sigma']:.4f} GHz "
              f"({100 * st['sigma'] / st['mean']:.2f} %), mean - 3 sigma {st['lo3']:.4f}, mean + 3 sigma "
              f"{st['hi3']:.4f}, worst {st['worst']:.4f} GHz at seed {st['seed']}; {row} {sign} {lim:g}: "
              f"worst {word(st['worst'], lim)}, 3 sigma {word(st['tail'], lim)}; budget {budget:g}: "
              f"worst {word(st['worst'], budget)}, 3 sigma {word(st['tail'], budget)}", flush=True)
    return dict(point=point, nominal=nominal, seeds=res, stats=stats, steps=b.steps, folder=b.dir,
                wall_s=time.time() - t0, core_s=spice.core_seconds() - core)


def _cell(x: float, fmt: str = "{:.4f}") -> str:
    return fmt.format(x) if math.isfinite(x) else "n/a"


def seeds_doc(runs: list, command: str, seeds: list, commit: str, costs: dict) -> str:
    """The generated page of the range seeds' results: RUNS of run_range_point."""
    limits = range_limits()
    budget = {"f_low": F_LOW_BUDGET, "f_high": F_HIGH_BUDGET}
    done = [r["point"] for r in runs]
    part = (f"{len(seeds)} of the 32 seeds ({', '.join(map(str, seeds))})" if len(seeds) < 32 or
            seeds != list(range(1, 33)) else "the 32 seeds")
    L = ["# DCO range over mismatch: the range seeds", "",
         f"Generated by `{command}` (`make seeds`) from commit {commit} and the work tree as it then "
         f"stood, on {time.strftime('%Y-%m-%d')}. Do not edit: run the command again.", "",
         f"These are {part} at {', '.join(done)}"
         + ("" if len(done) == len(RANGE_POINTS) and len(seeds) == 32 else
            f", not the 32 seeds at all three points ({', '.join(RANGE_POINTS)}): a partial run, whose "
            "mean and sigma are not the three-sigma result")
         + f". Each seed draws a threshold offset of {1e3 * mismatch.SIGMA_VT:g} mV sigma for every "
         "device of the regulator, the DCO and the buffer (`benches/mismatch.py`), and runs unmerged. "
         f"Its tap is the one its own power-up picks (the lowest whose f(band 0, fine 0) reaches "
         f"{F_THR_GHZ} GHz, else the highest), at both power-up points that bound the tap: "
         f"{PU_FAST[0]} V, {PU_FAST[1]:g} C (the lowest tap) and {PU_SLOW[0]} V, {PU_SLOW[1]:g} C (the "
         "highest). The end is then measured at the operating point (the corner's vdd, the point's "
         "temperature) at two taps:", "",
         f"- **own**: the tap of the power-up at the point's own temperature ({PU_FAST[0]} V, "
         f"{PU_FAST[1]:g} C for f_low at -40 C; {PU_SLOW[0]} V, {PU_SLOW[1]:g} C for f_high at 125 C);",
         "- **worst**: the worse of the two taps for the end (f_low at the higher, f_high at the lower), "
         "as the range rows take the worst over the power-up points.", "",
         f"Limits: {limits['f_low'][0]} f_low <= {limits['f_low'][1]:g} GHz and {limits['f_high'][0]} "
         f"f_high >= {limits['f_high'][1]:g} GHz (the locked limits); the architecture's budgets "
         f"f(band 63, fine 128) <= {F_LOW_BUDGET} GHz and f(band 0, fine 0) >= {F_HIGH_BUDGET} GHz (R1). "
         "Sigma is the sample's (n - 1).", ""]
    short = {}
    for r in runs:
        point, nom, res = r["point"], r["nominal"], r["seeds"]
        corner, temp, end = RANGE_POINTS[point]
        row, lim, key = limits[end]
        word = "max" if end == "f_low" else "min"
        L += [f"## {point}: {end} at {corner}, {temp:g} C", "",
              f"Run folder `{r['folder'].relative_to(ROOT) if r['folder'].is_relative_to(ROOT) else r['folder']}`; "
              f"{r['steps']:,} steps, {r['core_s']:,.0f} core-seconds, {r['wall_s']:,.0f} s wall.", "",
              f"| Seed | Tap at {PU_FAST[0]} V, {PU_FAST[1]:g} C | Tap at {PU_SLOW[0]} V, {PU_SLOW[1]:g} C | "
              f"{end} at own tap (GHz) | {end} at worst tap (GHz) | vreg at own tap (V) |",
              "|---|---|---|---|---|---|"]
        for k, x in [(None, nom)] + sorted(res.items()):
            L.append(f"| {'nominal' if k is None else k} | {x['taps'][PU_FAST]} | {x['taps'][PU_SLOW]} | "
                     f"{x['f'][x['own']]:.4f} | {x['f'][x['worst']]:.4f} | {x['vreg'][x['own']]:.4f} |")
        L += ["", f"| Tap | Mean (GHz) | Sigma (GHz, % of mean) | Mean - 3 sigma | Mean + 3 sigma | "
                  f"Worst (seed) | {row} {'<=' if key == 'max' else '>='} {lim:g}: worst, 3 sigma | "
                  f"budget {budget[end]:g}: worst, 3 sigma |", "|---|---|---|---|---|---|---|---|"]
        for rule in ("own", "worst"):
            st = r["stats"][rule]
            pct = 100 * st["sigma"] / st["mean"] if math.isfinite(st["sigma"]) else float("nan")
            verdict = lambda x, limit: "holds" if holds(x, limit, key) else "misses"  # noqa: E731
            L.append(f"| {rule} | {st['mean']:.4f} | {_cell(st['sigma'])} ({_cell(pct, '{:.2f}')} %) | "
                     f"{_cell(st['lo3'])} | {_cell(st['hi3'])} | {st['worst']:.4f} ({st['seed']}) | "
                     f"{verdict(st['worst'], lim)}, {verdict(st['tail'], lim)} | "
                     f"{verdict(st['worst'], budget[end])}, {verdict(st['tail'], budget[end])} |")
        short[point] = worst_seeds(rule_values(res, "worst"), end, SHORT_COUNT)
        L += ["", f"The {SHORT_COUNT} worst seeds by {end} at the worst tap: "
                  f"{', '.join(map(str, short[point]))}. Figures printed: `{point}_seed_{end}_{word}_ghz`, "
                  f"`{point}_seed_own_{end}_{word}_ghz` and their `_seed`.", ""]
    L += ["## CI's short set", "",
          "The dco bench runs a short fixed set of these seeds where signoff runs it at each point "
          "(`SHORT_SEEDS` in `benches/dco.py`, with the run they came from in `SHORT_SEEDS_FROM`). "
          "From this run, the worst seeds by number at the worst tap would be:", "", "```",
          "SHORT_SEEDS = {" + ", ".join(f'"{p}": {tuple(v)!r}' for p, v in short.items()) + "}",
          "```", "",
          f"and the bench holds `SHORT_SEEDS = {SHORT_SEEDS}` ({SHORT_SEEDS_FROM}).", "",
          "## Cost by deck", "", "| Deck | Runs | Steps | Core-seconds |", "|---|---|---|---|"]
    for kind, (n, steps, core, _) in sorted(costs.items()):
        L.append(f"| {kind} | {n} | {steps:,} | {core:,.0f} |")
    return "\n".join(L) + "\n"


def range_seeds_main(points: list, seeds: list, base: Path, doc: str | None) -> None:
    """The make target: SEEDS at each of POINTS, each point in its own folder under BASE;
    the page at DOC."""
    bad = [p for p in points if p not in RANGE_POINTS]
    if bad or not points:
        raise spice.BenchError(f"range points {bad or points}: of {', '.join(RANGE_POINTS)}")
    if not seeds or any(k < 1 for k in seeds):
        raise spice.BenchError(f"seeds {seeds}: fixed seeds from 1")
    runs = [run_range_point(p, seeds, base / p) for p in points]
    if doc:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        command = "python3 benches/dco.py " + " ".join(sys.argv[1:])
        text = seeds_doc(runs, command, seeds, rev.stdout.strip() or "unknown", spice.deck_costs())
        path = Path(doc) if Path(doc).is_absolute() else ROOT / doc
        path.write_text(text)
        print(f"dco: range seeds written to {path}", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--ideal-reg", action="store_true", help="vreg from an ideal source")
    ap.add_argument("--folder", help="run folder (default build/run/dco/dev/<corner>_<temp>c)")
    ap.add_argument("--duty-only", action="store_true",
                    help="the duty alone (at tt also the mismatch seeds), as at a corner's own point under signoff")
    ap.add_argument("--seeds-at", metavar="POINTS",
                    help=f"the range seeds alone (make seeds) at points of {', '.join(RANGE_POINTS)}; "
                         "--folder is then the folder holding a folder a point (default build/run/dco/seeds)")
    ap.add_argument("--seeds", type=int, default=SEEDS, help="with --seeds-at: seeds 1..N")
    ap.add_argument("--seed-list", help="with --seeds-at: these seeds (a,b,...) in place of 1..N")
    ap.add_argument("--doc", help="with --seeds-at: the page to write the results to")
    a = ap.parse_args()
    if a.seeds_at:
        if a.corner or a.temp is not None or a.ideal_reg or a.duty_only:
            raise spice.BenchError("--seeds-at sets corner and temperature by its points; it runs "
                                   "the regulator and no duty")
        seeds = ([int(x) for x in a.seed_list.split(",") if x.strip()] if a.seed_list
                 else list(range(1, a.seeds + 1)))
        base = Path(a.folder).resolve() if a.folder else ROOT / "build/run/dco/seeds"
        range_seeds_main([p.strip() for p in a.seeds_at.split(",") if p.strip()], seeds, base, a.doc)
        return
    if a.seed_list or a.doc or a.seeds != SEEDS:
        raise spice.BenchError("--seeds, --seed-list and --doc go with --seeds-at")
    temp = a.temp if a.temp is not None else (float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None)
    duty_only = a.duty_only or own_point(dict(os.environ))
    Bench(a.corner, temp, a.ideal_reg, a.folder).run(duty_only)


if __name__ == "__main__":
    spice.main_guard(main)
