#!/usr/bin/env python3
"""Model bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import contextlib
import csv
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import measure  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import ctrl_loop  # noqa: E402

RATIO = 24
SETTLE = 256               # reference cycles dropped at the start of each long run
TRANSFER_CYCLES = 16384    # cycles the jitter transfer is taken over: 255 segments average H
                           # where 47 left the -3 dB point to scatter (F83)
LIMIT_CYCLES = 1024        # cycles of the noiseless run: 244 kHz its lowest bin
SEGMENT = 128              # cycles a Welch segment: 1.95 MHz a bin, 255 segments
SMOOTH = 3                 # bins in the running mean of H
EXCITE_PS = 1.0            # ps rms of white reference jitter: about the noiseless loop's own
SEED = 11
BAND_HZ = (10e3, 125e6)
SELF_CYCLES = 120          # cycles of each self-agreement run
SELF_PHASE = 26e-12        # s: their starting phase error, as the loop bench aims
SELF_FRAC_MOVE = 32        # 1/64 unit: the delta-sigma fraction moved in the second run


def start_code(b: loop.Blocks) -> tuple[int, int, int]:
    """Band, fine and fraction (1/64) at which the model runs at N x 250 MHz."""
    band, fine, resid = loop.trimmed_start(b.dco, b.vreg, RATIO, 0.0)
    exact = fine - resid
    whole = int(np.floor(exact))
    frac = int(round((exact - whole) * 64))
    if frac == 64:
        whole, frac = whole + 1, 0
    return band, whole, frac


def edges_fb(rec: dict) -> np.ndarray:
    """fb's edge times, one a reference cycle."""
    return np.asarray(rec["t_ref"]) - np.asarray(rec["fb_to_ref"])


def natural_start(params: dict, folder: Path, code: tuple) -> dict:
    """The dry runs the transfer and limit runs share: both start from the trimmed code
    in tracking with phase error 0 (loop.run_fitted's start)."""
    band, whole, frac = code
    b, s = loop.fitted_start(params, band, whole, frac, params["tap"], ratio=RATIO)
    start = loop.natural_phase(b, s, folder / "start", 0.0, "start", kind="start")
    print(f"model: natural phase {start['natural'] * 1e12:.2f} ps at edge {start['edge']}, "
          f"{start['steps']} steps", flush=True)
    return start


def run_long(params: dict, folder: Path, code: tuple, excite: float, start: dict) -> dict:
    """The model from the trimmed code in tracking, phase error 0, SETTLE cycles and
    then the measured cycles; with EXCITE (s rms) of white jitter on the reference from
    the end of the settling on. START: natural_start's."""
    band, whole, frac = code
    n = SETTLE + (TRANSFER_CYCLES if excite else LIMIT_CYCLES)
    jitter = None
    if excite:
        rng = np.random.default_rng(SEED)
        jitter = np.zeros(loop.RELEASE_EDGE + 8 + n + 1)
        first = loop.RELEASE_EDGE + 8 + SETTLE
        jitter[first:] = excite * rng.standard_normal(len(jitter) - first)
    name = "transfer" if excite else "limit"
    print(f"model: {name} run, {n} cycles", flush=True)
    rec = loop.run_fitted(params, folder / name, band, whole, frac, params["tap"], 0.0, n,
                          name=name, jitter=jitter, kind=name, start=start)
    print(f"model: {name} run done, {rec['steps']} steps, wall {rec['wall_s']:.0f} s", flush=True)
    return rec


def settled(rec: dict) -> tuple[np.ndarray, np.ndarray]:
    """Reference and fb displacements (s) over the cycles after SETTLE, the last dropped."""
    t_ref = np.asarray(rec["t_ref"])[SETTLE:-1]
    t_fb = edges_fb(rec)[SETTLE:-1]
    if np.any(np.isnan(t_fb)):
        raise spice.BenchError("an fb edge is missing in the settled cycles")
    return measure.displacement(t_ref), measure.displacement(t_fb)


def ring_noise_l(c: dict, folder: Path, tap: int, band: int, fine: int):
    """L(f) of the ring and the regulator at this corner and code, from the phase noise
    bench's runs (ISF and .noise), its own output kept in its log. None if that bench is
    not in the tree."""
    if not (HERE / "phase_noise.py").exists() or not (ROOT / "model/ring_noise.py").exists():
        return None
    import phase_noise
    b = phase_noise.Bench(c["name"], (tap, band, fine))
    b.dir = folder
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model: ring phase noise at tap {tap}, band {band}, fine {fine} "
          f"(log in {folder / 'phase_noise.out'})", flush=True)
    with open(folder / "phase_noise.out", "w") as fh, contextlib.redirect_stdout(fh):
        b.run()
    rows = list(csv.DictReader(open(folder / "phase_noise.csv")))
    f = np.array([float(r["f_hz"]) for r in rows])
    return f, {k: np.array([float(r[k]) for r in rows]) for k in rows[0] if k != "f_hz"}, b.steps


def error_transfer(loop_fit: dict):
    """|1 - H| of the loop fitted to the measured jitter transfer, as a function of f."""
    return lambda f: np.abs(1 - measure.loop_transfer(f, loop_fit["gain_hz"], loop_fit["zero_hz"],
                                                      loop_fit["delay_s"]))


def self_agreement(params: dict, folder: Path, code: tuple) -> tuple[float, float, int]:
    """R7: the model against itself from two delta-sigma start states, the same start
    frequency and phase error: the gap on the 16-cycle average, % of the start, over the
    whole run and over the recovery (to the first zero crossing of either average)."""
    band, whole, frac = code
    b = loop.fitted_blocks(params, RATIO)
    f_start = loop.dco_frequency(b, band, whole + frac / 64)
    moved = frac + SELF_FRAC_MOVE
    codes = [(whole, frac), (whole + moved // 64, moved % 64)]
    print(f"model: self agreement, fine {codes[0]} and {codes[1]} (1/64), both at "
          f"{f_start / 1e9:.6f} GHz, {SELF_PHASE * 1e12:.0f} ps start", flush=True)
    runs = [loop.run_fitted(params, folder / f"self{i}", band, whole_i, frac_i, params["tap"],
                            SELF_PHASE, SELF_CYCLES, f_start=f_start, name=f"self{i}", kind="self")
            for i, (whole_i, frac_i) in enumerate(codes)]
    for i, r in enumerate(runs):
        spice.emit(f"self{i}_phase_start_ps", r["phase_start"] * 1e12, "{:.2f}")
        if r["lock_cycle"] is not None:
            spice.emit(f"self{i}_lock_cycle", r["lock_cycle"])
    with open(folder / "self_agreement.csv", "w") as fh:
        fh.write("cycle,fb_to_ref_a_ps,fb_to_ref_b_ps\n")
        for k, (a, b2) in enumerate(zip(runs[0]["fb_to_ref"], runs[1]["fb_to_ref"])):
            fh.write(f"{k},{a * 1e12:.4f},{b2 * 1e12:.4f}\n")
    a, b2 = runs[0]["fb_to_ref"], runs[1]["fb_to_ref"]
    gap = measure.step_gap_pct(a, b2, SELF_PHASE)
    end = min(measure.first_crossing(measure.moving_average(x, 16)) for x in (a, b2))
    spice.emit("self_recovery_cycles", end)
    gap_recovery = measure.step_gap_pct(a[:end + 1], b2[:end + 1], SELF_PHASE)
    return gap, gap_recovery, sum(r["steps"] for r in runs)


def relock_blocks(params: dict, runs_folder: Path) -> dict:
    """The relock model's one DCO set and delays, from the fit and its power-up run in
    RUNS_FOLDER."""
    dco = ctrl_loop.dco_from_fit(params, ctrl_loop.power_up_taps(runs_folder, float(params["vdd"]),
                                                                  float(params["temp"])))
    print(f"model: relock blocks from the fit: {ctrl_loop.describe(dco)}", flush=True)
    spice.emit("relock_dco_dev_pct", dco["max_dev_pct"], "{:.4f}")
    return dco


def relock(c: dict, params: dict, dco: dict, folder: Path, rtl: Path) -> int:
    """Relock over every ratio step, the model around the whole logic, its cold and warm
    runs side by side: prints relock_ns only if every step relocked. Returns the runs'
    steps."""
    print("model: relock around the whole logic, cold and warm runs side by side", flush=True)
    t0 = time.time()
    results = ctrl_loop.relock(c, dco, folder / "relock", rtl=rtl, jobs=2)
    print(f"relock_ns_run: model around the whole logic (model/ctrl_loop.py: search from reset, "
          f"then the 42 ratio steps, cold and warm), fitted at {params['corner']}", flush=True)
    ctrl_loop.report(results, folder)
    steps = int(sum(r["run"]["steps"] for r in results.values()))
    spice.emit("relock_steps", steps, "{:.0f}")
    spice.emit("relock_wall_s", time.time() - t0, "{:.0f}")
    return steps


def main() -> None:
    ap = argparse.ArgumentParser(description="the Lartic model bench: fit, then the model loop")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--fit", default=None, help="use this fit.json, skip the transistor fit")
    ap.add_argument("--excite-ps", type=float, default=EXCITE_PS)
    ap.add_argument("--no-ring", action="store_true", help="leave the ring's noise out")
    ap.add_argument("--no-relock", action="store_true", help="leave the relock runs out (while designing)")
    ap.add_argument("--rtl", default=None, help="the logic's sources (default rtl/)")
    a = ap.parse_args()
    if a.rtl:
        loop.RTL = Path(a.rtl).resolve()
    c = spice.corner(a.corner)
    folder = spice.run_dir("model", "" if os.environ.get("SIGNOFF_DIR") else c["name"])
    t0 = time.time()
    steps = 0

    # Fit at the corner
    if a.fit:
        params = fit.load(Path(a.fit))
        if params["corner"] != c["name"]:
            raise spice.BenchError(f"{a.fit} is a fit at {params['corner']}, not {c['name']}")
        # Find the fit's own runs only where relock needs its power-up run
        runs_folder = None if a.no_relock else ctrl_loop.fit_folder(Path(a.fit))
    else:
        runs_folder = folder / "fit"
        try:
            params = fit.run(c, folder / "fit")
        except fit.FitError as exc:
            raise spice.BenchError(f"fit: {exc}") from exc
        steps += params["steps"]
    (folder / "fit.json").write_text(json.dumps(params, indent=1))
    fit.report(params)
    print(f"model: parameters in {folder / 'fit.json'}", flush=True)
    relock_dco = None if a.no_relock else relock_blocks(params, runs_folder)

    # Start at the trimmed code
    b = loop.fitted_blocks(params, RATIO)
    code = start_code(b)
    spice.emit("start_band", code[0])
    spice.emit("start_fine", code[1] + code[2] / 64, "{:.4f}")

    # Run the excited loop beside the noiseless one and the self-agreement runs
    start = natural_start(params, folder, code)

    def noiseless():
        return run_long(params, folder, code, 0.0, start), self_agreement(params, folder, code)

    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        job_t = ex.submit(run_long, params, folder, code, a.excite_ps * 1e-12, start)
        job_n = ex.submit(noiseless)
        transfer = job_t.result()
        limit, (gap, gap_recovery, n_self) = job_n.result()
    steps += start["steps"] + limit["steps"] + transfer["steps"] + n_self

    # Bandwidth: jitter transfer from the reference's phase to the output's
    x, y = settled(transfer)
    np.save(folder / "transfer_xy.npy", np.stack([x, y]))
    f, h = measure.jitter_transfer(x, y, SEGMENT)
    h = measure.smooth(h, SMOOTH)
    with open(folder / "transfer.csv", "w") as fh:
        fh.write("f_hz,h_db,h_deg\n")
        for fi, hi in zip(f, h):
            fh.write(f"{fi:.6e},{20 * np.log10(abs(hi)):.3f},{np.degrees(np.angle(hi)):.2f}\n")
    spice.emit("excitation_ps", float(np.std(x)) * 1e12, "{:.3f}")
    spice.emit("peaking_db", float(20 * np.log10(np.max(np.abs(h)))), "{:.2f}")
    spice.emit("bandwidth_mhz", measure.bandwidth_3db(f, h) / 1e6, "{:.2f}")

    # Fit the linearised loop to H, for the noise below the bins the estimate resolves
    try:
        lf = measure.fit_loop(f, h)
    except ValueError as exc:
        raise spice.BenchError(f"loop fit: {exc}") from exc
    spice.emit("loop_gain_mhz", lf["gain_hz"] / 1e6, "{:.3f}")
    spice.emit("loop_zero_mhz", lf["zero_hz"] / 1e6, "{:.3f}")
    spice.emit("loop_delay_ns", lf["delay_s"] * 1e9, "{:.2f}")
    spice.emit("loop_fit_rms", lf["rms"], "{:.3f}")
    fine_f = np.linspace(f[0] / 4, f[-1], 2000)
    spice.emit("bandwidth_fit_mhz", measure.bandwidth_3db(
        fine_f, measure.loop_transfer(fine_f, lf["gain_hz"], lf["zero_hz"], lf["delay_s"])) / 1e6, "{:.2f}")

    # Jitter: the limit cycle and delta-sigma from the noiseless run
    _, y0 = settled(limit)
    j_limit = measure.integrated_jitter(y0, *BAND_HZ)
    spice.emit("lowest_bin_khz", 1e-3 / (len(y0) * loop.T_REF), "{:.1f}")
    spice.emit("jitter_limit_ps", j_limit * 1e12, "{:.3f}")
    spice.emit("limit_pp_ps", float(np.ptp(y0)) * 1e12, "{:.2f}")

    # Jitter: the ring's noise through 1 - H
    pn = None if a.no_ring else ring_noise_l(c, folder / "ring", params["tap"], code[0], code[1])
    if pn is None:
        print("model: no ring phase noise estimate (phase noise bench absent or left out); "
              "jitter_rms_ps not printed", flush=True)
    else:
        import ring_noise
        fg, levels, pn_steps = pn
        steps += pn_steps
        f0 = RATIO / loop.T_REF
        e = error_transfer(lf)
        parts = {}
        for src in ("ring", "regulator"):
            if src in levels:
                parts[src] = ring_noise.jitter_rms_ps(fg, levels[src], e, *BAND_HZ, carrier_hz=f0)
                spice.emit(f"jitter_{src}_ps", parts[src], "{:.3f}")
        total = np.sqrt(sum(v ** 2 for v in parts.values()) + (j_limit * 1e12) ** 2)
        spice.emit("jitter_rms_ps", total, "{:.3f}")

    # R7: the model against itself
    spice.emit("self_gap_pct", gap, "{:.2f}")
    spice.emit("self_gap_recovery_pct", gap_recovery, "{:.2f}")

    # Relock over every ratio step
    if a.no_relock:
        print("model: relock runs left out (--no-relock); relock_ns not printed", flush=True)
    else:
        steps += relock(c, params, relock_dco, folder, loop.RTL)
    spice.emit("steps", steps, "{:.0f}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
