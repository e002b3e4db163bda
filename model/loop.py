#!/usr/bin/env python3
"""Behavioural loop model"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import measure  # noqa: E402

T_REF = 4e-9          # s: 250 MHz reference
T_REF0 = 2e-9         # s: first reference rising edge
T_RST = 9e-9          # s: rst_n rises (between reference edges)
T_EDGE = 10e-12       # s: reference rise and fall (PWL)

# PLACEHOLDER DCO figures, typical corner (model/README.md), until the transistor fit
PLACEHOLDER_TT = dict(f00=7.0e9, vnom=0.56, kv=1.75, kb=0.0448, kf=1.05e-3)

# Interface of rtl/lartic_cosim.sv (din[31:0], dout[175:0]); LSB first
DIN_W, DOUT_W = 32, 176
DOUT = dict(fine=(0, 128), band=(128, 6), m=(134, 4), div_rst=(138, 1), lock=(139, 1),
            gear=(140, 2), lol=(142, 1), code=(143, 8), integ=(151, 17), slip=(168, 1))


def _bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


def logic_lines(vvp: Path, ratio: int, band_init: int, fine_init: int, fine: str = "code",
                vdd: str = "vdd", t_rise: float = 10e-12, t_clkq: float = 20e-12,
                undef: dict[str, str] | None = None, fine_frac: int = 0,
                force_gear: int | None = None) -> list[str]:
    """The logic instance (lartic_cosim by d_cosim) and its bridges, as netlist lines.

    Analog nets read:  ref, early, fb (0..vdd, threshold vdd/2), rst_n.
    Analog nets driven (0..vdd): band0..5, m0..3, div_rst, lock, gear0..1, lol, slip and
    either code0..7 (fine="code": the binary delta-sigma output, for the behavioural DCO)
    or fine0..127 (fine="thermo": the thermometer, for the transistor DCO).
    Digital nets, for eprvcd: d_ref d_early d_fb d_rst_n and d_o<k> for dout[k].
    band_init, fine_init and ratio are constant inputs (pull-ups and pull-downs)."""
    if not (12 <= ratio <= 24 and ratio % 2 == 0):
        raise ValueError(f"ratio {ratio}: an even N from 12 to 24")
    if not (0 <= band_init <= 63 and 0 <= fine_init <= 128 and 0 <= fine_frac <= 63):
        raise ValueError("band_init 0..63, fine_init 0..128, fine_frac 0..63")
    if force_gear not in (None, 0, 1, 2):
        raise ValueError("force_gear: None, or 0 acquisition, 1 settle, 2 tracking")
    din = ["d_ref", "d_early", "d_fb", "d_rst_n"]
    consts = (_bits(band_init, 6) + _bits(fine_init, 8) + _bits(ratio, 5) + _bits(fine_frac, 6)
              + [int(force_gear is not None)] + _bits(force_gear or 0, 2))
    din += ["d_one" if b else "d_zero" for b in consts]
    dout = [f"d_o{k}" for k in range(DOUT_W)]
    L = ["* ---- logic: rtl/lartic_cosim.sv by d_cosim (Icarus), and its bridges ----",
         "Alg_pu d_one lg_pu", ".model lg_pu d_pullup",
         "Alg_pd d_zero lg_pd", ".model lg_pd d_pulldown",
         # into the logic: one threshold at vdd/2; 1 ps is the bridge's least delay
         "Alg_in [ref early fb rst_n] [d_ref d_early d_fb d_rst_n] lg_adc",
         f".model lg_adc adc_bridge(in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay=1p fall_delay=1p)",
         # d_cosim lists a vector MSB first: din[31] .. din[0], dout[175] .. dout[0]
         # (rtl/lartic_cosim.sv cuts dout into ports of <= 32 bits, declared top down)
         f"Alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] lg_cosim",
         # delay: the logic's clock-to-out (d_cosim's default is 1 ns)
        f'.model lg_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={t_clkq:g}']
    out_d, out_a = [], []

    def take(name, nets):
        lo, w = DOUT[name]
        for i in range(w):
            out_d.append(f"d_o{lo + i}")
            out_a.append(nets[i] if isinstance(nets, list) else nets)

    if fine == "code":
        take("code", [f"code{i}" for i in range(8)])
    elif fine == "thermo":
        take("fine", [f"fine{i}" for i in range(128)])
    else:
        raise ValueError("fine is 'code' or 'thermo'")
    take("band", [f"band{i}" for i in range(6)])
    take("m", [f"m{i}" for i in range(4)])
    take("div_rst", "div_rst")
    take("lock", "lock")
    take("gear", ["gear0", "gear1"])
    take("lol", "lol")
    take("slip", "slip")
    # out of the logic: tile-supply levels; t_rise sets how fast a code change reaches the
    # DCO (all bits ramp together, so the summed code ramps monotonically)
    # A net named in `undef` shows that level (a value string such as "0" or "vdd") while
    # the logic's output is still unknown, i.e. at the operating point before the first
    # event: the transistor loop needs div_rst high and a legal m there, as a divider
    # with an undefined reset has no operating point. The others show vdd/2.
    undef = undef or {}
    groups: dict[str, list[tuple[str, str]]] = {}
    for dn, an in zip(out_d, out_a):
        groups.setdefault(undef.get(an, f"{vdd}/2"), []).append((dn, an))
    for k, (level, pairs) in enumerate(sorted(groups.items())):
        L.append(f"Alg_out{k} [{' '.join(p[0] for p in pairs)}] [{' '.join(p[1] for p in pairs)}] lg_dac{k}")
        L.append(f".model lg_dac{k} dac_bridge(out_low=0 out_high={{{vdd}}} out_undef={{{level}}} "
                 f"t_rise={t_rise:g} t_fall={t_rise:g})")
    return L


def divider_lines(ratio: int) -> list[str]:
    """Ideal feedback divider: ÷2 then ÷M (M = N/2), out high floor(M/2) of M periods of
    DCO/2, all flops cleared by div_rst (released by the logic on a ref edge).

    ÷M is a Johnson counter of k = ceil(M/2) flops: D0 = NOT Q(k-1) for even M; for odd M,
    D0 = NOR(Q(k-1), Q(k-2)), which drops one state. fb = Q0. measure.johnson_sequence
    is the same rule in Python, and tests/model checks its period and duty."""
    m = ratio // 2
    k = (m + 1) // 2
    q = [f"dv_q{i}" for i in range(k)]
    L = ["* ---- ideal divider: 2 ps clock-to-out (1 ps clock, 1 ps output), 1 ps reset (the XSPICE default is 1 ns) ----",
         "Adv_in [dco_out div_rst] [d_dco d_div_rst] dv_adc",
         ".model dv_adc adc_bridge(in_low={vhi/2} in_high={vhi/2} rise_delay=1p fall_delay=1p)",
         "Adv_t d_one d_dco NULL d_div_rst d_dco2 d_dco2b dv_tff",
         ".model dv_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
         ".model dv_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)"]
    if m % 2 == 0:
        d0 = f"{q[-1]}_b"
    else:
        L.append(f"Adv_nor [{q[-1]} {q[-2]}] dv_d0 dv_nor")
        L.append(".model dv_nor d_nor(rise_delay=1p fall_delay=1p)")
        d0 = "dv_d0"
    for i in range(k):
        d = d0 if i == 0 else q[i - 1]
        L.append(f"Adv_j{i} {d} d_dco2 NULL d_div_rst {q[i]} {q[i]}_b dv_dff")
    L.append(f"Adv_fb [{q[0]}] [fb] dv_dac")
    L.append(".model dv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)")
    L.append(f"* d_fb for the detector is {q[0]} itself (no bridge in the phase path)")
    return L, q[0]


def detector_lines(fb_digital: str, t_dec: float) -> list[str]:
    """Ideal bang-bang detector: early = fb's level at ref's rising edge (fb rose before
    ref, within half a period), held until the next ref edge; t_dec is the decision
    delay the StrongARM and its latch would take."""
    return ["* ---- ideal detector: D flip-flop, D = fb, clocked by ref ----",
            "Apd_in [ref] [d_ref_pd] pd_adc",
            ".model pd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
            f"Apd {fb_digital} d_ref_pd NULL NULL d_early_pd NULL pd_dff",
            f".model pd_dff d_dff(clk_delay=1p rise_delay={t_dec:g} fall_delay={t_dec:g})",
            "Apd_out [d_early_pd] [early] pd_dac",
            ".model pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)"]


def ref_pwl(n_cycles: int, step_cycle: int | None, step_s: float) -> str:
    """The reference as a PWL: rising edges at T_REF0 + k T_REF, each moved by step_s
    from cycle step_cycle on (a phase step; positive = ref later)."""
    pts = ["0 0"]
    for k in range(n_cycles):
        t = T_REF0 + k * T_REF + (step_s if step_cycle is not None and k >= step_cycle else 0.0)
        # a corner just past mid-ramp: the bridge's crossing lands on that time point
        # (within 1 % of the ramp), not anywhere inside a step of up to 50 ps
        tm, tf = t + 0.51 * T_EDGE, t + T_REF / 2 + 0.51 * T_EDGE
        pts += [f"{t:.7e} 0", f"{tm:.7e} {{0.51*vdd}}", f"{t + T_EDGE:.7e} {{vdd}}",
                f"{t + T_REF / 2:.7e} {{vdd}}", f"{tf:.7e} {{0.49*vdd}}",
                f"{t + T_REF / 2 + T_EDGE:.7e} 0"]
    return "Vref ref 0 PWL(" + " ".join(pts) + ")"


def fm_pwl(sigma: float, seed: int, t_stop: float, t_sample: float = 0.5e-9) -> str:
    """Seeded white FM for the DCO's phase-noise input: a held Gaussian sample of rms
    sigma (fractional frequency) every t_sample. Off (0 V) when sigma is 0."""
    if sigma <= 0:
        return "Vfm fm 0 0                      $ phase-noise input off"
    rng = np.random.default_rng(seed)
    n = int(np.ceil(t_stop / t_sample)) + 1
    x = rng.normal(0.0, sigma, n)
    pts = []
    for i, v in enumerate(x):
        t = i * t_sample
        pts += [f"{t:.6e} {v:.6e}", f"{t + t_sample - 1e-12:.6e} {v:.6e}"]
    return f"Vfm fm 0 PWL({' '.join(pts)})   $ white FM, sigma {sigma:g}, seed {seed}"


def trimmed_start(p: dict, vreg: float, ratio: int, offset_units: float) -> tuple[int, int, float]:
    """Band and fine near N x 250 MHz from the DCO's own equation, as the band search
    would leave them: the band that puts the exact fine code nearest mid-range, the
    fine code rounded, plus offset_units. Returns band, fine, and the residual error
    (fine code minus exact code, units)."""
    f_target = ratio / T_REF
    f0 = p["f00"] * (1 + p["kv"] * (vreg - p["vnom"]))
    need = f0 / f_target - 1.0                      # kb*band + kf*fine
    best = None
    for band in range(64):
        k = (need - p["kb"] * band) / p["kf"]
        if 0 <= k <= 128 and (best is None or abs(k - 64) < abs(best[1] - 64)):
            best = (band, k)
    if best is None:
        raise ValueError(f"N = {ratio} is out of the DCO's reach")
    band, k = best
    fine = int(round(k + offset_units))
    return band, fine, fine - k


def build_vvp(folder: Path, rtl: Path) -> Path:
    """Compile the logic (rtl/*.sv, top lartic_cosim) with Icarus into the run folder."""
    srcs = sorted(rtl.glob("*.sv"))
    if not srcs:
        raise spice.BenchError(f"no SystemVerilog in {rtl}")
    vvp = folder / "lartic_cosim.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "lartic_cosim", "-o", str(vvp)] +
                       [str(s) for s in srcs], capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.BenchError("iverilog: " + r.stderr)
    return vvp


def build_osdi(folder: Path) -> Path:
    """Compile the Verilog-A DCO with OpenVAF into the run folder."""
    osdi = folder / "lartic_dco.osdi"
    r = subprocess.run(["openvaf", str(ROOT / "model/lartic_dco.va"), "-o", str(osdi)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.BenchError("openvaf: " + r.stdout + r.stderr)
    return osdi


def deck(args, osdi: Path, vvp: Path, band: int, fine: int, n_ref: int,
         step_cycle: int | None) -> str:
    c = spice.corner(args.corner)
    vdd = c["vdd"]
    vreg = vdd * (0.72 + 0.04 * args.vtrim)
    p = PLACEHOLDER_TT
    t_stop = T_REF0 + n_ref * T_REF
    L = [f"* lartic loop model: N = {args.ratio}, corner {c['name']} (vdd only; DCO "
         f"figures are the typical-corner PLACEHOLDERS)",
         ".control", f"pre_osdi {osdi}", ".endc",
         f".param vdd={vdd}", f".param vhi={vdd}",
         f"Vvreg vreg 0 {vreg:.6f}          $ ideal regulator: vdd*(0.72 + 0.04*vtrim), vtrim = {args.vtrim}",
         fm_pwl(args.fm_sigma, args.seed, t_stop),
         "* ---- DCO: band and code bits (0..vdd) summed into code volts ----",
         "Bband band 0 V = (" + " + ".join(f"{1 << i}*v(band{i})" for i in range(6)) + ")/{vdd}",
         "Bfine fine 0 V = (" + " + ".join(f"{1 << i}*v(code{i})" for i in range(8)) + ")/{vdd}",
         f"Ndco vreg band fine fm dco_out lartic_dco_m",
         f".model lartic_dco_m lartic_dco f00={p['f00']:g} vnom={p['vnom']:g} kv={p['kv']:g} "
         f"kb={p['kb']:g} kf={p['kf']:g} vhi={{vhi}} w=0.05 tres={args.tres_ps * 1e-12:g}",
         "* ---- reference and start-up ----",
         ref_pwl(n_ref + 1, step_cycle, args.step_ps * 1e-12),
         f"Vrst rst_n 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 10e-12:.4e} {{vdd}})"]
    div, fb_d = divider_lines(args.ratio)
    L += div
    L += detector_lines(fb_d, args.t_dec_ps * 1e-12)
    L += logic_lines(vvp, args.ratio, band, fine, fine="code")
    probes = ["d_ref_pd", fb_d, "d_early_pd", "d_rst_n"] + \
        [f"d_o{DOUT['lock'][0]}", f"d_o{DOUT['div_rst'][0]}", f"d_o{DOUT['lol'][0]}",
         f"d_o{DOUT['slip'][0]}"] + \
        [f"d_o{DOUT['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{DOUT['code'][0] + i}" for i in range(8)] + \
        [f"d_o{DOUT['band'][0] + i}" for i in range(6)]
    after = f"eprvcd {' '.join(probes)} > loop.vcd"
    L.append(spice.tran_control("50p", f"{t_stop:.6e}", "0", "50p", after=after))
    L.append(".end")
    return "\n".join(L) + "\n", dict(fb=fb_d, vreg=vreg)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ratio", type=int, default=24)
    ap.add_argument("--cycles", type=int, default=300, help="ref cycles before any step")
    ap.add_argument("--step-ps", type=float, default=0.0, help="ref phase step after lock")
    ap.add_argument("--hold", type=int, default=500, help="ref cycles run after the step")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--vtrim", type=int, default=2)
    ap.add_argument("--offset-units", type=float, default=0.0,
                    help="added to the trimmed fine code before rounding")
    ap.add_argument("--fm-sigma", type=float, default=0.0, help="white FM rms (off: 0)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--tres-ps", type=float, default=0.1)
    ap.add_argument("--t-dec-ps", type=float, default=100.0)
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--label", default=None)
    args = ap.parse_args()

    label = args.label or (f"n{args.ratio}" + (f"_step{args.step_ps:g}" if args.step_ps else ""))
    folder = ROOT / "build/run/model" / label
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(args.corner)
    vreg = c["vdd"] * (0.72 + 0.04 * args.vtrim)
    band, fine, resid = trimmed_start(PLACEHOLDER_TT, vreg, args.ratio, args.offset_units)
    step_cycle = args.cycles if args.step_ps else None
    n_ref = args.cycles + (args.hold if args.step_ps else 0)

    osdi = build_osdi(folder)
    vvp = build_vvp(folder, Path(args.rtl))
    text, info = deck(args, osdi, vvp, band, fine, n_ref, step_cycle)
    t0 = time.time()
    log = spice.run(text, folder, "loop")
    wall = time.time() - t0
    fig = spice.figures(log)

    ev = measure.read_vcd(folder / "loop.vcd")
    rec = measure.cycles(ev, ref="d_ref_pd", fb=info["fb"], early="d_early_pd", rst="d_rst_n",
                         lock=f"d_o{DOUT['lock'][0]}",
                         code=[f"d_o{DOUT['code'][0] + i}" for i in range(8)],
                         gear=[f"d_o{DOUT['gear'][0] + i}" for i in range(2)])
    spice.emit("band_init", band)
    spice.emit("fine_init", fine)
    spice.emit("residual_units", resid, "{:.3f}")
    end = len(rec["t_ref"]) if step_cycle is None else rec["cycle_of_ref"](step_cycle)
    lc = measure.lock_cycle(rec["lock"][:end])
    if lc is None:
        print("lock_cycle = none (lock never asserted)")
    else:
        spice.emit("lock_cycle", lc)
    ppm = measure.lock_ppm(rec, end, args.ratio, T_REF)
    if ppm is not None:
        spice.emit("lock_ppm", ppm, "{:.1f}")
    e_win = rec["e"][lc:end] if lc is not None else rec["e"][:end]
    ppm_end = measure.lock_ppm(rec, len(rec["lock"]), args.ratio, T_REF)
    if step_cycle is not None and ppm_end is not None:
        spice.emit("lock_ppm_end", ppm_end, "{:.1f}")
    spice.emit("longest_run", measure.longest_run(e_win))
    spice.emit("sign_changes_32", measure.sign_changes(rec["e"][end - 32:end]))
    ma = measure.moving_average(rec["fb_to_ref"], 16)
    path = folder / ("step_response.csv" if step_cycle is not None else "cycles.csv")
    measure.write_csv(path, rec, ma)
    print(f"csv: {path.relative_to(ROOT)}")
    if step_cycle is not None:
        held = measure.lock_held(rec["lock"], end, len(rec["lock"]))
        spice.emit("step_cycle", end)
        spice.emit("lock_held_after_step", int(held))
        spice.emit("cycles_after_step", len(rec["lock"]) - end)
        spice.emit("longest_run_after_step", measure.longest_run(rec["e"][end:]))
        pre = float(np.mean(rec["fb_to_ref"][end - 64:end]))
        spice.emit("fb_to_ref_before_ps", pre * 1e12, "{:.2f}")
        spice.emit("fb_to_ref_peak_ps", float(np.nanmax(ma[end:])) * 1e12, "{:.2f}")
        rec_c = measure.recovery_cycles(ma, end, pre, args.step_ps * 1e-12)
        if rec_c is not None:
            spice.emit("step_recovery_cycles", rec_c)
    spice.emit("steps", fig.get("tran_steps", float("nan")), "{:.0f}")
    spice.emit("wall_s", wall, "{:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)
