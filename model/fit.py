#!/usr/bin/env python3
"""Model fit at one corner"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import merge  # noqa: E402
import spice  # noqa: E402

# DCO fit points
TARGETS = (24, 12)          # ratios whose codes the fit covers
BANDS_EITHER_SIDE = 2       # bands fitted either side of each target's band
CODES = (0, 64, 128)        # fine codes a band
VDD_MOVE = 0.035            # V: the supply moved either way, the tap kept

# Tolerances
MAX_RESIDUAL_PCT = 0.045    # half a fine unit at 6 GHz: a worse fit is refused
MIN_VREG_SPAN = 5e-3        # V: the least vreg range that fixes kv
HELD_VREG_SPAN = 0.1e-3     # V: the most vreg may move in a held-vreg fit (0.03 % of f)
SLOPE_REACH = 2e-3          # V: how far past its points the supply slope is taken

# Divider and detector runs
DIVIDER_M = 12              # the divider at N = 24
DETECTOR_T = 1e-9           # s: detector runs at 1 GHz, each cycle reset (as the bbpd bench)
COARSE_LEADS = [k * 1e-12 for k in range(-10, 11)]
FINE_STEP = 0.25e-12


class FitError(ValueError):
    """The data cannot give a fit within tolerance, or an input is missing."""


# ---------------------------------------------------------------- equations
def fit_dco(band, fine, vreg, f, vnom: float | None = None) -> dict:
    """The DCO's f(band, fine, vreg) as lartic_dco.va states it, with dv = vreg - vnom:

        f = f00 (1 + kv dv + kv2 dv^2) / (1 + (kb + kbv dv) band + (kf + kfv dv) fine
                                          + kbf band fine)

    Multiplying out gives a form linear in a = 1/f00, a kb, a kf, a kbv, a kfv, a kbf, kv, kv2:
        T = a + a kb band + a kf fine + a kbv band dv + a kfv fine dv + a kbf band fine
            - kv T dv - kv2 T dv^2
    kbf, the fine bank's share moving with the band, is 0 where the points hold one band.
    solved by least squares. Residuals are f's, in % of f; the fit is refused above
    MAX_RESIDUAL_PCT anywhere."""
    b, k, v, fx = points(band, fine, vreg, f)
    if np.ptp(v) < MIN_VREG_SPAN or len(set(np.round(v, 4))) < 3:
        raise FitError(f"vreg spans {np.ptp(v) * 1e3:.1f} mV at {len(set(np.round(v, 4)))} levels; "
                       f"at least {MIN_VREG_SPAN * 1e3:.0f} mV at 3 levels fixes kv and kv2")
    vnom = float(np.median(v)) if vnom is None else float(vnom)

    # Solve the linear form
    T = 1.0 / fx
    dv = v - vnom
    A = np.stack([np.ones_like(T), b, k, b * dv, k * dv, b * k, -T * dv, -T * dv ** 2], axis=1)
    scale = np.abs(A).max(axis=0)
    x, *_ = np.linalg.lstsq(A / scale, T, rcond=None)
    a, ab, af, abv, afv, abf, kv, kv2 = x / scale
    if a <= 0:
        raise FitError("f00 came out negative")
    p = dict(f00=1.0 / a, vnom=vnom, kv=kv, kv2=kv2, kb=ab / a, kf=af / a, kbv=abv / a, kfv=afv / a,
             kbf=abf / a)

    return checked(p, b, k, v, fx)


def fit_dco_held(band, fine, vreg, f) -> dict:
    """The DCO's f(band, fine) with vreg held at the points' mean, as the model deck holds
    it: lartic_dco.va's equation with kv, kv2, kbv and kfv at 0,

        f = f00 / (1 + kb band + kf fine),   solved as   T = a + a kb band + a kf fine

    for points taken at one supply, where the regulator keeps vreg within HELD_VREG_SPAN.
    The same refusals as fit_dco otherwise."""
    b, k, v, fx = points(band, fine, vreg, f)
    if np.ptp(v) > HELD_VREG_SPAN:
        raise FitError(f"vreg moves {np.ptp(v) * 1e3:.3f} mV over the points; a held-vreg fit "
                       f"allows {HELD_VREG_SPAN * 1e3:.1f} mV")

    # Solve the linear form
    T = 1.0 / fx
    A = np.stack([np.ones_like(T), b, k], axis=1)
    scale = np.abs(A).max(axis=0)
    x, *_ = np.linalg.lstsq(A / scale, T, rcond=None)
    a, ab, af = x / scale
    if a <= 0:
        raise FitError("f00 came out negative")
    p = dict(f00=1.0 / a, vnom=float(np.mean(v)), kv=0.0, kv2=0.0, kb=ab / a, kf=af / a,
             kbv=0.0, kfv=0.0)
    return checked(p, b, k, v, fx)


def supply_slope(vreg, f, at: float) -> float:
    """kv: the ring's fractional frequency per volt of vreg, d(ln f)/d(vreg), at vreg AT,
    from points of one band and fine code at several vreg (the power-up run's taps):

        ln f = c0 + c1 vreg + c2 vreg^2,   kv = c1 + 2 c2 AT

    FitError for fewer than 3 points, a span under MIN_VREG_SPAN, AT more than
    SLOPE_REACH outside the points, or a ring that slows as vreg rises."""
    v, fx = (np.asarray(x, dtype=float) for x in (vreg, f))
    if v.shape != fx.shape or len(v) < 3:
        raise FitError(f"supply slope: {len(fx)} points of vreg and f; at least 3 of each")
    if not np.all(np.isfinite(np.concatenate([v, fx]))) or np.any(fx <= 0):
        raise FitError("supply slope: a point is not a finite positive frequency")
    if np.ptp(v) < MIN_VREG_SPAN:
        raise FitError(f"supply slope: vreg spans {np.ptp(v) * 1e3:.1f} mV, under "
                       f"{MIN_VREG_SPAN * 1e3:.0f} mV")
    if not v.min() - SLOPE_REACH <= at <= v.max() + SLOPE_REACH:
        raise FitError(f"supply slope: {at:.4f} V lies outside the points' "
                       f"{v.min():.4f}..{v.max():.4f} V")

    # Fit ln f in vreg about AT: the linear coefficient is the slope there
    c1 = float(np.polyfit(v - at, np.log(fx), 2)[1])
    if c1 <= 0:
        raise FitError(f"supply slope: the ring slows as vreg rises ({c1:.3g} /V)")
    return c1


def points(band, fine, vreg, f) -> tuple:
    """The fit's points as float arrays; FitError on a missing or garbled one."""
    b, k, v, fx = (np.asarray(x, dtype=float) for x in (band, fine, vreg, f))
    if not (len(b) == len(k) == len(v) == len(fx)):
        raise FitError("band, fine, vreg and f differ in length")
    if len(fx) < 9:
        raise FitError(f"{len(fx)} points; at least 9")
    if not np.all(np.isfinite(np.concatenate([b, k, v, fx]))) or np.any(fx <= 0):
        raise FitError("a point is not a finite positive frequency")
    if len(set(b)) < 2 or len(set(k)) < 2:
        raise FitError("the points need two bands and two fine codes at least")
    return b, k, v, fx


def checked(p: dict, b, k, v, fx) -> dict:
    """P with its residual (in % of f) added; FitError above MAX_RESIDUAL_PCT or when a
    bank speeds the ring up."""
    r = dco_frequency(p, b, k, v) / fx - 1.0
    p["rms_pct"] = float(100 * np.sqrt(np.mean(r ** 2)))
    p["max_pct"] = float(100 * np.max(np.abs(r)))
    p["points"] = int(len(fx))
    if p["max_pct"] > MAX_RESIDUAL_PCT:
        raise FitError(f"residual {p['max_pct']:.4f} % of f, over {MAX_RESIDUAL_PCT} %")
    if p["kb"] <= 0 or p["kf"] <= 0:
        raise FitError(f"a bank speeds the ring up (kb {p['kb']:.3g}, kf {p['kf']:.3g})")
    return {key: float(val) if not isinstance(val, int) else val for key, val in p.items()}


def dco_frequency(p: dict, band, fine, vreg):
    """f of lartic_dco.va with parameters p (fm = 0); kv2, kbv, kfv and kbf default to 0."""
    dv = np.asarray(vreg) - p["vnom"]
    f0 = p["f00"] * (1.0 + p["kv"] * dv + p.get("kv2", 0.0) * dv ** 2)
    kb = p["kb"] + p.get("kbv", 0.0) * dv
    kf = p["kf"] + p.get("kfv", 0.0) * dv
    b, k = np.asarray(band), np.asarray(fine)
    return f0 / (1.0 + kb * b + kf * k + p.get("kbf", 0.0) * b * k)


def edge_delay(t_in, t_out, period: float) -> float:
    """Mean delay from each output edge back to the input edge before it, s."""
    t_in, t_out = np.asarray(t_in), np.asarray(t_out)
    if len(t_in) == 0 or len(t_out) == 0:
        raise FitError("no edges to time")
    d = []
    for t in t_out:
        before = t_in[t_in < t]
        if len(before):
            d.append(t - before[-1])
    if not d:
        raise FitError("no output edge follows an input edge")
    d = np.array(d)
    if np.ptp(d) > 0.05 * period:
        raise FitError(f"delays spread {np.ptp(d) * 1e12:.1f} ps: edges are not paired")
    return float(np.mean(d))


def flip_lead(leads, early) -> float:
    """Lead (fb before ref, s) midway between the last late and the first early
    decision of a sweep in rising lead."""
    lv = np.asarray(early, dtype=bool)
    if lv.all() or not lv.any():
        raise FitError("the sweep never flips")
    if not np.all(np.diff(lv.astype(int)) >= 0):
        raise FitError("the decisions flip more than once")
    i = int(np.argmax(lv))
    return 0.5 * (leads[i - 1] + leads[i])


def pick(params: dict, ratio: int) -> dict:
    """The DCO fit whose target ratio is nearest RATIO."""
    dco = params.get("dco")
    if not dco:
        raise FitError("no DCO fit in the parameters")
    key = min(dco, key=lambda n: abs(int(n[1:]) - ratio))
    return dco[key]


def load(path: Path) -> dict:
    """Parameters written by a fit; FitError if the file is missing or incomplete."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"no fit at {path}")
    p = json.loads(path.read_text())
    for key in ("corner", "tap", "vdd", "dco", "divider", "detector"):
        if key not in p:
            raise FitError(f"{path}: no '{key}'")
    return p


# ---------------------------------------------------------------- transistor runs
def merged_dco(text: str, folder: Path) -> str:
    """TEXT with its cells included with the DCO's identical fine units merged (written
    to FOLDER), by the nets its Xdco line gives fine0..fine127; TEXT as it is when it
    has no DCO or its cells are merged already. The dco bench's decks drive the lines by
    three nets (fine 0, 1..63, 64..127), so each becomes at most three devices a node."""
    rows = [ln.split() for ln in text.splitlines() if ln.split()[:1] and ln.split()[0].lower() == "xdco"]
    if not rows:
        return text
    # Xdco vreg vss band0..5 fine0..127 out cell
    if len(rows) != 1 or len(rows[0]) != 139:
        raise FitError(f"{len(rows)} DCO instances, or one of {len(rows[0])} words: one of 139 needed")
    plain = spice.cells()
    if text.count(plain) == 0 and "cells_merged_" in text:
        return text                                 # merged by the bench that made it
    if text.count(plain) != 1:
        raise FitError("the deck does not include the cells once as spice.cells() gives them")
    try:
        nets = merge.fine_nets(rows[0][9:137])
    except merge.MergeError as exc:
        raise FitError(str(exc)) from exc
    return text.replace(plain, spice.cells(merge=nets, folder=folder))


class Runs:
    """The fit's transistor runs at one corner, in one folder, at most two at a time."""

    def __init__(self, c: dict, folder: Path):
        import dco
        self.dco = dco
        self.c = c
        self.dir = folder
        folder.mkdir(parents=True, exist_ok=True)      # the merged cells are written here first
        self.vdd = float(c["vdd"])
        self.temp = float(c["temp"])
        self.steps = 0
        self.t0 = time.time()

    def note(self, name: str, log: str) -> None:
        n = sum(int(float(s)) for s in re.findall(r"^tran_steps\s*=\s*(\S+)", log, re.M))
        self.steps += n
        print(f"fit: {name} done, {n} steps (total {self.steps}), wall {time.time() - self.t0:.0f} s",
              flush=True)

    def sim(self, name: str, text: str, kind: str, folder: Path | None = None) -> str:
        """Run one deck in FOLDER (default the fit's) under KIND, the DCO's units merged."""
        folder = folder or self.dir
        log = spice.run(merged_dco(text, folder), folder, name, kind=kind)
        self.note(name, log)
        return log

    def tap_and_ends(self) -> tuple[int, dict]:
        """The tap the sequencer chooses at the corner, and the bank's end points there
        (the dco bench's own decks)."""
        b = self.dco.Bench.__new__(self.dco.Bench)
        b.c, b.temp, b.ideal, b.vop, b.dir = self.c, self.temp, False, self.vdd, self.dir
        b.sim = lambda name, text: self.sim(name, text, "fit-tap" if name.startswith("pu_") else "fit-ends")
        tap, _ = b.power_up(self.vdd, self.temp)
        return tap, b.ends(tap)

    def bands_near(self, ends: dict, ratio: int) -> list[int]:
        """Bands either side of the one holding RATIO x 250 MHz, from 1/f linear in band."""
        ft = ratio * 0.25
        p0 = 0.5 * (1 / ends[(0, 0)]["f"] + 1 / ends[(0, 128)]["f"])
        p63 = 0.5 * (1 / ends[(63, 0)]["f"] + 1 / ends[(63, 128)]["f"])
        est = int(round((1 / ft - p0) / (p63 - p0) * 63))
        est = min(63 - BANDS_EITHER_SIDE, max(BANDS_EITHER_SIDE, est))
        return list(range(est - BANDS_EITHER_SIDE, est + BANDS_EITHER_SIDE + 1))

    def sweep(self, tap: int, ratio: int, bands: list[int], vsup: float) -> list[tuple]:
        """f and vreg at each band and fine code, supply VSUP, one PWL transient."""
        ft = ratio * 0.25e9
        pts = []
        for i, x in enumerate(bands):
            pts += [(x, k, 1.5 / ft) for k in (CODES if i % 2 == 0 else tuple(reversed(CODES)))]
        sched, wins = self.dco.schedule(pts, 1.0e-9)
        name = f"fit_n{ratio}_{vsup * 1e3:.0f}mv"
        text = self.dco.deck(f"model fit: N = {ratio}, bands {bands[0]}..{bands[-1]}, "
                             f"vdd {vsup:.3f} V, tap {tap}", self.c, self.temp, vsup, tap,
                             False, sched, [(name, wins[-1][3], "")])
        self.sim(name, text, "fit-dco")
        s = self.dco.read_points(self.dir / f"{name}.dat", wins, vsup)
        return [(b, k, vsup, m["vreg"], m["f"] * 1e9) for (b, k), m in sorted(s.items())]

    def divider(self) -> dict:
        """Delays of div2 (tap to q) and divp (its clock to out) at N = 24."""
        import divider
        text, t_rst, _ = divider.chain_deck(self.c, DIVIDER_M)
        name = f"chain_m{DIVIDER_M}"
        self.sim(name, text, "fit-divider")
        t, d2q, out, _, _ = (np.array(x) for x in divider.read_wr(self.dir / f"{name}.txt"))
        half = self.vdd / 2
        per2 = 1.0 / (2 * DIVIDER_M * divider.F_REF)
        # tap is the deck's pulse source: 10 ps ramps from 0, mid-swing 5 ps in
        n = int(t[-1] / per2) + 1
        tap_up = np.arange(n) * per2 + 5e-12
        q_up = np.array(divider.crossings(list(t), list(d2q), half, True))
        o_up = np.array(divider.crossings(list(t), list(out), half, True))
        q_up, o_up = q_up[q_up > t_rst], o_up[o_up > t_rst]
        return dict(t_div2_ps=1e12 * edge_delay(tap_up, q_up, per2),
                    t_divp_ps=1e12 * edge_delay(q_up, o_up, 2 * per2))

    def detector(self) -> dict:
        """The detector's flip (lead where its decision turns early) and decision time,
        as the bbpd bench takes them: fb through 2 kOhm, ref through 200 Ohm, 20 ps edges."""
        import bbpd
        T = DETECTOR_T
        folder = self.dir / "detector"

        # Sweep the lead coarsely, each test after a preset of the other sign
        leads = COARSE_LEADS
        seq, test, t_ref, rises, falls = [], [], [], [], []
        for L in leads:
            for x, is_test in ((-T / 4 if L >= 0 else T / 4, False), (L, True)):
                seq.append(x)
                test.append(is_test)
        t_ref = [1e-9 + k * T for k in range(len(seq))]
        rises = [tr - x for tr, x in zip(t_ref, seq)]
        falls = [r + T / 2 for r in rises]
        name = "detector_coarse"
        self.detector_run(bbpd, bbpd.cycles_deck(self.c, t_ref, rises, falls, t_ref[-1] + T, [{}], name),
                          folder, name)
        dec = bbpd.decisions(bbpd.load(folder, name), "v(early0)", t_ref, [T] * len(t_ref), self.vdd)
        lv = [d[0] for d, s in zip(dec, test) if s]
        td = [d[1] for d, s, x in zip(dec, test, seq) if s and abs(x) >= 5e-12]
        if any(np.isnan(td)):
            raise FitError("detector: early kept its preset level at a lead of 5 ps or more")
        centre = round(flip_lead(leads, lv) * 4e12) / 4e12

        # Sweep finely across the flip, each test after a late preset
        fine = [centre + k * FINE_STEP for k in range(-8, 9)]
        seq, test, t_ref, rises, falls = bbpd.sweep_cycles(fine, T, -T / 4)
        name = "detector_fine"
        self.detector_run(bbpd, bbpd.cycles_deck(self.c, t_ref, rises, falls, t_ref[-1] + T, [{}], name),
                          folder, name)
        dec = bbpd.decisions(bbpd.load(folder, name), "v(early0)", t_ref, [T] * len(t_ref), self.vdd)
        lv = [d[0] for d, s in zip(dec, test) if s]
        return dict(flip_ps=1e12 * flip_lead(fine, lv), decision_ps=1e12 * float(np.max(td)))

    def detector_run(self, bbpd, deck: str, folder: Path, name: str) -> None:
        """One detector deck as the bbpd bench runs it (its maximum steps in turn while a
        run stops with 'Timestep too small'), counted under fit-detector."""
        self.note(name, bbpd.run_deck(deck, folder, name, kind="fit-detector"))


def run(c: dict, folder: Path) -> dict:
    """Every transistor run of the fit, then the fits: the parameters as a dict."""
    r = Runs(c, folder)
    print(f"fit: corner {c['name']}, vdd {r.vdd} V, {r.temp:g} C; tap and bank ends", flush=True)
    tap, ends = r.tap_and_ends()
    jobs = []
    for ratio in TARGETS:
        bands = r.bands_near(ends, ratio)
        for vsup in (r.vdd - VDD_MOVE, r.vdd, r.vdd + VDD_MOVE):
            jobs.append((ratio, bands, vsup))
    print(f"fit: tap {tap}; {len(jobs)} sweeps, {len(CODES)} fine codes a band", flush=True)

    # Run the sweeps, the divider and the detector, two at a time
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        sweeps = [ex.submit(r.sweep, tap, *j) for j in jobs]
        fut_div = ex.submit(r.divider)
        fut_det = ex.submit(r.detector)
        data = {ratio: [] for ratio in TARGETS}
        for j, s in zip(jobs, sweeps):
            data[j[0]] += s.result()
        div, det = fut_div.result(), fut_det.result()

    # Fit each target's points
    out = dict(corner=c["name"], vdd=r.vdd, temp=r.temp, tap=tap, dco={}, divider=div,
               detector=det)
    with open(folder / "fit_points.csv", "w") as fh:
        fh.write("ratio,band,fine,vdd,vreg,f_hz\n")
        for ratio, pts in data.items():
            for b, k, vs, vr, f in pts:
                fh.write(f"{ratio},{b},{k},{vs:.4f},{vr:.6f},{f:.6e}\n")
    for ratio, pts in data.items():
        b, k, vs, vr, f = (np.array(x) for x in zip(*pts))
        vnom = float(np.mean(vr[np.isclose(vs, r.vdd)]))
        p = fit_dco(b, k, vr, f, vnom=vnom)
        # vreg against vdd, for supply steps
        p["vreg_per_vdd"] = float(np.polyfit(vs, vr, 1)[0])
        p["bands"] = [int(min(b)), int(max(b))]
        out["dco"][f"n{ratio}"] = p
    out["steps"] = r.steps
    out["wall_s"] = time.time() - r.t0
    return out


def loop_subset_dco(trim_points: list[tuple], supply_points: list[tuple] | None,
                    band0_points: list[tuple] | None = None) -> dict:
    """The loop bench's DCO near the trimmed code: f00, kb and kf from the trim's own
    points (band, fine, vreg, f in Hz, at the corner's supply; fit_dco_held); kv, the
    supply gain the model runs with, at the trim's vreg from SUPPLY_POINTS (vreg, f in
    Hz: the trimmed band and code at several vreg; supply_slope); kv_band0 the same from
    BAND0_POINTS (band 0, fine 0), when given, to show beside it. FitError on a missing
    or garbled input."""
    if not trim_points:
        raise FitError("no trim points")
    if not supply_points:
        raise FitError("no supply points at the trimmed band and code: kv there needs them")
    b, k, v, f = zip(*trim_points)
    p = fit_dco_held(b, k, v, f)
    p["bands"] = [int(min(b)), int(max(b))]
    p["kv"] = supply_slope(*vreg_and_f(supply_points, "supply"), p["vnom"])
    if band0_points:
        p["kv_band0"] = supply_slope(*vreg_and_f(band0_points, "band 0"), p["vnom"])
    return p


def vreg_and_f(points: list[tuple], what: str) -> tuple[list, list]:
    """Points (vreg, f) as two lists; FitError unless each is a pair."""
    if any(len(x) != 2 for x in points):
        raise FitError(f"{what} points: each is (vreg, f)")
    v, f = zip(*points)
    return list(v), list(f)


def run_loop_subset(c: dict, folder: Path, tap: int, trim_points: list[tuple],
                    supply_points: list[tuple] | None = None,
                    band0_points: list[tuple] | None = None, ratio: int = 24) -> dict:
    """The part of the fit that the loop bench's model run at RATIO needs: the DCO near
    the trimmed code (loop_subset_dco: the trim's points, kv at the trimmed band and code
    from SUPPLY_POINTS, kv_band0 from BAND0_POINTS), and the divider and detector by this
    module's decks, two at a time. The parameters as run() gives them, the DCO under
    n<RATIO> alone."""
    # Fit the DCO first: a refusal spends no run
    p = loop_subset_dco(trim_points, supply_points, band0_points)

    # Run the divider and the detector side by side
    r = Runs(c, folder)
    band0 = f", kv_band0 {p['kv_band0']:.4f} /V" if "kv_band0" in p else ""
    print(f"fit: loop subset at {c['name']}, tap {tap}: DCO from {len(trim_points)} trim points "
          f"(max residual {p['max_pct']:.4f} %), kv {p['kv']:.4f} /V from {len(supply_points)} "
          f"supply points at the trimmed band{band0}; divider and detector runs", flush=True)
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        fut_div = ex.submit(r.divider)
        fut_det = ex.submit(r.detector)
        div, det = fut_div.result(), fut_det.result()
    return dict(corner=c["name"], vdd=r.vdd, temp=r.temp, tap=int(tap), dco={f"n{ratio}": p},
                divider=div, detector=det, subset="loop", steps=r.steps, wall_s=time.time() - r.t0)


def report(p: dict) -> None:
    """Print the fit as `name = value`."""
    spice.emit("fit_tap", p["tap"])
    for key, d in p["dco"].items():
        for name, fmt in (("f00", "{:.6e}"), ("vnom", "{:.5f}"), ("kv", "{:.4f}"), ("kv2", "{:.3f}"),
                          ("kb", "{:.5e}"), ("kf", "{:.5e}"), ("kbv", "{:.4e}"), ("kfv", "{:.4e}"),
                          ("vreg_per_vdd", "{:.4f}"), ("rms_pct", "{:.4f}"),
                          ("max_pct", "{:.4f}")):
            spice.emit(f"fit_{key}_{name}", d[name], fmt)
    spice.emit("fit_div2_ps", p["divider"]["t_div2_ps"], "{:.2f}")
    spice.emit("fit_divp_ps", p["divider"]["t_divp_ps"], "{:.2f}")
    spice.emit("fit_flip_ps", p["detector"]["flip_ps"], "{:.3f}")
    spice.emit("fit_decision_ps", p["detector"]["decision_ps"], "{:.2f}")
    spice.emit("fit_steps", p["steps"])
    spice.emit("fit_wall_s", p["wall_s"], "{:.0f}")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--folder", default=None, help="run folder (default build/run/model/<corner>/fit)")
    a = ap.parse_args()
    c = spice.corner(a.corner)
    folder = Path(a.folder) if a.folder else ROOT / "build/run/model" / c["name"] / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        p = run(c, folder)
    except FitError as exc:
        raise spice.BenchError(f"fit: {exc}") from exc
    (folder / "fit.json").write_text(json.dumps(p, indent=1))
    report(p)
    print(f"fit: parameters in {folder / 'fit.json'}", flush=True)


if __name__ == "__main__":
    spice.main_guard(main)
