"""Ripple bench: lartic_ripple4's count after a burst, and how long a stopped count holds.

One deck a run (written to the run folder, rerunnable with `ngspice -b ripple.sp`): a
clear pulse, then a burst of n rising edges at f_in (3 GHz: the counter's top rate), then
the clock held for HOLD_NS. Every count 0..15 is tried with the clock stopped low and
stopped high (count 0 is reached by 16 edges, so it also shows the wrap): 32 transients.
The stop comes mid-phase, where the ideal clock is flat, so the held level is continuous.

Figures (`name = value`):
  count_errors      cases whose q[3:0], 0.5 ns after the stop, differ from n mod 16
  count_burst11     q[3:0] read after a burst of 11 edges (stopped low)
  hold_ns           least, over the 32 cases, of the time from the stop to the first
                    change of any q (a crossing of vdd/2); equals the window (HOLD_NS)
                    when no q changed in any case: then it is a lower bound
  hold_window_ns    the window simulated after each stop
  hold_worst_case   the case that set hold_ns (16*high + count), -1 if none changed
Usage: python3 benches/ripple.py [--corner NAME] [--temp C] [--cells DIR]
  Design review: ss_0p665_125c, and ff_0p735_m40c with --temp 125 (leakage worst).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


cells = spice.cells          # cells(DIR): candidate blocks in DIR stand in for analog/'s

F_IN = 3.0e9        # counter input rate (DCO/2 at 6 GHz)
HOLD_NS = 60.0      # window after the stop: 3x the 20 ns read window
T_CLR = 0.3e-9      # clear pulse
T0 = 0.5e-9         # first rising edge


def deck(c: dict, temp: float | None, cell_dir: str | None = None) -> str:
    per = 1.0 / F_IN
    lines = ["* lartic_ripple4 hold and count bench (benches/ripple.py)", spice.header(c, temp),
             cells(cell_dir),
             f".param per={per:.6e} nedge=1 tstop=1n hold=0",
             "Vdd vdd 0 {vdd}",
             f"Vclr clr 0 pwl(0 {{vdd}} {T_CLR:.3e} {{vdd}} {T_CLR + 10e-12:.3e} 0)",
             # ideal 3 GHz clock from T0 (10 ps edges), frozen at tstop
             f"Vp pclk 0 pulse(0 {{vdd}} {T0 - 5e-12:.4e} 10p 10p {{per/2-10p}} {{per}})",
             "Bclk clk 0 V = time < tstop ? v(pclk) : hold",
             "X1 vdd 0 clk clr q0 q1 q2 q3 lartic_ripple4",
             "Cq0 q0 0 0.3f", "Cq1 q1 0 0.3f", "Cq2 q2 0 0.3f", "Cq3 q3 0 0.3f",
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for high in (0, 1):
        for cnt in range(16):
            n = cnt if cnt else 16
            # stop-low: mid low phase after the n-th pulse; stop-high: mid high phase of it
            if high:
                tstop = T0 + (n - 1) * per + per / 4
            else:
                tstop = T0 + (n - 1) * per + 3 * per / 4
            tend = tstop + HOLD_NS * 1e-9
            case = 16 * high + cnt
            lines += [f"alterparam tstop={tstop:.6e}", f"alterparam hold={c['vdd'] if high else 0}",
                      "reset",
                      f"tran 1p {tend:.6e} 0 5p",  # max step 5 ps: larger ones abort in BSIM-CMG here
                      f"let tran_stop_v = {tend:.6e}",
                      "let tran_end_v = time[length(time)-1]",
                      "let tran_steps_v = length(time)",
                      'echo "tran_stop = $&tran_stop_v"',
                      'echo "tran_end = $&tran_end_v"',
                      'echo "tran_steps = $&tran_steps_v"',
                      f'echo "case {case} n {n} tstop {tstop:.6e}"',
                      f"wrdata case{case}.txt v(q0) v(q1) v(q2) v(q3)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(folder: Path, vdd: float, tstops: dict) -> dict:
    res = {}
    for case, (n, tstop) in tstops.items():
        rows = []
        for ln in (folder / f"case{case}.txt").read_text().splitlines()[1:]:
            p = ln.split()
            if len(p) >= 5:
                rows.append([float(x) for x in p[:5]])
        t_read = tstop + 0.5e-9
        ref = None
        first_change = None
        for r in rows:
            if r[0] < t_read:
                continue
            bits = [1 if v > vdd / 2 else 0 for v in r[1:5]]
            if ref is None:
                ref = bits
                continue
            if bits != ref:
                first_change = r[0] - tstop
                break
        if ref is None:
            raise spice.BenchError(f"case {case}: no samples after the stop")
        count = sum(b << i for i, b in enumerate(ref))
        res[case] = (n % 16, count, first_change)
    return res


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    ap.add_argument("--cells", default=None, help="folder of candidate lartic_*.sp blocks")
    a = ap.parse_args()
    c = spice.corner(a.corner)
    label = f"{c['name']}" + (f"_t{a.temp:g}" if a.temp is not None else "") + \
        (f"_{Path(a.cells).name}" if a.cells else "")
    folder = spice.run_dir("ripple", label)
    d = deck(c, a.temp, a.cells)
    log = spice.run(d, folder, "ripple")
    per = 1.0 / F_IN
    tstops = {}
    for high in (0, 1):
        for cnt in range(16):
            n = cnt if cnt else 16
            tstops[16 * high + cnt] = (n, T0 + (n - 1) * per + (per / 4 if high else 3 * per / 4))
    res = analyse(folder, c["vdd"], tstops)
    errors = sum(1 for exp, got, _ in res.values() if exp != got)
    worst_case, hold = -1, HOLD_NS
    for case, (_, _, ch) in sorted(res.items()):
        if ch is not None and ch * 1e9 < hold:
            worst_case, hold = case, ch * 1e9
    for case, (exp, got, ch) in sorted(res.items()):
        tag = "high" if case >= 16 else "low"
        print(f"# case {case:2d} stop {tag:4s} expect {exp:2d} read {got:2d} "
              f"first change {'none' if ch is None else f'{ch*1e9:.2f} ns'}")
    spice.emit("count_errors", errors)
    spice.emit("count_burst11", res[11][1])
    spice.emit("hold_ns", hold)
    spice.emit("hold_window_ns", HOLD_NS)
    spice.emit("hold_worst_case", worst_case)
    print(f"# corner {c['name']} vdd {c['vdd']} temp {a.temp if a.temp is not None else c['temp']}")


if __name__ == "__main__":
    spice.main_guard(main)
