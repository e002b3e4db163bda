"""loop bench: the whole Lartic loop on transistors at N = 24, with the RTL by d_cosim.

Cells: every leaf block (regulator, DCO, buffer, both dividers, detector, monitor front
end), through analog/lartic_pll.sp. The logic is rtl/lartic_cosim.sv under d_cosim
(Icarus), the same instance and bridges as the behavioural model (model/loop.py), so the
model and the transistors run one RTL (design review R7).

1. Trim (open loop, transistors, this corner): the tap as the start-up sequencer chooses
   it (the lowest vtrim at which band 0, fine 0 runs at F_THR or faster), then the band
   whose fine range holds N x 250 MHz nearest mid-code (the band search's rule), then the
   fine code for N x 250 MHz interpolated from fine 0, 64 and 128 of that band. Decks
   trim_*.sp, as the dco bench writes them (benches/dco.py).
2. Closed loop: from the trimmed band and fine code, the divider released by the logic on
   a reference edge, CYCLES reference cycles. Deck loop.sp; the digital nets go to
   loop.vcd, the clock root and the supply current of the last WINDOW cycles to root.dat.
3. Figures, from the last 64-cycle window (architecture, benches: lock, spur and monitor
   share one window):
     lock_ppm     mean frequency over the last 32 reference cycles (24 x 32 DCO periods
                  between fb edges, taken from the detector's bridge), printed only when
                  lock is asserted over all of those cycles
     power_mw     vdd x the mean supply current over the window (regulator, DCO, buffer
                  with the 20 fF root, dividers, detector; monitor idle)
     spur_dbc     the larger reference sideband (f0 +- 250 MHz) against the carrier,
                  from the clock root over the window (Hann, uniform resampling)
     lock_cycle, longest_run, sign_changes_32, band_init, fine_init, tap, f_trim_ghz,
     steps, wall_s
   monitor_err and step_gap_pct are not printed yet: the monitor logic (lartic_mon) and
   the model's fit to the transistors are not built (signoff/pending).

  python3 benches/transistor_loop.py --corner tt_0p70_25c [--cycles 240]
"""
from __future__ import annotations

import argparse
import re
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
import importlib.util  # noqa: E402

# model/loop.py: the logic instance, its bridges and the reference, shared with the model
_spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model/loop.py")
mloop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mloop)

RATIO = 24
T_REF = mloop.T_REF
WINDOW = 64              # reference cycles of the measurement window
BYP_OFF = 40e-9          # s: the reference filter's bypass released (see loop_deck)
MAXSTEP = "3.3p"         # 50 points a DCO period at 6 GHz (known-here: trap, 50 a cycle)


def f_target(ratio: int) -> float:
    return ratio / T_REF


# ---------------------------------------------------------------- 1. trim (open loop)
def trim(c: dict, folder: Path, ratio: int) -> dict:
    """Tap, band and fine code for RATIO x 250 MHz at this corner, by open-loop runs of
    the regulator, DCO and buffer (the dco bench's decks, benches/dco.py)."""
    ft = f_target(ratio) / 1e9
    b = dco.Bench(c["name"], c["temp"], ideal=False)
    b.dir = folder
    tap, f_pu = b.power_up(float(c["vdd"]), float(c["temp"]))
    e = b.ends(tap)
    # 1/f is near linear in the band code: estimate the band, then measure its neighbours
    p0 = 0.5 * (1 / e[(0, 0)]["f"] + 1 / e[(0, 128)]["f"])
    p63 = 0.5 * (1 / e[(63, 0)]["f"] + 1 / e[(63, 128)]["f"])
    est = int(round((1 / ft - p0) / (p63 - p0) * 63))
    bands = [x for x in range(est - 3, est + 4) if 0 <= x <= 63]
    pts = []
    for i, x in enumerate(bands):     # start from fine 0 (the dco bench's start), then zigzag
        pts += [(x, f, 1.5 / ft * 1e-9) for f in ((0, 64, 128) if i % 2 == 0 else (128, 64, 0))]
    sched, wins = dco.schedule(pts, 1.0e-9)
    stop = wins[-1][3]
    text = dco.deck(f"loop bench trim: bands {bands[0]}..{bands[-1]} at fine 0, 64, 128, tap {tap}",
                    c, float(c["temp"]), float(c["vdd"]), tap, False, sched,
                    [("trim_bands", stop, "")])
    spice.run(text, folder, "trim_bands")
    s = dco.read_points(folder / "trim_bands.dat", wins, float(c["vdd"]))
    best = None
    for x in bands:
        f = np.array([s[(x, k)]["f"] for k in (0, 64, 128)])
        if not (f[2] <= ft <= f[0]):
            continue
        # f(code) through the three points; the code that gives the target
        poly = np.polyfit([0, 64, 128], f, 2) - np.array([0, 0, ft])
        roots = [r.real for r in np.roots(poly) if abs(r.imag) < 1e-9 and -1 <= r.real <= 129]
        if not roots:
            continue
        code = min(roots, key=lambda r: abs(r - 64))
        if best is None or abs(code - 64) < abs(best[1] - 64):
            best = (x, code)
    if best is None:
        raise spice.BenchError(f"trim: no band of {bands} holds {ft:.3f} GHz at tap {tap}")
    band, code = best
    fine = int(min(128, max(0, round(code))))
    spice.emit("trim_code_exact", code, "{:.2f}")
    return dict(tap=tap, band=band, fine=fine, f_pu=f_pu[tap])


# ---------------------------------------------------------------- 2. closed loop
def loop_deck(c: dict, vvp: Path, t: dict, cycles: int, op: bool = False) -> tuple[str, float, float]:
    """The closed-loop deck; returns it, its stop time and the window's start.

    The loop does not start from its own operating point: with the logic's bridges in the
    circuit ngspice's op does not converge (the detector and divider feed d_cosim, whose
    outputs then move during gmin and source stepping). So OP=True gives the same analog
    circuit with the logic's outputs as sources at their reset values (divider in reset,
    M = N/2, the trimmed band and fine code), whose op is written as .ic lines
    (wrnodev), and the loop deck starts from those with uic."""
    vdd = "{vdd}"
    tap = t["tap"]
    t_stop = mloop.T_REF0 + cycles * T_REF
    t_win = max(0.0, t_stop - WINDOW * T_REF)
    band = spice.bus("band", 6)
    fine = spice.bus("fine", 128)
    m = spice.bus("m", 4)
    L = [f"* lartic transistor loop{' (operating point)' if op else ''}: N = {RATIO}, "
         f"corner {c['name']}, tap {tap}, band {t['band']}, fine {t['fine']}, {cycles} reference cycles",
         spice.KLU + spice.header(c), spice.cells(), spice.top(),
         ".option rshunt=1e10                $ 70 pA a node: nodes between two off devices make",
         "*                                    the op singular at ff -40 C (doc/failures.md)",
         ".option reltol=2e-3                $ at ff -40 C the default 1e-3 stopped the run with",
         "*                                    'timestep too small' when the divider starts (F41)",
         "Vdd vdd 0 {vdd}                    $ tile supply; its current is the power",
         f"Ven en 0 {vdd}",
         # The sequencer holds byp high until the tap is final, while the ring runs, so the
         # reference filter (tau_ref 8 us) holds the running ring's level when the loop
         # closes. The op here has the ring at its metastable point, where the regulator's
         # replica level differs by 2 mV (tt); with byp low from t = 0 the filter then drifts
         # for microseconds, a frequency ramp at the tracking integrator's own rate (F40).
         # So byp stays high for the first 40 ns (the pull-in), as the sequencer leaves it.
         ("Vbyp byp 0 0" if op else
          f"Vbyp byp 0 PWL(0 {vdd} {BYP_OFF:.3e} {vdd} {BYP_OFF + 100e-12:.3e} 0)"),
         f"Vt0 vtrim0 0 {{{tap & 1}*vdd}}",
         f"Vt1 vtrim1 0 {{{tap >> 1}*vdd}}",
         "Vmen mon_en 0 0                    $ monitor idle",
         f"Vmclr mon_clr 0 {vdd}                 $ monitor held clear",
         mloop.ref_pwl(cycles + 1, None, 0.0),
         f"Vrst rst_n 0 PWL(0 0 {mloop.T_RST:.4e} 0 {mloop.T_RST + 10e-12:.4e} {{vdd}})",
         f"Xpll vdd 0 ref en byp vtrim0 vtrim1 {band} {fine} {m} div_rst mon_en mon_clr",
         "+ early fb fbb clk_root vreg q0 q1 q2 q3 lartic_pll"]
    mm = RATIO // 2
    if op:
        L.append("* the logic's outputs at their reset values")
        L += [f"Vband{i} band{i} 0 {{{(t['band'] >> i) & 1}*vdd}}" for i in range(6)]
        L += [f"Vfine{i} fine{i} 0 {{{int(i < t['fine'])}*vdd}}" for i in range(128)]
        L += [f"Vm{i} m{i} 0 {{{(mm >> i) & 1}*vdd}}" for i in range(4)]
        L += [f"Vdivrst div_rst 0 {vdd}"]
        L += [".control", "set noaskquit", "op", "wrnodev op_ic.txt", ".endc", ".end"]
        return "\n".join(L) + "\n", t_stop, t_win
    L += [".include op_ic.txt                 $ the operating point above, as .ic lines",
          "Ikick 0 xpll.dco_out PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring"]
    # until the logic's first output event: divider in reset at M = N/2, trimmed codes
    undef = {"div_rst": "vdd"}
    undef.update({f"m{i}": ("vdd" if (mm >> i) & 1 else "0") for i in range(4)})
    undef.update({f"band{i}": ("vdd" if (t["band"] >> i) & 1 else "0") for i in range(6)})
    undef.update({f"fine{i}": ("vdd" if i < t["fine"] else "0") for i in range(128)})
    L += mloop.logic_lines(vvp, RATIO, t["band"], t["fine"], fine="thermo", vdd="vdd",
                           undef=undef)
    d = mloop.DOUT
    probes = ["d_ref", "d_fb", "d_early", "d_rst_n", f"d_o{d['lock'][0]}",
              f"d_o{d['div_rst'][0]}", f"d_o{d['lol'][0]}", f"d_o{d['slip'][0]}"] + \
        [f"d_o{d['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{d['code'][0] + i}" for i in range(8)] + \
        [f"d_o{d['band'][0] + i}" for i in range(6)]
    # the whole run is kept (the VCD of the digital nets follows tstart, so tstart is 0),
    # but only three analog vectors; report() takes the window out of root.dat
    after = "\n".join([
        f"eprvcd {' '.join(probes)} > loop.vcd",
        "set wr_singlescale",
        "wrdata root.dat v(clk_root) i(Vdd) v(vreg)"])
    L.append(".save v(clk_root) i(Vdd) v(vreg)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", MAXSTEP, uic=True, after=after))
    L.append(".end")
    return "\n".join(L) + "\n", t_stop, t_win


def spur_dbc(t: np.ndarray, v: np.ndarray, f0: float) -> float:
    """Larger reference sideband (f0 +- 250 MHz) against the carrier, in dBc."""
    dt = 0.5e-12
    tu = np.arange(t[0], t[-1], dt)
    n_ref = int((tu[-1] - tu[0]) / T_REF)
    tu = tu[: int(round(n_ref * T_REF / dt))]
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    w = np.hanning(len(vu))
    spec = np.abs(np.fft.rfft(vu * w))
    freq = np.fft.rfftfreq(len(vu), dt)

    def peak(f):
        k = int(round(f / (freq[1] - freq[0])))
        return spec[max(k - 2, 0): k + 3].max()

    car = peak(f0)
    side = max(peak(f0 - 1 / T_REF), peak(f0 + 1 / T_REF))
    return 20 * np.log10(side / car)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--cycles", type=int, default=240, help="reference cycles simulated")
    ap.add_argument("--band", type=int, default=None, help="skip the trim: band")
    ap.add_argument("--fine", type=int, default=None, help="skip the trim: fine code")
    ap.add_argument("--tap", type=int, default=None, help="skip the trim: vtrim")
    ap.add_argument("--trim-only", action="store_true", help="stop after the trim")
    ap.add_argument("--measure-only", action="store_true",
                    help="measure the finished run in the folder again (with --band etc.)")
    args = ap.parse_args()
    c = spice.corner(args.corner)
    folder = spice.run_dir("loop")
    t0 = time.time()
    if args.band is not None:
        t = dict(tap=args.tap or 0, band=args.band, fine=args.fine or 64)
    else:
        t = trim(c, folder, RATIO)
    if args.trim_only:
        for k in ("tap", "band", "fine"):
            spice.emit(k, t[k])
        return
    for k in ("tap", "band", "fine"):
        spice.emit({"band": "band_init", "fine": "fine_init"}.get(k, k), t[k])
    vvp = mloop.build_vvp(folder, ROOT / "rtl")
    if not args.measure_only:
        text, _, _ = loop_deck(c, vvp, t, args.cycles, op=True)
        spice.run(text, folder, "loop_op")
        if not (folder / "op_ic.txt").exists():
            raise spice.BenchError("loop: the operating point wrote no op_ic.txt")
        text, t_stop, t_win = loop_deck(c, vvp, t, args.cycles)
        log = spice.run(text, folder, "loop")
    else:
        # measure a finished run again (its deck and log are in the folder)
        _, t_stop, t_win = loop_deck(c, vvp, t, args.cycles)
        log = (folder / "loop.log").read_text()
        spice.check_log(log, "loop")
    fig = spice.figures(log)
    report(c, folder, t_win, fig, t0)


def report(c: dict, folder: Path, t_win: float, fig: dict, t0: float) -> None:
    """The figures of a finished closed-loop run (see the module doc)."""
    ev = measure.read_vcd(folder / "loop.vcd")
    d = mloop.DOUT
    rec = measure.cycles(ev, ref="d_ref", fb="d_fb", early="d_early", rst="d_rst_n",
                         lock=f"d_o{d['lock'][0]}",
                         code=[f"d_o{d['code'][0] + i}" for i in range(8)],
                         gear=[f"d_o{d['gear'][0] + i}" for i in range(2)])
    # the last record's decision lies past the end of the run: drop it
    n = len(rec["lock"]) - 1
    lc = measure.lock_cycle(rec["lock"][:n])
    if lc is None:
        print("lock_cycle_note: lock never asserted")
    else:
        spice.emit("lock_cycle", lc)
    ppm = measure.lock_ppm(rec, n, RATIO, T_REF)     # None unless lock held all 32 cycles
    if ppm is not None:
        spice.emit("lock_ppm", abs(ppm), "{:.1f}")
        spice.emit("lock_ppm_signed", ppm, "{:.1f}")
    else:
        print("lock_ppm_note: not printed, lock not asserted over the last 32 cycles")
    e_win = rec["e"][lc:n] if lc is not None else rec["e"][:n]
    spice.emit("longest_run", measure.longest_run(e_win))
    spice.emit("sign_changes_32", measure.sign_changes(rec["e"][n - 32:n]))
    ma = measure.moving_average(rec["fb_to_ref"], 16)
    measure.write_csv(folder / "cycles.csv", rec, ma)

    data = np.loadtxt(folder / "root.dat")
    tt, vroot, idd = data[:, 0], data[:, 1], data[:, 2]
    m = tt >= t_win
    p = -np.trapezoid(idd[m], tt[m]) / (tt[m][-1] - tt[m][0]) * c["vdd"]
    spice.emit("power_mw", p * 1e3, "{:.3f}")
    spice.emit("spur_dbc", spur_dbc(tt[m], vroot[m], f_target(RATIO)), "{:.1f}")
    spice.emit("steps", fig.get("tran_steps", float("nan")), "{:.0f}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")


if __name__ == "__main__":
    spice.main_guard(main)
