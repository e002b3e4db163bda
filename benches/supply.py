"""Supply bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import merge  # noqa: E402
import spice  # noqa: E402
import transistor_loop  # noqa: E402

RATIO = 24                  # 6.0 GHz
F_RIPPLE = 100e6
A_RIPPLE = 0.020            # V peak on the tile supply
STEPS_A_CYCLE = 200         # at 6 GHz
T_RIPPLE_ON = 4e-9          # ring started and the buffer's self-bias settled (tau 1 ns)
SETTLE_CYCLES = 0.5         # ripple cycles left out after the ripple starts
TIE_CYCLES = 4              # ripple cycles the TIE is taken over
CROOT = "20f"               # the clock root, as the specification models it
WORKERS = 2                 # ngspice runs at a time

# The logic's line drivers: the kit's INVxK (K fingers of 3 rvt fins a side), sized so
# that each band line settles well inside a reference cycle
BAND_DRIVE = (1, 1, 2, 4, 8, 13)
FINE_DRIVE = 1

# Runs: which supplies carry the ripple (regulator, buffer, line drivers). The bench runs
# the whole path; the budget split (one path at a time) and lines_quiet (the whole path
# with the drivers on a quiet copy) run only when asked
RUNS = {
    "all": ("reg", "buf", "lines"),
    "reg": ("reg",),
    "buf": ("buf",),
    "lines": ("lines",),
    "lines_quiet": ("reg", "buf"),
}
DEFAULT_RUNS = ("all",)
SPLIT_RUNS = ("reg", "buf", "lines")
PATHS = ("reg", "buf", "lines")


def kit_inverter() -> str:
    """The kit's INVxK cell as its devices: K fingers of 3 rvt fins, l = 20n; its
    layout's RC is left out, as everywhere in these schematics."""
    return "\n".join([
        ".subckt kit_inv vss vdd a y k=1",
        "Nn y a vss vss nmos_rvt l=20n nfin={3*k}",
        "Np y a vdd vdd pmos_rvt l=20n nfin={3*k}",
        ".ends kit_inv"]) + "\n"


def fine_groups(fine: int) -> dict[tuple[int, bool], list[int]]:
    """Fine lines by (ring node, on): unit k sits on node k mod 3 and is on below FINE."""
    groups: dict[tuple[int, bool], list[int]] = {}
    for k in range(128):
        groups.setdefault((k % 3, k < fine), []).append(k)
    return groups


def line_drivers(band: int, fine: int, rail: str) -> tuple[list[str], list[str]]:
    """Driver instances on RAIL for BAND and FINE, and the DCO's 134 line nets in port order.

    Each band bit has its own driver. Fine lines on one ring node in one state share one
    driver of their summed size: identical drivers into identical lines give identical
    waveforms, so tying them changes nothing and saves 244 devices a run."""
    if not (0 <= band <= 63 and 0 <= fine <= 128):
        raise ValueError(f"band {band}, fine {fine}: band 0..63, fine 0..128")
    lines, nets = [], []
    # Hold each driver's input at the logic's level: a one is the rail, so the line is low
    for i in range(6):
        logic = rail if (band >> i) & 1 else "0"
        lines.append(f"Xdb{i} 0 {rail} {logic} band{i} kit_inv k={BAND_DRIVE[i]}")
        nets.append(f"band{i}")
    net_of = {}
    for (node, on), units in sorted(fine_groups(fine).items()):
        net = f"fine_n{node}_{'on' if on else 'off'}"
        lines.append(f"Xdf_{node}_{int(on)} 0 {rail} {rail if on else 0} {net} kit_inv "
                     f"k={FINE_DRIVE * len(units)}")
        for k in units:
            net_of[k] = net
    nets += [net_of[k] for k in range(128)]
    return lines, nets


def netlist(c: dict, tap: int, band: int, fine: int, rippled: tuple[str, ...]) -> str:
    """Regulator, DCO, buffer and the line drivers, each path on its own supply net: the
    rippled tile supply where RIPPLED names it, a quiet copy elsewhere."""
    vsup = float(c["vdd"])
    bad = set(rippled) - set(PATHS)
    if bad:
        raise ValueError(f"unknown supply path(s) {sorted(bad)}; known: {', '.join(PATHS)}")
    rail = {p: ("vdd_rip" if p in rippled else "vdd_q") for p in PATHS}
    drivers, nets = line_drivers(band, fine, rail["lines"])
    L = [f".param vsup={vsup}",
         f"Vrip vdd_rip 0 SIN({{vsup}} {A_RIPPLE} {F_RIPPLE:g} {T_RIPPLE_ON:g} 0 0)   $ tile supply, rippled",
         "Vq vdd_q 0 {vsup}                  $ quiet copy",
         f"Ven en 0 {{vsup}}",
         "Vbyp byp 0 0                       $ reference filter in, settled at the operating point",
         *spice.tap_lines(tap, "vsup"),
         f"Xreg {rail['reg']} 0 en byp {spice.tap_nets()} vreg lartic_reg",
         f"Xdco vreg 0 {' '.join(nets)} ring lartic_dco",
         f"Xbuf vreg {rail['buf']} 0 ring root tap lartic_buf",
         f"Croot root 0 {{{CROOT}*cap_scale}}   $ clock root",
         "Ctap tap 0 {2f*cap_scale}          $ divider clock inputs",
         "Cw1 ring 0 {cwire}",
         "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node",
         *drivers]
    return "\n".join(L) + "\n"


def deck(c: dict, tap: int, band: int, fine: int, name: str, rippled: tuple[str, ...],
         folder: Path) -> str:
    """The deck of run NAME, its cells written to FOLDER with the DCO's fine units merged
    as far as the line drivers tie their lines."""
    stop = t_stop()
    step = 1 / (RATIO * 250e6) / STEPS_A_CYCLE
    after = "\n".join(["set wr_singlescale", f"wrdata {name}.dat v(root) v(vreg) v(vdd_rip)"])
    _, nets = line_drivers(band, fine, "vdd_q")
    cells = spice.cells(merge=merge.fine_nets(nets[6:]), folder=folder)
    return (f"* supply bench {name}: ripple on {', '.join(rippled)}; {c['name']}, tap {tap}, "
            f"band {band}, fine {fine}\n"
            + spice.KLU + ".option method=trap\n" + spice.header(c) + cells + kit_inverter()
            + netlist(c, tap, band, fine, rippled)
            + ".save v(root) v(vreg) v(vdd_rip)\n"
            + spice.tran_control("0.5p", f"{stop:.6e}", "0", f"{step * 1e12:.4f}p", after=after)
            + ".end\n")


def t_stop() -> float:
    return T_RIPPLE_ON + (SETTLE_CYCLES + TIE_CYCLES) / F_RIPPLE


def window() -> tuple[float, float]:
    """The settled ripple cycles the TIE is taken over (s)."""
    t0 = T_RIPPLE_ON + SETTLE_CYCLES / F_RIPPLE
    return t0, t0 + TIE_CYCLES / F_RIPPLE


def load(path: Path) -> np.ndarray:
    """Columns t, v(root), v(vreg), v(vdd_rip) of a run; BenchError if missing or garbled."""
    return spice.load_table(path, ("t", "v(root)", "v(vreg)", "v(vdd_rip)"))


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Rising crossings of LEVEL, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.flatnonzero((a < 0) & (b >= 0))
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def tie(edges: np.ndarray) -> np.ndarray:
    """Time interval error of EDGES (s), the mean period removed: each edge less the first
    plus k mean periods. Over whole ripple cycles a least-squares line would tilt with the
    ripple and read a sine's pp up to 12 % high."""
    if len(edges) < 3:
        raise spice.BenchError(f"{len(edges)} edges: too few for a time interval error")
    k = np.arange(len(edges))
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return edges - (edges[0] + period * k)


def sine_amplitude(t: np.ndarray, v: np.ndarray, f: float, t0: float, t1: float) -> float:
    """Peak amplitude of V's component at F over [T0, T1], a whole number of cycles."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if len(ts) < 8:
        raise spice.BenchError(f"too few points in {t0:.3e}..{t1:.3e} s")
    # Remove the mean first: a step's misfit at the window's ends lets it leak in
    vs = vs - np.trapezoid(vs, ts) / (ts[-1] - ts[0])
    w = 2 * math.pi * f
    c = np.trapezoid(vs * np.cos(w * ts), ts)
    s = np.trapezoid(vs * np.sin(w * ts), ts)
    return 2 * math.hypot(c, s) / (ts[-1] - ts[0])


def measure(path: Path, vsup: float) -> dict:
    """TIE pp (ps) at the root over the window, the mean frequency (GHz), vreg's ripple at
    F_RIPPLE (mV peak) and the supply's (mV peak, the source's check)."""
    d = load(path)
    t = d[:, 0]
    a, b = window()
    if t[-1] < b:
        raise spice.BenchError(f"{path}: waveforms end at {t[-1]:.4e} s, before the window's end {b:.4e} s")
    edges = rising(t, d[:, 1], vsup / 2)
    edges = edges[(edges >= a) & (edges <= b)]
    err = tie(edges)
    per = float(np.mean(np.diff(edges)))
    return {"tie_pp_ps": 1e12 * float(np.ptp(err)), "f_ghz": 1e-9 / per,
            "edges": len(edges),
            "vreg_ripple_mv": 1e3 * sine_amplitude(t, d[:, 2], F_RIPPLE, a, b),
            "vdd_ripple_mv": 1e3 * sine_amplitude(t, d[:, 3], F_RIPPLE, a, b)}


def kind(name: str) -> str:
    """The deck kind of ripple run NAME: the whole path, a path of the split, or its own."""
    return "ripple" if name == "all" else "split" if name in SPLIT_RUNS else name


def main() -> None:
    ap = argparse.ArgumentParser(description="supply-induced jitter at 6.0 GHz")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    which = ap.add_mutually_exclusive_group()
    which.add_argument("--runs", default=",".join(DEFAULT_RUNS), help=f"runs to make, of {', '.join(RUNS)}")
    which.add_argument("--split", action="store_true",
                       help=f"the budget split: the runs {', '.join(SPLIT_RUNS)}, one supply path each")
    ap.add_argument("--band", type=int, default=None, help="skip the trim: band")
    ap.add_argument("--fine", type=int, default=None, help="skip the trim: fine code")
    ap.add_argument("--tap", type=int, default=None, help="skip the trim: vtrim 0..4 (default 1, 0.72 of vdd)")
    args = ap.parse_args()
    runs = list(SPLIT_RUNS) if args.split else [r for r in args.runs.split(",") if r]
    unknown = [r for r in runs if r not in RUNS]
    if unknown:
        raise spice.BenchError(f"unknown run(s) {unknown}; known: {', '.join(RUNS)}")
    c = spice.corner(args.corner)
    folder = spice.run_dir("supply", args.label)
    t0 = time.time()
    vsup = float(c["vdd"])

    # Trim to 6.0 GHz at the corner
    if args.band is None:
        print("supply: trimming band and fine code for 6.0 GHz by open-loop runs", flush=True)
        tr = transistor_loop.trim(c, folder, RATIO)
        tap, band, fine = tr["tap"], tr["band"], int(min(128, max(0, round(tr["code"]))))
    else:
        tap = args.tap if args.tap is not None else 1
        band, fine = args.band, args.fine if args.fine is not None else 64
    for k, v in (("tap", tap), ("band", band), ("fine", fine)):
        spice.emit(k, v, "{:d}")

    # Ripple runs, one a supply path
    def one(name: str) -> tuple[str, dict]:
        print(f"supply: run {name}, ripple on {', '.join(RUNS[name])} ({time.time() - t0:.0f} s)", flush=True)
        log = spice.run(deck(c, tap, band, fine, name, RUNS[name], folder), folder, name,
                        kind=kind(name))
        steps = spice.figures(log).get("tran_steps", 0)
        m = measure(folder / f"{name}.dat", vsup)
        print(f"supply: run {name} done, {steps:.0f} steps, {m['edges']} edges, "
              f"TIE {m['tie_pp_ps']:.2f} ps pp ({time.time() - t0:.0f} s)", flush=True)
        m["steps"] = steps
        return name, m

    with cf.ThreadPoolExecutor(max_workers=min(WORKERS, len(runs))) as ex:
        res = dict(ex.map(one, runs))

    # Figures a run
    print(f"supply: TIE at the root over {TIE_CYCLES} ripple cycles from "
          f"{window()[0] * 1e9:.1f} ns, mean period removed; {A_RIPPLE * 1e3:.0f} mV peak at "
          f"{F_RIPPLE / 1e6:.0f} MHz", flush=True)
    for name in runs:
        m = res[name]
        key = "jitter_pp_ps" if name == "all" else f"{name}_pp_ps"
        spice.emit(key, m["tie_pp_ps"], "{:.2f}")
        spice.emit(f"{name}_vreg_ripple_mv", m["vreg_ripple_mv"], "{:.3f}")
        spice.emit(f"{name}_f_ghz", m["f_ghz"], "{:.4f}")
    if "all" in res:
        spice.emit("vdd_ripple_mv", res["all"]["vdd_ripple_mv"], "{:.2f}")
    spice.emit("steps", sum(m["steps"] for m in res.values()), "{:.0f}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
