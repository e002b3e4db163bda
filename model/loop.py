#!/usr/bin/env python3
"""Behavioural loop model"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass, replace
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
REF_CROSS = 0.51 * T_EDGE   # s: ref_pwl's corner past mid-swing, where a bridge sees ref
T_AFTER = 1e-15       # s: a time point this far after the event it is for (rounding)
T_MARK = 5e-12        # s: a time point this far after each rise of the logic's reference
RTL = ROOT / "rtl"    # the logic's sources, all compiled (top lartic_cosim)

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
                force_gear: int | None = None, digital: tuple[str, ...] = (),
                more_in: tuple[str, ...] = (), more_out: tuple[str, ...] = ()) -> list[str]:
    """The logic instance (lartic_cosim by d_cosim) and its bridges, as netlist lines.

    Analog nets read:  ref, early, fb (0..vdd, threshold vdd/2), rst_n.
    Analog nets driven (0..vdd): band0..5, m0..3, div_rst, lock, gear0..1, lol, slip and
    either code0..7 (fine="code": the binary delta-sigma output, for the behavioural DCO)
    or fine0..127 (fine="thermo": the thermometer, for the transistor DCO, whose band and
    fine lines are then driven inverted: a line at 0 V switches its capacitor on).
    Digital nets, for eprvcd: d_ref d_early d_fb d_rst_n and d_o<k> for dout[k].
    band_init, fine_init and ratio are constant inputs (pull-ups and pull-downs).
    Inputs named in DIGITAL (of ref, early, fb, rst_n) come as the digital nets d_<name>,
    driven elsewhere, with no bridge. MORE_IN and MORE_OUT, MSB first, are the digital
    nets of a wrapper's ports declared after lartic_cosim's (benches/loop_cosim.sv)."""
    if not (12 <= ratio <= 24 and ratio % 2 == 0):
        raise ValueError(f"ratio {ratio}: an even N from 12 to 24")
    if not (0 <= band_init <= 63 and 0 <= fine_init <= 128 and 0 <= fine_frac <= 63):
        raise ValueError("band_init 0..63, fine_init 0..128, fine_frac 0..63")
    if force_gear not in (None, 0, 1, 2):
        raise ValueError("force_gear: None, or 0 acquisition, 1 settle, 2 tracking")
    analog_in = [n for n in ("ref", "early", "fb", "rst_n") if n not in digital]
    if set(digital) - {"ref", "early", "fb", "rst_n"}:
        raise ValueError("digital: ref, early, fb, rst_n")
    din = ["d_ref", "d_early", "d_fb", "d_rst_n"]
    consts = (_bits(band_init, 6) + _bits(fine_init, 8) + _bits(ratio, 5) + _bits(fine_frac, 6)
              + [int(force_gear is not None)] + _bits(force_gear or 0, 2))
    din += ["d_one" if b else "d_zero" for b in consts]
    dout = [f"d_o{k}" for k in range(DOUT_W)]
    L = ["* ---- logic: rtl/lartic_cosim.sv by d_cosim (Icarus), and its bridges ----",
         "Alg_pu d_one lg_pu", ".model lg_pu d_pullup",
         "Alg_pd d_zero lg_pd", ".model lg_pd d_pulldown"]
    if analog_in:
        # into the logic: one threshold at vdd/2; 1 ps is the bridge's least delay
        L += [f"Alg_in [{' '.join(analog_in)}] [{' '.join('d_' + n for n in analog_in)}] lg_adc",
              f".model lg_adc adc_bridge(in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay=1p fall_delay=1p)"]
    L += [
         # d_cosim lists a vector MSB first: din[31] .. din[0], dout[175] .. dout[0]
         # (rtl/lartic_cosim.sv cuts dout into ports of <= 32 bits, declared top down)
         f"Alogic [{' '.join(list(reversed(din)) + list(more_in))}] "
         f"[{' '.join(list(reversed(dout)) + list(more_out))}] lg_cosim",
         # delay: the logic's clock-to-out (d_cosim's default is 1 ns)
        f'.model lg_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={t_clkq:g}']
    out_d, out_a, out_inv = [], [], []

    def take(name, nets, inverted=False):
        lo, w = DOUT[name]
        for i in range(w):
            out_d.append(f"d_o{lo + i}")
            out_a.append(nets[i] if isinstance(nets, list) else nets)
            out_inv.append(inverted)

    if fine == "code":
        take("code", [f"code{i}" for i in range(8)])
    elif fine == "thermo":
        take("fine", [f"fine{i}" for i in range(128)], inverted=True)
    else:
        raise ValueError("fine is 'code' or 'thermo'")
    # Drive the transistor DCO's lines inverted: a line at 0 V switches its capacitor on
    take("band", [f"band{i}" for i in range(6)], inverted=fine == "thermo")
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
    groups: dict[tuple[str, bool], list[tuple[str, str]]] = {}
    for dn, an, inv in zip(out_d, out_a, out_inv):
        groups.setdefault((undef.get(an, f"{vdd}/2"), inv), []).append((dn, an))
    for k, ((level, inv), pairs) in enumerate(sorted(groups.items())):
        low, high = (f"{{{vdd}}}", "0") if inv else ("0", f"{{{vdd}}}")
        L.append(f"Alg_out{k} [{' '.join(p[0] for p in pairs)}] [{' '.join(p[1] for p in pairs)}] lg_dac{k}")
        L.append(f".model lg_dac{k} dac_bridge(out_low={low} out_high={high} out_undef={{{level}}} "
                 f"t_rise={t_rise:g} t_fall={t_rise:g})")
    return L


RESET_EDGE = 1e-12     # s: the divider's reset into the DCO model, rise and fall (a bridge's least)
RESET_NOTICE = 2e-12   # s: the DCO model's notice of a release


def dco_lines(p: dict, reset: str, m: str, mon: str, t_div2: float, t_divp: float,
              tres: float = 0.1e-12, t_logic: float = 0.0, fb: str = "d_fb_div") -> list[str]:
    """The DCO (model/lartic_dco.va, parameters P) and its feedback divider, as netlist
    lines. Analog inputs vreg, band and fine (code volts) and fm; RESET, the digital net
    that clears the divider; M, the analog net of M = N/2 (1 V a unit); MON, an analog
    net that, high, has the model land a step on each edge of dco_out too (where a
    monitor counts them; "0" where none does).

    The model's fb output is the divided phase: ÷2 then ÷M, high for floor(M/2) of M
    periods of DCO/2, low while RESET is high, and counting from the first DCO edge after
    its release, as flops clocked by dco_out through a 1 ps bridge would. The digital net
    FB rises t_div2 + t_divp after the counted DCO edge (at least 3 and 2 ps, the flops'
    least) and falls 1 ps after RESET rises. T_LOGIC is the delay from FB to the logic's
    fb input, where a step must land too."""
    total = max(3e-12, t_div2) + max(2e-12, t_divp)
    trel = 1e-12 + RESET_NOTICE + RESET_EDGE / 2
    # The model's fb runs trel late; the bridge and the reset gate take 1 ps each
    late = max(1e-12, total - trel - 2e-12)
    L = [f"* ---- DCO and divider: {t_div2 * 1e12:.1f} ps to DCO/2, {t_divp * 1e12:.1f} ps to fb ----",
         f"Ndco vreg band fine fm dco_rst {m} {mon} dco_out dco_fb lartic_dco_m",
         f".model lartic_dco_m lartic_dco f00={p['f00']:.9g} vnom={p['vnom']:.6g} kv={p['kv']:.6g} "
         f"kv2={p.get('kv2', 0.0):.6g} kb={p['kb']:.6g} kf={p['kf']:.6g} kbv={p.get('kbv', 0.0):.6g} "
         f"kfv={p.get('kfv', 0.0):.6g} kbf={p.get('kbf', 0.0):.6g} vhi={{vdd}} w=0.05 tres={tres:g} "
         f"trel={trel:g} tlog={late + 2e-12 + t_logic + T_AFTER:g}",
         # Reset at half level from RESET_NOTICE before it falls: the model then steps
         # finely over the release. Held in reset until the logic's first event.
         f"Adco_rst_late {reset} d_dco_rst_late dco_rst_late",
         f".model dco_rst_late d_buffer(rise_delay={RESET_NOTICE:g} fall_delay={RESET_NOTICE:g})",
         f"Adco_rst [{reset} d_dco_rst_late] [dco_rst_early dco_rst_held] dco_rst_dac",
         f".model dco_rst_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd}} "
         f"t_rise={RESET_EDGE:g} t_fall={RESET_EDGE:g})",
         "Bdco_rst dco_rst 0 V = (v(dco_rst_early) + v(dco_rst_held)) / 2",
         "Adco_fb [dco_fb] [d_fb_edge] dco_adc",
         ".model dco_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
         "Adco_late d_fb_edge d_fb_late dco_late",
         f".model dco_late d_buffer(rise_delay={late:.4g} fall_delay={late:.4g})",
         f"Adco_clear [d_fb_late ~{reset}] {fb} dco_clear",
         ".model dco_clear d_and(rise_delay=1p fall_delay=1p)"]
    return L


def detector_delays(flip: float) -> tuple[float, float]:
    """Delays of the detector's ref bridge and fb buffer that put its flip at FLIP.

    The detector says early when fb's digital edge (0.5 ps before fb crosses half swing)
    plus the fb delay comes before ref's crossing plus the ref delay: the lead at the
    flip is then fb delay - ref delay - 0.5 ps. Both delays are at least 1 ps."""
    d_ref = 1e-12 + max(0.0, -flip - 0.5e-12)
    d_fb = 1e-12 + max(0.0, flip + 0.5e-12)
    return d_ref, d_fb


def detector_lines(fb_digital: str, t_dec: float, flip: float = -1.5e-12,
                   ref_digital: str | None = None, early_analog: bool = True) -> list[str]:
    """Ideal bang-bang detector: early = fb's level at ref's rising edge (fb rose before
    ref, within half a period), held until the next ref edge; t_dec is the decision
    delay the StrongARM and its latch take, FLIP the lead (fb before ref) at which its
    decision turns early. The reference is the analog net ref, or the digital net
    REF_DIGITAL at ref's half-swing crossing; early goes out as the digital net
    d_early_pd and, with EARLY_ANALOG, as the analog net early too."""
    d_ref, d_fb = detector_delays(flip)
    L = [f"* ---- ideal detector: D flip-flop, D = fb, clocked by ref; flip at {flip * 1e12:.3f} ps ----"]
    if ref_digital is None:
        L += ["Apd_in [ref] [d_ref_pd] pd_adc",
              f".model pd_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={d_ref:.4g} fall_delay={d_ref:.4g})"]
    else:
        L += [f"Apd_in {ref_digital} d_ref_pd pd_in",
              f".model pd_in d_buffer(rise_delay={d_ref:.4g} fall_delay={d_ref:.4g})"]
    L += [f"Apd_fb {fb_digital} d_fb_pd pd_buf",
          f".model pd_buf d_buffer(rise_delay={d_fb:.4g} fall_delay={d_fb:.4g})",
          "Apd d_fb_pd d_ref_pd NULL NULL d_early_pd NULL pd_dff",
          f".model pd_dff d_dff(clk_delay=1p rise_delay={max(1e-12, t_dec - 1e-12):.4g} "
          f"fall_delay={max(1e-12, t_dec - 1e-12):.4g})"]
    if early_analog:
        L += ["Apd_out [d_early_pd] [early] pd_dac",
              ".model pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)"]
    return L


def ref_pwl(n_cycles: int, step_cycle: int | None, step_s: float, jitter=None) -> str:
    """The reference as a PWL: rising edges at T_REF0 + k T_REF, each moved by step_s
    from cycle step_cycle on (a phase step; positive = ref later), and by jitter[k]
    (s) where a jitter sequence is given."""
    pts = ["0 0"]
    for k in range(n_cycles):
        t = T_REF0 + k * T_REF + (step_s if step_cycle is not None and k >= step_cycle else 0.0)
        if jitter is not None and k < len(jitter):
            t += float(jitter[k])
        # a corner just past mid-ramp: the bridge's crossing lands on that time point
        # (within 1 % of the ramp), not anywhere inside a step of up to 50 ps
        tm, tf = t + 0.51 * T_EDGE, t + T_REF / 2 + 0.51 * T_EDGE
        pts += [f"{t:.9e} 0", f"{tm:.9e} {{0.51*vdd}}", f"{t + T_EDGE:.9e} {{vdd}}",
                f"{t + T_REF / 2:.9e} {{vdd}}", f"{tf:.9e} {{0.49*vdd}}",
                f"{t + T_REF / 2 + T_EDGE:.9e} 0"]
    return "Vref ref 0 PWL(" + " ".join(pts) + ")"


def ref_times(n_cycles: int, step_cycle: int | None, step_s: float, jitter=None) -> np.ndarray:
    """The reference's rising edges, as ref_pwl places them: T_REF0 + k T_REF, moved by
    step_s from cycle step_cycle on and by jitter[k] where given."""
    k = np.arange(n_cycles)
    t = T_REF0 + k * T_REF
    if step_cycle is not None:
        t = t + np.where(k >= step_cycle, step_s, 0.0)
    if jitter is not None:
        j = np.zeros(n_cycles)
        m = min(n_cycles, len(jitter))
        j[:m] = np.asarray(jitter, float)[:m]
        t = t + j
    return t


def ref_edges(n_cycles: int, step_cycle: int | None, step_s: float, jitter=None,
              t_rst: float = T_RST) -> str:
    """The reference and rst_n as a d_source file: ref's half-swing crossings where
    ref_pwl puts them (REF_CROSS past each edge), and rst_n's half way up its ramp."""
    rises = ref_times(n_cycles, step_cycle, step_s, jitter)
    if rises[0] <= 0 or np.any(np.diff(rises) <= T_REF / 2):
        raise ValueError("reference edges out of order: a move of half a period or more")
    events = [(t_rst + T_EDGE / 2, 1, 1)]
    for t in rises:
        events += [(t + REF_CROSS, 0, 1), (t + T_REF / 2 + REF_CROSS, 0, 0)]
    state = [0, 0]
    lines = ["0 0s 0s"]
    for t, i, v in sorted(events):
        state[i] = v
        lines.append(f"{t:.12e} {state[0]}s {state[1]}s")
    return "\n".join(lines) + "\n"


def time_points(times) -> str:
    """A dummy source with a corner, so a time point, at each of TIMES."""
    return "Vbreak break 0 PWL(0 0 " + " ".join(f"{t:.12e} 0" for t in times) + ")"


def vreg_pwl(times, wave: tuple, span: float = T_REF) -> str:
    """vreg as a PWL with corners at TIMES (the deck's own time points) and at 0: WAVE
    (t s, V) averaged over SPAN centred on each, which takes out the ring's and the
    reference's ripple. Corners past the waveform's end are left off: the PWL holds its
    last value there."""
    t, v = (np.asarray(x, dtype=float) for x in wave)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("vreg waveform: times and volts of equal length, times rising")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ValueError("vreg waveform: a level that is not a finite positive voltage")

    # Average through the running integral, exact for a piecewise-linear waveform
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    corners = [0.0] + [float(x) for x in times if 0 < x <= t[-1]]
    pts = []
    for c in corners:
        a, b = max(t[0], c - span / 2), min(t[-1], c + span / 2)
        level = (np.interp(b, t, area) - np.interp(a, t, area)) / (b - a)
        pts.append(f"{c:.12e} {level:.9f}")
    pts[0] = "0 " + pts[0].split()[1]
    return "Vvreg vreg 0 PWL(" + " ".join(pts) + ")   $ regulated supply, the transistor loop's"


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
    dv = vreg - p["vnom"]
    f0 = p["f00"] * (1 + p["kv"] * dv + p.get("kv2", 0.0) * dv ** 2)
    kb = p["kb"] + p.get("kbv", 0.0) * dv
    kf = p["kf"] + p.get("kfv", 0.0) * dv
    need = f0 / f_target - 1.0                      # kb*band + (kf + kbf*band)*fine
    best = None
    for band in range(64):
        k = (need - kb * band) / (kf + p.get("kbf", 0.0) * band)
        if 0 <= k <= 128 and (best is None or abs(k - 64) < abs(best[1] - 64)):
            best = (band, k)
    if best is None:
        raise ValueError(f"N = {ratio} is out of the DCO's reach")
    band, k = best
    fine = int(round(k + offset_units))
    return band, fine, fine - k


def build_vvp(folder: Path, rtl: Path, top: str = "lartic_cosim", more: tuple[Path, ...] = ()) -> Path:
    """Compile the logic (rtl/*.sv and MORE, top TOP) with Icarus into the run folder."""
    srcs = sorted(rtl.glob("*.sv"))
    if not srcs:
        raise spice.BenchError(f"no SystemVerilog in {rtl}")
    vvp = folder / f"{top}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp)] +
                       [str(s) for s in srcs + list(more)], capture_output=True, text=True)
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


@dataclass
class Blocks:
    """The loop's behavioural blocks at one corner: the DCO's equation and the fitted
    delays and offset (model/fit.py), or the placeholders."""
    vdd: float
    vreg: float
    dco: dict                      # f00, vnom, kv, kv2, kb, kf, kbv, kfv, kbf
    t_div2: float = 2e-12          # s: DCO edge to DCO/2
    t_divp: float = 2e-12          # s: DCO/2 to fb
    t_dec: float = 100e-12         # s: ref to early
    flip: float = -1.5e-12         # s: lead (fb before ref) where early begins
    source: str = "placeholder"
    vreg_wave: tuple | None = None   # (t s, V): vreg over the run, or None: held at vreg


@dataclass
class Start:
    """How a model run starts, and what moves its reference."""
    ratio: int
    band: int
    fine: int
    fine_frac: int = 0             # 1/64 unit
    force_gear: int | None = None  # None, or 0 acquisition, 1 settle, 2 tracking
    t_rst: float = T_RST           # s: rst_n rises
    shift: float = 0.0             # s: reference moved from edge shift_edge on
    shift_edge: int | None = None
    jitter: np.ndarray | None = None   # s: added to each reference edge
    fm_sigma: float = 0.0
    seed: int = 1


def placeholder_blocks(corner: str | None, vtrim: int = 3) -> Blocks:
    """The typical-corner placeholders, vreg from the ideal tap at the corner's vdd (tap 3:
    0.80 of vdd)."""
    vdd = float(spice.corner(corner)["vdd"])
    return Blocks(vdd=vdd, vreg=vdd * spice.tap_ratio(vtrim), dco=dict(PLACEHOLDER_TT))


def fitted_blocks(params: dict, ratio: int) -> Blocks:
    """The blocks from a fit (model/fit.py's parameters): the DCO fit nearest RATIO, vreg
    at its nominal value (the corner's vdd, the fit's tap)."""
    import fit
    d = fit.pick(params, ratio)
    return Blocks(vdd=float(params["vdd"]), vreg=float(d["vnom"]),
                  dco={**{k: float(d[k]) for k in ("f00", "vnom", "kv", "kv2", "kb", "kf", "kbv", "kfv")},
                       "kbf": float(d.get("kbf", 0.0))},
                  t_div2=params["divider"]["t_div2_ps"] * 1e-12,
                  t_divp=params["divider"]["t_divp_ps"] * 1e-12,
                  t_dec=params["detector"]["decision_ps"] * 1e-12,
                  flip=params["detector"]["flip_ps"] * 1e-12,
                  source=f"fit at {params['corner']}, tap {params['tap']}")


def dco_frequency(b: Blocks, band: int, code: float) -> float:
    """f of the DCO at BAND and fine CODE (fractional), vreg at b.vreg."""
    p = b.dco
    dv = b.vreg - p["vnom"]
    f0 = p["f00"] * (1 + p["kv"] * dv + p.get("kv2", 0.0) * dv ** 2)
    return f0 / (1 + (p["kb"] + p.get("kbv", 0.0) * dv) * band + (p["kf"] + p.get("kfv", 0.0) * dv) * code
                 + p.get("kbf", 0.0) * band * code)


def centred(b: Blocks, band: int, code: float, f: float) -> Blocks:
    """A copy whose f00 puts f(BAND, CODE) at F, the other parameters kept."""
    dco = dict(b.dco, f00=b.dco["f00"] * f / dco_frequency(b, band, code))
    return replace(b, dco=dco)


def deck(b: Blocks, s: Start, osdi: Path, vvp: Path, n_ref: int, tres: float = 0.1e-12,
         progress_every: int = 0, ref_file: str = "ref.txt") -> tuple[str, str]:
    """The model loop as a deck: returns its text and the divider's digital fb net.
    REF_FILE, in the folder it runs in, holds ref_edges(n_ref + 1, ...) of this start."""
    t_stop = T_REF0 + n_ref * T_REF
    p = b.dco
    marks = ref_times(n_ref + 1, s.shift_edge, s.shift, s.jitter) + REF_CROSS + 1e-12 + T_MARK
    if b.vreg_wave is None:
        vreg = f"Vvreg vreg 0 {b.vreg:.6f}          $ regulated supply, held"
    else:
        # Put vreg's corners on the time points the deck already has: a new corner
        # would be a breakpoint, and each costs about 5 steps
        vreg = vreg_pwl(marks, b.vreg_wave)
    L = [f"* lartic loop model: N = {s.ratio}, {b.source}",
         ".control", f"pre_osdi {osdi}", ".endc",
         f".param vdd={b.vdd}",
         vreg,
         fm_pwl(s.fm_sigma, s.seed, t_stop),
         "* ---- DCO: band and code bits (0..vdd) summed into code volts ----",
         "Bband band 0 V = (" + " + ".join(f"{1 << i}*v(band{i})" for i in range(6)) + ")/{vdd}",
         "Bfine fine 0 V = (" + " + ".join(f"{1 << i}*v(code{i})" for i in range(8)) + ")/{vdd}",
         f"Vm dco_m 0 {s.ratio // 2}                $ the divider's M",
         # The reference, rst_n, fb, early and div_rst stay digital, each delayed as its
         # bridge would: an analog edge is a breakpoint, after which ngspice restarts
         # from a tenth of the step and doubles back up (about 5 steps an edge).
         "* ---- reference and start-up: crossings from a file, 1 ps logic bridges ----",
         "Aref [d_ref_x d_rst_x] ref_src",
         f'.model ref_src d_source(input_file="{ref_file}")',
         "Alg_ref d_ref_x d_ref lg_bridge", "Alg_rst d_rst_x d_rst_n lg_bridge",
         ".model lg_bridge d_buffer(rise_delay=1p fall_delay=1p)",
         # Put a time point just after each d_ref rise
         # d_cosim dates the logic's outputs from the end of the step that holds the rise;
         # a step past it by more than the 20 ps delay makes d_cosim cut the step, and a
         # rejection after that stops Icarus ("XSPICE time is behind vtime"). 5 ps after
         # the rise it also follows fb's arrival in lock, whose own time point (the DCO's
         # bound) would otherwise come just after it and reject the step that reached it.
         time_points(marks)]
    fb_d = "d_fb_div"
    L += dco_lines(p, "d_div_rst", "dco_m", "0", b.t_div2, b.t_divp, tres, t_logic=1.5e-12, fb=fb_d)
    # fb crosses half swing 0.5 ps after its digital edge, then the logic's bridge
    L += [f"Alg_fb {fb_d} d_fb lg_fb", ".model lg_fb d_buffer(rise_delay=1.5p fall_delay=1.5p)",
          # div_rst: half way up the logic's 10 ps ramp, then the divider's bridge
          f"Adv_rst d_o{DOUT['div_rst'][0]} d_div_rst dv_rst",
          ".model dv_rst d_buffer(rise_delay=6p fall_delay=6p)"]
    L += detector_lines(fb_d, b.t_dec, b.flip, ref_digital="d_ref_x", early_analog=False)
    # early: half way up its 1 ps ramp, then the logic's bridge
    L += ["Alg_early d_early_pd d_early lg_early",
          ".model lg_early d_buffer(rise_delay=1.5p fall_delay=1.5p)"]
    L += logic_lines(vvp, s.ratio, s.band, s.fine, fine="code", fine_frac=s.fine_frac,
                     force_gear=s.force_gear, digital=("ref", "early", "fb", "rst_n"))
    probes = ["d_ref", "d_fb", "d_early_pd", "d_rst_n"] + \
        [f"d_o{DOUT['lock'][0]}", f"d_o{DOUT['div_rst'][0]}", f"d_o{DOUT['lol'][0]}",
         f"d_o{DOUT['slip'][0]}"] + \
        [f"d_o{DOUT['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{DOUT['code'][0] + i}" for i in range(8)] + \
        [f"d_o{DOUT['band'][0] + i}" for i in range(6)]
    after = f"eprvcd {' '.join(probes)} > loop.vcd"
    # Keep one analog vector: a long run would hold every node a step
    L.append(".save v(vreg)")
    stops = [T_REF0 + k * T_REF for k in range(progress_every, n_ref, progress_every)] \
        if progress_every else None
    # The DCO bounds the step at the edges a bridge reads; 1 ns only keeps a stopped DCO sampled
    L.append(spice.tran_control("50p", f"{t_stop:.6e}", "0", "1n", after=after, progress=stops))
    L.append(".end")
    return "\n".join(L) + "\n", fb_d


def simulate(b: Blocks, s: Start, folder: Path, n_ref: int, name: str = "loop",
             progress_every: int = 0, kind: str | None = None) -> dict:
    """Run the model and read its cycles: measure.cycles' record plus steps and wall_s.
    The run's VCD is NAME.vcd in FOLDER; its cost counts under KIND (default NAME)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_osdi(folder)
    vvp = build_vvp(folder, RTL)
    (folder / f"{name}_ref.txt").write_text(ref_edges(n_ref + 1, s.shift_edge, s.shift, s.jitter, s.t_rst))
    text, _ = deck(b, s, osdi, vvp, n_ref, progress_every=progress_every, ref_file=f"{name}_ref.txt")
    text = text.replace("> loop.vcd", f"> {name}.vcd")
    t0 = time.time()
    log = spice.run(text, folder, name, progress=bool(progress_every), kind=kind)
    wall = time.time() - t0
    fig = spice.figures(log)
    ev = measure.read_vcd(folder / f"{name}.vcd")
    rec = measure.cycles(ev, ref="d_ref", fb="d_fb", early="d_early_pd", rst="d_rst_n",
                         lock=f"d_o{DOUT['lock'][0]}",
                         code=[f"d_o{DOUT['code'][0] + i}" for i in range(8)],
                         gear=[f"d_o{DOUT['gear'][0] + i}" for i in range(2)])
    rec["steps"] = int(fig.get("tran_steps", 0))
    rec["wall_s"] = wall
    return rec


# ---------------------------------------------------------------- the loop bench's start
RST_RISE = 0.5e-9           # s: rst_n rises before the first reference edge, as on transistors
RELEASE_EDGE = 3            # the logic releases the divider after reference edge 3
LOCK_WINDOW = 32            # reference cycles the lock rule judges


def first_judged(rec: dict, release_edge: int = RELEASE_EDGE) -> int:
    """The first cycle after the divider's release with an fb edge near ref."""
    seen = np.flatnonzero(~np.isnan(rec["fb_to_ref"][release_edge + 1:]))
    if len(seen) == 0:
        raise spice.BenchError("no fb edge near a reference edge after the divider's release")
    return release_edge + 1 + int(seen[0])


def fitted_start(params: dict, band: int, fine: int, fine_frac: int, tap: int,
                 f_start: float | None = None, force_gear: int | None = 2, ratio: int = 24,
                 vreg_wave: tuple | None = None, vreg_start: float | None = None) -> tuple[Blocks, Start]:
    """The blocks and start of run_fitted (its arguments of the same names)."""
    if tap != params["tap"]:
        raise spice.BenchError(f"the fit is at tap {params['tap']}, the start at tap {tap}")
    b = fitted_blocks(params, ratio)
    code = fine + fine_frac / 64

    # Drive vreg with the regulator's waveform, centred where f_start was measured
    if vreg_wave is not None:
        if vreg_start is None or f_start is None:
            raise spice.BenchError("a vreg waveform needs f_start and the vreg it was measured at")
        if b.dco["kv"] <= 0:
            raise spice.BenchError("a vreg waveform needs the fit's kv; this fit holds vreg")
        b = replace(b, vreg=float(vreg_start), vreg_wave=vreg_wave)
    if f_start is not None:
        b = centred(b, band, code, f_start)
    s = Start(ratio=ratio, band=band, fine=fine, fine_frac=fine_frac, force_gear=force_gear,
              t_rst=RST_RISE)
    return b, s


def natural_phase(b: Blocks, s: Start, folder: Path, phase_start: float, name: str,
                  kind: str | None = None) -> dict:
    """The divider's natural phase at the first judged edge of start S: two dry runs to
    just past the release, the second with the reference moved for PHASE_START. Returns
    the first judged cycle (edge), the natural phase (s), steps and wall_s."""
    # A second dry run with the reference moved corrects the first: the logic's code
    # update moves with the reference edge, and with it fb's first judged edge (2 ps for
    # a 0.3 ns move at tt).
    dry = simulate(b, s, folder, RELEASE_EDGE + 4, name=f"{name}_dry", kind=kind)
    k = first_judged(dry)
    natural = float(dry["fb_to_ref"][k])
    s = replace(s, shift=phase_start - natural, shift_edge=k)
    dry2 = simulate(b, s, folder, RELEASE_EDGE + 4, name=f"{name}_dry2", kind=kind)
    return dict(edge=k, natural=float(dry2["fb_to_ref"][k]) - s.shift,
                steps=dry["steps"] + dry2["steps"], wall_s=dry["wall_s"] + dry2["wall_s"])


def run_fitted(params: dict, folder: Path, band: int, fine: int, fine_frac: int, tap: int,
               phase_start: float, cycles: int, f_start: float | None = None,
               force_gear: int | None = 2, ratio: int = 24, name: str = "model",
               jitter=None, vreg_wave: tuple | None = None, vreg_start: float | None = None,
               step: tuple[int, float] | None = None, kind: str | None = None,
               start: dict | None = None) -> dict:
    """The fitted model started as the transistor loop is: the logic forced into
    FORCE_GEAR from fine code FINE + FINE_FRAC/64 at BAND, vreg at the fit's tap (TAP
    must be it), the reference moved so that the first judged cycle's fb-to-ref time is
    PHASE_START (s), then CYCLES reference cycles. F_START (Hz), when given, is the
    transistor ring's measured frequency at that code: f00 is centred on it, the rest
    as fitted. Two dry runs to just past the release give the divider's natural phase.
    JITTER (s, one value a reference edge from edge 0) moves the reference edges. STEP =
    (K, S) moves the reference S later from the Kth cycle after the first judged one on.
    VREG_WAVE (t s, V), when given, drives the DCO's vreg from the same time origin (the
    transistor loop's regulator output), with the fit's kv; VREG_START (V) is then the
    vreg at which F_START was measured, where f00 is centred. KIND names the runs' cost
    (the dry runs' is "start"). START, another run's "start" from the same arguments but
    CYCLES, JITTER, STEP and NAME, stands in for the dry runs.

    Returns per-cycle fb_to_ref, e, code, gear, lock from the first judged cycle on,
    phase_start (s), lock_cycle (None if lock never rose), lock_ppm (the window that
    raised lock, need_lock False, as on transistors), start (the dry runs' natural_phase),
    steps and wall_s."""
    b, s = fitted_start(params, band, fine, fine_frac, tap, f_start, force_gear, ratio, vreg_wave,
                        vreg_start)

    # Find the divider's natural phase at the first judged edge
    own = start is None
    if own:
        start = natural_phase(b, s, folder, phase_start, name, kind and "start")
    k, natural = start["edge"], start["natural"]

    # Move the reference from that edge on, then run
    if step is not None:
        moved = np.zeros(k + cycles + 4)
        if jitter is not None:
            m = min(len(moved), len(jitter))
            moved[:m] = np.asarray(jitter, float)[:m]
        moved[k + step[0]:] += step[1]
        jitter = moved
    s = replace(s, shift=phase_start - natural, shift_edge=k, jitter=jitter)
    rec = simulate(b, s, folder, k + cycles, name=name, progress_every=max(50, cycles // 8), kind=kind)
    k = first_judged(rec)
    out = {key: np.asarray(rec[key])[k:] for key in ("t_ref", "fb_to_ref", "e", "code", "gear", "lock")}
    out["phase_start"] = float(rec["fb_to_ref"][k])
    n = len(out["lock"]) - 1          # the last decision lies past the end of the run
    lc = measure.lock_cycle(out["lock"][:n])
    out["lock_cycle"] = lc
    out["lock_ppm"] = None if lc is None else measure.lock_ppm(out, lc, ratio, T_REF, LOCK_WINDOW,
                                                               need_lock=False)
    out["natural"] = natural
    out["shift"] = s.shift
    out["start"] = start
    out["steps"] = rec["steps"] + (start["steps"] if own else 0)
    out["wall_s"] = rec["wall_s"] + (start["wall_s"] if own else 0)
    return out


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ratio", type=int, default=24)
    ap.add_argument("--cycles", type=int, default=300, help="ref cycles before any step")
    ap.add_argument("--step-ps", type=float, default=0.0, help="ref phase step after lock")
    ap.add_argument("--hold", type=int, default=500, help="ref cycles run after the step")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--fit", default=None, help="fit.json of model/fit.py (default: placeholders)")
    ap.add_argument("--vtrim", type=int, default=3, help="placeholders only: the ideal tap, 0..4")
    ap.add_argument("--offset-units", type=float, default=0.0,
                    help="added to the trimmed fine code before rounding")
    ap.add_argument("--fm-sigma", type=float, default=0.0, help="white FM rms (off: 0)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--label", default=None)
    args = ap.parse_args()

    label = args.label or (f"n{args.ratio}" + (f"_step{args.step_ps:g}" if args.step_ps else ""))
    folder = ROOT / "build/run/model" / label
    if args.fit:
        import fit
        b = fitted_blocks(fit.load(Path(args.fit)), args.ratio)
    else:
        b = placeholder_blocks(args.corner, args.vtrim)
    band, fine, resid = trimmed_start(b.dco, b.vreg, args.ratio, args.offset_units)
    step_cycle = args.cycles if args.step_ps else None
    n_ref = args.cycles + (args.hold if args.step_ps else 0)
    s = Start(ratio=args.ratio, band=band, fine=fine, shift=args.step_ps * 1e-12,
              shift_edge=step_cycle, fm_sigma=args.fm_sigma, seed=args.seed)
    print(f"model: N = {args.ratio}, {b.source}, band {band}, fine {fine}, {n_ref} cycles", flush=True)
    rec = simulate(b, s, folder, n_ref, progress_every=100)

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
    spice.emit("steps", rec["steps"], "{:.0f}")
    spice.emit("wall_s", rec["wall_s"], "{:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)
