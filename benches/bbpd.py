#!/usr/bin/env python3
"""Bench of lartic_bbpd, the StrongARM bang-bang phase detector.

Prints `name = value` (signoff reads these). Runs, each a plain deck in the run folder
(build/run/bbpd/<corner>/<run>/<run>.sp, rerun by hand with `ngspice -b`):

  timing   ref at 250 MHz, fb leading then lagging by 200, 50, 20, 10, 5 ps so the
           decision toggles every cycle: decision_ps (worst ref-rise to early-valid,
           |lead| >= 5 ps), power_mw (cell supply plus the ref pin's drive).
  meta     ref at 1 GHz (the reset phase, 500 ps, restores every node: no dynamic
           state in the cell), fb lead swept in 0.25 ps steps across the flip, each
           test cycle after a preset cycle (fb 250 ps late, then again 250 ps early):
           flip_ps (lead where the decision flips), hyst_ps (flip after an early
           preset minus after a late one), meta_decision_ps (largest decision time
           in the sweep).
  seeds    (typical corner only) 25 copies with mismatch (15 mV sigma of delvtrand on
           every device, numpy seeds 1..25) and one without, on one ref and fb, lead
           swept in 0.1 ps steps: each seed's flip minus the nominal copy's; offset_3sigma_ps
           (3 x their rms about the nominal, so a mean shift counts), offset_max_ps.
  r8       (typical corner, or --r8) design review R8: the ref phase swept over one
           4 ns fb period at N = 24, 12, 14 (M = 12, 6, 7, divider clock 3, 1.5,
           1.75 GHz): fb from analog/lartic_divp.sp when that file exists (a first short
           run of the divider alone places its edges), else an ideal pulse of duty
           floor(M/2)/M. Phases: a 100 ps grid plus 1, 3, 5.5, 6, 10, 20 ps either side
           of fb's rise, fb's fall and the half period. r8_nN_right_pct: share of the
           circle, outside +-5 ps of fb's edges and of the half period, where the
           decision is right (early for fb leading ref by 0..T/2, late for lagging);
           each phase point stands for the arc halfway to its neighbours.
  sens     (only with --only sens; a design aid, not a figure of the specification)
           the flip's shift for +15 mV on one device at a time: build/.../sens.txt.

fb is driven as the divider would: complementary full-swing ramps, 20 ps 0..100 %,
through 2 kOhm (a TSPC output stage), so the detector's kickback is seen; ref likewise,
20 ps ramps through 200 Ohm (a clock buffer). Lead is measured between the two ideal
sources' mid-swing crossings (positive: fb rises first); in r8, from the divider's
out crossing vdd/2.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TR = 20e-12          # ref and fb edges, 0..100 %
RDRV = "2k"          # fb driver output resistance (divider's TSPC output stage)
RREF = "200"         # ref driver output resistance (a clock buffer)
SIGMA_VT = 15e-3     # threshold mismatch, 1 sigma, every device
SEEDS = range(1, 26)
MISMATCH_PARAMS = ("dvh1 dvh2 dvb1n dvb1p dvb2n dvb2p dvt dvin1 dvin2 dvln1 dvln2 dvlp1 dvlp2 dvr1 dvr2 dvr3 dvr4 dvi1n dvi1p "
                   "dvi2n dvi2p dvs1 dvs2 dvs3 dvs4 dvq1 dvq2 dvq3 dvq4").split()
CLOAD = "0.5f"       # early's load: one flop of the logic and its wire


def pwl(name: str, node: str, rises, falls, vdd: str, invert: bool = False) -> str:
    """A PWL source, full swing, with mid-swing crossings at RISES and FALLS."""
    ev = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    lo, hi = ("{vdd}", "0") if invert else ("0", "{vdd}")
    pts = [(0.0, lo)]
    state = 0
    for t, up in ev:
        if up == state:
            raise spice.BenchError("pwl: edges out of order")
        a, b = t - TR / 2, t + TR / 2
        if a <= pts[-1][0]:
            raise spice.BenchError(f"pwl: edges overlap at {t:.4e}")
        pts.append((a, lo if up else hi))
        pts.append((b, hi if up else lo))
        state = up
    body = " ".join(f"{t:.6e} {v}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})\n"


def cycles_deck(c: dict, t_ref: list, fb_rise: list, fb_fall: list, tstop: float,
                copies: list, title: str, save_i: bool = False, fb_source: str = "",
                uic: bool = False) -> str:
    """Deck: ref edges at t_ref (high for min(T/2) ...), fb ideal or given, COPIES of
    the detector (dicts of mismatch params), each with its own fb driver resistors."""
    half = min(np.diff(t_ref)) / 2 if len(t_ref) > 1 else 2e-9
    d = [f"* lartic_bbpd bench: {title}\n", spice.header(c), spice.cells()]
    d.append("Vdd vdd 0 {vdd}\n")
    d.append(pwl("Vref", "refs", t_ref, [t + half for t in t_ref], "vdd"))
    if fb_source:
        d.append(fb_source)
    else:
        d.append(pwl("Vfb", "fb", fb_rise, fb_fall, "vdd"))
        d.append(pwl("Vfbb", "fbb", fb_rise, fb_fall, "vdd", invert=True))
    for k, mm in enumerate(copies):
        par = " ".join(f"{p}={mm.get(p, 0.0):.5e}" for p in MISMATCH_PARAMS)
        ref = "ref" if k == 0 else f"ref{k}"     # each copy its own ref and fb drivers
        d.append(f"Rref{k} refs {ref} {RREF}\nRd{k} fb d{k} {RDRV}\nRdb{k} fbb db{k} {RDRV}\n")
        d.append(f"X{k} vdd 0 {ref} d{k} db{k} early{k} lartic_bbpd {par}\n")
        d.append(f"Cl{k} early{k} 0 {CLOAD}\n")
    vecs = "v(ref) v(fb) " + " ".join(f"v(early{k})" for k in range(len(copies)))
    if save_i:
        vecs += " v(refs) i(vdd) i(vref)"
    after = ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
             f"wrdata {title}.dat {vecs}\n")
    d.append(spice.tran_control("0.25p", f"{tstop:.6e}", maxstep="{MAXSTEP}", uic=uic,
                               after=after))
    d.append(".end\n")
    return "".join(d)


# ngspice 45 can stop with 'Timestep too small' at a PWL breakpoint that the running
# time reaches one rounding error short of (seen at ref edges, any tolerance, any solver
# option); another maximum step moves the time grid off it. A failed run is rerun with
# the next one; the step used is in each deck and in the run's steps.txt.
MAXSTEPS = ("2p", "1.5p", "2.5p", "1.2p")


def run_deck(deck: str, folder: Path, name: str, kind: str | None = None) -> str:
    last = None
    for ms in MAXSTEPS:
        try:
            return spice.run(deck.replace("{MAXSTEP}", ms), folder, name, kind=kind)
        except spice.BenchError as exc:
            log = folder / f"{name}.log"
            if not (log.exists() and "Timestep too small" in log.read_text()):
                raise
            last = exc
            with open(folder / "steps.txt", "a") as fh:
                fh.write(f"{name} maxstep={ms}: timestep too small, rerun\n")
    raise last


def load(folder: Path, name: str) -> dict:
    rows = (folder / f"{name}.dat").read_text().splitlines()
    head = rows[0].split()
    data = np.loadtxt(rows[1:])
    return {h: data[:, i] for i, h in enumerate(head)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def decisions(w: dict, key: str, t_ref: list, period: list, vdd: float):
    """For each ref rise: the decision (early level just before the next ref rise)
    and the decision time (ref rise to early crossing vdd/2, nan if early kept its level)."""
    t, e = w["time"], w[key]
    up = crossings(t, e, vdd / 2, True)
    dn = crossings(t, e, vdd / 2, False)
    allx = np.sort(np.concatenate([up, dn]))
    out = []
    for tr, T in zip(t_ref, period):
        lvl = np.interp(tr + 0.95 * T, t, e) > vdd / 2
        x = allx[(allx > tr) & (allx < tr + 0.95 * T)]
        out.append((bool(lvl), (x[-1] - tr) if len(x) else math.nan))
    return out


# ---------------------------------------------------------------- timing and power
def run_timing(c: dict, base: Path) -> None:
    vdd = c["vdd"]
    T = 4e-9
    leads = [200e-12, -200e-12, 50e-12, -50e-12, 20e-12, -20e-12, 10e-12, -10e-12,
             5e-12, -5e-12]
    t0 = 2e-9
    # first cycle presets early = 0 (fb 1 ns late)
    leads = [-1e-9] + leads
    t_ref = [t0 + k * T for k in range(len(leads))]
    rises = [tr - L for tr, L in zip(t_ref, leads)]
    falls = [r + T / 2 for r in rises]
    tstop = t_ref[-1] + T
    name = "timing"
    f = base / name
    run_deck(cycles_deck(c, t_ref, rises, falls, tstop, [{}], name, save_i=True), f, name)
    w = load(f, name)
    dec = decisions(w, "v(early0)", t_ref, [T] * len(t_ref), vdd)
    worst = 0.0
    for (lvl, td), L in zip(dec[1:], leads[1:]):
        if lvl != (L > 0):
            raise spice.BenchError(f"timing: wrong decision at lead {L*1e12:.0f} ps")
        if math.isnan(td):
            raise spice.BenchError(f"timing: early did not toggle at lead {L*1e12:.0f} ps")
        worst = max(worst, td)
    spice.emit("decision_ps", worst * 1e12, "{:.2f}")
    # power over whole cycles after the preset: cell supply and the ref pin's drive
    t = w["time"]
    a, b = t_ref[1], t_ref[-1] + T
    m = (t >= a) & (t <= b)
    p_vdd = -np.trapezoid(vdd * w["i(vdd)"][m], t[m]) / (b - a)
    p_ref = -np.trapezoid(w["v(refs)"][m] * w["i(vref)"][m], t[m]) / (b - a)
    spice.emit("power_mw", (p_vdd + p_ref) * 1e3, "{:.3g}")
    spice.emit("power_ref_pin_mw", p_ref * 1e3, "{:.3g}")


# ---------------------------------------------------------------- metastability
def sweep_cycles(leads: list, T: float, preset: float | None, t0: float = 1e-9):
    """Ref at period T; each test lead optionally preceded by a preset cycle."""
    seq, test = [], []
    for L in leads:
        if preset is not None:
            seq.append(preset)
            test.append(False)
        seq.append(L)
        test.append(True)
    t_ref = [t0 + k * T for k in range(len(seq))]
    rises = [tr - L for tr, L in zip(t_ref, seq)]
    falls = [r + T / 2 for r in rises]
    return seq, test, t_ref, rises, falls


def run_meta(c: dict, base: Path) -> float:
    vdd = c["vdd"]
    T = 1e-9
    # coarse: 1 ps steps over +-10 ps (monotone), to centre the fine sweep
    name = "flip_coarse"
    leads = [k * 1e-12 for k in range(-20, 21)]
    seq, test, t_ref, rises, falls = sweep_cycles(leads, T, None)
    f = base / name
    run_deck(cycles_deck(c, t_ref, rises, falls, t_ref[-1] + T, [{}], name), f, name)
    dec = decisions(load(f, name), "v(early0)", t_ref, [T] * len(t_ref), vdd)
    centre = flip_point(seq, [d[0] for d in dec])
    if centre is None:
        raise spice.BenchError("meta: no flip within +-20 ps")
    centre = round(centre * 4e12) / 4e12
    fine = [centre + k * 0.25e-12 for k in range(-8, 9)]
    res = {}
    meta_worst = 0.0
    for tag, preset in (("late", -T / 4), ("early", T / 4)):
        name = f"meta_{tag}"
        seq, test, t_ref, rises, falls = sweep_cycles(fine, T, preset)
        f = base / name
        run_deck(cycles_deck(c, t_ref, rises, falls, t_ref[-1] + T, [{}], name), f, name)
        dec = decisions(load(f, name), "v(early0)", t_ref, [T] * len(t_ref), vdd)
        lv = [d[0] for d, ts in zip(dec, test) if ts]
        td = [d[1] for d, ts in zip(dec, test) if ts]
        res[tag] = flip_point(fine, lv)
        if res[tag] is None:
            raise spice.BenchError(f"meta: no flip in the fine sweep after a {tag} preset")
        meta_worst = max(meta_worst, np.nanmax(td))
        with open(f / "sweep.txt", "w") as fh:
            fh.write("# lead_ps early decision_ps (nan: early kept its preset level)\n")
            for L, l_, t_ in zip(fine, lv, td):
                fh.write(f"{L*1e12:8.3f} {int(l_)} {t_*1e12:8.2f}\n")
    flip = (res["late"] + res["early"]) / 2
    spice.emit("flip_ps", flip * 1e12, "{:.3f}")
    spice.emit("hyst_ps", (res["early"] - res["late"]) * 1e12, "{:.3f}")
    spice.emit("meta_decision_ps", meta_worst * 1e12, "{:.2f}")
    return flip


def flip_point(leads, early):
    """Lead midway between the last late and the first early decision of a sweep in
    rising lead; None if the sweep does not flip. Non-monotone sweeps: the outermost."""
    lv = list(early)
    if all(lv) or not any(lv):
        return None
    last_late = max(i for i, x in enumerate(lv) if not x)
    first_early = min(i for i, x in enumerate(lv) if x)
    i = last_late if last_late + 1 < len(lv) else first_early - 1
    return (leads[i] + leads[i + 1]) / 2 if i + 1 < len(lv) else None


# ---------------------------------------------------------------- mismatch seeds
def draw(seed: int) -> dict:
    rng = np.random.default_rng(seed)
    return {p: SIGMA_VT * rng.standard_normal() for p in MISMATCH_PARAMS}


def run_seeds(c: dict, base: Path, centre: float) -> None:
    vdd = c["vdd"]
    T = 1e-9
    copies = [{}] + [draw(s) for s in SEEDS]
    span = 4e-12
    for attempt in range(3):
        leads = [centre + k * 0.1e-12 for k in range(-int(round(span / 0.1e-12)),
                                                      int(round(span / 0.1e-12)) + 1)]
        seq, test, t_ref, rises, falls = sweep_cycles(leads, T, None)
        name = f"seeds_{attempt}"
        f = base / name
        run_deck(cycles_deck(c, t_ref, rises, falls, t_ref[-1] + T, copies, name), f, name)
        w = load(f, name)
        flips = []
        for k in range(len(copies)):
            dec = decisions(w, f"v(early{k})", t_ref, [T] * len(t_ref), vdd)
            flips.append(flip_point(leads, [d[0] for d in dec]))
        if all(x is not None for x in flips):
            break
        span *= 2
    else:
        raise spice.BenchError("seeds: a copy did not flip within the sweep")
    nom = flips[0]
    off = np.array(flips[1:]) - nom
    with open(base / "seeds_offsets.txt", "w") as fh:
        fh.write(f"# nominal flip {nom*1e12:.3f} ps; offset of each seed (ps)\n")
        for s, o in zip(SEEDS, off):
            fh.write(f"{s:3d} {o*1e12:8.3f}\n")
    spice.emit("seeds", len(off), "{:d}")
    spice.emit("offset_mean_ps", off.mean() * 1e12, "{:.3f}")
    spice.emit("offset_sigma_ps", off.std(ddof=1) * 1e12, "{:.3f}")
    spice.emit("offset_3sigma_ps", 3 * math.sqrt(np.mean(off ** 2)) * 1e12, "{:.3f}")
    spice.emit("offset_max_ps", np.max(np.abs(off)) * 1e12, "{:.3f}")


def run_sens(c: dict, base: Path, centre: float) -> None:
    """Design aid (not a signoff figure): the flip's shift for +15 mV on one device at a
    time, one copy per device, so the offset's sources can be ranked."""
    vdd = c["vdd"]
    T = 1e-9
    copies = [{}] + [{p: SIGMA_VT} for p in MISMATCH_PARAMS]
    leads = [centre + k * 0.05e-12 for k in range(-40, 41)]
    seq, test, t_ref, rises, falls = sweep_cycles(leads, T, None)
    name = "sens"
    f = base / name
    run_deck(cycles_deck(c, t_ref, rises, falls, t_ref[-1] + T, copies, name), f, name)
    w = load(f, name)
    flips = []
    for k in range(len(copies)):
        dec = decisions(w, f"v(early{k})", t_ref, [T] * len(t_ref), vdd)
        flips.append(flip_point(leads, [d[0] for d in dec]))
    with open(base / "sens.txt", "w") as fh:
        fh.write(f"# flip shift (ps) for +15 mV delvtrand on one device; nominal {flips[0]}\n")
        for p, x in zip(MISMATCH_PARAMS, flips[1:]):
            fh.write(f"{p:6s} {'out of sweep' if x is None else f'{(x - flips[0]) * 1e12:8.3f}'}\n")
    ok = [(x - flips[0]) for x in flips[1:] if x is not None]
    spice.emit("sens_rss_ps", math.sqrt(sum(v * v for v in ok)) * 1e12, "{:.3f}")


# ---------------------------------------------------------------- R8 phase sweep
DIVP = spice.ROOT / "analog/lartic_divp.sp"


def run_r8(c: dict, base: Path, n: int, use_divp: bool) -> None:
    vdd = c["vdd"]
    m = n // 2
    Tfb = 4e-9
    Tclk = Tfb / m
    duty = (m // 2) / m
    t_start = 20e-9 if use_divp else 4e-9        # divider out of reset and running
    fb0 = t_start                                  # nominal fb rise (ideal pulse)
    if use_divp:
        src = (f"Vclk clk 0 PULSE(0 {{vdd}} {Tclk/4:.6e} 10p 10p {Tclk/2-10e-12:.6e} {Tclk:.6e})\n"
               f"Vrst rst 0 PWL(0 {{vdd}} 2n {{vdd}} 2.02n 0)\n" + spice.drive_bits("m", 4, m) +
               f"Xdiv vdd 0 clk rst {spice.bus('m', 4)} fb fbb lartic_divp\n"
               "Cwfb fb 0 {cwire}\nCwfbb fbb 0 {cwire}\n")
        # a short first run of the divider alone places fb's edges, so the fine
        # phase points sit on the real edges (the divider's delay is its own)
        name0 = f"r8_n{n}_fb"
        deck0 = "".join([f"* lartic_bbpd bench: {name0}, divider alone\n", spice.header(c),
                         spice.cells(), "Vdd vdd 0 {vdd}\n", src,
                         "Cd fb 0 0.5f\nCdb fbb 0 0.5f\n",
                         spice.tran_control("0.25p", f"{t_start + 2 * Tfb:.6e}",
                                            maxstep="{MAXSTEP}", uic=True,
                                            after=f"set wr_singlescale\nset wr_vecnames\n"
                                                  f"option numdgt=9\nwrdata {name0}.dat v(fb)\n"),
                         ".end\n"])
        run_deck(deck0, base / name0, name0)
        w0 = load(base / name0, name0)
        r0 = crossings(w0["time"], w0["v(fb)"], vdd / 2, True)
        f0 = crossings(w0["time"], w0["v(fb)"], vdd / 2, False)
        r0 = r0[r0 > t_start - Tfb / 2]
        if not len(r0):
            raise spice.BenchError(f"r8: divider gave no fb edge by {t_start:.1e} s")
        fb0 = r0[0]
        f0 = f0[f0 > fb0]
        duty_fine = (f0[0] - fb0) / Tfb
    else:
        duty_fine = duty
    # phases of ref's rise after fb's rise: coarse 100 ps grid plus points at
    # 1..20 ps either side of fb's rise, fb's fall and the half period
    ph = set(round(k * 100e-12, 15) for k in range(40))
    fine = (1, 3, 5.5, 6, 10, 20)
    for edge in (0.0, duty_fine * Tfb, Tfb / 2):
        for k in fine:
            for sgn in (-1, 1):
                ph.add(round((edge + sgn * k * 1e-12) % Tfb, 15))
    ph = sorted(ph)
    t_ref = [fb0 + (k + 1) * Tfb + p for k, p in enumerate(ph)]
    n_fb = len(ph) + 3
    name = f"r8_n{n}"
    f = base / name
    if use_divp:
        pass
    else:
        rises = [fb0 + k * Tfb for k in range(n_fb + len(ph))]
        rises = [r for r in rises if r < t_ref[-1] + Tfb]
        falls = [r + duty * Tfb for r in rises]
        src = (pwl("Vfb", "fb", rises, falls, "vdd") +
               pwl("Vfbb", "fbb", rises, falls, "vdd", invert=True))
    tstop = t_ref[-1] + 1e-9
    # the divider's dynamic ring has no operating point: start from 0 V (uic) under rst
    deck = cycles_deck(c, t_ref, [], [], tstop, [{}], name, fb_source=src, uic=use_divp)
    run_deck(deck, f, name)
    w = load(f, name)
    t, vfb = w["time"], w["v(fb)"]
    fr = crossings(t, vfb, vdd / 2, True)
    ff = crossings(t, vfb, vdd / 2, False)
    dec = decisions(w, "v(early0)", t_ref, [Tfb] * len(t_ref), vdd)
    pts = []
    for tr, (lvl, _) in zip(t_ref, dec):
        prev = fr[fr <= tr]
        if not len(prev):
            raise spice.BenchError(f"r8: no fb rise before ref at {tr:.4e}")
        lead = tr - prev[-1]                    # 0..Tfb: fb leads ref by this
        lead = lead - Tfb if lead >= Tfb / 2 else lead   # -T/2..T/2
        pts.append((lead, lvl))
    # measured fb fall after its rise (duty)
    fall_lead = np.median([x - fr[fr < x][-1] for x in ff if len(fr[fr < x])])
    pts.sort()
    leads = np.array([p[0] for p in pts])
    lvls = np.array([p[1] for p in pts])
    # each sample stands for the arc halfway to its neighbours (circle)
    ext = np.concatenate([[leads[-1] - Tfb], leads, [leads[0] + Tfb]])
    wgt = (ext[2:] - ext[:-2]) / 2
    right = lvls == (leads > 0)
    near = (np.abs(leads) <= 5e-12) | (np.abs(np.abs(leads) - Tfb / 2) <= 5e-12) | \
           (np.abs(leads - fall_lead) <= 5e-12) | (np.abs(leads - fall_lead + Tfb) <= 5e-12)
    share = wgt[right & ~near].sum() / wgt[~near].sum()
    wrong = leads[~right & ~near]
    with open(f / "sweep.txt", "w") as fh:
        fh.write(f"# N={n} M={m} fb duty {fall_lead/Tfb*100:.2f} % ({'divp' if use_divp else 'ideal'})\n")
        fh.write("# lead_ps early right near_edge\n")
        for L, lv, r, nr in zip(leads, lvls, right, near):
            fh.write(f"{L*1e12:10.2f} {int(lv)} {int(r)} {int(nr)}\n")
    # against fb's level instead: early exactly when fb is high at ref's rise, outside
    # +-5 ps of fb's rise and fall (this is what a level sampler can do at any duty)
    mod = leads % Tfb
    level = lvls == (mod < fall_lead)
    near_lv = (np.minimum(mod, Tfb - mod) <= 5e-12) | (np.abs(mod - fall_lead) <= 5e-12)
    share_lv = wgt[level & ~near_lv].sum() / wgt[~near_lv].sum()
    tag = f"r8_n{n}"
    spice.emit(f"{tag}_divp", 1 if use_divp else 0, "{:d}")
    spice.emit(f"{tag}_duty_pct", fall_lead / Tfb * 100, "{:.2f}")
    spice.emit(f"{tag}_right_pct", share * 100, "{:.3f}")
    spice.emit(f"{tag}_wrong_arc_ps", (wgt[~right & ~near].sum()) * 1e12, "{:.1f}")
    spice.emit(f"{tag}_level_pct", share_lv * 100, "{:.3f}")
    if len(wrong):
        spice.emit(f"{tag}_wrong_from_ps", wrong.min() * 1e12, "{:.1f}")
        spice.emit(f"{tag}_wrong_to_ps", wrong.max() * 1e12, "{:.1f}")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--only", default="", help="comma list of runs: timing,meta,seeds,r8")
    ap.add_argument("--r8", action="store_true", help="run the R8 sweep at this corner too")
    ap.add_argument("--ideal-fb", action="store_true", help="R8 with the ideal pulse even if divp exists")
    ap.add_argument("--ratios", default="24,12,14", help="R8: the ratios N to sweep")
    a = ap.parse_args()
    c = spice.corner(a.corner)
    # run folder: signoff's, else build/run/bbpd/<corner> (the corner named here)
    base = spice.run_dir("bbpd") if os.environ.get("SIGNOFF_DIR") else \
        spice.ROOT / "build/run/bbpd" / c["name"]
    typical = c["process"] == "tt"
    only = set(a.only.split(",")) if a.only else {"timing", "meta", "seeds", "r8"}
    if "timing" in only:
        run_timing(c, base)
    centre = 0.0
    if "meta" in only or "seeds" in only or "sens" in only:
        centre = run_meta(c, base)
    if "seeds" in only and typical:
        run_seeds(c, base, centre)
    if "sens" in only:
        run_sens(c, base, centre)
    if "r8" in only and (typical or a.r8):
        use = DIVP.exists() and not a.ideal_fb
        for n in (int(x) for x in a.ratios.split(",")):
            run_r8(c, base, n, use)


if __name__ == "__main__":
    spice.main_guard(main)
