"""Transistor loop bench"""
from __future__ import annotations

import argparse
import importlib.util
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402

# The logic's instance and bridges are the model's (model/loop.py), so both run one RTL.
_spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model/loop.py")
mloop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mloop)

RATIO = 24
T_REF = mloop.T_REF
T_REF0 = mloop.T_REF0
MAXSTEP = "3.3p"           # 50 points a DCO period at 6 GHz
GEAR_TRACKING = 2
LOCK_WINDOW = 32           # reference cycles the lock rule judges
PHASE_MIN = 20e-12         # least starting phase error
PHASE_AIM = 26e-12         # aimed at: the first cycle runs a few ps off the target

# Start run: the ring started from its operating point, the divider held
START_CYCLES = 3           # reference cycles; vreg settles within 1 ns with byp high
START_MEASURE = 2.5e-9     # s at the end of the start run that give f and vreg

# Closed loop
RST_RISE = 0.5e-9          # rst_n rises before the first reference edge
RELEASE_EDGE = 3           # the logic releases the divider after reference edge 3
BYP_LOW = 12e-9            # the reference filter's bypass released, before the divider
T_CLKQ = 20e-12            # the logic's clock-to-out (mloop.logic_lines)
CYCLES = 120               # reference cycles after the release, at most
PROGRESS_CYCLES = 2        # a progress line every 2 reference cycles (< 1 min of wall)
HELD_PAUSES = 2            # the run ends once lock has stood at 2 progress lines in a row

LOOP_OPTIONS = [
    ".option rshunt=1e10                $ nodes between two off devices made the op singular at ff -40 C",
    ".option reltol=2e-3                $ the default stopped the ff -40 C loop at the divider's start (F41)",
]


def f_target(ratio: int) -> float:
    return ratio / T_REF


# ---------------------------------------------------------------- trim (open loop)
def trim(c: dict, folder: Path, ratio: int) -> dict:
    """Tap, band and fine code for RATIO x 250 MHz from open-loop runs of the regulator,
    DCO and buffer (the dco bench's decks)."""
    ft = f_target(ratio) / 1e9
    b = dco.Bench(c["name"], c["temp"], ideal=False)
    b.dir = folder
    tap, f_pu = b.power_up(float(c["vdd"]), float(c["temp"]))
    e = b.ends(tap)

    # Estimate the band from 1/f, near linear in the band code
    p0 = 0.5 * (1 / e[(0, 0)]["f"] + 1 / e[(0, 128)]["f"])
    p63 = 0.5 * (1 / e[(63, 0)]["f"] + 1 / e[(63, 128)]["f"])
    est = int(round((1 / ft - p0) / (p63 - p0) * 63))
    bands = [x for x in range(est - 3, est + 4) if 0 <= x <= 63]

    # Measure its neighbours at fine 0, 64 and 128
    pts = []
    for i, x in enumerate(bands):
        pts += [(x, f, 1.5 / ft * 1e-9) for f in ((0, 64, 128) if i % 2 == 0 else (128, 64, 0))]
    sched, wins = dco.schedule(pts, 1.0e-9)
    stop = wins[-1][3]
    text = dco.deck(f"loop bench trim: bands {bands[0]}..{bands[-1]} at fine 0, 64, 128, tap {tap}",
                    c, float(c["temp"]), float(c["vdd"]), tap, False, sched,
                    [("trim_bands", stop, "")])
    spice.run(text, folder, "trim_bands")
    s = dco.read_points(folder / "trim_bands.dat", wins, float(c["vdd"]))

    # Keep the band whose fine code for the target lies nearest mid-range
    best = None
    for x in bands:
        f = np.array([s[(x, k)]["f"] for k in (0, 64, 128)])
        if not (f[2] <= ft <= f[0]):
            continue
        poly = np.polyfit([0, 64, 128], f, 2)
        roots = [r.real for r in np.roots(poly - np.array([0, 0, ft]))
                 if abs(r.imag) < 1e-9 and -1 <= r.real <= 129]
        if not roots:
            continue
        code = min(roots, key=lambda r: abs(r - 64))
        if best is None or abs(code - 64) < abs(best[1] - 64):
            best = (x, code, poly)
    if best is None:
        raise spice.BenchError(f"trim: no band of {bands} holds {ft:.3f} GHz at tap {tap}")
    band, code, poly = best
    slope = float(np.polyval(np.polyder(poly), code)) * 1e9     # Hz a fine unit
    spice.emit("trim_code_open_loop", code, "{:.2f}")
    return dict(tap=tap, band=band, code=float(code), slope=slope)


# ---------------------------------------------------------------- shared deck parts
def pll_lines(c: dict, tap: int, title: str) -> list[str]:
    band = spice.bus("band", 6)
    fine = spice.bus("fine", 128)
    m = spice.bus("m", 4)
    return [f"* {title}",
            spice.KLU + spice.header(c), spice.cells(), spice.top(), *LOOP_OPTIONS,
            "Vdd vdd 0 {vdd}                    $ tile supply; its current is the power",
            "Ven en 0 {vdd}",
            f"Vt0 vtrim0 0 {{{tap & 1}*vdd}}",
            f"Vt1 vtrim1 0 {{{tap >> 1}*vdd}}",
            "Vmen mon_en 0 0                    $ monitor idle",
            "Vmclr mon_clr 0 {vdd}              $ monitor held clear",
            f"Xpll vdd 0 ref en byp vtrim0 vtrim1 {band} {fine} {m} div_rst mon_en mon_clr",
            "+ early fb fbb clk_root vreg q0 q1 q2 q3 lartic_pll"]


def release_time(edge: int) -> float:
    """When the logic's div_rst crosses half swing after reference edge EDGE."""
    return T_REF0 + edge * T_REF + mloop.T_EDGE / 2 + T_CLKQ + 5e-12


# ---------------------------------------------------------------- start run
def start_deck(c: dict, t: dict, code: int) -> str:
    """The whole netlist with the logic's outputs as sources at the trimmed codes, the
    divider held; the ring starts from its operating point with the reference filter
    bypassed, as the sequencer leaves it. Writes the last point's node voltages, the
    running ring's, for the closed loop."""
    t_stop = T_REF0 + START_CYCLES * T_REF
    mm = RATIO // 2
    L = pll_lines(c, t["tap"], f"lartic loop start: N = {RATIO}, corner {c['name']}, tap {t['tap']}, "
                  f"band {t['band']}, fine {code}")
    L += ["Vbyp byp 0 {vdd}                   $ filter bypassed: the sequencer's start-up",
          mloop.ref_pwl(START_CYCLES + 1, None, 0.0),
          "Vdivrst div_rst 0 {vdd}            $ divider held"]
    L += [f"Vband{i} band{i} 0 {{{(t['band'] >> i) & 1}*vdd}}" for i in range(6)]
    L += [f"Vfine{i} fine{i} 0 {{{int(i < code)}*vdd}}" for i in range(128)]
    L += [f"Vm{i} m{i} 0 {{{(mm >> i) & 1}*vdd}}" for i in range(4)]
    L.append("Ikick 0 xpll.dco_out PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring")
    after = "\n".join(["set wr_singlescale",
                       "wrdata start.dat v(clk_root) v(vreg)",
                       "wrnodev start_ic.txt"])
    L.append(".save v(clk_root) v(vreg)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", MAXSTEP, after=after))
    L.append(".end")
    return "\n".join(L) + "\n"


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Rising crossings of LEVEL, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.flatnonzero((a < 0) & (b >= 0))
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def read_start(folder: Path, vdd: float) -> dict:
    """Ring frequency and vreg over the last START_MEASURE of the start run."""
    d = np.loadtxt(folder / "start.dat")
    tt, vroot, vreg = d[:, 0], d[:, 1], d[:, 2]
    t1 = tt[-1]
    t0 = t1 - START_MEASURE
    up = rising(tt, vroot, vdd / 2)
    up = up[up > t0]
    if len(up) < 8:
        raise spice.BenchError(f"start: {len(up)} clock edges at the end; the ring did not run")
    f = (len(up) - 1) / (up[-1] - up[0])
    m = tt > t0
    half = t0 + START_MEASURE / 2
    drift = np.mean(vreg[m & (tt > half)]) - np.mean(vreg[m & (tt <= half)])
    return dict(f=f, vreg=float(np.mean(vreg[m])), drift=float(drift))


def read_release(folder: Path, vdd: float) -> float:
    """The divider's natural phase at the first judged reference edge (s, > 0 when fb
    rose first), from the dry run. fb's first edge comes early in the first cycle, and
    the loop starts at the target frequency, so the judged edge is one period later."""
    d = np.loadtxt(folder / "dry.dat")
    fb_up = rising(d[:, 0], d[:, 1], vdd / 2)
    fb_up = fb_up[fb_up > release_time(RELEASE_EDGE)]
    if len(fb_up) == 0:
        raise spice.BenchError("dry run: no fb edge after the divider's release")
    t_ref = T_REF0 + (RELEASE_EDGE + 1) * T_REF + 0.5 * mloop.T_EDGE
    return float(t_ref - (fb_up[0] + T_REF))


# ---------------------------------------------------------------- closed loop
def loop_deck(c: dict, vvp: Path, t: dict, init: tuple[int, int], shift: float,
              cycles: int = CYCLES, dry: bool = False) -> tuple[str, float]:
    """The closed loop from the running ring's voltages, the logic forced into tracking
    from the code INIT (integer, 1/64 fraction), the reference moved by SHIFT from the
    first edge after the divider's release."""
    n_edges = RELEASE_EDGE + 1 + cycles
    t_stop = T_REF0 + n_edges * T_REF
    if dry:
        t_stop = release_time(RELEASE_EDGE) + 1.5e-9
    fine_int, fine_frac = init
    L = pll_lines(c, t["tap"], f"lartic transistor loop: N = {RATIO}, corner {c['name']}, tap {t['tap']}, "
                  f"band {t['band']}, fine {fine_int} + {fine_frac}/64, tracking, "
                  f"reference moved {shift * 1e12:.1f} ps")
    # Keep byp high while the logic's reset holds band 0, as the sequencer leaves it
    L += [f"Vbyp byp 0 PWL(0 {{vdd}} {BYP_LOW:.4e} {{vdd}} {BYP_LOW + 100e-12:.4e} 0)",
          # Start from an operating point with every node held at the start run's last
          # values: under uic the device charges disagreed with them, and the kick left
          # vreg 1.7 mV high for microseconds (F46)
          ".include start_ic.txt              $ the running ring, from the start run",
          mloop.ref_pwl(n_edges + 1, RELEASE_EDGE + 1, shift),
          f"Vrst rst_n 0 PWL(0 0 {RST_RISE:.4e} 0 {RST_RISE + 10e-12:.4e} {{vdd}})"]

    # Show the trimmed codes and the divider in reset until the logic's first output
    mm = RATIO // 2
    undef = {"div_rst": "vdd"}
    undef.update({f"m{i}": ("vdd" if (mm >> i) & 1 else "0") for i in range(4)})
    undef.update({f"band{i}": ("vdd" if (t["band"] >> i) & 1 else "0") for i in range(6)})
    undef.update({f"fine{i}": ("vdd" if i < fine_int else "0") for i in range(128)})
    L += mloop.logic_lines(vvp, RATIO, t["band"], fine_int, fine="thermo", vdd="vdd", undef=undef,
                           fine_frac=fine_frac, force_gear=GEAR_TRACKING, t_clkq=T_CLKQ)

    d = mloop.DOUT
    probes = ["d_ref", "d_fb", "d_early", "d_rst_n", f"d_o{d['lock'][0]}",
              f"d_o{d['div_rst'][0]}", f"d_o{d['lol'][0]}", f"d_o{d['slip'][0]}"] + \
        [f"d_o{d['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{d['code'][0] + i}" for i in range(8)] + \
        [f"d_o{d['band'][0] + i}" for i in range(6)]
    after = "\n".join([f"eprvcd {' '.join(probes)} > loop.vcd",
                       "set wr_singlescale",
                       "wrdata root.dat v(clk_root) i(Vdd) v(vreg)"])
    if dry:
        L.append(".save v(fb)")
        L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", MAXSTEP,
                                    after="set wr_singlescale\nwrdata dry.dat v(fb)"))
        L.append(".end")
        return "\n".join(L) + "\n", t_stop
    stops = [T_REF0 + k * T_REF for k in range(PROGRESS_CYCLES, n_edges, PROGRESS_CYCLES)]
    L.append(".save v(clk_root) i(Vdd) v(vreg) v(lock)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", MAXSTEP, after=after,
                                progress=stops, end_when=("v(lock)", float(c["vdd"]) / 2, HELD_PAUSES)))
    L.append(".end")
    return "\n".join(L) + "\n", t_stop


def spur_dbc(t: np.ndarray, v: np.ndarray, f0: float) -> float:
    """Larger reference sideband (f0 +- 250 MHz) against the carrier, in dBc."""
    dt = 0.5e-12
    tu = np.arange(t[0], t[-1], dt)
    n_ref = int((tu[-1] - tu[0]) / T_REF)
    tu = tu[: int(round(n_ref * T_REF / dt))]
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    spec = np.abs(np.fft.rfft(vu * np.hanning(len(vu))))
    freq = np.fft.rfftfreq(len(vu), dt)

    def peak(f):
        k = int(round(f / (freq[1] - freq[0])))
        return spec[max(k - 2, 0): k + 3].max()

    side = max(peak(f0 - 1 / T_REF), peak(f0 + 1 / T_REF))
    return 20 * np.log10(side / peak(f0))


def report(c: dict, folder: Path, fig: dict, t0: float) -> None:
    """Figures of the finished closed loop, all from its lock window: the 32 reference
    cycles that raised lock."""
    ev = measure.read_vcd(folder / "loop.vcd")
    d = mloop.DOUT
    rec = measure.cycles(ev, ref="d_ref", fb="d_fb", early="d_early", rst="d_rst_n",
                         lock=f"d_o{d['lock'][0]}",
                         code=[f"d_o{d['code'][0] + i}" for i in range(8)],
                         gear=[f"d_o{d['gear'][0] + i}" for i in range(2)])
    measure.write_csv(folder / "cycles.csv", rec, measure.moving_average(rec["fb_to_ref"], 16))

    # Drop the last record: its decision lies past the end of the run
    n = len(rec["lock"]) - 1
    seen = np.flatnonzero(~np.isnan(rec["fb_to_ref"][RELEASE_EDGE + 1:]))
    if len(seen) == 0:
        raise spice.BenchError("no fb edge near a reference edge after the divider's release")
    first = RELEASE_EDGE + 1 + int(seen[0])
    spice.emit("phase_start_ps", rec["fb_to_ref"][first] * 1e12, "{:.1f}")
    if abs(rec["fb_to_ref"][first]) < PHASE_MIN:
        raise spice.BenchError(f"the starting phase error is under {PHASE_MIN * 1e12:.0f} ps")
    spice.emit("cycles", n - first)
    lc = measure.lock_cycle(rec["lock"][:n])
    spice.emit("longest_run", measure.longest_run(rec["e"][first:n]))
    if lc is None:
        print("lock_note: lock never asserted; no figure from a lock window", flush=True)
    else:
        spice.emit("lock_cycle", lc - first)
        held = measure.lock_held(rec["lock"], lc, n)
        spice.emit("lock_held_to_end", int(held))
        ppm = measure.lock_ppm(rec, lc, RATIO, T_REF, LOCK_WINDOW, need_lock=False)
        if held and ppm is not None:
            spice.emit("lock_ppm", abs(ppm), "{:.1f}")
            spice.emit("lock_ppm_signed", ppm, "{:.1f}")
        else:
            print("lock_note: lock not held to the end of the run; lock_ppm not printed", flush=True)
        spice.emit("sign_changes_window", measure.sign_changes(rec["e"][lc - LOCK_WINDOW:lc]))

        # Power and spur over the lock window
        t_a, t_b = rec["t_ref"][lc - LOCK_WINDOW], rec["t_ref"][lc]
        data = np.loadtxt(folder / "root.dat")
        tt, vroot, idd = data[:, 0], data[:, 1], data[:, 2]
        m = (tt >= t_a) & (tt <= t_b)
        p = -np.trapezoid(idd[m], tt[m]) / (tt[m][-1] - tt[m][0]) * c["vdd"]
        spice.emit("power_mw", p * 1e3, "{:.3f}")
        spice.emit("spur_dbc", spur_dbc(tt[m], vroot[m], f_target(RATIO)), "{:.1f}")
    spice.emit("loop_steps", fig.get("tran_steps", float("nan")), "{:.0f}")
    steps = [int(x.split("steps=")[1].split()[0]) for x in (folder / "steps.txt").read_text().splitlines()]
    spice.emit("steps", sum(steps), "{:.0f}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")


def main() -> None:
    ap = argparse.ArgumentParser(description="the whole Lartic loop on transistors at N = 24")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--band", type=int, default=None, help="skip the trim: band")
    ap.add_argument("--code", type=float, default=None, help="skip the trim: fine code")
    ap.add_argument("--slope", type=float, default=None, help="skip the trim: Hz a fine unit")
    ap.add_argument("--tap", type=int, default=None, help="skip the trim: vtrim")
    ap.add_argument("--start-only", action="store_true", help="stop after the start and dry runs")
    ap.add_argument("--measure-only", action="store_true", help="measure the finished run again")
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    ap.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the release, at most")
    args = ap.parse_args()
    c = spice.corner(args.corner)
    folder = spice.run_dir("loop", args.label)
    t0 = time.time()
    vdd = float(c["vdd"])
    ft = f_target(RATIO)

    # Trim
    if args.band is not None:
        t = dict(tap=args.tap or 0, band=args.band, code=args.code, slope=args.slope)
    else:
        print("loop: trimming band and fine code by open-loop runs", flush=True)
        t = trim(c, folder, RATIO)
    for k in ("tap", "band"):
        spice.emit(k, t[k])
    vvp = mloop.build_vvp(folder, ROOT / "rtl")

    # Start run: the running ring and its frequency at the trimmed code
    code0 = int(min(128, max(0, round(t["code"]))))
    if not args.measure_only:
        print(f"loop: start run at fine {code0}", flush=True)
        spice.run(start_deck(c, t, code0), folder, "start")
    s = read_start(folder, vdd)
    exact = min(128.0, max(0.0, code0 + (ft - s["f"]) / t["slope"]))
    spice.emit("f_start_ghz", s["f"] / 1e9, "{:.5f}")
    spice.emit("vreg_start_v", s["vreg"], "{:.5f}")
    spice.emit("vreg_drift_mv", s["drift"] * 1e3, "{:.3f}")
    spice.emit("fine_init_exact", exact, "{:.3f}")
    init = (int(exact), int(round((exact - int(exact)) * 64)))
    if init[1] == 64:
        init = (init[0] + 1, 0)

    # Dry run: the closed loop to just past the release, for the divider's natural phase;
    # the ring's phase at the release sets it, and only the same deck reproduces that
    if not args.measure_only:
        print("loop: dry run to the divider's release", flush=True)
        text, _ = loop_deck(c, vvp, t, init, 0.0, dry=True)
        spice.run(text, folder, "dry")
    natural = read_release(folder, vdd)
    shift = float(np.copysign(PHASE_AIM, natural) - natural)
    spice.emit("phase_natural_ps", natural * 1e12, "{:.1f}")
    spice.emit("reference_shift_ps", shift * 1e12, "{:.1f}")
    if args.start_only:
        return

    # Closed loop
    text, t_stop = loop_deck(c, vvp, t, init, shift, args.cycles)
    if not args.measure_only:
        print(f"loop: closed loop, at most {args.cycles} reference cycles after the release "
              f"({t_stop * 1e9:.0f} ns), ended {2 * HELD_PAUSES} cycles into lock", flush=True)
        log = spice.run(text, folder, "loop", progress=True)
    else:
        log = (folder / "loop.log").read_text()
        spice.check_log(log, "loop")
    report(c, folder, spice.figures(log), t0)


if __name__ == "__main__":
    spice.main_guard(main)
