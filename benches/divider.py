"""Divider bench: lartic_div2 and lartic_divp at one corner.

Each run writes a plain deck to the run folder (rerun with `ngspice -b NAME.sp` there);
waveforms go to NAME.txt by wrdata and the edges are taken here. At most two ngspice
processes at once, one thread each. Runs are bounded by cycles.

Runs and figures (`name = value`):
  chain_mM (M = 6..12): the feedback chain as in the top, div2 -> divp, both on one rst,
      the tap clock ideal at 2M x 250 MHz (divp's input M x 250 MHz, as in the loop at
      N = 2M), 0.5 fF on out and outb (the detector's input gates):
        duty_pct_mM          out high time / out period, two periods, %
        ratio_mM             out period / divp input period (must equal M)
        first_out_mM         input periods from edge 0 (the first rising edge of divp's
                             clock after rst falls) to out's first rising crossing
        skew_ps              largest |t50(out) - t50(outb)| over both edge kinds, all M
        power_uw             (M = 12 run) div2 at 6 GHz + divp at 3 GHz: supply current of
                             the two cells only x vdd over two out periods (the ideal clock
                             source's gate charge is the buffer's, not counted)
  fmax_div2: div2 alone, en = 1, the input stepped 6, 7, 8, ... 14 GHz (24 cycles a step):
        fmax_div2_ghz        highest step such that it and all below divide by 2 exactly
        div2_ok_8ghz         1 when the 8 GHz step divides correctly
  fmax_divp_mM: divp alone at M, 10 cycles at 3 GHz under rst, then the input stepped
      3.0, 3.5, ... 6.0 GHz (3M cycles a step, the last 2M measured), ideal 15 ps edges:
        fmax_divp_ghz        least over M of the highest passing step
        divp_ok_3ghz         1 when every M divides correctly at 3.0 GHz
Usage: python3 benches/divider.py [--corner NAME] [--only chain|fmax] [--cells DIR]
"""
from __future__ import annotations

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


cells = spice.cells          # cells(DIR): candidate blocks in DIR stand in for analog/'s

F_REF = 250e6
MS = list(range(6, 13))
CL_OUT = "0.5f"         # detector input gates on out and outb
CELL_DIR = None         # --cells: candidate blocks to use in place of analog/'s


def m_sources(m: int) -> str:
    return "".join(f"Vm{i} m{i} 0 {{{'vdd' if (m >> i) & 1 else 0}}}\n" for i in range(4))


def control(tstop: float, maxstep: str, wr: str, fname: str, extra: str = "") -> str:
    # stop time on a 10 ps grid: ngspice echoes the end time to 6 digits
    tstop = math.ceil(tstop / 10e-12) * 10e-12
    # rshunt: at ff -40 C the nodes between two off devices (TSPC stacks, static gates)
    # leave the operating point singular (NaN; gmin and source stepping fail, first cut
    # too); 10 GOhm a node (70 pA at 0.7 V) solves it and moves nothing measurable.
    return ".option rshunt=1e10\n" + spice.tran_control("1p", f"{tstop:.5e}", maxstep=maxstep,
                              after=f"set wr_singlescale\nset wr_vecnames\n{extra}\nwrdata {fname} {wr}")


def crossings(t: list, v: list, level: float, rising: bool) -> list:
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i])
    return out


def read_wr(path: Path) -> tuple:
    cols = None
    for ln in path.read_text().splitlines()[1:]:
        p = ln.split()
        if not p:
            continue
        vals = [float(x) for x in p]
        if cols is None:
            cols = [[] for _ in vals]
        for c, x in zip(cols, vals):
            c.append(x)
    return tuple(cols)


def stepped_clock(freqs: list, cycles: list, tr: float, vdd: float, t0: float) -> tuple:
    """PWL of a full-swing clock whose frequency steps through FREQS, CYCLES periods each.
    Returns (pwl text, segment list [(t_start, t_end, f)])."""
    pts = [(0.0, 0.0)]
    t = t0
    segs = []
    for f, n in zip(freqs, cycles):
        per = 1.0 / f
        ts = t
        for _ in range(n):
            pts += [(t, 0.0), (t + tr, vdd), (t + per / 2, vdd), (t + per / 2 + tr, 0.0)]
            t += per
        segs.append((ts, t, f))
    pts.append((t + 1e-12, 0.0))
    txt = " ".join(f"{a:.5e} {b:.4g}" for a, b in pts)
    return txt, segs


def chain_deck(c: dict, m: int) -> tuple:
    fin = m * F_REF
    per2 = 1.0 / (2 * fin)        # tap period
    t_rst = 1.5e-9
    tstop = t_rst + 3 * (1 / F_REF) + 0.3e-9
    d = "\n".join([
        f"* divider chain, M = {m} (benches/divider.py)", spice.header(c), cells(CELL_DIR),
        "Vdd vdd 0 {vdd}",
        "Vdc vddc 0 {vdd}",
        f"Vclk tap 0 pulse(0 {{vdd}} 0 10p 10p {per2 / 2 - 10e-12:.5e} {per2:.5e})",
        f"Vrst rst 0 pwl(0 {{vdd}} {t_rst:.4e} {{vdd}} {t_rst + 10e-12:.4e} 0)",
        m_sources(m),
        "X2 vddc 0 tap vdd rst d2q d2qb lartic_div2",
        "Xp vddc 0 d2q rst m0 m1 m2 m3 out outb lartic_divp",
        f"Co out 0 {CL_OUT}", f"Cob outb 0 {CL_OUT}",
        control(tstop, "2p", "v(d2q) v(out) v(outb) i(Vdc)", f"chain_m{m}.txt"),
        ".end"])
    return d, t_rst, tstop


def run_chain(c: dict, folder: Path, m: int) -> dict:
    d, t_rst, tstop = chain_deck(c, m)
    spice.run(d, folder, f"chain_m{m}")
    t, d2q, out, outb, idc = read_wr(folder / f"chain_m{m}.txt")
    half = c["vdd"] / 2
    tin = 1.0 / (m * F_REF)
    e_in = [x for x in crossings(t, d2q, half, True) if x > t_rst]
    o_r = crossings(t, out, half, True)
    o_f = crossings(t, out, half, False)
    b_r = crossings(t, outb, half, True)
    b_f = crossings(t, outb, half, False)
    o_r = [x for x in o_r if x > t_rst]
    if len(o_r) < 3 or not e_in:
        raise spice.BenchError(f"chain M={m}: out made {len(o_r)} rising edges after reset")
    first = (o_r[0] - e_in[0]) / tin
    per_out = (o_r[2] - o_r[0]) / 2
    fall = [x for x in o_f if o_r[1] < x < o_r[2]]
    if not fall:
        raise spice.BenchError(f"chain M={m}: no falling edge of out between rises")
    duty = (fall[0] - o_r[1]) / (o_r[2] - o_r[1]) * 100
    skews = []
    for tr in o_r:
        near = [x for x in b_f if abs(x - tr) < tin / 2]
        if near:
            skews.append(abs(near[0] - tr))
    for tf in [x for x in o_f if x > o_r[0]]:
        near = [x for x in b_r if abs(x - tf) < tin / 2]
        if near:
            skews.append(abs(near[0] - tf))
    # supply current of the two cells over two out periods (integer number of cycles)
    ta, tb = o_r[0], o_r[2]
    q = 0.0
    for i in range(1, len(t)):
        if ta <= t[i - 1] and t[i] <= tb:
            q += 0.5 * (idc[i] + idc[i - 1]) * (t[i] - t[i - 1])
    p_uw = -q / (tb - ta) * c["vdd"] * 1e6
    return {"m": m, "duty": duty, "ratio": per_out / tin, "first": first,
            "skew": max(skews) * 1e12 if skews else float("nan"), "power_uw": p_uw}


def fmax_deck(c: dict, which: str, m: int) -> tuple:
    vdd = c["vdd"]
    t0 = 0.1e-9
    if which == "div2":
        freqs = [f * 1e9 for f in range(6, 15)]
        cycles = [24] * len(freqs)
        pwl, segs = stepped_clock(freqs, cycles, 8e-12, vdd, t0)
        dut = ["Ven en 0 {vdd}",
               "Vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0)",
               "X2 vdd 0 clk en rst q qb lartic_div2", "Cq q 0 1f"]
        name = "fmax_div2"
        wr = "v(clk) v(q)"
    else:
        # a first 3 GHz step of 10 cycles under rst (the reset is synchronous), rst falling
        # in its last low phase; then the measured steps
        freqs = [f * 1e9 for f in (3.0, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0)]
        cycles = [10] + [3 * m] * (len(freqs) - 1)
        pwl, segs = stepped_clock(freqs, cycles, 15e-12, vdd, t0)
        t_rf = segs[0][1] - 0.25 / 3.0e9
        segs = segs[1:]
        dut = [m_sources(m),
               f"Vrst rst 0 pwl(0 {{vdd}} {t_rf:.5e} {{vdd}} {t_rf + 10e-12:.5e} 0)",
               "Xp vdd 0 clk rst m0 m1 m2 m3 out outb lartic_divp",
               f"Co out 0 {CL_OUT}", f"Cob outb 0 {CL_OUT}"]
        name = f"fmax_divp_m{m}"
        wr = "v(clk) v(out)"
    tstop = segs[-1][1] + 0.2e-9
    lines = [f"* {name}: stepped input frequency (benches/divider.py)", spice.header(c),
             cells(CELL_DIR), "Vdd vdd 0 {vdd}"]
    lines.append(f"Vck clk 0 pwl({pwl})")
    lines += dut
    # max step 1 ps: with 2 ps BSIM-CMG aborts (timestep too small) in the fast steps
    lines += [control(tstop, "1p", wr, f"{name}.txt"), ".end"]
    return "\n".join(lines) + "\n", segs, name


def run_fmax(c: dict, folder: Path, which: str, m: int) -> dict:
    d, segs, name = fmax_deck(c, which, m)
    spice.run(d, folder, name)
    t, ck, y = read_wr(folder / f"{name}.txt")
    half = c["vdd"] / 2
    div = 2 if which == "div2" else m
    ce = crossings(t, ck, half, True)
    ye = crossings(t, y, half, True)
    ok = {}
    for ts, te, f in segs:
        # measure the second part of the step: its last 2*div input edges (div2: 16)
        n_meas = 16 if which == "div2" else 2 * m
        edges = [x for x in ce if ts <= x < te]
        win = edges[-n_meas:]
        if len(win) < n_meas:
            ok[f] = False
            continue
        ys = [x for x in ye if win[0] <= x < te]
        per = 1.0 / f
        good = len(ys) >= n_meas // div - 1 and all(
            abs((b - a) - div * per) < 0.25 * per for a, b in zip(ys, ys[1:]))
        ok[f] = good
    best = 0.0
    for f in sorted(ok):
        if ok[f]:
            best = f
        else:
            break
    return {"m": m, "ok": ok, "fmax": best}


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--only", choices=["chain", "fmax"], default=None)
    ap.add_argument("--cells", default=None, help="folder of candidate lartic_*.sp blocks")
    a = ap.parse_args()
    global CELL_DIR
    CELL_DIR = a.cells
    c = spice.corner(a.corner)
    folder = spice.run_dir("divider", c["name"] + (f"_{Path(a.cells).name}" if a.cells else ""))
    jobs = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        if a.only in (None, "chain"):
            jobs += [("chain", pool.submit(run_chain, c, folder, m)) for m in MS]
        if a.only in (None, "fmax"):
            jobs.append(("fd2", pool.submit(run_fmax, c, folder, "div2", 0)))
            jobs += [("fdp", pool.submit(run_fmax, c, folder, "divp", m)) for m in MS]
        res = [(k, j.result()) for k, j in jobs]
    chain = [r for k, r in res if k == "chain"]
    for r in chain:
        m = r["m"]
        spice.emit(f"duty_pct_m{m}", r["duty"], "{:.3f}")
        spice.emit(f"ratio_m{m}", r["ratio"], "{:.4f}")
        spice.emit(f"first_out_m{m}", r["first"], "{:.3f}")
    if chain:
        spice.emit("skew_ps", max(r["skew"] for r in chain), "{:.3f}")
        spice.emit("power_uw", [r for r in chain if r["m"] == 12][0]["power_uw"], "{:.2f}")
    for k, r in res:
        if k == "fd2":
            print("# div2 steps (GHz: ok): " + ", ".join(f"{f/1e9:g}: {int(v)}" for f, v in r["ok"].items()))
            spice.emit("fmax_div2_ghz", r["fmax"] / 1e9, "{:.2f}")
            spice.emit("div2_ok_8ghz", int(r["ok"][8e9]))
    fdp = [r for k, r in res if k == "fdp"]
    for r in fdp:
        print(f"# divp M={r['m']} steps (GHz: ok): " + ", ".join(f"{f/1e9:g}: {int(v)}" for f, v in r["ok"].items()))
    if fdp:
        spice.emit("fmax_divp_ghz", min(r["fmax"] for r in fdp) / 1e9, "{:.2f}")
        spice.emit("divp_ok_3ghz", int(all(r["ok"][3.0e9] for r in fdp)))
    print(f"# corner {c['name']} vdd {c['vdd']} temp {c['temp']}")


if __name__ == "__main__":
    spice.main_guard(main)
