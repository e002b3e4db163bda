"""dco bench: range, band overlap, fine span and unit, duty and power of the ring DCO.

Cells: lartic_reg (FVF regulator), lartic_dco (ring and banks), lartic_buf (buffer into
the 20 fF clock root). Open loop, one process corner and one temperature a run.

The tap is chosen as the start-up sequencer chooses it (architecture, lartic_seq; second
review, case 1): at a power-up point (vdd 0.665 or 0.735 V, -40 or 125 C) the lowest
vtrim at which band 0, fine 0 runs at F_THR or faster (none: the top tap). The tap then
stays while vdd and temperature move, so the figures are taken at the operating point
(the corner's vdd and this run's temperature) with each of the taps the four power-up
points chose, and the worst is printed.

Runs (every deck is written to the run folder and can be rerun with `ngspice -b`):
  pu_<vdd>_<temp>.sp  one deck a power-up point: four short transients, one a tap,
                      f(band 0, fine 0) from the buffered output.
  ends_t<tap>.sp      at the operating point: band 0 fine 0 and band 63 fine 128,
                      stepped by PWL in one transient (the end points, R1).
  sweep_t<tap>.sp     at the operating point, at the lowest and the highest chosen tap:
                      every band at fine 0 and 128, and fine 64 at the bands near 6.0 GHz,
                      stepped by PWL in one transient; about 4 periods a point after 2
                      periods of settling.
Each transient starts from the DC operating point (the regulator's reference filter is
then charged, as after 5 tau of start-up), with a 20 ps current kick on the ring node.
Frequency is taken from rising crossings of the clock root at vdd/2, linearly
interpolated.

Figures (`name = value`): f_high_ghz, f_low_ghz, overlap_min, fine_span_3g_pct,
fine_span_6g_pct, fine_unit_6g_pct, duty_err_pct, dco_power_mw, buf_power_mw,
band_step_6g_pct, band_to_span_6g (band step over fine span at the band holding 6 GHz),
kdco_6g_mhz, tap, steps, wall_s, and the power-up frequencies, the end points and the bank
ratio f(0, 0) / f(63, 128) a tap for the review.
fine_unit_6g_pct is the unit's share of f where f = 6.0 GHz: (dT/dk) / T6, dT/dk the
larger half-span slope of the period in the band that holds 6.0 GHz.

  python3 benches/dco.py --corner tt_0p70_25c --temp 125
  python3 benches/dco.py --corner ss_0p665_125c --ideal-reg   (vreg from an ideal source)
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

F_THR_GHZ = 7.6          # sequencer threshold for band 0, fine 0 at power-up (doc/blocks/dco.md)
PU_VDD = (0.665, 0.735)  # power-up supply ends
PU_TEMP = (-40, 125)     # power-up temperature ends
TAPS = (0, 1, 2, 3)
TSTEP = "1p"
MAXSTEP = "3p"           # ~50+ points a cycle at 6 GHz, more below (known-here: trap, 50 a cycle)
CROOT = "20f"            # the clock root, as the specification models it
NPER = 4                 # periods measured a point
NSETTLE = 2              # periods allowed to settle after a code change
EDGE = 20e-12            # code edges: 5 ps edges on the 64-fin band MSB switch stalled the step


def netlist(vsup: float, tap: int, ideal_reg: bool) -> str:
    """Regulator, DCO and buffer at supply VSUP with tap TAP; band and fine by sources
    named Vb0..Vb5, VfA (fine0), VfB (fine1..63), VfC (fine64..127), set by the caller."""
    t0, t1 = tap & 1, tap >> 1
    fine = " ".join(["fA"] + ["fB"] * 63 + ["fC"] * 64)
    lines = [f".param vsup={vsup}",
             "Vdd vdd 0 {vsup}",
             "Ven en 0 {vsup}",
             "Vbyp byp 0 0",
             f"Vt0 vtrim0 0 {{{t0}*vsup}}",
             f"Vt1 vtrim1 0 {{{t1}*vsup}}"]
    if ideal_reg:
        lines.append(f"Vreg vreg 0 {{vsup*{0.72 + 0.04 * tap:.2f}}}   $ ideal regulator")
    else:
        lines.append("Xreg vdd 0 en byp vtrim0 vtrim1 vreg lartic_reg")
    lines += ["Vmd vreg vreg_dco 0            $ DCO current",
              "Vmb vreg vreg_buf 0            $ buffer first-stage current",
              "Vdb vdd vdd_buf 0              $ buffer current from vdd",
              f"Xdco vreg_dco 0 b0 b1 b2 b3 b4 b5 {fine} ring lartic_dco",
              "Xbuf vreg_buf vdd_buf 0 ring root tap lartic_buf",
              f"Croot root 0 {{{CROOT}*cap_scale}}   $ clock root",
              "Ctap tap 0 {2f*cap_scale}       $ divider clock inputs",
              "Cw1 ring 0 {cwire}",
              "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node"]
    return "\n".join(lines) + "\n"


def pwl(points: list[tuple[float, str]]) -> str:
    """PWL text for a level ('0' or '{vsup}') held between changes, EDGE long edges."""
    out, last = [], None
    for t, v in points:
        if last is None:
            out.append(f"0 {v}")
        elif v != last:
            out.append(f"{t:.9e} {last} {t + EDGE:.9e} {v}")
        last = v
    return "PWL(" + " ".join(out) + ")"


def code_sources(sched: list[tuple[float, int, int]]) -> str:
    """Band and fine sources for a schedule of (start time, band, fine code)."""
    lines = []
    for i in range(6):
        pts = [(t, "{vsup}" if (b >> i) & 1 else "0") for t, b, _ in sched]
        lines.append(f"Vb{i} b{i} 0 {pwl(pts)}")
    for name, lo in (("A", 1), ("B", 64), ("C", 128)):
        pts = [(t, "{vsup}" if f >= lo else "0") for t, _, f in sched]
        lines.append(f"Vf{name} f{name} 0 {pwl(pts)}")
    return "\n".join(lines) + "\n"


def control(runs: list[tuple[str, float, str]]) -> str:
    """A .control block running one transient a (label, stop, alters) and writing
    time, v(root), i(Vmd), i(Vmb), i(Vdb), v(vreg) for each; echoes the stop checks."""
    body = ["set noaskquit", "set wr_singlescale", "option method=trap"]
    for label, stop, alters in runs:
        body.append(alters)
        body += [f"tran {TSTEP} {stop:.5e} 0 {MAXSTEP}",
                 f"let tran_stop_v = {stop:.5e}",
                 "let tran_end_v = time[length(time)-1]",
                 "let tran_steps_v = length(time)",
                 'echo "tran_stop = $&tran_stop_v"',
                 'echo "tran_end = $&tran_end_v"',
                 'echo "tran_steps = $&tran_steps_v"',
                 f"wrdata {label}.dat v(root) i(Vmd) i(Vmb) i(Vdb) v(vreg)"]
    return ".control\n" + "\n".join(b for b in body if b) + "\n.endc\n"


def deck(title: str, c: dict, temp: float, vsup: float, tap: int, ideal: bool,
         sched: list, runs: list) -> str:
    return (f"* {title}\n" + spice.KLU + spice.header(c, temp) + spice.cells() + netlist(vsup, tap, ideal)
            + code_sources(sched) + control(runs) + ".end\n")


def load(path: Path):
    """Columns of a wrdata file: t, v(root), i(Vmd), i(Vmb), i(Vdb), v(vreg)."""
    rows = [list(map(float, ln.split())) for ln in path.read_text().splitlines() if ln.strip()]
    return [list(col) for col in zip(*rows)]


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def measure(data, t0: float, t1: float, vsup: float) -> dict:
    """Frequency, duty and supply powers over the last NPER periods in [t0, t1]."""
    t, v, imd, imb, idb, vreg = data
    ups = [x for x in crossings(t, v, vsup / 2, True) if t0 < x < t1]
    dns = [x for x in crossings(t, v, vsup / 2, False) if t0 < x < t1]
    if len(ups) < NPER + 1 + NSETTLE:
        raise spice.BenchError(f"too few edges in {t0:.3e}..{t1:.3e} s: {len(ups)}")
    a, b = ups[-NPER - 1], ups[-1]
    per = (b - a) / NPER
    highs = [min([d for d in dns if d > u] or [u]) - u for u in ups[-NPER - 1:-1]]
    duty = sum(highs) / len(highs) / per
    def avg(col):
        s, w = 0.0, 0.0
        for i in range(1, len(t)):
            if a <= t[i - 1] and t[i] <= b:
                dt = t[i] - t[i - 1]
                s += 0.5 * (col[i] + col[i - 1]) * dt
                w += dt
        return s / w
    vr = avg(vreg)
    return {"f": 1e-9 / per, "duty": duty, "vreg": vr,
            "p_dco": abs(avg(imd)) * vr, "p_buf": abs(avg(imb)) * vr + abs(avg(idb)) * vsup}


def schedule(points: list[tuple[int, int, float]], t_first: float) -> tuple[list, list]:
    """(band, fine, period) -> PWL schedule [(start, band, fine)] and windows."""
    sched, wins, t = [], [], t_first
    for k, (b, f, per) in enumerate(points):
        dwell = (NPER + NSETTLE + 0.5) * per
        start = 0.0 if k == 0 else t
        sched.append((start, b, f))
        wins.append((b, f, start, t + dwell if k else t_first + dwell))
        t = (t + dwell) if k else (t_first + dwell)
    return sched, wins


# end points, with slow period guesses so that every dwell is long enough
END_POINTS = [(0, 0, 1 / 4e9), (63, 128, 1 / 1.2e9), (63, 0, 1 / 1.2e9), (0, 128, 1 / 4e9)]


def read_points(path: Path, wins: list, vsup: float) -> dict:
    data = load(path)
    return {(b, f): measure(data, s, e, vsup) for b, f, s, e in wins}


def sweep_points(e: dict) -> list:
    """Every band at fine 0 and 128, and fine 64 at the bands near 6.0 GHz, with a
    period estimate a point (1/f linear in band code between the measured ends, +15 %)."""
    p0 = {f: 1 / (e[(0, f)]["f"] * 1e9) for f in (0, 128)}
    p63 = {f: 1 / (e[(63, f)]["f"] * 1e9) for f in (0, 128)}
    def per(b, f):
        f = 0 if f == 0 else 128
        return 1.15 * (p0[f] + (p63[f] - p0[f]) * b / 63)
    b6 = min(range(64), key=lambda b: abs(1.15 / per(b, 0) - 6e9))
    pts = []
    for b in range(64):
        codes = (0, 64, 128) if abs(b - b6) <= 1 else (0, 128)
        codes = codes if b % 2 == 0 else tuple(reversed(codes))
        pts += [(b, f, per(b, f)) for f in codes]
    return pts


class Bench:
    def __init__(self, cname: str | None, temp: float | None, ideal: bool):
        self.c = spice.corner(cname)
        self.temp = float(temp) if temp is not None else float(self.c["temp"])
        self.ideal = ideal
        self.vop = float(self.c["vdd"])
        label = f"{self.c['name']}_{self.temp:g}c" + ("_ideal" if ideal else "")
        self.dir = spice.run_dir("dco", "" if os.environ.get("SIGNOFF_DIR") else label)
        self.steps = 0

    def sim(self, name: str, text: str) -> str:
        log = spice.run(text, self.dir, name)
        self.steps += sum(int(float(s)) for s in spice.re.findall(r"^tran_steps\s*=\s*(\S+)", log, spice.re.M))
        return log

    # ---- power-up: tap choice --------------------------------------------------------
    def power_up(self, vsup: float, temp: float) -> tuple[int, dict]:
        name = f"pu_{vsup:.3f}_{temp:g}".replace("-", "m")
        stop = 2.0e-9
        runs = []
        for tap in TAPS:
            alters = (f"alter Vt0 dc={(tap & 1) * vsup}\nalter Vt1 dc={(tap >> 1) * vsup}"
                      if not self.ideal else f"alter Vreg dc={vsup * (0.72 + 0.04 * tap)}")
            runs.append((f"{name}_t{tap}", stop, alters))
        text = deck(f"dco bench, power-up point vdd {vsup} V, {temp} C: f(band 0, fine 0) a tap",
                    self.c, temp, vsup, 0, self.ideal, [(0.0, 0, 0)], runs)
        self.sim(name, text)
        f = {}
        for tap in TAPS:
            m = measure(load(self.dir / f"{name}_t{tap}.dat"), 0.8e-9, stop, vsup)
            f[tap] = m["f"]
        chosen = next((t for t in TAPS if f[t] >= F_THR_GHZ), TAPS[-1])
        return chosen, f

    # ---- operating point: ends, then the sweep ----------------------------------------
    def ends(self, tap: int) -> dict:
        sched, wins = schedule(END_POINTS, 1.0e-9)
        stop = wins[-1][3]
        text = deck(f"dco bench, end points at the operating point, tap {tap}",
                    self.c, self.temp, self.vop, tap, self.ideal, sched, [(f"ends_t{tap}", stop, "")])
        self.sim(f"ends_t{tap}", text)
        return read_points(self.dir / f"ends_t{tap}.dat", wins, self.vop)

    def sweep(self, tap: int, e: dict) -> dict:
        sched, wins = schedule(sweep_points(e), 1.0e-9)
        stop = wins[-1][3]
        text = deck(f"dco bench, band sweep at the operating point, tap {tap}",
                    self.c, self.temp, self.vop, tap, self.ideal, sched, [(f"sweep_t{tap}", stop, "")])
        self.sim(f"sweep_t{tap}", text)
        s = read_points(self.dir / f"sweep_t{tap}.dat", wins, self.vop)
        with open(self.dir / f"sweep_t{tap}.csv", "w") as fh:
            fh.write("band,fine,f_ghz,duty,p_dco_mw,p_buf_mw\n")
            for (b, f), m in sorted(s.items()):
                fh.write(f"{b},{f},{m['f']:.6f},{m['duty']:.5f},{1e3 * m['p_dco']:.5f},{1e3 * m['p_buf']:.5f}\n")
        return s

    def run(self):
        t0 = time.time()
        pu = [(v, t) for v in PU_VDD for t in PU_TEMP]
        with cf.ThreadPoolExecutor(max_workers=2) as ex:   # at most two ngspice at a time
            res = list(ex.map(lambda p: self.power_up(*p), pu))
        taps = {}
        for (v, t), (tap, f) in zip(pu, res):
            key = f"{v:.3f}_{t:g}".replace(".", "p").replace("-", "m")
            for k, x in f.items():
                spice.emit(f"pu_{key}_tap{k}_f_ghz", x, "{:.4f}")
            spice.emit(f"pu_{key}_tap", tap, "{:d}")
            taps.setdefault(tap, []).append((v, t))
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            end = dict(zip(taps, ex.map(self.ends, taps)))
        # the sweep at the lowest and the highest chosen tap only: f(band 0) is lowest at
        # the lowest tap, f(band 63, fine 128) highest at the highest, and the shares
        # (unit, span, band step) barely move with the tap; taps between are covered by
        # their end points (<= 0.5 M steps a run with four taps chosen)
        swept = sorted({min(taps), max(taps)})
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            swp = dict(zip(swept, ex.map(lambda t: self.sweep(t, end[t]), swept)))
        worst = {}
        for tap in sorted(taps):
            e = end[tap]
            spice.emit(f"tap{tap}_end_f_b0_f0_ghz", e[(0, 0)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b63_f128_ghz", e[(63, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b63_f0_ghz", e[(63, 0)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_f_b0_f128_ghz", e[(0, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_bank_ratio", e[(0, 0)]["f"] / e[(63, 128)]["f"], "{:.4f}")
            spice.emit(f"tap{tap}_end_vreg_v", e[(0, 0)]["vreg"], "{:.4f}")
            for k, x in (("f_high_ghz", e[(0, 0)]["f"]), ("f_low_ghz", e[(63, 128)]["f"])):
                worst[k] = x if k not in worst else (min if k == "f_high_ghz" else max)(worst[k], x)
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
        spice.emit("f_thr_ghz", F_THR_GHZ)
        spice.emit("tap", max(taps), "{:d}")
        spice.emit("tap_min", min(taps), "{:d}")
        spice.emit("steps", self.steps, "{:d}")
        spice.emit("wall_s", time.time() - t0, "{:.1f}")

    def figures(self, s: dict) -> dict:
        f0 = [s[(b, 0)]["f"] for b in range(64)]
        f1 = [s[(b, 128)]["f"] for b in range(64)]
        span = [a - b for a, b in zip(f0, f1)]
        # overlap of bands b and b+1: the part of band b's fine range that band b+1 also
        # covers, as a share of band b's fine range
        ov = [(f0[b + 1] - f1[b]) / span[b] for b in range(63)]
        cover = lambda fx: min(range(64), key=lambda b: 0 if f1[b] <= fx <= f0[b] else  # noqa: E731
                               min(abs(f1[b] - fx), abs(f0[b] - fx)))
        b3, b6 = cover(3.0), cover(6.0)
        # fine unit as a share of f where f = 6.0 GHz: the period grows by the same step a
        # unit (caps add linearly), so a unit moves f there by (dT/dk) / T6; dT/dk is the
        # larger of the two half-span slopes of the band that holds 6.0 GHz
        per = lambda b, k: 1.0 / s[(b, k)]["f"]  # noqa: E731  (ns)
        slopes = [(per(b6, 64) - per(b6, 0)) / 64, (per(b6, 128) - per(b6, 64)) / 64] \
            if (b6, 64) in s else [(per(b6, 128) - per(b6, 0)) / 128]
        units = [6.0 * 6.0 * x for x in slopes]   # GHz a unit at 6.0 GHz: f^2 dT
        duty = max(abs(s[(b, f)]["duty"] - 0.5) for b in (b3, b6) for f in (0, 128))
        return {
            "f_high_ghz": f0[0], "f_low_ghz": f1[63], "overlap_min": min(ov),
            "overlap_band": float(min(range(63), key=lambda b: ov[b])),
            "fine_span_3g_pct": 100 * span[b3] / 3.0, "fine_span_6g_pct": 100 * span[b6] / 6.0,
            "fine_unit_6g_pct": 100 * max(units) / 6.0,
            "kdco_6g_mhz": 1e3 * max(units),
            "band_step_6g_pct": 100 * (f0[b6] - f0[min(b6 + 1, 63)]) / 6.0,
            "band_to_span_6g": (f0[b6] - f0[min(b6 + 1, 63)]) / span[b6],
            "duty_err_pct": 100 * duty,
            "dco_power_mw": 1e3 * s[(b6, 0)]["p_dco"], "buf_power_mw": 1e3 * s[(b6, 0)]["p_buf"],
            "vreg_v": s[(b6, 0)]["vreg"],
            "band_3g": float(b3), "band_6g": float(b6),
            "f_min_step_ghz": min(f0[b] - f0[b + 1] for b in range(63)),
        }


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--ideal-reg", action="store_true", help="vreg from an ideal source")
    a = ap.parse_args()
    temp = a.temp if a.temp is not None else (float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None)
    Bench(a.corner, temp, a.ideal_reg).run()


if __name__ == "__main__":
    spice.main_guard(main)
