"""Ripple counter bench"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import spice  # noqa: E402

T_CLEAR = 0.3e-9        # clear released here
T_FIRST = 0.5e-9        # first rising edge of the ideal clock
EDGE = 10e-12           # ideal clock edge
READ = 0.5e-9           # count read this long after the stop: the ripple has settled
MAX_STEP = "5p"         # 8 ps and more stop at the first edge: "timestep too small"
LOAD_Q = "0.3f"         # the logic's input on each q
HELD_NODES = ("n1", "n2")


def cases(rate: float, hold: float) -> dict:
    """Case number -> (edges, stop time, end time). Cases 0..15 stop the clock low, 16..31
    high; count 0 is reached by 16 edges (the wrap). The stop falls mid-phase, where the
    ideal clock is flat, so the held level is continuous."""
    period = 1.0 / rate
    out = {}
    for high in (0, 1):
        for count in range(16):
            edges = count if count else 16
            stop = T_FIRST + (edges - 1) * period + (period / 4 if high else 3 * period / 4)
            out[16 * high + count] = (edges, stop, stop + hold)
    return out


def choose(table: dict, text: str) -> dict:
    """The cases of TABLE named by TEXT, comma-separated numbers 0..31."""
    try:
        chosen = sorted({int(x) for x in text.split(",")})
    except ValueError as exc:
        raise spice.BenchError(f"--cases: not a list of numbers: {text}") from exc
    if any(k not in table for k in chosen):
        raise spice.BenchError(f"--cases: each case is 0 to 31, got {text}")
    return {k: table[k] for k in chosen}


def copies(seeds: int, cell_dir: str | None) -> tuple[list[tuple[str, str]], str]:
    """The counters in the deck as (subcircuit, tag), and the netlist they need: the cell as
    it is for no seeds, else one mismatch copy a seed, seeds 1..SEEDS."""
    if seeds == 0:
        return [("lartic_ripple4", "nom")], spice.cells(cell_dir)
    candidate = Path(cell_dir) / "lartic_ripple4.sp" if cell_dir else None
    text = candidate.read_text() if candidate and candidate.exists() else mismatch.cell_text()
    out, parts = [], []
    for seed in range(1, seeds + 1):
        name, net, _ = mismatch.copy("lartic_ripple4", seed, f"s{seed}", text)
        out.append((name, f"s{seed}"))
        parts.append(net)
    return out, "\n".join(parts)


def q_names(tag: str) -> list[str]:
    return [f"q{bit}_{tag}" for bit in range(4)]


def held_names(tag: str) -> list[str]:
    """The nodes whose level at the window's end is reported: each bit's n1 and n2 and q."""
    return [f"x{tag}.xb{bit}.{node}" for bit in range(4) for node in HELD_NODES] + q_names(tag)


def deck(c: dict, temp: float | None, rate: float, case: int, edges: int, stop: float,
         end: float, counters: list[tuple[str, str]], netlist: str) -> str:
    high = case >= 16
    lines = [f"* lartic_ripple4 case {case}: {edges} edges at {rate / 1e9:g} GHz, clock stopped "
             f"{'high' if high else 'low'} (benches/ripple.py)",
             spice.header(c, temp), netlist, spice.KLU,
             f".param period={1.0 / rate:.6e} tstop={stop:.6e} vheld={c['vdd'] if high else 0}",
             "Vdd vdd 0 {vdd}",
             f"Vclear clear 0 pwl(0 {{vdd}} {T_CLEAR:.3e} {{vdd}} {T_CLEAR + EDGE:.3e} 0)",
             f"Vpulse pulse 0 pulse(0 {{vdd}} {T_FIRST - EDGE / 2:.4e} {EDGE:.0e} {EDGE:.0e} "
             f"{{period/2-{EDGE:.0e}}} {{period}})",
             "* freeze the ideal clock at the stop, inverted for the drivers",
             "Bclockb clockb 0 V = vdd - (time < tstop ? v(pulse) : vheld)"]
    for name, tag in counters:
        q = q_names(tag)
        lines += [f"Ndp_{tag} clk_{tag} clockb vdd vdd pmos_lvt l=20n nfin=3   $ as div2's q stage",
                  f"Ndn_{tag} clk_{tag} clockb 0 0 nmos_lvt l=20n nfin=3",
                  f"Cw_{tag} clk_{tag} 0 {{cwire}}",
                  f"X{tag} vdd 0 clk_{tag} clear {' '.join(q)} {name}"]
        lines += [f"Cl_{n} {n} 0 {LOAD_Q}" for n in q]
    vectors = " ".join(f"v({n})" for _, tag in counters for n in q_names(tag))
    after = ["set wr_singlescale", f"wrdata case{case}.txt {vectors}"]
    for _, tag in counters:
        for node in held_names(tag):
            after += [f"let held_v = v({node})[length(time)-1]", f'echo "held {node} $&held_v"']
    lines.append(spice.tran_control("1p", f"{end:.6e}", maxstep=MAX_STEP, after="\n".join(after)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def crossing(t, v, level: float, start: int):
    """Time at which V first crosses LEVEL after index START (linear between samples)."""
    above = v[start] > level
    for i in range(start + 1, len(t)):
        if (v[i] > level) != above:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    return None


def read_case(path: Path, tags: list[str], vdd: float, stop: float, end: float) -> dict:
    """Per counter: (count read READ after the stop, time from the stop to the first
    vdd/2 crossing of any q after the read, or None)."""
    import numpy as np
    data = spice.load_table(path, ("time",) + tuple(n for t in tags for n in q_names(t)), stop=end)
    t = data[:, 0]
    after = np.nonzero(t >= stop + READ)[0]
    if len(after) < 2:
        raise spice.BenchError(f"{path.name}: no samples after the read at {stop + READ:.4e} s")
    start = int(after[0])
    out = {}
    for k, tag in enumerate(tags):
        count, first = 0, None
        for bit in range(4):
            v = data[:, 1 + 4 * k + bit]
            count |= int(v[start] > vdd / 2) << bit
            cross = crossing(t, v, vdd / 2, start)
            if cross is not None and (first is None or cross - stop < first):
                first = cross - stop
        out[tag] = (count, first)
    return out


def held_levels(log: str, names: list[str]) -> dict:
    """Each held node's voltage at the end of the window, echoed by the deck."""
    found = {}
    for m in re.finditer(r"^held\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError as exc:
            raise spice.BenchError(f"held level unreadable: {m.group(0)}") from exc
        if not math.isfinite(found[m.group(1)]):
            raise spice.BenchError(f"held level not finite: {m.group(0)}")
    missing = [n for n in names if n not in found]
    if missing:
        raise spice.BenchError(f"held levels missing: {', '.join(missing[:4])}"
                               + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return {n: found[n] for n in names}


def worst(results: dict, window: float) -> tuple[int, float, int, str]:
    """(count errors, least hold, its case, its counter) over RESULTS[case][tag] =
    (expected, read, first change); the hold is WINDOW, case -1, when nothing changed."""
    errors, least, where, who = 0, window, -1, ""
    for case in sorted(results):
        for tag, (expected, read, first) in results[case].items():
            errors += expected != read
            if first is not None and first < least:
                least, where, who = first, case, tag
    return errors, least, where, who


def run_case(c, temp, rate, case, spec, counters, netlist, folder):
    edges, stop, end = spec
    d = deck(c, temp, rate, case, edges, stop, end, counters, netlist)
    t0 = time.time()
    log = spice.run(d, folder, f"case{case}")
    tags = [tag for _, tag in counters]
    read = read_case(folder / f"case{case}.txt", tags, c["vdd"], stop, end)
    held = held_levels(log, [n for tag in tags for n in held_names(tag)])
    steps = sum(int(float(s)) for s in re.findall(r"^tran_steps\s*=\s*(\S+)", log, re.M))
    return case, read, held, steps, time.time() - t0


def main() -> None:
    ap = argparse.ArgumentParser(description="lartic_ripple4's count after a burst of edges and "
                                 "how long a stopped count holds, in all 32 stopped states")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    ap.add_argument("--rate", type=float, default=6.5, help="bit 0's clock in the burst, GHz")
    ap.add_argument("--hold", type=float, default=25.0, help="window after the stop, ns")
    ap.add_argument("--seeds", type=int, default=0,
                    help="mismatch copies in one transient, seeds 1..K (0: the cell as drawn)")
    ap.add_argument("--cells", default=None, help="folder of candidate lartic_*.sp blocks")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    ap.add_argument("--cases", default=None,
                    help="comma-separated case numbers to run (default all 32: 16 x stopped high + count)")
    a = ap.parse_args()
    if a.seeds < 0 or a.jobs < 1 or a.rate <= 0 or a.hold < 20:
        raise spice.BenchError("need --seeds >= 0, --jobs >= 1, --rate > 0 and --hold >= 20")
    c = spice.corner(a.corner)
    temp = a.temp if a.temp is not None else c["temp"]
    label = (f"{c['name']}" + (f"_t{a.temp:g}" if a.temp is not None else "")
             + f"_r{a.rate:g}" + (f"_k{a.seeds}" if a.seeds else "")
             + (f"_h{a.hold:g}" if a.hold != 25.0 else "")
             + (f"_c{a.cases.replace(',', '-')}" if a.cases else "")
             + (f"_{Path(a.cells).name}" if a.cells else ""))
    folder = spice.run_dir("ripple", label)
    counters, netlist = copies(a.seeds, a.cells)
    table = cases(a.rate * 1e9, a.hold * 1e-9)
    if a.cases:
        table = choose(table, a.cases)
    print(f"# ripple: {c['name']} vdd {c['vdd']} temp {temp:g} C, burst at {a.rate:g} GHz, "
          f"{len(counters)} counter(s) ({'seeds 1..%d' % a.seeds if a.seeds else 'no mismatch'}), "
          f"{len(table)} cases, {a.hold:g} ns held, {a.jobs} at a time; folder {folder}", flush=True)

    results, held, steps = {}, {}, 0
    pool = ThreadPoolExecutor(max_workers=a.jobs)
    jobs = [pool.submit(run_case, c, a.temp, a.rate * 1e9, case, spec, counters, netlist, folder)
            for case, spec in table.items()]
    try:
        for job in as_completed(jobs):
            case, read, levels, n, wall = job.result()
            expected = case % 16
            results[case] = {tag: (expected, count, first) for tag, (count, first) in read.items()}
            held[case] = levels
            steps += n
            wrong = [tag for tag, (count, _) in read.items() if count != expected]
            changed = [(first, tag) for tag, (_, first) in read.items() if first is not None]
            print(f"# case {case:2d} stopped {'high' if case >= 16 else 'low ':4s} expect {expected:2d}: "
                  f"{len(read) - len(wrong)}/{len(read)} read right"
                  + (f" (wrong: {', '.join(wrong)})" if wrong else "")
                  + (f", first change {min(changed)[0] * 1e9:.2f} ns ({min(changed)[1]})"
                     if changed else ", no change") + f"; {n} steps, {wall:.0f} s", flush=True)
    finally:
        # stop queued cases at the first failure; the ones running finish their deck
        pool.shutdown(wait=True, cancel_futures=True)

    errors, least, where, who = worst(results, a.hold * 1e-9)
    gap, gap_at = -1.0, ""
    for case, levels in sorted(held.items()):
        for node, v in levels.items():
            g = min(abs(v), abs(c["vdd"] - v))
            if g > gap:
                gap, gap_at = g, f"case {case}, {node} at {v * 1e3:.1f} mV"
    spice.emit("seeds", a.seeds)
    spice.emit("rate_ghz", a.rate)
    spice.emit("count_errors", errors)
    spice.emit("hold_ns", least * 1e9)
    spice.emit("hold_lower_bound", int(where < 0))
    spice.emit("hold_worst_case", where)
    spice.emit("hold_worst_seed", int(who[1:]) if who.startswith("s") else 0)
    spice.emit("hold_window_ns", a.hold)
    if where >= 0:
        print(f"# least hold {least * 1e9:.2f} ns: case {where}, counter {who}")
    else:
        print(f"# no q changed in any case or counter within {a.hold:g} ns: hold_ns is a lower bound")
    spice.emit("rail_gap_mv", gap * 1e3)
    print(f"# largest distance of a held node (n1, n2, q) from its nearest rail at the window's "
          f"end: {gap_at}")
    spice.emit("steps", steps)
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
