"""Drive bench: the quiet drive's fast paths, open loop on transistors

A band hop and a +-35 mV supply step at the trimmed code (tt and ss), f(t) read from the
root's edges and split into its paths: at once, through a path of its own time constant
(the regulator's bias filters in the first cut, about 100 ns), and through the reference
filter (tau_ref). Usage: python3 benches/drive.py --help."""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import math
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import spice  # noqa: E402
import supply  # noqa: E402
import transistor_loop  # noqa: E402

RATIO = 24                  # the trim's target, 6.0 GHz
CORNERS = ("tt_0p70_25c", "ss_0p665_125c")
WORKERS = 2                 # ngspice runs at a time

# Band hop: 15 -> 16 turns band4 on and bands 0..3 off, the most line charge at once
HOP_FROM = 15
HOP_FINE = 113              # just past 7/8 of the fine range, where the logic hops up
HOP_PHASES = 4              # hop edges spread over a ring period: a kick's effect has the ring's phase
LOGIC_EDGE = 20e-12         # the logic's flop outputs into the line drivers

# Supply step
DV = 0.035                  # V on the tile supply
SUPPLY_EDGE = 50e-12        # a hard step: the fast paths at their largest

# Timing of a run
T_EVENT = 8e-9              # ring started and the buffer's self-bias settled (tau 1 ns)
HOP_AFTER = 12e-9           # three reference cycles after the hop
HOP_LEAD = 2e-9             # a hop down's first hop up, well before its baseline
STEP_AFTER = 200e-9         # two of the first cut's 100 ns bias filters after the step (--step-after)
STEP_FIT_FROM = 2e-9        # after the step, the paths are fitted from here on
STATIC_STOP = 11e-9         # settled runs at the supply's other levels
BEFORE = 4e-9               # baseline before the event: one reference cycle
TREND_FROM = 4e-9           # after the event, the settled trend is fitted from here on
STATIC_FROM = 7e-9          # settled runs: f from here to the stop
CALIBRATE_DWELL = 4e-9      # each code of the band-step run
MAXSTEP = "3.3p"            # 50 steps a period at 6 GHz (frequency, not jitter)

# f counts as settled within this fraction of the trend, half a fine unit at 6 GHz, on the
# mean of a run of periods
SETTLED = 4.5e-4
SETTLE_RUN = 4
T_REF = 4e-9                # reference cycle, the logic's step

COLUMNS = ("t", "v(root)", "v(ring)", "v(vreg)", "v(vdd)")

# Shunt every node by 10 GOhm: a hop down at tt (band 16, fine 79 at the operating point)
# came out singular at a bank device's drain and stopped at 1.4 fs
RSHUNT = ".option rshunt=1e10\n"


# ---------------------------------------------------------------- measurement
def load(path: Path, stop: float) -> np.ndarray:
    """Columns t, v(root), v(ring), v(vreg), v(vdd) of a run; BenchError if the file is
    missing, garbled, not of five finite columns, or ends before STOP."""
    return spice.load_table(path, COLUMNS, stop)


def rising(t, v, level) -> np.ndarray:
    """Rising crossings of V through LEVEL (a number, or a waveform sampled with V, as
    half a moving supply), linearly interpolated; BenchError on a garbled waveform."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), v.shape)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise spice.BenchError("waveform: time and value differ in length, or fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(level))):
        raise spice.BenchError("waveform: a point is not finite")
    if np.any(np.diff(t) <= 0):
        raise spice.BenchError("waveform: time does not rise throughout")
    d = v - level
    a, b = d[:-1], d[1:]
    i = np.flatnonzero((a < 0) & (b >= 0))
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def periods(edges) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Each period between successive EDGES: its start, its end and its frequency (Hz)."""
    e = np.asarray(edges, dtype=float)
    if len(e) < 3:
        raise spice.BenchError(f"{len(e)} edges: too few periods")
    p = np.diff(e)
    if np.any(p <= 0):
        raise spice.BenchError("edges do not rise in time")
    return e[:-1], e[1:], 1.0 / p


def line_trend(x, f, f_before: float):
    """A line through F (Hz) at X (s after the event): the trend, and step (its value at
    the event over F_BEFORE, less 1) and slope (a fraction of it per s)."""
    slope, offset = np.polyfit(x, f, 1)
    return (lambda u: offset + slope * np.asarray(u)), dict(step=float(offset / f_before - 1.0),
                                                            slope=float(slope / offset))


BIAS_GAIN = 1.1             # a bias term that cuts the fit's rms less than this is no path


def supply_trend(total: float, tau_ref: float, taus=None):
    """A trend fitter for a supply step: f / f_before - 1 as three paths,

        a + b (1 - exp(-x / tau_bias)) + (total - a - b) (1 - exp(-x / tau_ref))

    a at once, b through a path of its own time constant (the first cut's bias filters),
    the rest through the reference filter, which brings the sum to TOTAL (the settled
    runs). For each tau_bias of TAUS the form is linear in a and b; the best fit is kept.
    The fitter gives the trend and step (a), bias (b), tau_bias, slow (total - a - b),
    fit_rms (a fraction of f), and fit_rms_nobias, the rms of the form without b.

    Where no such path is left the rms hardly moves with tau_bias and the best one may
    sit at the search's end: that is reported (tau_at_end) when b improves the fit by
    less than BIAS_GAIN, and is a BenchError when b improves it more (a real path whose
    time constant lies outside the search)."""
    taus = np.geomspace(10e-9, 2e-6, 400) if taus is None else np.asarray(taus)

    def fit(x, f, f_before):
        x = np.asarray(x, dtype=float)
        er = np.exp(-x / tau_ref)
        r = np.asarray(f) / f_before - 1.0 - total * (1.0 - er)
        best = None
        for tau in taus:
            A = np.stack([er, er - np.exp(-x / tau)], axis=1)
            coef = np.linalg.lstsq(A, r, rcond=None)[0]
            rms = float(np.sqrt(np.mean((A @ coef - r) ** 2)))
            if best is None or rms < best[0]:
                best = (rms, float(tau), float(coef[0]), float(coef[1]))
        rms, tau, a, b = best
        a0 = float(np.dot(er, r) / np.dot(er, er))
        rms0 = float(np.sqrt(np.mean((a0 * er - r) ** 2)))
        at_end = tau in (taus[0], taus[-1])
        if at_end and rms0 > BIAS_GAIN * rms:
            raise spice.BenchError(f"supply step: the bias path's time constant sits at the "
                                   f"search's end ({tau * 1e9:.0f} ns) and it improves the fit "
                                   f"{rms0 / rms:.2f} times")

        def trend(u):
            u = np.asarray(u, dtype=float)
            return f_before * (1 + a + b * (1 - np.exp(-u / tau))
                               + (total - a - b) * (1 - np.exp(-u / tau_ref)))
        return trend, dict(step=a, bias=b, tau_bias=tau, slow=total - a - b, fit_rms=rms,
                           fit_rms_nobias=rms0, tau_at_end=int(at_end))
    return fit


def transient(edges, t_event: float, before: float = BEFORE, trend_from: float = TREND_FROM,
              settled: float = SETTLED, trend=line_trend) -> dict:
    """f(t) through an event at T_EVENT, from the rising EDGES of a clock.

    f_before: the mean over the periods that end in the BEFORE window up to the event.
    The settled trend: TREND (line_trend or a supply_trend fitter) fitted to f over the
    periods that start TREND_FROM after the event or later; its figures come back with
    the rest (step: the trend at the event over f_before, less 1). Every period that ends
    after the event is then held against the period it would have had with f moving from
    f_before to the trend at the event (the period that spans the event runs at each in
    turn): size is the largest departure in f (a fraction, signed), duration the end of
    the last period more than SETTLED off (s after the event; 0 when none is), phase the
    time the periods ran late in all (s, + = the clock fell behind).

    BenchError when a window holds too few periods."""
    start, end, f = periods(edges)
    pre = (end <= t_event) & (end > t_event - before)
    post = start >= t_event + trend_from
    if pre.sum() < 3:
        raise spice.BenchError(f"{pre.sum()} periods in the {before * 1e9:.1f} ns before the event")
    if post.sum() < 8:
        raise spice.BenchError(f"{post.sum()} periods in the settled window; at least 8")
    f_before = float(np.mean(f[pre]))
    mid = 0.5 * (start + end)
    g, figures = trend(mid[post] - t_event, f[post], f_before)

    # Hold each period after the event against its ideal
    after = end > t_event
    s, e = start[after], end[after]
    ideal = 1.0 / g(0.5 * (s + e) - t_event)
    span = s < t_event
    if span.any():
        head = t_event - s[span]
        ideal[span] = head + (1.0 - f_before * head) / g(0.5 * (e[span] - t_event))
    off = ideal / (e - s) - 1.0
    worst = int(np.argmax(np.abs(off)))

    # Judge settling on runs of periods: a crossing read between time points is off by
    # tens of fs, 0.02 % of a period at 6 GHz, which single periods would count as a transient
    n = min(SETTLE_RUN, len(s))
    run = np.ones(n)
    run_off = np.convolve(ideal, run, "valid") / np.convolve(e - s, run, "valid") - 1.0
    out_of = np.flatnonzero(np.abs(run_off) > settled)
    duration = float(e[out_of[-1] + n - 1] - t_event) if len(out_of) else 0.0
    late = float(np.sum((e - s) - ideal))
    return dict(f_before=f_before, f_after=float(g(0.0)), size=float(off[worst]),
                size_at=float(0.5 * (s[worst] + e[worst]) - t_event), duration=duration,
                phase=late, periods=int(after.sum()), **figures)


def settled_f(edges, t0: float) -> float:
    """Mean frequency (Hz) over the whole periods from T0 on."""
    e = np.asarray(edges, dtype=float)
    e = e[e >= t0]
    if len(e) < 4:
        raise spice.BenchError(f"{len(e)} edges after {t0:.3e} s: too few")
    return float((len(e) - 1) / (e[-1] - e[0]))


def code_for(f_target: float, f_at_0: float, f_at_128: float) -> float:
    """The fine code at which a band runs at F_TARGET, its period linear in the code
    between its fine 0 and fine 128 frequencies; BenchError outside them."""
    if not f_at_128 < f_at_0:
        raise spice.BenchError(f"the fine bank does not slow the ring ({f_at_0:.4e} to {f_at_128:.4e} Hz)")
    if not f_at_128 <= f_target <= f_at_0:
        raise spice.BenchError(f"{f_target:.4e} Hz lies outside fine 0..128 ({f_at_0:.4e} to {f_at_128:.4e} Hz)")
    return 128.0 * (1 / f_target - 1 / f_at_0) / (1 / f_at_128 - 1 / f_at_0)


def edges_of(data: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Rising edges at the root (half the supply, as it moves) and at the ring (half of vreg)."""
    col = {k: data[:, COLUMNS.index(k)] for k in COLUMNS}
    root = rising(col["t"], col["v(root)"], 0.5 * col["v(vdd)"])
    ring = rising(col["t"], col["v(ring)"], 0.5 * col["v(vreg)"])
    return root, ring


# ---------------------------------------------------------------- decks
def scheduled_drivers(sched: list[tuple[float, int, int]]) -> tuple[list[str], list[str]]:
    """Line drivers on vdd for a schedule of (time, band, fine): each band bit its own
    driver, fine lines on one ring node with one history sharing one driver of their summed
    size (as supply.line_drivers does for a static code); each driver's input a logic level
    from a source with the logic's edges. The instances, and the DCO's 134 line nets."""
    for _, band, fine in sched:
        if not (0 <= band <= 63 and 0 <= fine <= 128):
            raise ValueError(f"band {band}, fine {fine}: band 0..63, fine 0..128")
    lines, nets = [], []

    # Drive a one as vdd at the input, so the line is low and the capacitor on
    def source(name: str, ones: list[bool]) -> str:
        pts = [(t, "{vsup}" if one else "0") for (t, _, _), one in zip(sched, ones)]
        level = pts[0][1] if len(set(ones)) == 1 else dco.pwl(pts, LOGIC_EDGE)
        return f"V{name} {name} 0 {level}"

    for i in range(6):
        lines.append(source(f"in_band{i}", [bool((b >> i) & 1) for _, b, _ in sched]))
        lines.append(f"Xdb{i} 0 vdd in_band{i} band{i} kit_inv k={supply.BAND_DRIVE[i]}")
        nets.append(f"band{i}")
    groups: dict[tuple, list[int]] = {}
    for k in range(128):
        groups.setdefault((k % 3, tuple(k < f for _, _, f in sched)), []).append(k)
    net_of = {}
    for n, ((node, history), units) in enumerate(sorted(groups.items())):
        net = f"fine_g{n}"
        lines.append(source(f"in_{net}", list(history)))
        lines.append(f"Xdf{n} 0 vdd in_{net} {net} kit_inv k={supply.FINE_DRIVE * len(units)}")
        for k in units:
            net_of[k] = net
    nets += [net_of[k] for k in range(128)]
    return lines, nets


def tap_bits(tap: int) -> str:
    """The regulator's tap lines at TAP, LSB first: a one on the tile supply."""
    code = spice.tap_code(tap)
    return " ".join("vdd" if (code >> i) & 1 else "0" for i in range(spice.TAP_BITS))


def netlist(c: dict, tap: int, vdd_source: str, drivers: list[str], nets: list[str]) -> str:
    """Regulator, DCO and buffer, the line drivers and the root, all on one tile supply
    vdd from VDD_SOURCE; the reference filter settled at the operating point."""
    vsup = float(c["vdd"])
    L = [f".param vsup={vsup}",
         f"Vdd vdd 0 {vdd_source}   $ tile supply",
         f"Xreg vdd 0 vdd 0 {tap_bits(tap)} vreg lartic_reg",
         f"Xdco vreg 0 {' '.join(nets)} ring lartic_dco",
         "Xbuf vreg vdd 0 ring root tap lartic_buf",
         f"Croot root 0 {{{supply.CROOT}*cap_scale}}   $ clock root",
         "Ctap tap 0 {2f*cap_scale}          $ divider clock inputs",
         "Cw1 ring 0 {cwire}",
         "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node",
         *drivers]
    return "\n".join(L) + "\n"


def deck(c: dict, title: str, name: str, body: str, stop: float) -> str:
    after = "\n".join(["set wr_singlescale", f"wrdata {name}.dat v(root) v(ring) v(vreg) v(vdd)"])
    return (f"* drive bench {name}: {title}; {c['name']}\n"
            + spice.KLU + ".option method=trap\n" + RSHUNT + spice.header(c) + spice.cells()
            + supply.kit_inverter() + body
            + ".save v(root) v(ring) v(vreg) v(vdd)\n"
            + spice.tran_control("0.5p", f"{stop:.6e}", "0", MAXSTEP, after=after)
            + ".end\n")


def static_body(c: dict, tap: int, band: int, fine: int, vdd_source: str) -> str:
    drivers, nets = supply.line_drivers(band, fine, "vdd")
    return netlist(c, tap, vdd_source, drivers, nets)


def step_source(dv: float) -> str:
    """The tile supply stepped by DV at T_EVENT."""
    return f"PWL(0 {{vsup}} {T_EVENT:.9e} {{vsup}} {T_EVENT + SUPPLY_EDGE:.9e} {{vsup+{dv}}})"


# ---------------------------------------------------------------- runs
class Corner:
    """One corner's runs, in its own folder."""

    def __init__(self, c: dict, folder: Path, t0: float):
        self.c, self.dir, self.t0 = c, folder, t0
        self.steps = 0
        self.step_after = STEP_AFTER
        self.lock = threading.Lock()
        self.tag = c["process"]

    def say(self, text: str) -> None:
        print(f"drive {self.tag}: {text} ({time.time() - self.t0:.0f} s)", flush=True)

    def sim(self, name: str, title: str, body: str, stop: float) -> np.ndarray:
        self.say(f"run {name}: {title}")
        log = spice.run(deck(self.c, title, name, body, stop), self.dir, name)
        n = int(spice.figures(log).get("tran_steps", 0))
        with self.lock:
            self.steps += n
        self.say(f"run {name} done, {n} steps")
        return load(self.dir / f"{name}.dat", stop)

    def codes(self, band: int | None, fine: int | None, tap: int | None) -> None:
        if band is None:
            self.say("trimming band and fine code for 6.0 GHz by open-loop runs")
            tr = transistor_loop.trim(self.c, self.dir, RATIO)
            self.tap, self.band = tr["tap"], tr["band"]
            self.fine = int(min(128, max(0, round(tr["code"]))))
        else:
            self.tap, self.band = spice.tap_code(tap or 0), band
            self.fine = fine if fine is not None else 64

    def band_step(self) -> None:
        """The band step in fine units at HOP_FINE, from band HOP_FROM + 1 at fine 0 and 128;
        sets the hop's codes and the ring's period."""
        b0, b1 = HOP_FROM, HOP_FROM + 1
        t1, t2 = T_EVENT, T_EVENT + CALIBRATE_DWELL
        stop = t2 + CALIBRATE_DWELL
        sched = [(0.0, b0, HOP_FINE), (t1, b1, 0), (t2, b1, 128)]
        drivers, nets = scheduled_drivers(sched)
        data = self.sim("band_step", f"band {b0} fine {HOP_FINE}, then band {b1} at fine 0 and 128",
                        netlist(self.c, self.tap, "{vsup}", drivers, nets), stop)
        root, _ = edges_of(data)
        half = CALIBRATE_DWELL / 2
        f_from = 1 / float(np.mean(np.diff(root[(root > t1 - half) & (root <= t1)])))
        f_0 = 1 / float(np.mean(np.diff(root[(root > t2 - half) & (root <= t2)])))
        f_128 = 1 / float(np.mean(np.diff(root[root > stop - half])))
        exact = HOP_FINE - code_for(f_from, f_0, f_128)
        self.hop_step = exact
        self.hop_codes = ((b0, HOP_FINE), (b1, HOP_FINE - int(round(exact))))
        self.hop_period = 1 / f_from
        self.say(f"band step {exact:.2f} units: band {b1} at fine {self.hop_codes[1][1]}")

    def hop(self, up: bool, j: int) -> dict:
        """A hop up (HOP_FROM to HOP_FROM + 1) or down on one edge, J / HOP_PHASES of a
        ring period after T_EVENT."""
        a, b = self.hop_codes if up else self.hop_codes[::-1]
        t_event = T_EVENT + j * self.hop_period / HOP_PHASES
        name = f"hop_{'up' if up else 'down'}_{j}"
        sched = [(0.0, *a), (t_event, *b)]

        # Start a hop down at its end code and hop up early: at ff the operating point at
        # band 16, fine 78 stopped every transient at 2 fs
        if not up:
            sched = [(0.0, *b), (HOP_LEAD, *a), (t_event, *b)]
        drivers, nets = scheduled_drivers(sched)
        data = self.sim(name, f"band {a[0]} fine {a[1]} to band {b[0]} fine {b[1]} at "
                        f"{t_event * 1e9:.4f} ns", netlist(self.c, self.tap, "{vsup}", drivers, nets),
                        t_event + HOP_AFTER)
        root, ring = edges_of(data)
        t, vreg = data[:, 0], data[:, COLUMNS.index("v(vreg)")]
        pre = vreg[(t > t_event - BEFORE) & (t <= t_event)].mean()
        dip = vreg[t > t_event] - pre
        m = dict(root=transient(root, t_event), ring=transient(ring, t_event),
                 vreg_dip=float(dip[np.argmax(np.abs(dip))]))
        self.say(f"{name}: phase {m['root']['phase'] * 1e12:+.2f} ps, f {100 * m['root']['size']:+.3f} % "
                 f"at most, settled in {m['root']['duration'] * 1e9:.3f} ns")
        return m

    def step(self, dv: float, total: float) -> dict:
        """The supply stepped DV at T_EVENT, codes held: f(t) split into its paths, with
        TOTAL (the settled runs' fractional f) as where they end."""
        name = "vdd_up" if dv > 0 else "vdd_down"
        data = self.sim(name, f"tap {self.tap}, band {self.band}, fine {self.fine}: vdd {dv * 1e3:+.0f} mV "
                        f"at {T_EVENT * 1e9:g} ns", static_body(self.c, self.tap, self.band, self.fine,
                                                               step_source(dv)), T_EVENT + self.step_after)
        root, ring = edges_of(data)
        t, vreg = data[:, 0], data[:, COLUMNS.index("v(vreg)")]
        pre = float(vreg[(t > T_EVENT - BEFORE) & (t <= T_EVENT)].mean())
        at = (t > T_EVENT + STEP_FIT_FROM) & (t <= T_EVENT + STEP_FIT_FROM + 1e-9)
        fit = supply_trend(total, tau_ref(self.c))
        m = dict(root=transient(root, T_EVENT, trend_from=STEP_FIT_FROM, trend=fit),
                 ring=transient(ring, T_EVENT, trend_from=STEP_FIT_FROM, trend=fit),
                 vreg_fast=float(vreg[at].mean()) - pre,
                 vreg_end=float(vreg[t >= t[-1] - BEFORE].mean()) - pre, total=total)
        r = m["root"]
        self.say(f"{name}: f {100 * r['step']:+.4f} % at once, {100 * r['bias']:+.4f} % through "
                 f"the bias filters ({r['tau_bias'] * 1e9:.0f} ns), {100 * r['slow']:+.4f} % through "
                 f"the reference")
        return m

    def static(self, dv: float) -> float:
        """The root's f with the supply DV off and everything settled (reference too)."""
        name = {1: "static_up", -1: "static_down", 0: "static_held"}[int(np.sign(dv))]
        data = self.sim(name, f"tap {self.tap}, band {self.band}, fine {self.fine}: vdd {dv * 1e3:+.0f} mV, "
                        "settled", static_body(self.c, self.tap, self.band, self.fine, f"{{vsup+{dv}}}"),
                        STATIC_STOP)
        root, _ = edges_of(data)
        return settled_f(root, STATIC_FROM)


def report_hop(k: str, step: float, codes: tuple, runs: dict) -> None:
    """Each direction's hops over the ring's phase: the phase kick's mean and range, the
    largest f departure, the longest transient and the worst vreg dip."""
    spice.emit(f"{k}_hop_band_step_units", step, "{:.2f}")
    spice.emit(f"{k}_hop_fine_from", codes[0][1], "{:d}")
    spice.emit(f"{k}_hop_fine_to", codes[1][1], "{:d}")
    for up in (True, False):
        hops = [m for (u, _), m in runs.items() if u == up]
        if not hops:
            continue
        d = f"{k}_hop_{'up' if up else 'down'}"
        phase = [m["root"]["phase"] * 1e12 for m in hops]
        size = max((m["root"]["size"] for m in hops), key=abs)
        spice.emit(f"{d}_f_ghz", hops[0]["root"]["f_before"] / 1e9, "{:.4f}")
        spice.emit(f"{d}_step_pct", 100 * float(np.mean([m["root"]["step"] for m in hops])), "{:.4f}")
        spice.emit(f"{d}_phase_ps", float(np.mean(phase)), "{:.3f}")
        spice.emit(f"{d}_phase_min_ps", min(phase), "{:.3f}")
        spice.emit(f"{d}_phase_max_ps", max(phase), "{:.3f}")
        spice.emit(f"{d}_ring_phase_ps", float(np.mean([m["ring"]["phase"] for m in hops])) * 1e12, "{:.3f}")
        spice.emit(f"{d}_transient_pct", 100 * size, "{:.4f}")
        spice.emit(f"{d}_duration_ns", max(m["root"]["duration"] for m in hops) * 1e9, "{:.3f}")
        spice.emit(f"{d}_vreg_dip_mv", 1e3 * max((m["vreg_dip"] for m in hops), key=abs), "{:.3f}")


def report_step(k: str, name: str, dv: float, s: dict, tau_ref: float) -> None:
    """The paths of a supply step, per volt, and f(t) extrapolated through the reference
    filter."""
    r, g = s["root"], s["ring"]
    d = f"{k}_{name}"
    spice.emit(f"{d}_f_ghz", r["f_before"] / 1e9, "{:.4f}")
    spice.emit(f"{d}_fast_pct", 100 * r["step"], "{:.4f}")
    spice.emit(f"{d}_fast_per_v", r["step"] / dv, "{:.4f}")
    spice.emit(f"{d}_ring_fast_per_v", g["step"] / dv, "{:.4f}")
    spice.emit(f"{d}_bias_per_v", r["bias"] / dv, "{:.4f}")
    spice.emit(f"{d}_tau_bias_ns", r["tau_bias"] * 1e9, "{:.1f}")
    spice.emit(f"{d}_slow_per_v", r["slow"] / dv, "{:.4f}")
    spice.emit(f"{d}_total_per_v", s["total"] / dv, "{:.4f}")
    spice.emit(f"{d}_fit_rms_pct", 100 * r["fit_rms"], "{:.4f}")
    spice.emit(f"{d}_fit_rms_nobias_pct", 100 * r["fit_rms_nobias"], "{:.4f}")
    spice.emit(f"{d}_tau_bias_at_end", r["tau_at_end"], "{:d}")
    spice.emit(f"{d}_transient_pct", 100 * r["size"], "{:.4f}")
    spice.emit(f"{d}_transient_at_ns", r["size_at"] * 1e9, "{:.3f}")
    spice.emit(f"{d}_duration_ns", r["duration"] * 1e9, "{:.3f}")
    spice.emit(f"{d}_phase_ps", r["phase"] * 1e12, "{:.3f}")
    spice.emit(f"{d}_ring_phase_ps", g["phase"] * 1e12, "{:.3f}")
    spice.emit(f"{d}_vreg_fast_mv", 1e3 * s["vreg_fast"], "{:.3f}")
    spice.emit(f"{d}_vreg_end_mv", 1e3 * s["vreg_end"], "{:.3f}")
    for t in (T_REF, 100e-9, 1e-6, 10e-6, 5 * tau_ref):
        x = (r["step"] + r["bias"] * (1 - math.exp(-t / r["tau_bias"]))
             + r["slow"] * (1 - math.exp(-t / tau_ref)))
        spice.emit(f"{d}_at_{t * 1e9:.0f}ns_pct", 100 * x, "{:.4f}")


def tau_ref(c: dict) -> float:
    """The reference filter's R_f C_f at the corner (s), as lartic_reg sizes it."""
    p = c["params"]
    return 3.8e6 * float(p.get("res_scale", 1.0)) * 2.15e-12 * float(p.get("cap_scale", 1.0))


def main() -> None:
    ap = argparse.ArgumentParser(description="the quiet drive's fast paths: f(t) through a band hop "
                                 "and a supply step, open loop on transistors")
    ap.add_argument("--corner", default=",".join(CORNERS), help="corners, comma-separated")
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    ap.add_argument("--runs", default="hop,up,down", help="runs to make, of hop, up, down")
    ap.add_argument("--band", type=int, default=None, help="skip the trim: band")
    ap.add_argument("--fine", type=int, default=None, help="skip the trim: fine code")
    ap.add_argument("--tap", type=int, default=None, help="skip the trim: vtrim (0..4)")
    ap.add_argument("--step-after", type=float, default=STEP_AFTER * 1e9,
                    help=f"ns run after the supply step (default {STEP_AFTER * 1e9:.0f})")
    args = ap.parse_args()
    runs = [r for r in args.runs.split(",") if r]
    unknown = [r for r in runs if r not in ("hop", "up", "down")]
    if unknown:
        raise spice.BenchError(f"unknown run(s) {unknown}; known: hop, up, down")
    t0 = time.time()
    corners = []
    for name in args.corner.split(","):
        c = spice.corner(name)
        folder = spice.run_dir("drive", "/".join(x for x in (args.label, c["name"]) if x))
        corners.append(Corner(c, folder, t0))
        corners[-1].step_after = args.step_after * 1e-9

    # Trim each corner, then run its events, two runs at a time
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        list(ex.map(lambda k: k.codes(args.band, args.fine, args.tap), corners))
        jobs = {}
        for k in corners:
            if "hop" in runs:
                jobs[(k.tag, "band_step")] = ex.submit(k.band_step)
            for r, dv in (("held", 0.0), ("up", DV), ("down", -DV)):
                if {"up", "down"} & set(runs) and r in runs + ["held"]:
                    jobs[(k.tag, f"static_{r}")] = ex.submit(k.static, dv)
        res = {key: j.result() for key, j in jobs.items()}

        # Steps first: they are the longest runs
        jobs = {}
        for k in corners:
            for r, dv in (("up", DV), ("down", -DV)):
                if r in runs:
                    jobs[(k.tag, r)] = ex.submit(k.step, dv, res[(k.tag, f"static_{r}")]
                                                  / res[(k.tag, "static_held")] - 1.0)
        for k in corners:
            if "hop" in runs:
                for up in (True, False):
                    for j in range(HOP_PHASES):
                        jobs[(k.tag, up, j)] = ex.submit(k.hop, up, j)
        res.update({key: j.result() for key, j in jobs.items()})

    # Figures a corner
    for k in corners:
        spice.emit(f"{k.tag}_tap", k.tap, "{:d}")
        spice.emit(f"{k.tag}_band", k.band, "{:d}")
        spice.emit(f"{k.tag}_fine", k.fine, "{:d}")
        if "hop" in runs:
            report_hop(k.tag, k.hop_step, k.hop_codes,
                       {key[1:]: m for key, m in res.items() if len(key) == 3 and key[0] == k.tag})
        for r, dv in (("up", DV), ("down", -DV)):
            if r in runs:
                report_step(k.tag, f"vdd_{r}", dv, res[(k.tag, r)], tau_ref(k.c))
    spice.emit("steps", sum(k.steps for k in corners), "{:d}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
