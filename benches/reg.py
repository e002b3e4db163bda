"""lartic_reg bench: DC taps, own power, headroom, PSRR with the DCO load, supply step,
settling, en.

Usage: python3 benches/reg.py [--label NAME] [dc] [psrr] [step] [case3] [settle] [en]
(no part: all)

Each part writes plain ngspice decks into build/run/lartic_reg/dev/[NAME/]<corner>/ (or
$SIGNOFF_DIR) and prints figures as `name = value`. The regulator read is
analog/lartic_reg.sp, or $LARTIC_REG while a new version is tried (never under signoff).
Taps are vtrim = 0..4 on vtrim0..vtrim2, vreg = vdd*(0.68 + 0.04*vtrim) (spice.TAPS).

  dc      every corner: vreg at each of the five taps (reg.vreg_tap<k>_<c>, V) and its
          error from vdd*(0.68 + 0.04*k) (reg.err_mv_tap<k>_<c>, mV); own power with the
          load current subtracted, worst tap (reg.reg_power_mw_<c>, worst corner
          reg.reg_power_mw; typical-corner taps also as reg.vreg_tap<k>); power and vreg
          with en low; the DC headroom at the ss trough (the reference holds its 0.665 V
          value, tau_ref >> 10 ns, so vdd - 20 mV - vreg(top tap)).
          Load: I = 0.56 mA*(vreg/0.5586 V)^2.2, i.e. 0.56 mA at 0.5586 V with dI/dV = 2.2 mS,
          the ring DCO's current and slope at ss, top tap, band 0 as first measured, and none
          at 0 V; the psrr part prints the real DCO's current beside it.
  psrr    ss, top tap: AC PSRR at 100 MHz with that load (vdd 0.665 V); then the
          transient with the real DCO and buffer: 20 mV peak 100 MHz sine on vdd from the
          0.665 V operating point (the trough is 0.645 V), band 0 fine 0 and band 32 fine 0
          (a line at vdd leaves its capacitor off); 100 MHz part of vreg by a DFT over 6
          settled ripple cycles: reg.psrr_db_100mhz_band<b>, reg.psrr_db_100mhz (the worse),
          reg.headroom_v (the least of vdd - vreg, both averaged over 0.5 ns to take out the
          ring's ripple), reg.dco_ma_band<b> (the DCO's mean current).
  step    every corner, top tap, the load above: vdd stepped +-35 mV in 50 ps from the
          settled operating point, 1.2 us. vreg's move less what the reference filter alone
          gives, A (1 - exp(-t/tau_ref)) with A from the settled vreg at both supplies:
          at 10 ns (reg.step_<up|down>_<c>_at_once_mv, the loop's finite gain) and its growth
          from 10 ns to 1 us (reg.step_<up|down>_<c>_bias_mv: a bias path faster than
          tau_ref shows here; the first cut's 100 ns bias filters gave about 2.9 mV).
  case3   ss (passives +20 %): en at t=0 with byp=1 on tap 0, tap 0 -> 4 -> 2, byp falling,
          then ripple with byp=0.
  settle  every corner: en at t=0 with byp=0, top tap: time for vreg to come within e^-5 of
          its final value, in tau_ref of that corner (<= 5).
  en      ff (-40 C): en rising in 20 ps, 100 ps, 500 ps and 2 ns with byp=1, tap 0: vreg
          reached after 0.6 us.
At ff, -40 C, ngspice can abort on the en edge ("timestep too small", node x1.enb) after a run
of doubling steps lands on a bad point. The step is bounded at 5 ps over every en edge: the
en part throughout, the settle part in a 2 ns first run whose end state (wrnodev) starts the
long run; see doc/blocks/reg.md.
"""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

REG = Path(os.environ.get("LARTIC_REG", spice.ROOT / "analog/lartic_reg.sp")).resolve()
TAPS = spice.TAPS
TOP = TAPS[-1]
FRAC = [spice.tap_ratio(k) for k in TAPS]
R_F, C_F = 3.8e6, 2.15e-12          # the reference filter, as analog/lartic_reg.sp sizes it
I0, V0, ALPHA = 0.56e-3, 0.5586, 2.2   # DCO load: 0.56 mA at 0.5586 V, dI/dV = 2.2 mS
F_RIP, A_RIP = 100e6, 0.020         # supply ripple: 20 mV peak at 100 MHz
CORNERS = ("tt_0p70_25c", "ss_0p665_125c", "ff_0p735_m40c")


LABEL = ""                          # --label: a run folder of its own, while designing


def folder_for(corner: str) -> Path:
    """The run folder of a corner: build/run/lartic_reg/<dev>/[LABEL/]CORNER, or $SIGNOFF_DIR."""
    return spice.run_dir("lartic_reg", "/".join(x for x in (LABEL, corner) if x))


def reg_only() -> str:
    net = os.environ.get("SIGNOFF_NETLIST")
    return f".include {net}\n" if net else f".include {REG}\n"


def with_dco() -> str:
    """Regulator, DCO and buffer: signoff's netlist, else analog/ with REG for the regulator."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        return f".include {net}\n"
    return "".join(f".include {REG if p.name == 'lartic_reg.sp' else p}\n"
                   for p in sorted((spice.ROOT / "analog").glob("lartic_*.sp"))
                   if p.name != spice.TOP.name)


def dcoload() -> str:
    """The ring DCO as a load: I = I0*(v/V0)^ALPHA: 0.56 mA at 0.5586 V with
    dI/dV = 2.2 mS (measured at ss, top tap, band 0), and no current at 0 V."""
    return (f"BL vreg 0 I = {I0}*pow(max(v(vreg), 0)/{V0}, {ALPHA})   $ DCO load (see the docstring)\n")


def trims(k: int) -> str:
    """Sources Vt0..Vt2 holding the tap lines at tap K (a one at the parameter vdd)."""
    return "\n".join(spice.tap_lines(k, "vdd")) + "\n"


def reg_line() -> str:
    return f"X1 vdd 0 en byp {spice.tap_nets()} vreg lartic_reg\n"


def tap_pwl(sched: list[tuple[float, int]], vd: float, edge: float) -> str:
    """Sources Vt0..Vt2 stepping the tap lines through SCHED, (time, tap) from 0."""
    out = []
    for i in range(spice.TAP_BITS):
        pts, last = [], None
        for t, k in sched:
            lvl = vd if (spice.tap_code(k) >> i) & 1 else 0
            if last is None:
                pts.append(f"0 {lvl}")
            elif lvl != last:
                pts.append(f"{t:.6g} {last} {t + edge:.6g} {lvl}")
            last = lvl
        out.append(f"Vt{i} vtrim{i} 0 PWL({' '.join(pts)})")
    return "\n".join(out) + "\n"


def dft_amp(t, v, f, t0, t1):
    """Amplitude of the F component of V over [t0, t1] (a whole number of periods)."""
    tt = np.linspace(t0, t1, 8000, endpoint=False)
    vv = np.interp(tt, t, v)
    return 2 * abs(np.mean(vv * np.exp(-2j * math.pi * f * tt)))


def read(path: Path):
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1::2]


def mavg(t, v, w, dt=2e-12):
    """Moving average of V over W seconds on a uniform grid of DT."""
    tt = np.arange(t[0], t[-1], dt)
    vv = np.interp(tt, t, v)
    n = max(1, int(round(w / dt)))
    return tt, np.convolve(vv, np.ones(n) / n, mode="same")


# ---------------------------------------------------------------- DC
def dc() -> None:
    pw = {}
    for name in CORNERS:
        c = spice.corner(name)
        folder = folder_for(name)
        ctl = ["op", "let pon = -i(Vdd)*vdd_v", "echo \"p_en_low = $&pon\"",
               "let voff = v(vreg)", "echo \"vreg_en_low = $&voff\"",
               f"alter Ven dc={c['vdd']}"]
        for k in TAPS:
            ctl += [spice.tap_alters(k, c["vdd"]), "op",
                    f"let v{k} = v(vreg)", f"let p{k} = (-i(Vdd) - {I0}*(v(vreg)/{V0})^{ALPHA})*vdd_v",
                    f"echo \"vreg_tap{k} = $&v{k}\"", f"echo \"pown_tap{k} = $&p{k}\""]
        deck = (f"* lartic_reg DC: vreg at each tap, own power ({name})\n"
                + spice.header(c) + reg_only() +
                "Vdd vdd 0 {vdd}\nVen en 0 0\nVbyp byp 0 0\n" + trims(0) +
                reg_line() + dcoload() +
                ".control\nset noaskquit\n" + f"let vdd_v = {c['vdd']}\n" +
                "\n".join(ctl) + "\n.endc\n.end\n")
        fig = spice.figures(spice.run(deck, folder, "dc"))
        cn = name.split("_")[0]
        v = [spice.need(fig, f"vreg_tap{k}")[0] for k in TAPS]
        for k in TAPS:
            spice.emit(f"reg.vreg_tap{k}_{cn}", v[k], "{:.4f}")
            spice.emit(f"reg.err_mv_tap{k}_{cn}", 1e3 * (v[k] - c["vdd"] * FRAC[k]), "{:.2f}")
        pw[cn] = 1e3 * max(spice.need(fig, f"pown_tap{k}")[0] for k in TAPS)
        spice.emit(f"reg.reg_power_mw_{cn}", pw[cn], "{:.4f}")
        if cn == "tt":
            for k in TAPS:
                spice.emit(f"reg.vreg_tap{k}", v[k], "{:.4f}")
        spice.emit(f"reg.p_en_low_uw_{cn}", 1e6 * spice.need(fig, "p_en_low")[0], "{:.3f}")
        spice.emit(f"reg.vreg_en_low_mv_{cn}", 1e3 * spice.need(fig, "vreg_en_low")[0], "{:.3f}")
        if cn == "ss":
            spice.emit("reg.headroom_dc_ss_trough_v", c["vdd"] - A_RIP - v[TOP], "{:.4f}")
    spice.emit("reg.reg_power_mw", max(pw.values()), "{:.4f}")


# ---------------------------------------------------------------- PSRR
def psrr_tran_deck(c: dict, band: int) -> str:
    vd = c["vdd"]
    # A line at vss switches its capacitor on, at vdd off (lartic_dco): BAND, fine 0
    bands = " ".join("0" if (band >> i) & 1 else "vdd" for i in range(6))
    fine = " ".join(["vdd"] * 128)
    vreg = vd * FRAC[TOP]
    t0, ncyc = 2e-9, 8
    tstop = t0 + ncyc / F_RIP
    return (f"* lartic_reg PSRR with the DCO at ss, top tap, band {band} fine 0: "
            "20 mV 100 MHz on vdd\n" + spice.header(c) + with_dco() +
            f"Vdd vdd 0 SIN({vd} {A_RIP} {F_RIP} {t0})\nVen en 0 {vd}\nVbyp byp 0 0\n"
            + trims(TOP) + reg_line() +
            "Vmd vreg vreg_dco 0            $ DCO current\n"
            f"Xdco vreg_dco 0 {bands} {fine} ring lartic_dco\n"
            "Xbuf vreg vdd 0 ring root tap lartic_buf\n"
            "Croot root 0 {20f*cap_scale}   $ clock root\n"
            "Ctap tap 0 {2f*cap_scale}      $ divider clock inputs\n"
            "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node\n"
            # Seed the ring near its metastable point and shunt every node, as the dco bench
            # does: with the bank's lines off the operating point failed at the first step
            + f".nodeset v(vreg)={vreg:.3f} v(ring)={vreg / 2:.3f} v(xdco.n1)={vreg / 2:.3f} "
            f"v(xdco.n2)={vreg / 2:.3f}\n.option rshunt=1e10\n"
            + spice.tran_control("1p", f"{tstop:.4g}", maxstep="2p",
                                 after=f"wrdata psrr_b{band}.txt v(vreg) v(vdd) v(root) i(Vmd)")), t0, tstop


def psrr() -> None:
    c = spice.corner("ss_0p665_125c")
    folder = folder_for(c["name"])
    vd = c["vdd"]
    deck = (f"* lartic_reg AC PSRR at ss, top tap, DCO load model\n" + spice.header(c) + reg_only() +
            f"Vdd vdd 0 dc {vd} ac 1\nVen en 0 {vd}\nVbyp byp 0 0\n" + trims(TOP) + reg_line()
            + dcoload() +
            ".control\nset noaskquit\nop\nac dec 20 1e4 1e10\nlet psrr = -db(v(vreg))\n"
            "meas ac psrr_100m find psrr at=1e8\nmeas ac psrr_10m find psrr at=1e7\n"
            "meas ac psrr_1m find psrr at=1e6\n.endc\n.end\n")
    fig = spice.figures(spice.run(deck, folder, "psrr_ac"))
    for tag in ("100m", "10m", "1m"):
        spice.emit(f"reg.psrr_ac_{tag}_db", spice.need(fig, f"psrr_{tag}")[0], "{:.2f}")
    # transients with the real DCO, two at a time at most
    import concurrent.futures as cf
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        for band in (0, 32):
            d, t0, tstop = psrr_tran_deck(c, band)
            jobs[band] = (ex.submit(spice.run, d, folder, f"psrr_b{band}"), t0, tstop)
        worst, head = 1e9, 1e9
        for band, (fut, t0, tstop) in jobs.items():
            fut.result()
            t, v = read(folder / f"psrr_b{band}.txt")
            a0, a1 = t0 + 2 / F_RIP, tstop
            ar = dft_amp(t, v[:, 0], F_RIP, a0, a1)
            av = dft_amp(t, v[:, 1], F_RIP, a0, a1)
            db = 20 * math.log10(av / ar)
            m = (t >= a0)
            ups = np.nonzero((v[m, 2][:-1] < vd / 2) & (v[m, 2][1:] >= vd / 2))[0]
            if len(ups) < 3:
                raise spice.BenchError(f"psrr_b{band}: {len(ups)} rising edges at the root: the ring did not run")
            fr = (len(ups) - 1) / (t[m][ups[-1]] - t[m][ups[0]])
            tt, vr = mavg(t, v[:, 0], 0.5e-9)
            _, vdd = mavg(t, v[:, 1], 0.5e-9)
            k = (tt >= a0) & (tt <= a1 - 1e-9)
            hr = (vdd[k] - vr[k]).min()
            spice.emit(f"reg.psrr_db_100mhz_band{band}", db, "{:.2f}")
            spice.emit(f"reg.vreg_rip_100m_mv_band{band}", 1e3 * ar, "{:.3f}")
            spice.emit(f"reg.headroom_v_band{band}", hr, "{:.4f}")
            spice.emit(f"reg.dco_ghz_band{band}", 1e-9 * fr, "{:.3f}")
            spice.emit(f"reg.dco_ma_band{band}", 1e3 * float(np.mean(np.interp(
                np.linspace(a0, a1, 8000, endpoint=False), t, v[:, 3]))), "{:.3f}")
            worst, head = min(worst, db), min(head, hr)
    spice.emit("reg.psrr_db_100mhz", worst, "{:.2f}")
    spice.emit("reg.headroom_v", head, "{:.4f}")


# ---------------------------------------------------------------- supply step
STEP_DV, STEP_AT, STEP_STOP = 0.035, 20e-9, 1.2e-6


def step_deck(c: dict, dv: float) -> str:
    v0, t = c["vdd"], STEP_AT
    return (f"* lartic_reg supply step {dv * 1e3:+.0f} mV at ({c['name']}), top tap, DCO load model\n"
            + spice.header(c) + reg_only() +
            f"Vdd vdd 0 PWL(0 {v0} {t:.6g} {v0} {t + 50e-12:.6g} {v0 + dv})\n"
            f"Ven en 0 {v0}\nVbyp byp 0 0\n" + trims(TOP) + reg_line() + dcoload() +
            spice.tran_control("10p", f"{STEP_STOP:.4g}", maxstep="200p",
                               after=f"wrdata step_{'up' if dv > 0 else 'down'}.txt v(vreg)\n"
                                     f"alter Vdd dc={v0 + dv}\nop\nlet v_after = v(vreg)\n"
                                     'echo "vreg_settled_after = $&v_after"'))


def step() -> None:
    import concurrent.futures as cf
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        for name in CORNERS:
            c = spice.corner(name)
            folder = folder_for(name)
            for dv in (STEP_DV, -STEP_DV):
                tag = "up" if dv > 0 else "down"
                jobs[(name, tag)] = (ex.submit(spice.run, step_deck(c, dv), folder, f"step_{tag}"), c, folder, dv)
        for (name, tag), (fut, c, folder, dv) in jobs.items():
            fig = spice.figures(fut.result())
            t, v = read(folder / f"step_{tag}.txt")
            tau = R_F * C_F * c["params"]["res_scale"] * c["params"]["cap_scale"]
            pre = v[(t > STEP_AT - 5e-9) & (t <= STEP_AT), 0].mean()
            total = spice.need(fig, "vreg_settled_after")[0] - pre
            x = t - STEP_AT
            r = v[:, 0] - pre - total * (1 - np.exp(-np.clip(x, 0, None) / tau))

            def at(u):
                k = (x > u - 1e-9) & (x <= u + 1e-9)
                return float(r[k].mean())
            cn = name.split("_")[0]
            d = f"reg.step_{tag}_{cn}"
            spice.emit(f"{d}_total_mv", 1e3 * total, "{:.3f}")
            spice.emit(f"{d}_at_once_mv", 1e3 * at(10e-9), "{:.3f}")
            spice.emit(f"{d}_bias_mv", 1e3 * (at(1e-6) - at(10e-9)), "{:.3f}")
            for u in (100e-9, 1e-6):
                spice.emit(f"{d}_vreg_at_{u * 1e9:.0f}ns_mv", 1e3 * float(
                    v[(x > u - 1e-9) & (x <= u + 1e-9), 0].mean() - pre), "{:.3f}")
                spice.emit(f"{d}_ref_at_{u * 1e9:.0f}ns_mv", 1e3 * total * (1 - math.exp(-u / tau)), "{:.3f}")


# ---------------------------------------------------------------- case 3
def settle_time(t, v, t_from, t_to, tol):
    """Time after T_FROM at which V stays within TOL of its mean over the last 20 ns."""
    m = (t >= t_from) & (t <= t_to - 5e-9)
    final = v[(t > t_to - 25e-9) & (t <= t_to - 5e-9)].mean()
    bad = np.nonzero(np.abs(v[m] - final) > tol)[0]
    ts = t[m][bad[-1]] if len(bad) else t_from
    return ts - t_from, final


def case3() -> None:
    c = spice.corner("ss_0p665_125c")
    folder = folder_for(c["name"])
    vd = c["vdd"]
    # en at 0 (tap 0, byp 1); the top tap at 0.6 us; tap 2 at 1.2 us; byp falls at 1.8 us;
    # ripple on from 2.1 us; stop at 2.5 us. Load: the linear load plus a zero-mean
    # +-0.4 mA 6 GHz square current (the ring's pulses).
    # Tap 2 (0.76) ends it, as tap 1 of the four-tap cut did: at 0.72 and below at ss the
    # ring's 6 GHz pulses drive vset down once byp falls, about 1.2 mV/us at this 10 ps step
    # and 0.4 mV/us at 2 ps (mostly the step's, doc/blocks/reg.md)
    t_top, t_t1, t_bf, t_rp, tstop = 0.6e-6, 1.2e-6, 1.8e-6, 2.1e-6, 2.5e-6
    e = 20e-12
    per = 1 / 6e9
    deck = ("* lartic_reg case 3 at ss, passives +20 %: byp=1 start-up and tap changes, "
            "byp handover, ripple with byp=0\n" + spice.header(c) + reg_only() +
            f"Vdd vdd 0 SIN({vd} {A_RIP} {F_RIP} {t_rp})\n"
            f"Ven en 0 PWL(0 0 {e} {vd})\n"
            f"Vbyp byp 0 PWL(0 {vd} {t_bf} {vd} {t_bf + e} 0)\n"
            + tap_pwl([(0.0, 0), (t_top, TOP), (t_t1, 2)], vd, e) + reg_line() + dcoload() +
            f"IL vreg 0 PULSE(-0.4m 0.4m 0 {per / 20:.4g} {per / 20:.4g} "
            f"{per / 2 - per / 20:.4g} {per:.4g})   $ ring current pulses, zero mean\n" +
            spice.tran_control("2p", f"{tstop:.4g}", maxstep="10p",
                               after="wrdata case3.txt v(vreg) v(x1.vset)"))
    spice.run(deck, folder, "case3")
    t, v = read(folder / "case3.txt")
    tt, va = mavg(t, v[:, 0], 1e-9, 5e-12)          # six 6 GHz periods
    for name, a, b in (("en", 0.0, t_top), (f"tap0to{TOP}", t_top, t_t1), (f"tap{TOP}to2", t_t1, t_bf)):
        ts, fin = settle_time(tt, va, a, b, 1e-3)
        if ts > b - a - 30e-9:
            raise spice.BenchError(f"case3: vreg not within 1 mV after {name} before the next event")
        spice.emit(f"reg.case3_settle_ns_{name}", 1e9 * ts, "{:.1f}")
        spice.emit(f"reg.case3_vreg_{name}", fin, "{:.4f}")
    before = va[(tt > t_bf - 25e-9) & (tt < t_bf - 5e-9)].mean()
    after = va[(tt > t_bf) & (tt < t_rp - 5e-9)]
    spice.emit("reg.case3_handover_step_mv", 1e3 * np.abs(after - before).max(), "{:.3f}")
    a0 = t_rp + 10e-9
    a1 = a0 + math.floor((tstop - a0) * F_RIP) / F_RIP
    spice.emit("reg.case3_vset_rip_100m_uv", 1e6 * dft_amp(t, v[:, 1], F_RIP, a0, a1), "{:.2f}")
    spice.emit("reg.case3_vreg_rip_100m_mv", 1e3 * dft_amp(t, v[:, 0], F_RIP, a0, a1), "{:.3f}")


# ---------------------------------------------------------------- settling after en
EN_RUN = 2e-9          # the en edge's own run, at a 5 ps step


def settle_decks(name: str):
    """Two decks: the en edge (100 ps) over EN_RUN at a 5 ps step, writing its end state;
    then from that state the rest of 8 tau_ref at a 2 ns step."""
    c = spice.corner(name)
    tau = R_F * C_F * c["params"]["res_scale"] * c["params"]["cap_scale"]
    tstop = 8 * tau
    common = (spice.header(c) + reg_only() + "Vbyp byp 0 0\n" + trims(TOP) + reg_line() + dcoload())
    edge = (f"* lartic_reg settling after en with byp=0, top tap ({name}): the en edge\n" + common
            + f"Vdd vdd 0 {{vdd}}\nVen en 0 PWL(0 0 100p {c['vdd']})\n"
            + spice.tran_control("1p", f"{EN_RUN:.4g}", maxstep="5p",
                                 after="wrdata settle_edge.txt v(vreg)\nwrnodev settle_ic.txt"))
    rest = (f"* lartic_reg settling after en with byp=0, top tap ({name}): from {EN_RUN * 1e9:g} ns on\n"
            + common + f"Vdd vdd 0 {{vdd}}\nVen en 0 {c['vdd']}\n"
            ".include settle_ic.txt              $ the en edge run's end state\n"
            + spice.tran_control("10p", f"{tstop - EN_RUN:.4g}", maxstep="2n",
                                 after="wrdata settle.txt v(vreg)"))
    return edge, rest, tau


def settle_one(name: str, folder: Path):
    edge, rest, tau = settle_decks(name)
    spice.run(edge, folder, "settle_edge")
    spice.run(rest, folder, "settle")
    t0, v0 = read(folder / "settle_edge.txt")
    t1, v1 = read(folder / "settle.txt")
    return np.concatenate([t0, t1 + EN_RUN]), np.concatenate([v0[:, 0], v1[:, 0]]), tau


def settle() -> None:
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {name: ex.submit(settle_one, name, folder_for(name)) for name in CORNERS}
        for name, fut in futs.items():
            t, v, tau = fut.result()
            fin = v[t > 7.5 * tau].mean()
            cn = name.split("_")[0]
            bad = np.nonzero(np.abs(v - fin) > math.exp(-5) * fin)[0]
            ts = t[bad[-1]] if len(bad) else 0.0
            bad1 = np.nonzero(np.abs(v - fin) > 1e-3)[0]
            spice.emit(f"reg.tau_ref_us_{cn}", 1e6 * tau, "{:.2f}")
            spice.emit(f"reg.settle_en_us_e5_{cn}", 1e6 * ts, "{:.2f}")
            spice.emit(f"reg.settle_en_us_1mv_{cn}", 1e6 * (t[bad1[-1]] if len(bad1) else 0.0), "{:.2f}")
            spice.emit(f"reg.settle_en_tau_{cn}", ts / tau, "{:.2f}")
            spice.emit(f"reg.vreg_final_{cn}", fin, "{:.4f}")


# ---------------------------------------------------------------- en at ff
def en() -> None:
    c = spice.corner("ff_0p735_m40c")
    folder = folder_for(c["name"])
    vd, tstop = c["vdd"], 0.6e-6
    for tr in (20e-12, 100e-12, 500e-12, 2e-9):
        tag = f"{tr * 1e12:.0f}ps"
        deck = (f"* lartic_reg en rising in {tag} at ff, -40 C, byp=1, tap 0\n" + spice.header(c)
                + reg_only() + f"Vdd vdd 0 {{vdd}}\nVen en 0 PWL(0 0 {tr:.4g} {vd})\n"
                f"Vbyp byp 0 {vd}\n" + trims(0) + reg_line() + dcoload() +
                spice.tran_control("1p", f"{tstop:.4g}", maxstep="5p",
                                   after="let vend = v(vreg)[length(time)-1]\n"
                                         "echo \"vreg_end = $&vend\""))
        fig = spice.figures(spice.run(deck, folder, f"en_{tag}"))
        spice.emit(f"reg.en_ff_vreg_{tag}", spice.need(fig, "vreg_end")[0], "{:.4f}")


def main() -> None:
    global LABEL
    runs = {"dc": dc, "psrr": psrr, "step": step, "case3": case3, "settle": settle, "en": en}
    args = sys.argv[1:]
    if "--label" in args:
        i = args.index("--label")
        if i + 1 >= len(args):
            raise spice.BenchError("--label needs a name")
        LABEL = args[i + 1]
        del args[i:i + 2]
    parts = args or list(runs)
    unknown = [p for p in parts if p not in runs]
    if unknown:
        raise spice.BenchError(f"unknown part(s) {', '.join(unknown)}; known: {', '.join(runs)}")
    for p in parts:
        runs[p]()


if __name__ == "__main__":
    spice.main_guard(main)
