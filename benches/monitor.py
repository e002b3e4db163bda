"""Monitor bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import dco  # noqa: E402
import merge  # noqa: E402
import mismatch  # noqa: E402
import transistor_loop  # noqa: E402
from monitor_logic import build_vvp, probes, windows  # noqa: E402
import monitor_logic  # noqa: E402

mloop = transistor_loop.mloop
measure = transistor_loop.measure

T_REF = mloop.T_REF
T_REF0 = mloop.T_REF0
WINDOW = 64               # monitor window W, reference cycles
THRESH = 2                # flag threshold T, counts
OFFSET = 0.01             # the fine offsets' aim: 1 % of frequency either way
WINDOW_CYCLES = WINDOW + 3   # clear, W counting cycles, two waits: windows back to back
START_EDGE = 2            # the first window starts at this reference edge
RST_AT = T_REF0 + 1.5 * T_REF   # rst_n rises between edges 1 and 2
T_CLKQ = 20e-12           # the logic's clock-to-out
T_LINE = 20e-12           # band and fine line edges
STEPS_A_PERIOD = 40       # the tap deck's largest step: 40 a DCO period at its fastest code
STEPS_FRONT_END = 20      # the front end's: 20 a period (the count at 9.2 GHz as with 40)
# and at most 5 ps (3 ps at ff -40 C), both decks: larger steps stopped at a TSPC edge with
# the time step too small (9 and 7.2 ps at tt; 5 ps at ff, at 36 ns)
MAXSTEP_FRONT_END = {"tt": 5e-12, "ss": 5e-12, "ff": 3e-12}
# ngspice can also stop one rounding error short of a source's breakpoint; another step
# moves the time grid off it, so a run stopped so is rerun at these fractions of its step
RETRY_STEPS = (1.0, 0.77, 0.59)
MAXSTEP_TOKEN = "{MAXSTEP}"
TAP_START = 4e-9          # the tap deck: ring started and settled before the first code
TAP_SETTLE = 2e-9         # each code settles this long before it is measured
TAP_PERIODS = 64          # and is measured over 64 periods: two whole counter patterns
TRIM_PERIODS = 32         # one pattern, where the trimmed code is measured to correct it
TAP_MARGIN = 1.15         # over the trim's guess of the period
BAND0_GUESS = 7e9         # band 0, fine 0: 7.0 GHz at the slowest (ss 125 C), so 64 periods fit
T_RELEASE = 1e-9          # the tap deck's dividers leave reset once the ring runs
COUNT_WINDOW = 16         # the band 0 count: a 16-cycle sequencer window (a lost edge shows in any)
SEEDS = range(1, 5)       # mismatch seeds at tt N = 24, the locked code (each adds a front end)
SEED_CORNER = "tt"
S4_TEMP = 125.0           # the stopped counter's shortest hold: ff, 0.735 V, 125 C
S4_RATIO = 12
WORKERS = 2               # ngspice runs at a time


# ---------------------------------------------------------------- codes on the lines
def fine_nets(codes: list[int]) -> tuple[list[str], dict[str, list[bool]]]:
    """The DCO's 128 fine-line nets for a schedule of CODES: lines that switch alike share
    a net. Returns each line's net and each net's on state a schedule entry."""
    if not all(0 <= c <= 128 for c in codes):
        raise ValueError(f"fine codes {codes}: 0..128")
    nets, state = [], {}
    for i in range(128):
        on = [i < c for c in codes]
        name = "fl_" + "".join("1" if x else "0" for x in on)
        state[name] = on
        nets.append(name)
    return nets, state


def code_sources(sched: list[tuple[float, int, int]]) -> tuple[list[str], list[str]]:
    """Line sources for a schedule of (start, band, fine) and the fine nets in port order;
    a line at 0 V switches its capacitor on."""
    nets, state = fine_nets([f for _, _, f in sched])
    L = []
    for i in range(6):
        pts = [(t, spice.line_level((b >> i) & 1, "{vdd}")) for t, b, _ in sched]
        L.append(f"Vb{i} b{i} 0 {dco.pwl(pts, T_LINE)}")
    for name, on in sorted(state.items()):
        pts = [(t, spice.line_level(x, "{vdd}")) for (t, _, _), x in zip(sched, on)]
        L.append(f"V{name} {name} 0 {dco.pwl(pts, T_LINE)}")
    return L, nets


# ---------------------------------------------------------------- the DCO's tap
def tap_deck(c: dict, temp: float | None, tap: int, codes: list[tuple[int, int, float]],
             name: str, folder: Path, periods: int = TAP_PERIODS,
             f_step: float | None = None, merged: bool = True) -> tuple[str, list]:
    """Regulator, DCO and buffer with both dividers on the tap, both running (the feedback
    div2 into a divp-sized load, the monitor counting), as in a monitor window in lock:
    each code (band, fine, guessed f) held TAP_SETTLE and then PERIODS guessed periods.
    With MERGED the DCO's fine units are merged by the nets that step them alike, written
    in FOLDER. Returns the deck and each code's measuring window (band, fine, start, stop)."""
    sched, wins, t = [], [], 0.0
    for k, (b, f, guess) in enumerate(codes):
        settle = TAP_START + TAP_SETTLE if k == 0 else TAP_SETTLE
        span = TAP_MARGIN * (periods + 1) / guess
        sched.append((t, b, f))
        wins.append((b, f, t + settle, t + settle + span))
        t += settle + span
    src, fine = code_sources(sched)
    vreg = float(c["vdd"]) * spice.tap_ratio(tap)
    L = [f"* monitor bench {name}: the tap at {len(codes)} codes, corner {c['name']}"
         + (f" at {temp:g} C" if temp is not None else "") + f", tap {tap}",
         spice.KLU.rstrip(), dco.RSHUNT.rstrip(), ".option method=trap",
         spice.header(c, temp).rstrip(),
         (spice.cells(merge=merge.fine_nets(fine), folder=folder) if merged else spice.cells()).rstrip(),
         "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
         "Vbyp byp 0 0                       $ reference filter in, settled at the op",
         *spice.tap_lines(tap),
         f"Xreg vdd 0 en byp {spice.tap_nets()} vreg lartic_reg",
         f"Xdco vreg 0 b0 b1 b2 b3 b4 b5 {' '.join(fine)} ring lartic_dco",
         "Xbuf vreg vdd 0 ring root tap lartic_buf",
         "Croot root 0 {20f*cap_scale}       $ clock root",
         "Xfd2 vdd 0 tap vdd fd_rst fq fqb lartic_div2   $ feedback div2, running",
         "Cfq fq 0 1.2f                      $ divp's clock input, about 30 gate fins",
         "Vmen mon_en 0 {vdd}                $ monitor counting",
         # Hold both dividers at the op, which a running TSPC does not have
         f"Vfdr fd_rst 0 PWL(0 {{vdd}} {T_RELEASE:.3e} {{vdd}} {T_RELEASE + 20e-12:.3e} 0)",
         f"Vmclr mon_clr 0 PWL(0 {{vdd}} {T_RELEASE:.3e} {{vdd}} {T_RELEASE + 20e-12:.3e} 0)",
         *front_end("", "tap"),
         "Cw1 ring 0 {cwire}", "Cw2 tap 0 {cwire}", "Cw3 fq 0 {cwire}", "Cw4 fqb 0 {cwire}",
         ".nodeset " + " ".join([f"v(vreg)={vreg:.3f}"] + [f"v({n})={vreg / 2:.3f}"
                                                       for n in ("ring", "xdco.n1", "xdco.n2")]),
         "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node",
         *src,
         ".save v(tap) v(vreg)"]
    fmax = TAP_MARGIN * (f_step or max(g for _, _, g in codes))
    maxstep = min(MAXSTEP_FRONT_END[c["process"]], 1 / fmax / STEPS_A_PERIOD)
    after = f"set wr_singlescale\nwrdata {name}.dat v(tap) v(vreg)"
    L.append(f"* largest step {maxstep * 1e12:.3f} ps, smaller on a rerun")
    L.append(spice.tran_control("0.5p", f"{t:.6e}", "0", MAXSTEP_TOKEN, after=after).rstrip())
    L.append(".end")
    return "\n".join(L) + "\n", wins


def guess(points: list[tuple], band: int, fine: int) -> float:
    """f (Hz) at BAND, FINE from the trim's points on that band (linear in fine), or the
    band 0 guess."""
    pts = sorted((k, f) for b, k, _, f in points if b == band)
    if band == 0 and not pts:
        return BAND0_GUESS
    if len(pts) < 2:
        raise spice.BenchError(f"trim: no points on band {band}")
    return float(np.interp(fine, [p[0] for p in pts], [p[1] for p in pts]))


def tap_shape(t: np.ndarray, v: np.ndarray, a: float, b: float, periods: int = TAP_PERIODS) -> dict:
    """The tap over its last PERIODS periods in [A, B]: period, high time, 10-90 % rise and
    fall, low and high levels."""
    sel = (t >= a) & (t <= b)
    lo, hi = float(np.min(v[sel])), float(np.max(v[sel]))
    if hi - lo < 0.5 * hi:
        raise spice.BenchError(f"tap: swing {lo:.3f}..{hi:.3f} V in {a:.4e}..{b:.4e} s")

    def cross(level, up):
        x = transistor_loop.rising(t, v if up else -v, level if up else -level)
        return x[(x >= a) & (x <= b)]

    mid = 0.5 * (lo + hi)
    ups, downs = cross(mid, True), cross(mid, False)
    if len(ups) < periods + 1:
        raise spice.BenchError(f"tap: {len(ups)} rising edges in {a:.4e}..{b:.4e} s, "
                               f"{periods + 1} needed")
    ups = ups[-periods - 1:]
    period = (ups[-1] - ups[0]) / periods
    highs = [downs[downs > u][0] - u for u in ups[:-1] if np.any(downs > u)]
    r10, r90 = cross(lo + 0.1 * (hi - lo), True), cross(lo + 0.9 * (hi - lo), True)
    f90, f10 = cross(lo + 0.9 * (hi - lo), False), cross(lo + 0.1 * (hi - lo), False)
    rise = float(np.median([r90[r90 > x][0] - x for x in r10[:-1] if np.any(r90 > x)]))
    fall = float(np.median([f10[f10 > x][0] - x for x in f90[:-1] if np.any(f10 > x)]))
    return dict(period=float(period), high=float(np.mean(highs)), rise=rise, fall=fall,
                lo=lo, hi=hi)


def clock_sources(shapes: list[tuple[float, dict]], stop: float, t_first: float = 0.2e-9) -> list[str]:
    """A copy of the tap: one pulse train a shape, from its start time to the next one's,
    in series so that they add (edges as linear ramps of the 10-90 % time over 0.8).

    A PWL of every edge costs a search of its points at each step; pulses do not."""
    lines, node = [], "0"
    base = shapes[0][1]["lo"]
    for k, (start, s) in enumerate(shapes):
        begin = max(start, t_first)
        end = shapes[k + 1][0] if k + 1 < len(shapes) else stop
        r, f = s["rise"] / 0.8, s["fall"] / 0.8
        width = s["high"] - r / 2 - f / 2
        n = int((end - begin - (r + width + f)) // s["period"]) + 1
        if width <= 0 or n < 1:
            raise spice.BenchError(f"tap copy: shape {k} leaves no whole pulse in {begin:.4e}..{end:.4e} s")
        out = "tap" if k + 1 == len(shapes) else f"tap_{k}"
        low, high = (base, s["hi"]) if k == 0 else (0.0, s["hi"] - base)
        lines.append(f"Vtap{k} {out} {node} PULSE({low:.4f} {high:.4f} {begin:.6e} {r:.4e} {f:.4e} "
                     f"{width:.4e} {s['period']:.6e} {n})")
        node = out
    return lines


# ---------------------------------------------------------------- the front end
def front_end(tag: str, clk: str, div2: str = "lartic_div2", ripple: str = "lartic_ripple4") -> list[str]:
    """The monitor's div2 and ripple counter on CLK, its q nets suffixed TAG."""
    return [f"Xmd2{tag} vdd 0 {clk} mon_en mon_clr mq{tag} mqb{tag} {div2}",
            f"Xcnt{tag} vdd 0 mq{tag} mon_clr q0{tag} q1{tag} q2{tag} q3{tag} {ripple}",
            f"Cwm{tag} mq{tag} 0 {{cwire}}", f"Cwb{tag} mqb{tag} 0 {{cwire}}"]


def count_deck(c: dict, temp: float | None, shapes: list[tuple[float, dict]], stop: float,
               ratio: int, vvp: Path, name: str, req_at: float | None = None,
               req_window: int = WINDOW, run: bool = True,
               cells: tuple[str, str, str] = ("lartic_div2", "lartic_ripple4", "")) -> str:
    """The monitor front end on a copy of the tap (SHAPES: from each start time, the tap
    measured at that code), the logic by d_cosim. RUN runs monitor windows back to back;
    REQ_AT raises the sequencer's request (a REQ_WINDOW count) at that time. CELLS: the
    front end's div2 and ripple subcircuits, and the netlist that defines them if they
    are not the cells (a mismatch copy)."""
    n_ref = int(math.ceil((stop - T_REF0) / T_REF)) + 2
    L = [f"* monitor bench {name}: N = {ratio}, corner {c['name']}"
         + (f" at {temp:g} C" if temp is not None else ""),
         spice.KLU.rstrip(), dco.RSHUNT.rstrip(), ".option method=trap",
         spice.header(c, temp).rstrip(), spice.cells().rstrip(),
         "Vdd vdd 0 {vdd}",
         *clock_sources(shapes, stop),
         "Cw2 tap 0 {cwire}",
         *front_end("", "tap", cells[0], cells[1]),
         mloop.ref_pwl(n_ref, None, 0.0),
         f"Vrst rst_n 0 PWL(0 0 {RST_AT:.4e} 0 {RST_AT + 10e-12:.4e} {{vdd}})",
         f"Vrun run 0 {'{vdd}' if run else 0}"]
    if req_at is None:
        L.append("Vreq req 0 0")
    else:
        L.append(f"Vreq req 0 PWL(0 0 {req_at:.4e} 0 {req_at + 10e-12:.4e} {{vdd}})")
    L += monitor_logic.logic_lines(vvp, ratio, WINDOW, THRESH, req_window)
    after = "\n".join(["set wr_singlescale",
                       f"wrdata {name}.dat v(tap) v(q0) v(q1) v(q2) v(q3)",
                       "eprvcd " + " ".join(probes())
                       + f" > {name}.vcd"])
    L.append(".save v(tap) v(q0) v(q1) v(q2) v(q3)")
    fmax = max(1 / s["period"] for _, s in shapes)
    maxstep = min(MAXSTEP_FRONT_END[c["process"]], 1 / fmax / STEPS_FRONT_END)
    marks = [edge(k) for k in range(20, int((stop - T_REF0) / T_REF), 20)]
    L.append(f"* largest step {maxstep * 1e12:.3f} ps, smaller on a rerun")
    L.append(spice.tran_control("0.5p", f"{stop:.6e}", "0", MAXSTEP_TOKEN,
                                after=after, progress=marks).rstrip())
    if cells[2]:
        L.append(cells[2].rstrip())
    L.append(".end")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- timing
def edge(k: int) -> float:
    """Reference edge K (s)."""
    return T_REF0 + k * T_REF


def window_starts(n: int) -> list[int]:
    """The reference edges at which N back-to-back monitor windows start (clear)."""
    return [START_EDGE + j * WINDOW_CYCLES for j in range(n)]


def schedule(codes: list[tuple[int, int]]) -> tuple[list, float]:
    """(band, fine) a window -> the line schedule, each code set 1 ns after the window
    before it stops counting; and the time just past the last window's read."""
    starts = window_starts(len(codes))
    sched = []
    for j, (b, f) in enumerate(codes):
        t = 0.0 if j == 0 else edge(starts[j] - 2) + 1e-9
        sched.append((t, b, f))
    return sched, edge(starts[-1] + WINDOW_CYCLES) + 0.3e-9


# ---------------------------------------------------------------- reading a run
def judge(w: dict, f: float, ratio: int, window: int = WINDOW) -> dict:
    """A window's figures: its offset from N fref (%), the count the measured frequency
    gives, the count's error against it, and whether a right monitor should flag."""
    span = w["en"][1] - w["en"][0]
    expected = f * window * T_REF / 2
    ideal = window * ratio / 2
    return dict(offset_pct=100 * (f * T_REF / ratio - 1), expected=expected,
                count_err=w["count"] - expected, should_flag=abs(expected - ideal) > THRESH,
                span_ns=span * 1e9)


# ---------------------------------------------------------------- codes
def trim_curve(points: list[tuple], band: int) -> np.ndarray:
    """f (Hz) against the fine code on BAND from the trim's points (band, fine, vreg, f):
    the quadratic's coefficients through fine 0, 64 and 128."""
    pts = sorted((k, f) for b, k, _, f in points if b == band)
    if len(pts) < 3:
        raise spice.BenchError(f"trim: {len(pts)} points on band {band}, 3 needed")
    return np.polyfit([p[0] for p in pts], [p[1] for p in pts], 2)


def code_for(poly: np.ndarray, f: float, near: float, band: int) -> float:
    """The fine code at which BAND's curve POLY gives F, the root nearest NEAR."""
    roots = [r.real for r in np.roots(poly - np.array([0, 0, f]))
             if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 128.5]
    if not roots:
        raise spice.BenchError(f"band {band}: no fine code gives {f / 1e9:.4f} GHz")
    return min(roots, key=lambda r: abs(r - near))


def offset_codes(points: list[tuple], band: int, code: float, f0: float) -> tuple[int, int]:
    """Fine codes worth +OFFSET and -OFFSET of F0 on BAND from the trim's curve, rounded
    away from CODE so that each offset is at least the aim."""
    poly = trim_curve(points, band)
    up = int(math.floor(code_for(poly, f0 * (1 + OFFSET), code, band)))     # fewer capacitors: faster
    down = int(math.ceil(code_for(poly, f0 * (1 - OFFSET), code, band)))
    return max(0, up), min(128, down)


# ---------------------------------------------------------------- runs
def ratio_from(arg: int | None) -> int:
    raw = arg if arg is not None else os.environ.get("SIGNOFF_RATIO")
    if raw is None:
        raise spice.BenchError("no ratio: give --ratio N or run under signoff with at = {ratio = [...]}")
    try:
        n = int(float(raw))
    except ValueError as exc:
        raise spice.BenchError(f"ratio '{raw}' is not a number") from exc
    if not (12 <= n <= 24 and n % 2 == 0) or float(raw) != n:
        raise spice.BenchError(f"ratio {raw}: an even N from 12 to 24")
    return n


def trim(c: dict, folder: Path, ratio: int, reuse: bool) -> dict:
    """The trim (tap, band, code, slope, points), or with REUSE the one saved in FOLDER."""
    path = folder / "trim.json"
    if reuse:
        try:
            tr = json.loads(path.read_text())
            tr["points"] = [tuple(p) for p in tr["points"]]
            if tr.get("corner") == c["name"] and tr.get("ratio") == ratio and tr.get("temp") == c["temp"]:
                return tr
        except (OSError, ValueError, KeyError) as exc:
            raise spice.BenchError(f"--reuse-trim: {path}: {exc}") from exc
        raise spice.BenchError(f"--reuse-trim: {path} is of another corner, ratio or temperature")
    tr = transistor_loop.trim(c, folder, ratio)
    path.write_text(json.dumps(dict(tr, corner=c["name"], ratio=ratio, temp=c["temp"])))
    return tr


def run_deck(text: str, folder: Path, name: str, t0: float, vcd: bool = True, *,
             kind: str, drawn: str | None = None) -> tuple:
    """Run a deck, its cost counted under KIND; its waveforms (rows of t and the saved
    columns), its VCD and steps. A deck (its largest step a token) stopped with the time
    step too small is rerun at the next of RETRY_STEPS; one whose operating point fails
    (seen with one mismatch draw: the held TSPC nodes leave it singular) starts from zero
    node voltages (uic), the counter and div2 held clear by the logic's undefined outputs.
    A deck of merged cells stopped so is first rerun as DRAWN (the same deck with the
    cells as drawn) at its own step. Each rerun is counted in RERUNS."""
    steps = 0
    if MAXSTEP_TOKEN in text:
        m = re.search(r"^\* largest step ([0-9.]+) ps", text, re.M)
        if not m:
            raise spice.BenchError(f"{name}: a deck without its largest step")
        tries = [(text, f"{float(m.group(1)) * k:.3f}p") for k in RETRY_STEPS]
        if drawn is not None:
            # The tap at 3 GHz moves by about 360 ppm from a 5 ps to a 3.85 ps step (tt,
            # N = 12), and a merged deck can stop where the drawn one runs through
            tries.insert(1, (drawn, tries[0][1]))
    else:
        tries = [(text, None)]
    uic, k = False, 0
    while True:
        source, step = tries[k]
        deck = source if step is None else source.replace(MAXSTEP_TOKEN, step + (" uic" if uic else ""))
        print(f"monitor: {name} ({kind}) running{'' if step is None else f', largest step {step}'}"
              f"{', as drawn' if source is drawn else ''}{', from zero (uic)' if uic else ''} "
              f"({time.time() - t0:.0f} s)", flush=True)
        try:
            log = spice.run(deck, folder, name, progress=vcd, kind=kind)
            break
        except spice.BenchError as exc:
            last = folder / f"{name}.log"
            said = last.read_text() if last.exists() else ""
            if step is not None and not uic and "Transient op failed" in said:
                uic = True
                count_rerun(kind, 0)
                print(f"monitor: {name}: no operating point; starting from zero", flush=True)
                continue
            if k + 1 == len(tries) or "Timestep too small" not in said:
                raise
            done = re.findall(r"^tran_steps[ \t]*=[ \t]*([0-9.eE+]+)[ \t]*$", said, re.M)
            lost = int(float(done[-1])) if done else 0
            steps += lost
            count_rerun(kind, lost)
            print(f"monitor: {name} stopped with the time step too small: {exc}".splitlines()[0], flush=True)
            k += 1
    steps += int(spice.figures(log).get("tran_steps", 0))
    print(f"monitor: {name} done, {steps} steps ({time.time() - t0:.0f} s)", flush=True)
    path = folder / f"{name}.dat"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise spice.BenchError(f"{name}: waveforms: {exc}") from exc
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise spice.BenchError(f"{name}: fewer than two rows, or a value not finite")
    if not vcd:
        return data, None, steps
    try:
        events = measure.read_vcd(folder / f"{name}.vcd")
    except (OSError, measure.VcdError) as exc:
        raise spice.BenchError(f"{name}: VCD: {exc}") from exc
    return data, events, steps


# Reruns by deck kind: runs stopped (or with no operating point) and the steps they took
RERUNS: dict[str, list[int]] = {}
_reruns_lock = threading.Lock()


def count_rerun(kind: str, steps: int) -> None:
    with _reruns_lock:
        entry = RERUNS.setdefault(kind, [0, 0])
        entry[0] += 1
        entry[1] += steps


def emit_reruns() -> None:
    """A line a kind that was rerun, then the figure 'reruns' (0 when none was)."""
    with _reruns_lock:
        for kind, (runs, steps) in sorted(RERUNS.items()):
            print(f"cost: {kind}: {runs} run(s) stopped and rerun, {steps} steps lost", flush=True)
        spice.emit("reruns", sum(r for r, _ in RERUNS.values()), "{:d}")


def tap_shapes(c: dict, temp: float | None, tap: int, codes: list, folder: Path, name: str,
               t0: float, periods: int = TAP_PERIODS, f_step: float | None = None, *,
               kind: str) -> tuple[list[dict], int]:
    """The tap's shape at each of CODES (band, fine, guessed f) over PERIODS periods, from
    one transient of the DCO on transistors (its cost under KIND)."""
    text, wins = tap_deck(c, temp, tap, codes, name, folder, periods, f_step)
    drawn, _ = tap_deck(c, temp, tap, codes, name, folder, periods, f_step, merged=False)
    data, _, steps = run_deck(text, folder, name, t0, vcd=False, kind=kind,
                              drawn=None if drawn == text else drawn)
    t, v, vreg = data[:, 0], data[:, 1], data[:, 2]
    out = []
    for b, f, a, z in wins:
        sh = tap_shape(t, v, a, z, periods)
        half = 0.5 * (a + z)
        sh["vreg_drift_mv"] = 1e3 * (float(np.mean(vreg[(t > half) & (t <= z)]))
                                     - float(np.mean(vreg[(t >= a) & (t <= half)])))
        print(f"# tap at band {b}, fine {f}: {1e-9 / sh['period']:.5f} GHz, high "
              f"{sh['high'] / sh['period'] * 100:.1f} %, rise {sh['rise'] * 1e12:.1f} ps, fall "
              f"{sh['fall'] * 1e12:.1f} ps, {sh['lo']:.3f}..{sh['hi']:.3f} V, vreg drift "
              f"{sh['vreg_drift_mv']:+.2f} mV from the first half to the second", flush=True)
        out.append(sh)
    return out, steps


def corrected(points: list[tuple], band: int, code: int, f: float, ft: float) -> tuple[int, int, int]:
    """The locked code and the codes worth +-OFFSET from F, the tap measured at the
    trimmed CODE on BAND: the trim's curve scaled to pass through F, the locked code the
    one nearest FT on it, each offset the code nearest the locked one that still moves f
    by at least OFFSET.

    The running dividers move f by a fraction of a percent from the trim's decks, nearly
    alike at every code of a band (within 0.05 units at tt), so one code measured
    corrects all three."""
    poly = trim_curve(points, band)
    at = float(np.polyval(poly, code))
    if not (f > 0 and at > 0 and abs(f / at - 1) < 0.05):
        raise spice.BenchError(f"tap: {f / 1e9:.5f} GHz at band {band}, fine {code}, more than "
                               f"5 % from the trim's {at / 1e9:.5f} GHz")
    aim = ft * at / f                               # the target on the trim's curve
    locked = min(128, max(0, int(round(code_for(poly, aim, code, band)))))
    return (locked, *offset_codes(points, band, locked, aim))


def seed_cells(seed: int) -> tuple[str, str, str]:
    """A front end with its own threshold draws: div2 and ripple copies and their netlist."""
    text = mismatch.cell_text()
    d_name, d_text, _ = mismatch.copy("lartic_div2", seed, f"s{seed}", text)
    r_name, r_text, _ = mismatch.copy("lartic_ripple4", seed, f"s{seed}", text)
    return d_name, r_name, d_text + r_text


def main() -> None:
    ap = argparse.ArgumentParser(description="monitor bench: DCO and monitor front end, lartic_mon by d_cosim")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--ratio", type=int, default=None, help="N (else SIGNOFF_RATIO)")
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    ap.add_argument("--only", default="", help="comma list of parts: main,count,seeds,s4")
    ap.add_argument("--reuse-trim", action="store_true", help="the run folder's trim, while designing")
    a = ap.parse_args()
    c = spice.corner(a.corner)
    ratio = ratio_from(a.ratio)
    folder = spice.run_dir("monitor", a.label or ("" if os.environ.get("SIGNOFF_DIR") else f"n{ratio}"))
    t0 = time.time()
    ft = ratio / T_REF
    parts = {"main"}
    if ratio == 24:
        parts.add("count")
    if c["process"] == SEED_CORNER and ratio == 24:
        parts.add("seeds")
    if c["process"] == "ff" and ratio == S4_RATIO:
        parts.add("s4")
    if a.only:
        only = set(a.only.split(","))
        bad = only - {"main", "count", "seeds", "s4"}
        if bad:
            raise spice.BenchError(f"unknown part(s) {sorted(bad)}")
        parts &= only
    vvp = build_vvp(folder)

    # Trim: the locked code, and the codes worth +-1 %
    print(f"monitor: N = {ratio}, {c['name']}: trimming for {ft / 1e9:.3f} GHz", flush=True)
    tr = trim(c, folder, ratio, a.reuse_trim)
    tap, band = tr["tap"], tr["band"]
    locked = int(min(128, max(0, round(tr["code"]))))
    up, down = offset_codes(tr["points"], band, tr["code"], ft)
    for k, v in (("tap", tap), ("band", band), ("fine_trimmed", locked), ("fine_plus_trimmed", up),
                 ("fine_minus_trimmed", down)):
        spice.emit(k, v, "{:d}")

    # The tap on transistors, loaded as in a window: at the trimmed locked code, then at
    # the codes corrected from it (the running dividers move f by a few units)
    f_step = max([guess(tr["points"], band, up)] + ([BAND0_GUESS] if "count" in parts else []))
    pre, steps = tap_shapes(c, None, tap, [(band, locked, guess(tr["points"], band, locked))],
                            folder, "tap_trim", t0, TRIM_PERIODS, f_step, kind="tap-trim")
    locked, up, down = corrected(tr["points"], band, locked, 1 / pre[0]["period"], ft)
    codes = [(band, locked), (band, up), (band, down)] + ([(0, 0)] if "count" in parts else [])
    shapes, n = tap_shapes(c, None, tap, [(b, k, guess(tr["points"], b, k)) for b, k in codes],
                           folder, "tap", t0, TAP_PERIODS, f_step, kind="tap")
    steps += n
    for k, v in (("fine_locked", locked), ("fine_plus", up), ("fine_minus", down)):
        spice.emit(k, v, "{:d}")

    # The front end and the logic on copies of it
    jobs = {}
    sched, stop = schedule(codes[:3])
    if "main" in parts:
        jobs["main"] = ("windows", count_deck(c, None, [(t, sh) for (t, _, _), sh in zip(sched, shapes)],
                                              stop, ratio, vvp, "main"))
    if "count" in parts:
        # One sequencer window at band 0, fine 0 (the tap choice's code), shorter than
        # the sequencer's 64 cycles: a dropped edge shows in any window
        stop0 = edge(START_EDGE + COUNT_WINDOW + 3) + 0.3e-9
        jobs["count"] = ("band0", count_deck(c, None, [(0.0, shapes[3])], stop0, ratio, vvp, "count",
                                             req_at=edge(START_EDGE) - T_REF / 2,
                                             req_window=COUNT_WINDOW, run=False))
    if "seeds" in parts:
        stop1 = schedule(codes[:1])[1]
        for sd in SEEDS:
            jobs[f"seed{sd}"] = ("seeds", count_deck(c, None, [(0.0, shapes[0])], stop1, ratio, vvp,
                                                     f"seed{sd}", cells=seed_cells(sd)))

    def one(name):
        kind, text = jobs[name]
        return name, run_deck(text, folder, name, t0, kind=kind)

    def s4_run():
        # The leakiest point: trim again at 125 C, then one window at its locked code
        c4 = dict(c, temp=S4_TEMP)
        sub = folder / "s4_125c"
        sub.mkdir(exist_ok=True)
        tr4 = trim(c4, sub, ratio, a.reuse_trim)
        k4 = int(min(128, max(0, round(tr4["code"]))))
        up4, down4 = offset_codes(tr4["points"], tr4["band"], tr4["code"], ft)
        b4 = tr4["band"]
        fs4 = guess(tr4["points"], b4, up4)
        pre4, n4 = tap_shapes(c, S4_TEMP, tr4["tap"], [(b4, k4, guess(tr4["points"], b4, k4))],
                              sub, "tap_trim", t0, TRIM_PERIODS, fs4, kind="hot-tap-trim")
        code4 = corrected(tr4["points"], b4, k4, 1 / pre4[0]["period"], ft)[0]
        sh4, m4 = tap_shapes(c, S4_TEMP, tr4["tap"], [(b4, code4, guess(tr4["points"], b4, code4))],
                             sub, "tap", t0, TAP_PERIODS, fs4, kind="hot-tap")
        n4 += m4
        stop4 = schedule([(b4, code4)])[1]
        text = count_deck(c, S4_TEMP, [(0.0, sh4[0])], stop4, ratio, vvp, "s4")
        data, vcd, n = run_deck(text, sub, "s4", t0, kind="hot")
        return (tr4, code4, sh4[0]), (data, vcd, n + n4)

    results, s4 = {}, None
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        f4 = ex.submit(s4_run) if "s4" in parts else None
        for name, res in ex.map(one, list(jobs)):
            results[name] = res
        if f4 is not None:
            s4 = f4.result()

    # Figures
    missed = false = 0
    worst_err = 0.0
    if "main" in results:
        data, vcd, n = results["main"]
        steps += n
        ws = windows(vcd)
        if len(ws) < 3:
            raise spice.BenchError(f"main: {len(ws)} windows ended, 3 expected")
        for w, kind, sh in zip(ws[:3], ("locked", "plus", "minus"), shapes):
            j = judge(w, 1 / sh["period"], ratio)
            worst_err = max(worst_err, abs(j["count_err"]))
            print(f"# window {kind}: f {1e-9 / sh['period']:.5f} GHz ({j['offset_pct']:+.3f} %), count "
                  f"{w['count']} (from f {j['expected']:.2f}, W N/2 {WINDOW * ratio // 2}), "
                  f"flag {w['flag']}, en {j['span_ns']:.3f} ns", flush=True)
            spice.emit(f"{kind}_offset_pct", j["offset_pct"], "{:.3f}")
            spice.emit(f"{kind}_count", w["count"], "{:d}")
            if kind == "locked":
                false += w["flag"]
            else:
                missed += 1 - w["flag"]
        spice.emit("missed_flags", missed, "{:d}")
    if "count" in results:
        data, vcd, n = results["count"]
        steps += n
        ws = windows(vcd, done_net="d_o2")
        if len(ws) != 1:
            raise spice.BenchError(f"count: {len(ws)} sequencer windows ended, 1 expected")
        j = judge(ws[0], 1 / shapes[3]["period"], ratio, COUNT_WINDOW)
        worst_err = max(worst_err, abs(j["count_err"]))
        spice.emit("band0_f_ghz", 1e-9 / shapes[3]["period"], "{:.4f}")
        spice.emit("band0_count", ws[0]["count"], "{:d}")
        spice.emit("band0_count_err", j["count_err"], "{:.2f}")
    if "seeds" in parts:
        flags, worst = 0, 0.0
        for sd in SEEDS:
            data, vcd, n = results[f"seed{sd}"]
            steps += n
            ws = windows(vcd)
            if not ws:
                raise spice.BenchError(f"seed {sd}: no window ended")
            j = judge(ws[0], 1 / shapes[0]["period"], ratio)
            flags += ws[0]["flag"]
            worst = max(worst, abs(j["count_err"]))
            print(f"# seed {sd}: count {ws[0]['count']} (from f {j['expected']:.2f}), "
                  f"{'flag' if ws[0]['flag'] else 'no flag'}", flush=True)
        spice.emit("mismatch_seeds", len(SEEDS), "{:d}")
        spice.emit("seed_false_flags", flags, "{:d}")
        spice.emit("seed_count_err_max", worst, "{:.2f}")
        false += flags
        worst_err = max(worst_err, worst)
    if s4 is not None:
        (tr4, code4, sh4), (data, vcd, n) = s4
        steps += n
        ws = windows(vcd)
        if not ws:
            raise spice.BenchError("s4: no window ended")
        j = judge(ws[0], 1 / sh4["period"], ratio)
        print(f"# s4 at {S4_TEMP:g} C: tap {tr4['tap']}, band {tr4['band']}, fine {code4}, "
              f"f {1e-9 / sh4['period']:.5f} GHz ({j['offset_pct']:+.3f} %), count {ws[0]['count']}, "
              f"flag {ws[0]['flag']}", flush=True)
        spice.emit("s4_offset_pct", j["offset_pct"], "{:.3f}")
        spice.emit("s4_count_err", j["count_err"], "{:.2f}")
        false += ws[0]["flag"]
        worst_err = max(worst_err, abs(j["count_err"]))
    if "main" in results:
        spice.emit("false_flags", false, "{:d}")
    spice.emit("count_err_max", worst_err, "{:.2f}")
    spice.emit("steps", steps, "{:d}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")
    emit_reruns()
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
