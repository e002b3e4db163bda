"""Phase noise bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import merge  # noqa: E402
import spice  # noqa: E402
import ring_noise  # noqa: E402

# Trimmed codes at N = 24 (tap, band, fine): the loop bench's trim in the CI run of 2026-12-20,
# its taps in the five-tap numbering (tap 1 = 0.72 of vdd, the four-tap regulator's tap 0)
TRIM = {"tt_0p70_25c": (1, 9, 68), "ss_0p665_125c": (3, 6, 66), "ff_0p735_m40c": (1, 16, 57)}
NODES = ("xdco.n1", "xdco.n2", "ring")   # the ring's three nodes; ring = the DCO's out
TSTEP = "0.5p"
MAXSTEP = "0.8p"          # 200 points a cycle at 6 GHz (known-here: jitter)

# Start run
START_STOP = 3.0e-9
START_MEASURE = 1.5e-9    # the last 1.5 ns give period, vreg and the ring's current

# Kicks: one transient kicked, one not, run side by side
KICKS = 30                # a node
GAP_CYCLES = 10           # a node's kicks 10 + 1/KICKS cycles apart: phase steps 1/KICKS
KICK_SETTLE = 2.0e-9      # running before the first kick
KICK_SHARE = 0.003        # kick charge over the node's swing charge
KICK_RISE = 1e-12
KICK_FLAT = 1e-12         # charge = amplitude x (rise + flat)
SETTLE_CYCLES = 1.5       # a kick's shift is read from 1.5 cycles after it

# Bias points and noise
BIAS_POINTS = 36          # instants over one cycle
NOISE_LOW_HZ = 1e5        # flicker's slope from these two
NOISE_HIGH_HZ = 1e7       # white part read here
REG_NOISE = "dec 10 1e3 1e9"
WHITE_MAX = 1e-19         # A^2/Hz: 4kT gm at 10 mS is 1.7e-22

# vreg gain: ideal vreg stepped by PWL in one transient
KVREG_STEP_V = 5e-3
KVREG_HOLD = 1.6e-9       # each level; f from its last 0.8 ns

# Figures
OFFSETS_HZ = (1e6, 1e7, 1e8)
LOOP_CORNER_HZ = 10e6     # first-order high-pass, the designed 8..20 MHz tracking bandwidth
LOOP_SLOWEST_HZ = 8e6     # the designed band's low end
BAND_HZ = (1e4, 125e6)
GRID_HZ = np.logspace(3, 9, 121)


# Cost by deck: the kind each run counts under
KINDS = {"start": "noise-start", "quiet": "noise-isf", "kicked": "noise-isf", "kvreg": "noise-kvreg",
         "bias": "noise-ac", "reg_noise": "noise-reg"}


def fine_nets(fine: int) -> list[str]:
    """The nets of fine0..fine127 at code FINE: the lines on tied to fine_on, the rest to
    fine_off, so that the DCO's units merge into one device a node and level."""
    if not 0 <= fine <= 128:
        raise spice.BenchError(f"fine code {fine}: 0..128")
    return ["fine_on"] * fine + ["fine_off"] * (128 - fine)


def drive_codes(band: int, fine: int) -> str:
    """The band lines' sources, and the fine lines' two levels: a line at 0 V switches
    its capacitor on."""
    return (spice.drive_bits("band", 6, band, active_low=True)
            + "Vfine_on fine_on 0 0\n"
            + "Vfine_off fine_off 0 {vdd}\n")


def ring_lines(tap: int, band: int, fine: int, vreg: str) -> list[str]:
    """Regulator (or an ideal vreg), DCO and buffer at the trimmed codes."""
    L = ["Vdd vdd 0 {vdd}",
         "Ven en 0 {vdd}",
         "Vbyp byp 0 0",
         *spice.tap_lines(tap)]
    L.append(f"Xreg vdd 0 en byp {spice.tap_nets()} vreg lartic_reg" if vreg == "reg" else vreg)
    L += ["Vmd vreg vreg_dco 0                $ the ring's current",
          f"Xdco vreg_dco 0 {spice.bus('band', 6)} {' '.join(fine_nets(fine))} ring lartic_dco",
          "Xbuf vreg vdd 0 ring root tap lartic_buf",
          "Croot root 0 20f                   $ clock root",
          "Ctap tap 0 2f                      $ divider clock inputs",
          "Cw1 ring 0 {cwire}",
          ".option method=trap"]
    return L


def probe_after(name: str) -> str:
    return "\n".join(["set wr_singlescale",
                      f"wrdata {name}.dat v(xdco.n1) v(xdco.n2) v(ring) v(vreg) i(Vmd)"])


def load(path: Path) -> dict:
    d = np.loadtxt(path)
    return dict(t=d[:, 0], v=[d[:, 1], d[:, 2], d[:, 3]], vreg=d[:, 4], i=d[:, 5])


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    a, b = v[:-1] - level, v[1:] - level
    i = np.flatnonzero((a < 0) & (b >= 0)) if rising else np.flatnonzero((a >= 0) & (b < 0))
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def average(t, y, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


class Bench:
    def __init__(self, cname: str | None, trim: tuple | None, measure_only: bool = False, label: str = ""):
        self.measure_only = measure_only
        self.c = spice.corner(cname)
        self.tap, self.band, self.fine = trim or TRIM.get(self.c["name"], (None,) * 3)
        if self.tap is None:
            raise spice.BenchError(f"no trimmed code for {self.c['name']}: give --tap --band --fine")
        self.dir = spice.run_dir("phase_noise", "" if os.environ.get("SIGNOFF_DIR") else label or self.c["name"])
        self.steps = 0
        self.t0 = time.time()

    def say(self, text: str) -> None:
        print(f"phase_noise: {text} (wall {time.time() - self.t0:.0f} s)", flush=True)

    def sim(self, name: str, text: str, progress: list | None = None) -> str:
        if self.measure_only and name in ("start", "quiet", "kicked", "kvreg"):
            log = (self.dir / f"{name}.log").read_text()
            spice.check_log(log, name)
        else:
            log = spice.run(text, self.dir, name, progress=bool(progress), kind=KINDS[name])
        n = sum(int(float(s)) for s in re.findall(r"^tran_steps\s*=\s*(\S+)", log, re.M))
        self.steps += n
        if n:
            self.say(f"{name}: {n} steps")
        return log

    def head(self, title: str, klu: bool = True, dco: bool = True) -> list[str]:
        """Title, solver, corner and cells; with DCO, the DCO's units merged at the code."""
        units = merge.fine_nets(fine_nets(self.fine)) if dco else None
        return [f"* {title}", (spice.KLU if klu else "") + spice.header(self.c)
                + spice.cells(merge=units, folder=self.dir if dco else None)]

    # ---------------------------------------------------------------- start run
    def start(self) -> dict:
        """Period, vreg, the ring's current and its swing from the regulator, DCO and
        buffer started from the operating point."""
        L = self.head(f"phase noise start: {self.c['name']}, tap {self.tap}, band {self.band}, fine {self.fine}")
        L += ring_lines(self.tap, self.band, self.fine, "reg") + [drive_codes(self.band, self.fine)]
        L.append("Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick")
        L.append(spice.tran_control(TSTEP, f"{START_STOP:.4e}", "0", MAXSTEP, after=probe_after("start")))
        L.append(".end")
        self.sim("start", "\n".join(L) + "\n")
        d = load(self.dir / "start.dat")
        t0, t1 = START_STOP - START_MEASURE, START_STOP
        level = 0.5 * average(d["t"], d["vreg"], t0, t1)
        up = crossings(d["t"], d["v"][2], level, True)
        up = up[up > t0]
        if len(up) < 6:
            raise spice.BenchError(f"start: {len(up)} rising edges in the last {START_MEASURE:.1e} s")
        period = (up[-1] - up[0]) / (len(up) - 1)
        n = int((up[-1] - up[0]) / period + 0.5)
        current = abs(average(d["t"], d["i"], up[0], up[0] + n * period))
        vreg = 2 * level
        # swing charge of one node: the ring's charge a cycle over its three nodes
        q_max = current * period / 3
        return dict(period=period, vreg=vreg, current=current, q_max=q_max, level=level)

    # ---------------------------------------------------------------- kicks
    def kick_deck(self, s: dict, amp: float, name: str) -> tuple[str, float, np.ndarray, list]:
        T = s["period"]
        gap = (GAP_CYCLES + 1 / KICKS) * T / 3
        first = KICK_SETTLE
        stop = first + 3 * gap * KICKS - 0.2 * T
        L = self.head(f"phase noise kicks: {self.c['name']}, {amp * 1e6:.2f} uA for "
                      f"{(KICK_RISE + KICK_FLAT) * 1e12:.0f} ps, {KICKS} a node")
        L += ring_lines(self.tap, self.band, self.fine, "reg") + [drive_codes(self.band, self.fine)]
        L.append("Istart 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick")
        times, nodes = [], []
        for j, node in enumerate(NODES):
            td = first + j * gap
            L.append(f"Ik{j} 0 {node} PULSE(0 {amp:.6e} {td:.6e} {KICK_RISE:.1e} {KICK_RISE:.1e} "
                     f"{KICK_FLAT:.1e} {3 * gap:.6e})")
            for k in range(KICKS):
                times.append(td + k * 3 * gap + KICK_RISE + KICK_FLAT / 2)
                nodes.append(j)
        order = np.argsort(times)
        progress = list(np.arange(first, stop, 10e-9)[1:])
        L.append(spice.tran_control(TSTEP, f"{stop:.6e}", "0", MAXSTEP, after=probe_after(name),
                                    progress=progress))
        L.append(".end")
        return "\n".join(L) + "\n", stop, np.array(times)[order], [nodes[i] for i in order]

    def kicks(self, s: dict) -> dict:
        """g(x) = phase shift per charge of each node at the kicks' phases."""
        q = KICK_SHARE * s["q_max"]
        amp = q / (KICK_RISE + KICK_FLAT)
        runs = {}
        for name, a in (("quiet", 0.0), ("kicked", amp)):
            runs[name] = self.kick_deck(s, a, name)
        _, stop, times, nodes = runs["kicked"]
        self.say(f"kicks: {KICKS} a node on {len(NODES)} nodes, {q * 1e18:.1f} aC each "
                 f"({100 * KICK_SHARE:.2f} % of {s['q_max'] * 1e15:.2f} fC), two runs to {stop * 1e9:.1f} ns")
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            list(ex.map(lambda n: self.sim(n, runs[n][0], progress=[1]), runs))
        ref, kick = load(self.dir / "quiet.dat"), load(self.dir / "kicked.dat")

        # Pair every node's edges of both runs
        tr, tk = [], []
        for j in range(len(NODES)):
            for rising in (True, False):
                a = crossings(ref["t"], ref["v"][j], s["level"], rising)
                b = crossings(kick["t"], kick["v"][j], s["level"], rising)
                a, b = a[a > 0.5 * KICK_SETTLE], b[b > 0.5 * KICK_SETTLE]
                if len(a) != len(b):
                    raise spice.BenchError(f"kicks: node {NODES[j]} has {len(a)} and {len(b)} edges")
                tr.append(a)
                tk.append(b)
        tr, tk = np.concatenate(tr), np.concatenate(tk)
        order = np.argsort(tr)
        tr, tk = tr[order], tk[order]
        T = s["period"]
        shift = ring_noise.kick_phase_shifts_rad(tr, tk, times, T, SETTLE_CYCLES * T)

        # Each kick's phase: from the quiet run's last rising edge of the ring node
        up = crossings(ref["t"], ref["v"][2], s["level"], True)
        phase = []
        for t in times:
            prev = up[up <= t][-1]
            nxt = up[up > t][0]
            phase.append((t - prev) / (nxt - prev))
        phase = np.array(phase)

        # Noise floor: the lead's scatter within the windows, where it should hold still
        lead = tr - tk
        ends = np.append(times[1:], tr[-1] + 1e-15)
        spread = [np.std(lead[(tr > a + SETTLE_CYCLES * T) & (tr < b)]) for a, b in zip(times, ends)]
        floor = 2 * np.pi * float(np.median(spread)) / T
        with open(self.dir / "isf.csv", "w") as fh:
            fh.write("node,time_s,phase_cycles,shift_rad,g_rad_per_c,gamma\n")
            for t, j, x, p in zip(times, nodes, phase, shift):
                fh.write(f"{NODES[j]},{t:.6e},{x:.5f},{p:.6e},{p / q:.6e},{p / q * s['q_max']:.5f}\n")
        nodes = np.array(nodes)
        return dict(phase=phase, g=shift / q, nodes=nodes, floor=floor, q=q, stop=stop)

    # ---------------------------------------------------------------- vreg gain
    def kvreg(self, s: dict) -> float:
        v0 = s["vreg"]
        lo, hi = v0 - KVREG_STEP_V, v0 + KVREG_STEP_V
        pwl = f"PWL(0 {lo:.5f} {KVREG_HOLD:.4e} {lo:.5f} {KVREG_HOLD + 5e-12:.4e} {hi:.5f})"
        L = self.head(f"phase noise vreg gain: ideal vreg {lo:.4f} then {hi:.4f} V")
        L += ring_lines(self.tap, self.band, self.fine, f"Vreg vreg 0 {pwl}   $ ideal vreg")
        L += [drive_codes(self.band, self.fine), "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick"]
        stop = 2 * KVREG_HOLD
        L.append(spice.tran_control(TSTEP, f"{stop:.4e}", "0", MAXSTEP, after=probe_after("kvreg")))
        L.append(".end")
        self.sim("kvreg", "\n".join(L) + "\n")
        d = load(self.dir / "kvreg.dat")
        f = []
        for t1 in (KVREG_HOLD, stop):
            up = crossings(d["t"], d["v"][2], 0.5 * v0, True)
            up = up[(up > t1 - 0.8e-9) & (up < t1)]
            if len(up) < 4:
                raise spice.BenchError(f"kvreg: {len(up)} edges before {t1:.2e} s")
            f.append((len(up) - 1) / (up[-1] - up[0]))
        return (f[1] - f[0]) / (hi - lo)

    # ---------------------------------------------------------------- bias points
    def bias_points(self, s: dict) -> np.ndarray:
        """Node voltages and vreg at BIAS_POINTS instants, the quiet run's mean over its
        last 8 cycles, phase 0 at the ring node's rising edge: (points, 4)."""
        d = load(self.dir / "quiet.dat")
        up = crossings(d["t"], d["v"][2], s["level"], True)
        out = np.zeros((BIAS_POINTS, 4))
        cycles = list(zip(up[-9:-1], up[-8:]))
        for a, b in cycles:
            ts = a + (b - a) * np.arange(BIAS_POINTS) / BIAS_POINTS
            for k, y in enumerate(d["v"] + [d["vreg"]]):
                out[:, k] += np.interp(ts, d["t"], y) / len(cycles)
        return out

    def ring_noise_deck(self, bias: np.ndarray) -> str:
        """Each ring node held at its voltage at each instant by a source whose current a
        noiseless CCVS reads out; .noise at each (default solver: KLU breaks .noise)."""
        L = self.head(f"phase noise bias points: {self.c['name']}, {BIAS_POINTS} instants", klu=False)
        # Leave the buffer out: held at an instant, its first stage's noise model gave
        # 9e6 A^2/Hz (tt, instant 4 of 36), and its noise does not reach the held nodes
        L += ["Vdd vdd 0 {vdd}",
              "Vreg vreg 0 0.5 ac 1                $ vreg held; the noise deck's input",
              f"Xdco vreg 0 {spice.bus('band', 6)} {' '.join(fine_nets(self.fine))} ring lartic_dco",
              drive_codes(self.band, self.fine)]
        for j, node in enumerate(NODES):
            L += [f"Vn{j} {node} 0 0.25              $ node held",
                  f"Hn{j} sense{j} 0 Vn{j} 1             $ its current, 1 V an ampere"]
        body = ["set noaskquit", "set sqrnoise", "set filetype=ascii"]
        for i, row in enumerate(bias):
            body += [f"alter Vn{j} dc = {row[j]:.6f}" for j in range(3)]
            body.append(f"alter Vreg dc = {row[3]:.6f}")
            for j in range(3):
                body += [f"noise v(sense{j}) Vreg dec 2 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g} 1",
                         "setplot noise1", f"write bias{i:02d}_n{j}.raw", "destroy all"]
        L += [".control", *body, ".endc", ".end"]
        return "\n".join(L) + "\n"

    def reg_noise_deck(self, s: dict) -> str:
        """The regulator's output noise with the ring as a noiseless resistive load."""
        load_ohm = s["vreg"] / s["current"]
        L = self.head(f"phase noise regulator: {self.c['name']}, tap {self.tap}, "
                      f"load {load_ohm:.0f} Ohm", klu=False, dco=False)
        L += ["Vdd vdd 0 {vdd} ac 1",
              "Ven en 0 {vdd}",
              "Vbyp byp 0 0",
              *spice.tap_lines(self.tap),
              f"Xreg vdd 0 en byp {spice.tap_nets()} vreg lartic_reg",
              f"Rload vreg 0 {load_ohm:.3f} noisy=0   $ the ring's mean current",
              ".control", "set noaskquit", "set sqrnoise", "set filetype=ascii",
              f"noise v(vreg) Vdd {REG_NOISE} 1", "setplot noise1", "write reg_noise.raw",
              ".endc", ".end"]
        return "\n".join(L) + "\n"

    def noise_runs(self, s: dict, bias: np.ndarray) -> float:
        """The two .noise decks and, after the regulator's, the vreg gain: two runs at a time."""
        # Remove the last run's files, so that a write that failed is never read
        for old in list(self.dir.glob("bias*_n*.raw")) + [self.dir / "reg_noise.raw"]:
            old.unlink(missing_ok=True)
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            ring = ex.submit(self.sim, "bias", self.ring_noise_deck(bias))
            reg = ex.submit(lambda: (self.sim("reg_noise", self.reg_noise_deck(s)), self.kvreg(s)))
            ring.result()
            _, kv = reg.result()
        return kv

    # ---------------------------------------------------------------- figures
    def ring_sources(self) -> dict:
        """White PSD a node and instant (3, points) at NOISE_HIGH_HZ, and the flicker PSD of
        each device at each node and instant at NOISE_LOW_HZ with its exponent."""
        white = np.zeros((3, BIAS_POINTS))
        flick, expo, names = {}, [], set()
        for i in range(BIAS_POINTS):
            for j in range(3):
                r = read_raw(self.dir / f"bias{i:02d}_n{j}.raw")
                f = r["frequency"]
                lo, hi = int(np.argmin(abs(f - NOISE_LOW_HZ))), int(np.argmin(abs(f - NOISE_HIGH_HZ)))
                for dev, (tot, fl) in r["devices"].items():
                    if tot[hi] > WHITE_MAX:
                        raise spice.BenchError(f"bias point {i}, node {NODES[j]}: {dev} gives "
                                               f"{tot[hi]:.3e} A^2/Hz, not a device's noise")
                    white[j, i] += tot[hi] - fl[hi]
                    if fl[lo] > 0:
                        flick.setdefault((dev, j), np.zeros(BIAS_POINTS))[i] = fl[lo]
                        if fl[hi] > 0 and fl[lo] > 1e-3 * r["flicker_max_lo"]:
                            expo.append(np.log10(fl[lo] / fl[hi]) / np.log10(f[hi] / f[lo]))
                    names.add(dev)
        if not flick:
            raise spice.BenchError("bias points: no device has flicker noise")
        return dict(white=white, flicker=flick, exponent=float(np.median(expo)), devices=len(names))

    def run(self) -> None:
        c = self.c
        self.say(f"corner {c['name']}, tap {self.tap}, band {self.band}, fine {self.fine}: start run")
        s = self.start()
        f0 = 1 / s["period"]
        spice.emit("f_ghz", f0 / 1e9, "{:.4f}")
        spice.emit("vreg_v", s["vreg"], "{:.4f}")
        spice.emit("ring_current_ma", s["current"] * 1e3, "{:.4f}")
        spice.emit("q_max_fc", s["q_max"] * 1e15, "{:.3f}")

        # Measure the ISF by kicks
        k = self.kicks(s)
        spice.emit("kick_charge_ac", k["q"] * 1e18, "{:.2f}")
        spice.emit("kick_floor_mrad", k["floor"] * 1e3, "{:.4f}")
        fine = 360
        G = np.array([ring_noise.on_grid(k["phase"][k["nodes"] == j], k["g"][k["nodes"] == j], BIAS_POINTS)
                      for j in range(3)])
        for j, node in enumerate(NODES):
            m = k["nodes"] == j
            rms, dc = ring_noise.isf_figures(ring_noise.on_grid(k["phase"][m], k["g"][m], fine), s["q_max"])
            tag = node.split(".")[-1]
            spice.emit(f"isf_{tag}_rms", rms, "{:.4f}")
            spice.emit(f"isf_{tag}_dc", dc, "{:.4f}")
            spice.emit(f"isf_{tag}_max_shift_mrad", 1e3 * np.max(np.abs(k["g"][m] * k["q"])), "{:.4f}")

        # Take the noise at the cycle's bias points, the regulator's noise and vreg's gain
        bias = self.bias_points(s)
        np.savetxt(self.dir / "bias_points.txt", bias, fmt="%.6f", header="v(n1) v(n2) v(ring) v(vreg)")
        self.say(f"noise at {BIAS_POINTS} bias points, regulator noise, vreg gain")
        kv = self.noise_runs(s, bias)
        spice.emit("kvreg_ghz_per_v", kv / 1e9, "{:.3f}")
        src = self.ring_sources()
        spice.emit("flicker_exponent", src["exponent"], "{:.3f}")
        for j, node in enumerate(NODES):
            tag = node.split(".")[-1]
            spice.emit(f"white_{tag}_mean_a2hz", float(np.mean(src["white"][j])), "{:.4e}")

        # Combine into L(f) by source
        keys = sorted(src["flicker"])
        g_rows = np.array([G[j] for _, j in keys])
        s_rows = np.array([src["flicker"][key] for key in keys])
        reg = read_raw(self.dir / "reg_noise.raw")
        if reg["total"] is None:
            raise spice.BenchError("reg_noise.raw: no onoise_spectrum")
        sv = 10 ** np.interp(np.log10(GRID_HZ), np.log10(reg["frequency"]), np.log10(reg["total"]))
        pn = {"ring_thermal": ring_noise.phase_noise_dbc(G, src["white"], GRID_HZ),
              "ring_flicker": ring_noise.phase_noise_dbc(g_rows, s_rows, GRID_HZ, src["exponent"], NOISE_LOW_HZ),
              "regulator": ring_noise.supply_phase_noise_dbc(kv, sv, GRID_HZ)}
        pn["ring"] = ring_noise.sum_dbc(pn["ring_thermal"], pn["ring_flicker"])
        pn["total"] = ring_noise.sum_dbc(pn["ring"], pn["regulator"])
        for name, L in pn.items():
            for f in OFFSETS_HZ:
                spice.emit(f"pn_{name}_{f / 1e6:g}mhz_dbc", float(np.interp(np.log10(f), np.log10(GRID_HZ), L)),
                           "{:.2f}")
        with open(self.dir / "phase_noise.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["f_hz"] + list(pn))
            for i, f in enumerate(GRID_HZ):
                w.writerow([f"{f:.6e}"] + [f"{pn[n][i]:.3f}" for n in pn])

        # Integrate after the loop
        hp = ring_noise.highpass_first_order(LOOP_CORNER_HZ)
        for name, L in (("ring", pn["ring"]), ("ring_thermal", pn["ring_thermal"]),
                        ("ring_flicker", pn["ring_flicker"]), ("regulator", pn["regulator"]),
                        ("total", pn["total"])):
            spice.emit(f"jitter_{name}_est_ps", ring_noise.jitter_rms_ps(
                GRID_HZ, L, hp, *BAND_HZ, carrier_hz=f0), "{:.4f}")
        slow = ring_noise.highpass_first_order(LOOP_SLOWEST_HZ)
        for name in ("ring", "total"):
            spice.emit(f"jitter_{name}_{LOOP_SLOWEST_HZ / 1e6:g}mhz_loop_est_ps", ring_noise.jitter_rms_ps(
                GRID_HZ, pn[name], slow, *BAND_HZ, carrier_hz=f0), "{:.4f}")

        # Split the regulator's jitter by device (shares of its variance)
        var = {}
        for dev, (tot, _) in reg["devices"].items():
            if np.all(tot > 0):
                sd = 10 ** np.interp(np.log10(GRID_HZ), np.log10(reg["frequency"]), np.log10(tot))
                var[dev] = ring_noise.jitter_rms_ps(GRID_HZ, ring_noise.supply_phase_noise_dbc(kv, sd, GRID_HZ),
                                                    hp, *BAND_HZ, carrier_hz=f0) ** 2
        whole = sum(var.values())
        for dev in sorted(var, key=var.get, reverse=True)[:4]:
            print(f"regulator_jitter_share: {dev} {100 * var[dev] / whole:.1f} %", flush=True)
        spice.emit("vreg_noise_1mhz_nv", 1e9 * np.sqrt(np.interp(6, np.log10(reg["frequency"]), reg["total"])),
                   "{:.2f}")
        spice.emit("loop_corner_mhz", LOOP_CORNER_HZ / 1e6, "{:g}")
        spice.emit("steps", self.steps, "{:d}")
        spice.emit("wall_s", time.time() - self.t0, "{:.0f}")


def read_raw(path: Path) -> dict:
    """An ASCII noise raw file: frequency, the total, and each device's total and flicker."""
    text = path.read_text()
    if "Values:" not in text:
        raise spice.BenchError(f"{path.name}: no Values section")
    head, body = text.split("Values:", 1)
    names = []
    in_vars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1])
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    vals = np.array([float(x) for x in body.split()], dtype=float)
    n = len(names)
    if vals.size != npts * (n + 1):
        raise spice.BenchError(f"{path.name}: {vals.size} numbers for {npts} points of {n} vectors")
    table = vals.reshape(npts, n + 1)[:, 1:]
    col = {}
    for k, nm in enumerate(names):
        col.setdefault(nm, table[:, k])
    devices = {}
    for nm in names:
        m = re.match(r"onoise_(.+)_1overf$", nm)
        if m and f"onoise_{m.group(1)}" in col:
            devices[m.group(1)] = (col[f"onoise_{m.group(1)}"], col[nm])
    if not devices:
        raise spice.BenchError(f"{path.name}: no device noise vectors")
    lo = max(float(fl[0]) for _, fl in devices.values())
    return dict(frequency=col["frequency"], total=col.get("onoise_spectrum"), devices=devices,
                flicker_max_lo=lo)


def plot(out: Path, corners: list[str]) -> None:
    """L(f) by source from the runs' phase_noise.csv, one line style a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {"ring_thermal": "tab:blue", "ring_flicker": "tab:red", "regulator": "tab:green",
               "total": "black"}
    for style, name in zip(("-", "--"), corners):
        path = ROOT / "build/run/phase_noise/dev" / name / "phase_noise.csv"
        if not path.exists():
            raise spice.BenchError(f"plot: {path} missing; run the bench at {name} first")
        with open(path) as fh:
            rows = list(csv.DictReader(fh))
        f = np.array([float(r["f_hz"]) for r in rows])
        for src, col in colours.items():
            ax.semilogx(f, [float(r[src]) for r in rows], style, color=col, label=f"{src.replace('_', ' ')}, {name}")
    ax.set_xlim(1e4, 1e9)
    ax.set_ylim(-170, -40)
    ax.set_xlabel("offset from 6.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("Ring DCO phase noise by source (ISF and .noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=100, pil_kwargs={"optimize": True})
    print(f"plot: wrote {out}", flush=True)


def main() -> None:
    ap = argparse.ArgumentParser(description="the ring's phase noise from the ISF and .noise at one corner")
    ap.add_argument("--corner")
    ap.add_argument("--tap", type=int, help="vtrim 0..4, with --band and --fine")
    ap.add_argument("--band", type=int)
    ap.add_argument("--fine", type=int)
    ap.add_argument("--kicks", type=int, help="kicks a node, while designing")
    ap.add_argument("--kick-share", type=float, help="kick charge over the swing charge, while designing")
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    ap.add_argument("--measure-only", action="store_true", help="measure the finished transients again")
    ap.add_argument("--plot", nargs="*", metavar="CORNER", help="plot the named corners' runs instead")
    a = ap.parse_args()
    if a.plot is not None:
        plot(ROOT / "doc/plots/phase_noise_tt.png", a.plot or ["tt_0p70_25c"])
        return
    if a.kicks:
        globals()["KICKS"] = a.kicks
    if a.kick_share:
        globals()["KICK_SHARE"] = a.kick_share
    trim = (a.tap, a.band, a.fine) if a.band is not None else None
    Bench(a.corner, trim, a.measure_only, a.label).run()


if __name__ == "__main__":
    spice.main_guard(main)
