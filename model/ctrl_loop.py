#!/usr/bin/env python3
"""Model loop around lartic_ctrl"""
from __future__ import annotations

import argparse
import csv
import os
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import measure  # noqa: E402
import fit  # noqa: E402
from loop import (T_REF, T_REF0, T_RST, REF_CROSS, T_AFTER, build_osdi, detector_delays,  # noqa: E402
                  detector_lines, dco_lines, ref_edges)

RATIOS = (12, 14, 16, 18, 20, 22, 24)
LOCK_WINDOW = 32          # ref cycles: the lock detector's window
LIMIT_PPM = 500.0         # frequency error allowed while locked
F_THRESHOLD = 7.6e9       # Hz: the sequencer's tap threshold (design review S1)

# Register addresses and fields (lartic_ctrl register map)
CTRL, RATIO = 0x0, 0x1
CTRL_ENABLE, CTRL_WARM = 1 << 0, 1 << 1

# Bus master operations (model/lartic_model_ctrl.sv)
OP_END, OP_WRITE, OP_SEARCH = 0, 1, 2

# Outputs of model/lartic_model_ctrl.sv, dout[63:0]; (first bit, width)
DOUT_W = 64
DOUT = dict(band=(0, 6), code=(6, 8), m=(14, 4), div_rst=(18, 1), lock=(19, 1), gear=(20, 2),
            vtrim=(22, 3), reg_en=(25, 1), bypass=(26, 1), mon_en=(27, 1), mon_clr=(28, 1),
            status=(32, 16), index=(48, 8), ratio_write=(56, 1), ctrl_write=(57, 1),
            done=(58, 1))
STATUS_SEARCH_DONE, STATUS_BAND_FAIL, STATUS_BAD_WRITE, STATUS_TAP_FLAG = 2, 3, 11, 12

# The fit's two DCO sets and the fine code their frequencies are matched at
FIT_SETS = ("n24", "n12")
MID_FINE = 64
VNOM_AGREE = 1e-3         # V: the power-up's vreg at the fit's tap against the sets' vnom
OFF_SHARE = 0.1           # f at band 0, fine 0 with the regulator off, share of f00


def dco_from_fit(params: dict, taps: dict) -> dict:
    """One DCO parameter set for every ratio, from the fit's two sets and the power-up run.

    f00, kb: 1/f linear in band through both sets' f at their middle band and fine 64,
    at the fit's tap; kf: the mean of the sets' period per fine unit there; kv, kv2: f at
    band 0, fine 0 over the five taps of the power-up run (TAPS as {tap: (f_hz, vreg)}),
    exact at the fit's tap; kbv, kfv: 0, as vreg leaves the tap only for the tap choice,
    which counts at band 0, fine 0. vreg per tap is the power-up's."""
    dco = params.get("dco") or {}
    missing = [k for k in FIT_SETS if k not in dco]
    if missing:
        raise spice.BenchError(f"the fit has no DCO set {', '.join(missing)} (it needs "
                               f"{' and '.join(FIT_SETS)}; a loop-subset fit has n24 alone)")
    tap = int(params["tap"])
    if sorted(taps) != list(spice.TAPS):
        raise spice.BenchError(f"the power-up run has taps {sorted(taps)}, not "
                               f"{spice.TAPS[0]}..{spice.TAPS[-1]}")
    f_tap = {t: float(taps[t][0]) for t in taps}
    v_tap = {t: float(taps[t][1]) for t in taps}
    if not all(np.isfinite(list(f_tap.values()) + list(v_tap.values()))):
        raise spice.BenchError("the power-up run gave a non-finite tap figure")
    vnom = v_tap[tap]
    for key in FIT_SETS:
        if abs(dco[key]["vnom"] - vnom) > VNOM_AGREE:
            raise spice.BenchError(f"set {key}: vnom {dco[key]['vnom']:.4f} V against the power-up's "
                                   f"{vnom:.4f} V at tap {tap}")

    # Match both sets at their middle band, fine 64, the tap's vreg
    mid = {k: 0.5 * (dco[k]["bands"][0] + dco[k]["bands"][1]) for k in FIT_SETS}
    period = {k: 1.0 / float(fit.dco_frequency(dco[k], mid[k], MID_FINE, vnom)) for k in FIT_SETS}
    per_fine = {k: fine_period(dco[k], vnom, mid[k]) for k in FIT_SETS}
    c = float(np.mean(list(per_fine.values())))
    (b1, b2), (t1, t2) = (mid[k] for k in FIT_SETS), (period[k] - MID_FINE * c for k in FIT_SETS)
    if b1 == b2:
        raise spice.BenchError("both DCO sets sit at the same band")
    ab = (t2 - t1) / (b2 - b1)
    a = t1 - ab * b1
    if a <= 0 or ab <= 0 or c <= 0:
        raise spice.BenchError("the two sets give no DCO that slows with band and fine")

    # Fit the supply terms to the taps
    dv = np.array([v_tap[t] - vnom for t in sorted(taps)])
    r = np.array([f_tap[t] / f_tap[tap] - 1.0 for t in sorted(taps)])
    kv, kv2 = np.linalg.lstsq(np.stack([dv, dv ** 2], axis=1), r, rcond=None)[0]
    out = dict(f00=1.0 / a, vnom=vnom, kv=float(kv), kv2=float(kv2), kb=ab / a, kf=c / a,
               kbv=0.0, kfv=0.0, vreg=tuple(v_tap[t] for t in sorted(taps)), tap=tap,
               t_div2=params["divider"]["t_div2_ps"] * 1e-12,
               t_divp=params["divider"]["t_divp_ps"] * 1e-12,
               t_dec=params["detector"]["decision_ps"] * 1e-12,
               flip=params["detector"]["flip_ps"] * 1e-12,
               mid_bands=mid, fine_gain_ratio={k: c / per_fine[k] for k in FIT_SETS})
    out["v_off"] = off_level(out)
    out["max_dev_pct"] = max(set_deviation(out, dco[k], vnom) for k in FIT_SETS)

    # Check that the model picks the fit's tap
    model_f = [f00_at(out, v) for v in out["vreg"]]
    chosen = next((t for t in spice.TAPS if model_f[t] >= F_THRESHOLD), spice.TAPS[-1])
    if chosen != tap:
        raise spice.BenchError(f"the model's band 0, fine 0 ({', '.join(f'{f / 1e9:.4f}' for f in model_f)} "
                               f"GHz a tap) picks tap {chosen}, the fit's power-up tap {tap}")
    out["tap_f"] = tuple(model_f)
    return out


def set_deviation(p: dict, fit_set: dict, vreg: float) -> float:
    """Largest gap of the combined set's f from a fit set's over its bands at fine 0, 64
    and 128, at vreg (% of f)."""
    b = np.arange(fit_set["bands"][0], fit_set["bands"][1] + 1)
    band, fine = (x.ravel() for x in np.meshgrid(b, (0, MID_FINE, 2 * MID_FINE)))
    return float(100 * np.max(np.abs(fit.dco_frequency(p, band, fine, vreg)
                                     / fit.dco_frequency(fit_set, band, fine, vreg) - 1.0)))


def fine_period(p: dict, vreg: float, band: float = 0.0) -> float:
    """A fit set's period per fine unit, d(1/f)/d(fine), at vreg and BAND (s)."""
    dv = vreg - p["vnom"]
    f0 = p["f00"] * (1.0 + p["kv"] * dv + p.get("kv2", 0.0) * dv ** 2)
    return (p["kf"] + p.get("kfv", 0.0) * dv + p.get("kbf", 0.0) * band) / f0


def f00_at(p: dict, vreg: float) -> float:
    """f at band 0, fine 0 of the combined set at vreg (Hz)."""
    dv = vreg - p["vnom"]
    return p["f00"] * (1.0 + p["kv"] * dv + p["kv2"] * dv ** 2)


def off_level(p: dict) -> float:
    """vreg with the regulator off: the level below vnom at which f00 falls to OFF_SHARE."""
    kv, kv2 = p["kv"], p["kv2"]
    if abs(kv2) < 1e-12:
        return p["vnom"] - (1.0 - OFF_SHARE) / kv
    disc = kv * kv - 4.0 * kv2 * (1.0 - OFF_SHARE)
    if disc < 0:
        raise spice.BenchError(f"kv {kv:.3f}, kv2 {kv2:.3f}: f never falls to {OFF_SHARE} of f00")
    roots = [(-kv + s * np.sqrt(disc)) / (2.0 * kv2) for s in (1, -1)]
    return p["vnom"] + max(x for x in roots if x < 0)


def power_up_name(vdd: float, temp: float) -> str:
    """The dco bench's power-up run name (benches/dco.py, Bench.power_up)."""
    return f"pu_{vdd:.3f}_{temp:g}".replace("-", "m")


def fit_folder(fit_json: Path) -> Path:
    """The folder of a fit's transistor runs: beside fit.json (model bench) or holding it
    (model/fit.py)."""
    fit_json = Path(fit_json)
    for d in (fit_json.parent / "fit", fit_json.parent):
        if list(d.glob("pu_*_t0.dat")):
            return d
    raise spice.BenchError(f"no power-up run (pu_*_t0.dat) beside {fit_json} or in its fit/ folder")


def power_up_taps(folder: Path, vdd: float, temp: float) -> dict:
    """f (Hz) and vreg of band 0, fine 0 at each tap from the fit's power-up run, measured
    as the dco bench measures them: the last periods of the root in its window."""
    import dco as dco_bench
    name = power_up_name(vdd, temp)
    taps = {}
    for tap in dco_bench.TAPS:
        path = Path(folder) / f"{name}_t{tap}.dat"
        if not path.exists():
            raise spice.BenchError(f"no power-up run {path}")
        try:
            rows = np.loadtxt(path, ndmin=2)
        except ValueError as exc:
            raise spice.BenchError(f"{path}: unreadable: {exc}") from exc
        # Columns t, root, three currents, vreg (and the ring node, in newer runs)
        if rows.shape[1] < 6:
            raise spice.BenchError(f"{path}: {rows.shape[1]} columns, not 6 or 7")
        t, root, vreg = list(rows[:, 0]), list(rows[:, 1]), list(rows[:, 5])
        ups = [x for x in dco_bench.crossings(t, root, vdd / 2, True)
               if dco_bench.PU_FROM < x < dco_bench.PU_STOP]
        if len(ups) < dco_bench.FAST_NPER + 1:
            raise spice.BenchError(f"{path}: {len(ups)} root edges in the power-up window")
        a, b = ups[-dco_bench.FAST_NPER - 1], ups[-1]
        taps[tap] = (dco_bench.FAST_NPER / (b - a), dco_bench.mean(t, vreg, a, b))
    return taps


def fitted_dco(fit_json: Path, corner_name: str) -> dict:
    """The relock model's blocks from a fit.json and its folder's power-up run."""
    try:
        params = fit.load(Path(fit_json))
    except fit.FitError as exc:
        raise spice.BenchError(str(exc)) from exc
    if params["corner"] != corner_name:
        raise spice.BenchError(f"{fit_json} is a fit at {params['corner']}, not {corner_name}")
    folder = fit_folder(fit_json)
    return dco_from_fit(params, power_up_taps(folder, float(params["vdd"]), float(params["temp"])))


def describe(d: dict) -> str:
    """The blocks in one line, for the run's log."""
    return (f"f00 {d['f00'] / 1e9:.4f} GHz, kb {d['kb']:.5f}, kf {d['kf']:.4e}, kv {d['kv']:.3f}/V, "
            f"kv2 {d['kv2']:.2f}/V^2, vnom {d['vnom']:.4f} V at tap {d['tap']}; within "
            f"{d['max_dev_pct']:.4f} % of both sets; fine gain against the "
            f"sets {', '.join(f'{k} {v:.4f}' for k, v in d['fine_gain_ratio'].items())}; divider "
            f"{d['t_div2'] * 1e12:.1f} + {d['t_divp'] * 1e12:.1f} ps, detector flip "
            f"{d['flip'] * 1e12:.3f} ps, decision {d['t_dec'] * 1e12:.1f} ps")


def euler_tour(ratios=RATIOS, start: int = 24) -> list[tuple[int, int]]:
    """Every ordered step (N1, N2), N1 != N2, once, in one chain from start back to
    start (Hierholzer's walk on the complete directed graph)."""
    if start not in ratios:
        raise ValueError(f"start {start} is not among the ratios")
    out = {n: [x for x in reversed(ratios) if x != n] for n in ratios}
    stack, path = [start], []
    while stack:
        n = stack[-1]
        if out[n]:
            stack.append(out[n].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return list(zip(path[:-1], path[1:]))


def schedule(path: str, slot: int, start: int = 24, settle: int = 320) -> tuple[list, list]:
    """The bus writes of one run and the steps they make.

    path "cold": CTRL.warm stays 0; the first write locks at start (after settle cycles
    it is the first step's N1), then the 42 steps. path "warm": CTRL.warm is set; the
    first pass visits every ratio once (no kept code yet: cold steps), then the 42 steps,
    each to a ratio with a kept code. Returns (entries, steps), entries as (op, cycle,
    addr, data) with cycles counted from the search's end, steps as (n_from, n_to, path)."""
    if path not in ("cold", "warm"):
        raise ValueError("path is 'cold' or 'warm'")
    if slot < 2 * LOCK_WINDOW:
        raise ValueError(f"slot of at least {2 * LOCK_WINDOW} cycles")
    ctrl = CTRL_ENABLE | (CTRL_WARM if path == "warm" else 0)
    entries = [(OP_WRITE, 4, CTRL, CTRL_ENABLE), (OP_SEARCH, 0, 0, 0)]
    steps = []
    cycle = 2
    if path == "warm":
        entries.append((OP_WRITE, 1, CTRL, ctrl))
    entries.append((OP_WRITE, cycle, RATIO, start))
    cycle += settle
    chain = []
    if path == "warm":
        first = [n for n in RATIOS if n != start]
        chain += [(a, b, "cold") for a, b in zip([start] + first[:-1], first)]
        last = first[-1]
        tour = euler_tour(start=last)
    else:
        tour = euler_tour(start=start)
    chain += [(a, b, path) for a, b in tour]
    for a, b, kind in chain:
        entries.append((OP_WRITE, cycle, RATIO, b))
        steps.append((a, b, kind))
        cycle += slot
    entries.append((OP_END, cycle, 0, 0))
    return entries, steps


def entries_hex(entries) -> str:
    """$readmemh text: one 48-bit word an entry, {op, cycle[23:0], addr, data}."""
    lines = []
    for op, cycle, addr, data in entries:
        if not (0 <= op < 16 and 0 <= cycle < 1 << 24 and 0 <= addr < 16 and 0 <= data < 1 << 16):
            raise ValueError(f"entry out of range: {(op, cycle, addr, data)}")
        lines.append(f"{(op << 44) | (cycle << 20) | (addr << 16) | data:012x}")
    return "\n".join(lines) + "\n"


def logic_lines(vvp: Path, t_clkq: float = 20e-12, t_rise: float = 10e-12) -> list[str]:
    """lartic_model_ctrl by d_cosim, its inputs digital, and the bridges to the analog
    nets it drives: band0..5, code0..7 and m0..3 (DCO), vtrim0..2 and reg_en (regulator)."""
    din = ["d_ref_pd", "d_early_pd", "d_fb", "d_rst_n", "d_q0", "d_q1", "d_q2", "d_q3"]
    dout = [f"d_o{k}" for k in range(DOUT_W)]
    L = ["* ---- logic: model/lartic_model_ctrl.sv around lartic_ctrl, by d_cosim (Icarus) ----",
         # d_cosim lists a vector MSB first; the wrapper's ports dout1, dout0 follow on
         f"Alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] lg_cosim",
         f'.model lg_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={t_clkq:g}']
    analog = []
    for name in ("band", "code", "m", "vtrim", "reg_en"):
        lo, w = DOUT[name]
        analog += [(f"d_o{lo + i}", f"{name}{i}" if w > 1 else name) for i in range(w)]
    L.append(f"Alg_out [{' '.join(d for d, _ in analog)}] [{' '.join(a for _, a in analog)}] lg_dac")
    L.append(f".model lg_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
             f"t_rise={t_rise:g} t_fall={t_rise:g})")
    return L


def net(name: str, bit: int = 0) -> str:
    """The digital net of one output bit of the wrapper."""
    lo, w = DOUT[name]
    if not 0 <= bit < w:
        raise ValueError(f"{name} has {w} bits")
    return f"d_o{lo + bit}"


def tap_equation(vreg: tuple, v_bad: str) -> str:
    """The behavioural regulator's vreg from its tap lines vtrim0..2 (LSB first): VREG[k]
    at tap k = 0..4, V_BAD at the codes 5..7 that it never takes."""
    if len(vreg) != len(spice.TAPS):
        raise spice.BenchError(f"{len(vreg)} tap levels, {len(spice.TAPS)} needed")
    v = [f"{x:.5f}" for x in vreg]
    hi = [f"v(vtrim{i}) > {{vdd/2}}" for i in range(spice.TAP_BITS)]
    low = f"({hi[1]} ? ({hi[0]} ? {v[3]} : {v[2]}) : ({hi[0]} ? {v[1]} : {v[0]}))"
    return f"({hi[2]} ? ({hi[1]} || {hi[0]} ? {v_bad} : {v[4]}) : {low})"


def deck(corner: dict, dco: dict, osdi: Path, vvp: Path, t_stop: float,
         progress: list[float], tres: float = 0.1e-12, ref_file: str = "ref.txt") -> str:
    """The model loop around lartic_ctrl as a deck, ending when the write list is done.
    DCO is dco_from_fit's set; REF_FILE, in the folder it runs in, holds loop.ref_edges
    of every cycle to t_stop."""
    vdd = corner["vdd"]
    tap = tap_equation(dco["vreg"], f"{dco['v_off']:.4f}")
    # the logic's reference input: the detector's, its bridge delay after ref's crossing
    t_logic_ref = T_REF0 + REF_CROSS + detector_delays(dco["flip"])[0] + T_AFTER
    divider = dco_lines(dco, net("div_rst"), "dco_m", "dco_mon", dco["t_div2"], dco["t_divp"], tres,
                        fb="d_fb")
    L = [f"* Lartic model loop around lartic_ctrl, corner {corner['name']}",
         ".control", f"pre_osdi {osdi}", ".endc",
         f".param vdd={vdd}",
         "* ---- regulator: ideal, each tap's vreg from the fit's power-up run ----",
         # The equation has no stopped ring: with en low the DCO runs at a tenth of f00,
         # and so it does at a tap code the regulator never takes (5..7)
         f"Bvreg vreg 0 V = v(reg_en) > {{vdd/2}} ? {tap} : {dco['v_off']:.4f}",
         "Vfm fm 0 0",
         "* ---- DCO: band, delta-sigma code and m bits summed into code volts ----",
         "Bband band 0 V = (" + " + ".join(f"{1 << i}*v(band{i})" for i in range(6)) + ")/{vdd}",
         "Bfine fine 0 V = (" + " + ".join(f"{1 << i}*v(code{i})" for i in range(8)) + ")/{vdd}",
         "Bm dco_m 0 V = (" + " + ".join(f"{1 << i}*v(m{i})" for i in range(4)) + ")/{vdd}",
         *divider,
         "* ---- reference and reset: crossings from a file (model/loop.py, deck) ----",
         "Aref [d_ref_x d_rst_x] ref_src",
         f'.model ref_src d_source(input_file="{ref_file}")',
         "Arst d_rst_x d_rst_n rst_bridge", ".model rst_bridge d_buffer(rise_delay=1p fall_delay=1p)",
         # Put a time point just after each rise of the logic's reference (loop.py, deck)
         f"Vbreak break 0 PWL(0 0 {t_logic_ref:.7e} 0 {t_logic_ref + T_REF:.7e} 0) r={t_logic_ref:.7e}",
         "Aone d_one one_pu", ".model one_pu d_pullup",
         "* ---- monitor front end: ÷2 with enable, 4-bit ripple counter, both cleared ----",
         # The DCO lands a step on each of its edges from the clear on, while they are counted
         f"Amon_any [{net('mon_en')} {net('mon_clr')}] d_mon_any mon_or",
         ".model mon_or d_or(rise_delay=1p fall_delay=1p)",
         "Amon_a [d_mon_any] [dco_mon] mon_dac",
         ".model mon_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1p t_fall=1p)",
         "Ain [dco_out] [d_dco] in_adc",
         ".model in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
         f"Amon {net('mon_en')} {net('mon_en')} d_dco NULL {net('mon_clr')} d_mon d_mon_b ff_jk",
         ".model ff_jk d_jkff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
         ".model ff_t d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
         f"Acount0 d_one d_mon NULL {net('mon_clr')} d_q0 d_q0_b ff_t",
         f"Acount1 d_one d_q0_b NULL {net('mon_clr')} d_q1 d_q1_b ff_t",
         f"Acount2 d_one d_q1_b NULL {net('mon_clr')} d_q2 d_q2_b ff_t",
         f"Acount3 d_one d_q2_b NULL {net('mon_clr')} d_q3 d_q3_b ff_t"]
    L += detector_lines("d_fb", dco["t_dec"], dco["flip"], ref_digital="d_ref_x", early_analog=False)
    L += logic_lines(vvp)
    probes = ["d_ref_pd", "d_fb", "d_early_pd", "d_rst_n"] + \
        [net(n, i) for n in ("lock", "div_rst", "gear", "code", "band", "m", "vtrim", "reg_en",
                             "status", "ratio_write", "ctrl_write", "done")
         for i in range(DOUT[n][1])]
    after = f"eprvcd {' '.join(probes)} > ctrl_loop.vcd"
    # Run the master's done flag through a bridge to end the run at its last slot
    L += [f"Adone [{net('done')}] [done] done_dac",
          ".model done_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)"]

    # Keep one analog vector: all of them took 0.12 GB a simulated microsecond
    L.append(".save v(done)")
    # The DCO bounds the step at the edges a bridge reads; 1 ns only keeps a stopped DCO sampled
    L.append(spice.tran_control("50p", f"{t_stop:.6e}", "0", "1n", after=after,
                                progress=progress, end_when=("v(done)", 0.5, 1)))
    L.append(".end")
    return "\n".join(L) + "\n"


def build_vvp(folder: Path, rtl: Path) -> Path:
    """Compile the wrapper and the logic (rtl/*.sv but the old d_cosim top) with Icarus."""
    srcs = [s for s in sorted(rtl.glob("*.sv")) if s.name != "lartic_cosim.sv"]
    if not any(s.name == "lartic_ctrl.sv" for s in srcs):
        raise spice.BenchError(f"no lartic_ctrl.sv in {rtl}")
    vvp = folder / "lartic_model_ctrl.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "lartic_model_ctrl", "-o", str(vvp),
                        str(ROOT / "model/lartic_model_ctrl.sv")] + [str(s) for s in srcs],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.BenchError("iverilog: " + r.stderr)
    return vvp


# ---- relock from the per-cycle record ----

def window_ppm(t_ref: np.ndarray, fb_to_ref: np.ndarray, window: int = LOCK_WINDOW,
               t_period: float = T_REF) -> np.ndarray:
    """Frequency error of fb against the reference over the window of cycles ending at
    each cycle, ppm: the fb edges nearest the two end cycles' ref edges; nan where either
    is missing or the cycle has no full window behind it."""
    t_fb = np.asarray(t_ref, float) - np.asarray(fb_to_ref, float)
    out = np.full(len(t_fb), np.nan)
    if len(t_fb) > window:
        span = t_fb[window:] - t_fb[:-window]
        with np.errstate(invalid="ignore", divide="ignore"):
            out[window:] = (window * t_period / span - 1.0) * 1e6
    return out


def relock_cycle(lock, ppm, start: int, end: int, hold: int = LOCK_WINDOW,
                 limit_ppm: float = LIMIT_PPM):
    """First cycle r in [start, end - hold] from which lock stays asserted and the
    window's frequency error stays within limit_ppm up to end (exclusive); None if
    there is none (never locked, lost again, off frequency, or held under hold cycles)."""
    lock = np.asarray(lock, bool)
    ppm = np.asarray(ppm, float)
    if not (0 <= start < end <= len(lock)) or len(ppm) != len(lock):
        raise ValueError("start < end within the record, lock and ppm of one length")
    good = lock[start:end] & (np.abs(ppm[start:end]) <= limit_ppm)
    bad = np.flatnonzero(~good)
    r = start if len(bad) == 0 else start + int(bad[-1]) + 1
    return r if end - r >= hold else None


def gear_entries(gear, start: int, end: int) -> dict:
    """Cycles from start to the first entry into settle (gear 1) and into tracking (gear 2
    or its slew gear 3) within [start, end); None where the gear never came."""
    g = np.asarray(gear)[start:end]
    settle = np.flatnonzero(g == 1)
    track = np.flatnonzero(g >= 2)
    return dict(settle_cycles=int(settle[0]) if len(settle) else None,
                track_cycles=int(track[0]) if len(track) else None)


def release_lag_ps(fb_to_ref, start: int, end: int, reset: int = 2):
    """fb-to-ref at the first cycle with an fb edge after the divider's release (reset
    cycles after start), ps, + = fb early; None if fb never came near a ref edge."""
    x = np.asarray(fb_to_ref, float)[min(start + reset, end):end]
    ok = np.flatnonzero(np.isfinite(x))
    return float(x[ok[0]] * 1e12) if len(ok) else None


def step_records(rec: dict, ppm: np.ndarray, write_cycles: list[int], steps: list,
                 m_at_end: list[int], band_at_end: list[int], end_cycle: int) -> list[dict]:
    """One record a step: from its write's ref edge to the next write (or end_cycle)."""
    if len(write_cycles) != len(steps) + 1:
        raise ValueError(f"{len(write_cycles)} RATIO writes seen for {len(steps)} steps "
                         f"and the first lock")
    out = []
    for i, (n_from, n_to, path) in enumerate(steps):
        k = write_cycles[i + 1]
        k_end = write_cycles[i + 2] if i + 2 < len(write_cycles) else end_cycle
        r = relock_cycle(rec["lock"], ppm, k, k_end)
        out.append(dict(step=i + 1, n_from=n_from, n_to=n_to, path=path, write_cycle=k,
                        slot_cycles=k_end - k, m_end=m_at_end[i + 1],
                        band_end=band_at_end[i + 1],
                        relock_cycles=None if r is None else r - k,
                        relock_ns=None if r is None else (rec["t_ref"][r] - rec["t_ref"][k]) * 1e9,
                        ppm_end=float(ppm[k_end - 1]),
                        lag_ps=release_lag_ps(rec["fb_to_ref"], k, k_end)))
        if "gear" in rec:
            out[-1].update(gear_entries(rec["gear"], k, k_end))
    return out


def worst(records: list[dict], path: str | None = None):
    """The step with the longest relock among those of path (all if None); None if any
    of them never relocked or there are none."""
    chosen = [r for r in records if path is None or r["path"] == path]
    if not chosen or any(r["relock_ns"] is None for r in chosen):
        return None
    return max(chosen, key=lambda r: r["relock_ns"])


def median_ns(records: list[dict], path: str | None = None):
    """The median relock of the steps of path (all if None); None if any of them never
    relocked or there are none."""
    chosen = [r["relock_ns"] for r in records if path is None or r["path"] == path]
    if not chosen or any(x is None for x in chosen):
        return None
    return float(np.median(chosen))


def write_steps_csv(path: Path, records: list[dict]) -> None:
    """Every step's record, one a row."""
    keys = ["run", "step", "n_from", "n_to", "path", "write_cycle", "slot_cycles", "relock_cycles",
            "relock_ns", "ppm_end", "m_end", "band_end", "lag_ps", "settle_cycles", "track_cycles"]
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(keys)
        for r in records:
            w.writerow(["" if r.get(k) is None else (f"{r[k]:.3f}" if isinstance(r[k], float) else r[k])
                        for k in keys])


# ---- runs ----

def bits_at(ev: dict, name: str, t: np.ndarray) -> np.ndarray:
    """The value of one of the wrapper's outputs at times t."""
    lo, w = DOUT[name]
    return sum((measure.level_at(ev[f"d_o{lo + i}"], t) == 1).astype(int) << i for i in range(w))


def bad_taps(ev: dict) -> list[tuple[float, int]]:
    """(time, code) wherever the wrapper's vtrim lines settle on a code outside the
    regulator's taps (5..7), judged after each change of any of its bits."""
    lo, w = DOUT["vtrim"]
    times = np.unique(np.concatenate([np.asarray(ev[f"d_o{lo + i}"][0], float) for i in range(w)]))
    codes = bits_at(ev, "vtrim", times)
    return [(float(t), int(k)) for t, k in zip(times, codes) if int(k) not in spice.TAPS]


def analyse(folder: Path, steps: list, run_name: str) -> tuple[list[dict], dict]:
    """The step records of one run from its VCD, and the run's own figures."""
    ev = measure.read_vcd(folder / "ctrl_loop.vcd")
    rec = measure.cycles(ev, ref="d_ref_pd", fb="d_fb", early="d_early_pd", rst="d_rst_n",
                         lock=net("lock"), code=[net("code", i) for i in range(8)],
                         gear=[net("gear", i) for i in range(2)], t_ref=T_REF)
    t_ref = rec["t_ref"]
    n = len(t_ref)
    ppm = window_ppm(t_ref, rec["fb_to_ref"])
    writes = measure.rising(ev[net("ratio_write")])
    write_cycles = [int(np.searchsorted(t_ref, t, side="right")) for t in writes]
    if any(k >= n for k in write_cycles):
        raise spice.BenchError(f"{run_name}: a RATIO write after the last ref edge")
    ends = write_cycles[1:] + [n]
    mid = np.array([t_ref[k - 1] + T_REF / 2 for k in ends])
    m_end = list(bits_at(ev, "m", mid))
    band_end = list(bits_at(ev, "band", mid))
    records = step_records(rec, ppm, write_cycles, steps, m_end, band_end, n)
    for r in records:
        r["run"] = run_name
        if r["m_end"] != r["n_to"] // 2:
            raise spice.BenchError(f"{run_name}: step {r['step']} ({r['n_from']} -> {r['n_to']}) "
                                   f"ended with M = {r['m_end']}: the write was refused")
    t_last = np.array([t_ref[-1] + T_REF / 2])
    bad = bad_taps(ev)
    if bad:
        raise spice.BenchError(f"{run_name}: the logic drove vtrim = {bad[0][1]} at "
                               f"{bad[0][0] * 1e9:.3f} ns, a tap the regulator never takes")
    status = int(bits_at(ev, "status", t_last)[0])
    search = measure.rising(ev[net("status", STATUS_SEARCH_DONE)])
    run = dict(cycles=n, status=status,
               search_cycles=int(np.searchsorted(t_ref, search[0])) if len(search) else None,
               tap=int(bits_at(ev, "vtrim", t_last)[0]),
               band_fail=(status >> STATUS_BAND_FAIL) & 0x7F,
               bad_write=(status >> STATUS_BAD_WRITE) & 1,
               first_lock_ns=None)
    first = relock_cycle(rec["lock"], ppm, write_cycles[0], ends[0])
    if first is not None:
        run["first_lock_ns"] = (t_ref[first] - t_ref[write_cycles[0]]) * 1e9
    return records, run


def run_folder(label: str) -> Path:
    """$SIGNOFF_DIR under signoff, else build/run/model_ctrl/LABEL."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else ROOT / "build/run/model_ctrl" / label
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@dataclass
class Plan:
    """The write list's timing and the DCO's step rule."""
    slot: int = 320             # ref cycles from one RATIO write to the next
    settle: int = 320           # ref cycles for the first lock
    start: int = 24             # the first ratio
    search_bound: int = 20000   # ref cycles allowed for the start-up and band search
    tres_ps: float = 0.1        # DCO: step past an edge


def analyse_saved(name: str, plan: "Plan", folder: Path) -> dict:
    """One finished run (cold or warm) read back from its folder, with no simulation."""
    folder = Path(folder) / name
    log_path, steps_path = folder / f"{name}.log", folder / "steps.txt"
    for f in (folder / "ctrl_loop.vcd", log_path, steps_path):
        if not f.is_file():
            raise spice.BenchError(f"{name}: no {f}")
    if "tran_ended_early" not in spice.figures(log_path.read_text(errors="replace")):
        raise spice.BenchError(f"{name}: the saved run did not finish its write list")
    # Take the run's last line of steps.txt: "NAME steps=N wall_s=S"
    lines = [x.split() for x in steps_path.read_text().splitlines() if x.split()[:1] == [name]]
    fields = dict(f.split("=", 1) for f in lines[-1][1:] if "=" in f) if lines else {}
    if not {"steps", "wall_s"} <= set(fields):
        raise spice.BenchError(f"{name}: no steps and wall time in {steps_path}")
    _, steps = schedule(name, plan.slot, start=plan.start, settle=plan.settle)
    records, run = analyse(folder, steps, name)
    run.update(steps=float(fields["steps"]), wall_s=float(fields["wall_s"]), folder=folder)
    return dict(records=records, run=run)


def run_one(name: str, plan: Plan, corner: dict, dco: dict, folder: Path, osdi: Path,
            vvp: Path) -> dict:
    """One run (cold or warm) in FOLDER/NAME: its files, the simulation, its step records."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    entries, steps = schedule(name, plan.slot, start=plan.start, settle=plan.settle)
    (folder / "bus_writes.hex").write_text(entries_hex(entries))
    cycles = plan.search_bound + entries[-1][1] + 8
    t_stop = T_REF0 + cycles * T_REF
    progress = list(np.arange(1, int(t_stop / 1e-6) + 1) * 1e-6)
    (folder / "ref.txt").write_text(ref_edges(cycles + 1, None, 0.0, t_rst=T_RST))
    text = deck(corner, dco, osdi, vvp, t_stop, progress, tres=plan.tres_ps * 1e-12)
    print(f"{name}: {len(steps)} steps of {plan.slot} cycles, at most {cycles} ref cycles; "
          f"running in {folder}", flush=True)
    t0 = time.time()
    log = spice.run(text, folder, name, progress=True, kind="relock")
    wall = time.time() - t0
    fig = spice.figures(log)
    if "tran_ended_early" not in fig:
        raise spice.BenchError(f"{name}: the write list did not finish within {cycles} cycles "
                               f"(search over {plan.search_bound} cycles?)")
    records, run = analyse(folder, steps, name)
    run.update(steps=fig.get("tran_steps"), wall_s=wall, folder=folder)
    return dict(records=records, run=run)


def relock(corner: dict, dco: dict, folder: Path, names=("cold", "warm"), plan: Plan | None = None,
           rtl: Path = ROOT / "rtl", jobs: int = 2) -> dict:
    """The cold and warm runs around the whole logic, JOBS at a time: {name: result}."""
    plan = plan or Plan()
    if not names or any(n not in ("cold", "warm") for n in names):
        raise spice.BenchError("runs: cold, warm or both")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_osdi(folder)
    vvp = build_vvp(folder, Path(rtl))
    results, errors = {}, []

    def work(name):
        try:
            results[name] = run_one(name, plan, corner, dco, folder, osdi, vvp)
        except (spice.BenchError, measure.VcdError, ValueError) as exc:
            errors.append(f"{name}: {exc}")

    # Run each path in its own ngspice, JOBS at a time
    for k in range(0, len(names), jobs):
        threads = [threading.Thread(target=work, args=(n,)) for n in names[k:k + jobs]]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    if errors:
        raise spice.BenchError("; ".join(errors))
    return {n: results[n] for n in names}


def report(results: dict, folder: Path) -> bool:
    """Print each run's figures and the worst steps; relock_ns only if both paths ran and
    every step relocked."""
    records = [r for res in results.values() for r in res["records"]]
    for name, res in results.items():
        run = res["run"]
        spice.emit(f"{name}_search_cycles", run["search_cycles"] if run["search_cycles"] is not None else float("nan"))
        spice.emit(f"{name}_tap", run["tap"])
        if run.get("first_lock_ns") is not None:
            spice.emit(f"{name}_first_lock_ns", run["first_lock_ns"], "{:.1f}")
        spice.emit(f"{name}_band_fail", run["band_fail"])
        spice.emit(f"{name}_bad_write", run["bad_write"])
        spice.emit(f"{name}_steps", run["steps"], "{:.0f}")
        spice.emit(f"{name}_wall_s", run["wall_s"], "{:.1f}")
        spice.emit(f"{name}_ms_a_step", 1e3 * run["wall_s"] / run["steps"], "{:.3f}")
    path = folder / "relock_steps.csv"
    write_steps_csv(path, records)
    print(f"csv: {path}")
    missed = [r for r in records if r["relock_ns"] is None]
    for r in missed:
        print(f"step {r['run']} {r['step']}: {r['n_from']} -> {r['n_to']} ({r['path']}) never "
              f"relocked within {r['slot_cycles'] - LOCK_WINDOW} cycles")
    for path_name in ("cold", "warm"):
        w = worst(records, path_name)
        if w is not None:
            spice.emit(f"relock_{path_name}_ns", w["relock_ns"], "{:.1f}")
            spice.emit(f"relock_{path_name}_median_ns", median_ns(records, path_name), "{:.1f}")
            lag = "?" if w.get("lag_ps") is None else f"{w['lag_ps']:+.0f}"
            print(f"relock_{path_name}_step: {w['n_from']} -> {w['n_to']} ({w['run']} run, step "
                  f"{w['step']}): settle at {w.get('settle_cycles')}, tracking at "
                  f"{w.get('track_cycles')}, lock at {w['relock_cycles']} cycles; fb {lag} ps "
                  f"from ref after the release")
    bad = [res["run"] for res in results.values()
           if res["run"]["bad_write"] or res["run"]["band_fail"]]
    paths = {r["path"] for r in records}
    if missed or bad or paths != {"cold", "warm"}:
        print("relock_ns not printed: " + ("a step never relocked" if missed else
                                           "a refused write or a failed band" if bad else
                                           "it is the worse of the cold and warm paths, and "
                                           f"only {', '.join(sorted(paths)) or 'no'} steps ran"))
        return False
    w = worst(records)
    spice.emit("relock_ns", w["relock_ns"], "{:.1f}")
    print(f"relock_step: {w['n_from']} -> {w['n_to']} ({w['path']}, {w['run']} run, step {w['step']})")
    return True


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--fit", default=None, help="fit.json of model/fit.py or the model bench")
    ap.add_argument("--runs", default="cold,warm", help="cold, warm or both")
    ap.add_argument("--slot", type=int, default=Plan.slot, help="ref cycles from one RATIO write to the next")
    ap.add_argument("--settle", type=int, default=Plan.settle, help="ref cycles for the first lock")
    ap.add_argument("--start", type=int, default=Plan.start, help="the first ratio")
    ap.add_argument("--search-bound", type=int, default=Plan.search_bound,
                    help="ref cycles allowed for the start-up and band search")
    ap.add_argument("--tres-ps", type=float, default=Plan.tres_ps, help="DCO: step past an edge")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--label", default=None)
    ap.add_argument("--analyse", action="store_true",
                    help="read the finished runs in the label's folder back, simulate nothing")
    args = ap.parse_args()

    corner = spice.corner(args.corner)
    folder = run_folder(args.label or corner["name"])
    plan = Plan(args.slot, args.settle, args.start, args.search_bound, args.tres_ps)
    names = tuple(n.strip() for n in args.runs.split(",") if n.strip())

    # Read the saved runs back
    if args.analyse:
        if not names or any(n not in ("cold", "warm") for n in names):
            raise spice.BenchError("--runs: cold, warm or cold,warm")
        print(f"analysing the saved runs in {folder}", flush=True)
        if not report({n: analyse_saved(n, plan, folder) for n in names}, folder):
            sys.exit(1)
        return

    # Take the blocks from the fit
    if not args.fit:
        raise spice.BenchError(f"no --fit: the relock model takes its blocks from a fit at the corner "
                               f"(make model CORNER={corner['name']} writes "
                               f"build/run/model/dev/{corner['name']}/fit.json)")
    dco = fitted_dco(Path(args.fit), corner["name"])
    print(f"corner {corner['name']}: blocks from {args.fit}: {describe(dco)}", flush=True)

    results = relock(corner, dco, folder, names, plan, Path(args.rtl), args.jobs)
    if not report(results, folder):
        sys.exit(1)


if __name__ == "__main__":
    spice.main_guard(main)
