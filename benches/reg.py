"""lartic_reg bench: DC taps, own power, headroom, PSRR with the DCO load, settling, en.

Usage: python3 benches/reg.py [dc] [psrr] [case3] [settle] [en]     (no argument: all)

Each part writes plain ngspice decks into build/run/lartic_reg/<corner or dev>/ (or
$SIGNOFF_DIR) and prints figures as `name = value`. The regulator read is
analog/lartic_reg.sp, or $LARTIC_REG while a new version is tried (never under signoff).

  dc      every corner: vreg at each tap (reg.vreg_tap<k>_<c>, V) and its error from
          vdd*(0.72 + 0.04*k) (mV); own power with the load current subtracted, worst tap
          (reg.reg_power_mw_<c>, worst corner reg.reg_power_mw; typical-corner taps also as
          reg.vreg_tap<k>); power with en low; the DC headroom at the ss trough (the
          reference holds its 0.665 V value, tau_ref >> 10 ns, so vdd - 20 mV - vreg(tap 3)).
          Load: I = 0.56 mA*(vreg/0.5586 V)^2.2, i.e. 0.56 mA at 0.5586 V with dI/dV = 2.2 mS,
          the ring DCO's measured current and slope at ss, top tap, band 0 (ideal vreg at
          0.5586 and 0.5686 V; decks in build/run/lartic_reg2/load), and none at 0 V.
  psrr    ss, top tap: AC PSRR at 100 MHz with that load (vdd 0.665 V); then the
          transient with the real DCO and buffer: 20 mV peak 100 MHz sine on vdd from the
          0.665 V operating point (the trough is 0.645 V), band 0 fine 0 (the tap the DCO
          bench chooses at ss is the top one: f(band 0, fine 0) = 7.6 GHz there) and band 32
          fine 0; 100 MHz part of vreg by a DFT over 6 settled ripple cycles:
          reg.psrr_db_100mhz_band<b>, reg.psrr_db_100mhz (the worse), reg.headroom_v (the
          least of vdd - vreg, both averaged over 0.5 ns to take out the ring's ripple).
  case3   ss (passives +20 %): en at t=0 with byp=1 on tap 0, tap 0 -> 3 -> 1, byp falling,
          then ripple with byp=0.
  settle  every corner: en at t=0 with byp=0, tap 3: time for vreg to come within e^-5 of
          its final value, in tau_ref of that corner (<= 5).
  en      ff (-40 C): en rising in 20 ps, 100 ps, 500 ps and 2 ns with byp=1, tap 0: vreg
          reached after 0.6 us.
At ff, -40 C, ngspice can abort on the en edge ("timestep too small", node x1.enb) after a run
of doubling steps lands on a bad point, for this regulator and the first cut alike; it does
not when the step is bounded at 5 ps (the en part) or tstep is 10 ps (settle, where maxstep
is 2 ns); see doc/blocks/reg.md.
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
FRAC = [0.72 + 0.04 * k for k in range(4)]
R_F, C_F = 3.8e6, 2.15e-12          # the reference filter, as analog/lartic_reg.sp sizes it
I0, V0, ALPHA = 0.56e-3, 0.5586, 2.2   # DCO load: 0.56 mA at 0.5586 V, dI/dV = 2.2 mS
F_RIP, A_RIP = 100e6, 0.020         # supply ripple: 20 mV peak at 100 MHz
CORNERS = ("tt_0p70_25c", "ss_0p665_125c", "ff_0p735_m40c")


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
    return (f"Vt0 t0 0 {{{'vdd' if k & 1 else 0}}}\n"
            f"Vt1 t1 0 {{{'vdd' if k & 2 else 0}}}\n")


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
        folder = spice.run_dir("lartic_reg", name)
        ctl = ["op", "let pon = -i(Vdd)*vdd_v", "echo \"p_en_low = $&pon\"",
               "let voff = v(vreg)", "echo \"vreg_en_low = $&voff\"",
               f"alter Ven dc={c['vdd']}"]
        for k in range(4):
            ctl += [f"alter Vt0 dc={c['vdd'] if k & 1 else 0}",
                    f"alter Vt1 dc={c['vdd'] if k & 2 else 0}", "op",
                    f"let v{k} = v(vreg)", f"let p{k} = (-i(Vdd) - {I0}*(v(vreg)/{V0})^{ALPHA})*vdd_v",
                    f"echo \"vreg_tap{k} = $&v{k}\"", f"echo \"pown_tap{k} = $&p{k}\""]
        deck = (f"* lartic_reg DC: vreg at each tap, own power ({name})\n"
                + spice.header(c) + reg_only() +
                "Vdd vdd 0 {vdd}\nVen en 0 0\nVbyp byp 0 0\n" + trims(0) +
                "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n" + dcoload() +
                ".control\nset noaskquit\n" + f"let vdd_v = {c['vdd']}\n" +
                "\n".join(ctl) + "\n.endc\n.end\n")
        fig = spice.figures(spice.run(deck, folder, "dc"))
        cn = name.split("_")[0]
        v = [spice.need(fig, f"vreg_tap{k}")[0] for k in range(4)]
        for k in range(4):
            spice.emit(f"reg.vreg_tap{k}_{cn}", v[k], "{:.4f}")
            spice.emit(f"reg.err_mv_tap{k}_{cn}", 1e3 * (v[k] - c["vdd"] * FRAC[k]), "{:.2f}")
        pw[cn] = 1e3 * max(fig[f"pown_tap{k}"] for k in range(4))
        spice.emit(f"reg.reg_power_mw_{cn}", pw[cn], "{:.4f}")
        if cn == "tt":
            for k in range(4):
                spice.emit(f"reg.vreg_tap{k}", v[k], "{:.4f}")
        spice.emit(f"reg.p_en_low_uw_{cn}", 1e6 * fig["p_en_low"], "{:.3f}")
        spice.emit(f"reg.vreg_en_low_mv_{cn}", 1e3 * spice.need(fig, "vreg_en_low")[0], "{:.3f}")
        if cn == "ss":
            spice.emit("reg.headroom_dc_ss_trough_v", c["vdd"] - A_RIP - v[3], "{:.4f}")
    spice.emit("reg.reg_power_mw", max(pw.values()), "{:.4f}")


# ---------------------------------------------------------------- PSRR
def psrr_tran_deck(c: dict, band: int) -> str:
    vd = c["vdd"]
    fine = " ".join(["0"] * 128)
    bands = " ".join("vb5" if (i == 5 and band == 32) else "0" for i in range(6))
    t0, ncyc = 2e-9, 8
    tstop = t0 + ncyc / F_RIP
    return (f"* lartic_reg PSRR with the DCO at ss, top tap, band {band} fine 0: "
            "20 mV 100 MHz on vdd\n" + spice.header(c) + with_dco() +
            f"Vdd vdd 0 SIN({vd} {A_RIP} {F_RIP} {t0})\nVen en 0 {vd}\nVbyp byp 0 0\n"
            f"Vt0 t0 0 {vd}\nVt1 t1 0 {vd}\nVb5 vb5 0 {vd}\n"
            "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n"
            f"Xdco vreg 0 {bands} {fine} ring lartic_dco\n"
            "Xbuf vreg vdd 0 ring root tap lartic_buf\n"
            "Croot root 0 {20f*cap_scale}   $ clock root\n"
            "Ctap tap 0 {2f*cap_scale}      $ divider clock inputs\n"
            "Ikick 0 ring PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring node\n"
            + spice.tran_control("1p", f"{tstop:.4g}", maxstep="2p",
                                 after=f"wrdata psrr_b{band}.txt v(vreg) v(vdd) v(root)")), t0, tstop


def psrr() -> None:
    c = spice.corner("ss_0p665_125c")
    folder = spice.run_dir("lartic_reg", c["name"])
    vd = c["vdd"]
    deck = (f"* lartic_reg AC PSRR at ss, top tap, DCO load model\n" + spice.header(c) + reg_only() +
            f"Vdd vdd 0 dc {vd} ac 1\nVen en 0 {vd}\nVbyp byp 0 0\nVt0 t0 0 {vd}\nVt1 t1 0 {vd}\n"
            "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n" + dcoload() +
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
            fr = (len(ups) - 1) / (t[m][ups[-1]] - t[m][ups[0]]) if len(ups) > 2 else float("nan")
            tt, vr = mavg(t, v[:, 0], 0.5e-9)
            _, vdd = mavg(t, v[:, 1], 0.5e-9)
            k = (tt >= a0) & (tt <= a1 - 1e-9)
            hr = (vdd[k] - vr[k]).min()
            spice.emit(f"reg.psrr_db_100mhz_band{band}", db, "{:.2f}")
            spice.emit(f"reg.vreg_rip_100m_mv_band{band}", 1e3 * ar, "{:.3f}")
            spice.emit(f"reg.headroom_v_band{band}", hr, "{:.4f}")
            spice.emit(f"reg.dco_ghz_band{band}", 1e-9 * fr, "{:.3f}")
            worst, head = min(worst, db), min(head, hr)
    spice.emit("reg.psrr_db_100mhz", worst, "{:.2f}")
    spice.emit("reg.headroom_v", head, "{:.4f}")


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
    folder = spice.run_dir("lartic_reg", c["name"])
    vd = c["vdd"]
    # en at 0 (tap 0, byp 1); tap 3 at 0.6 us; tap 1 at 1.2 us; byp falls at 1.8 us;
    # ripple on from 2.1 us; stop at 2.5 us. Load: the linear load plus a zero-mean
    # +-0.4 mA 6 GHz square current (the ring's pulses).
    t_t3, t_t1, t_bf, t_rp, tstop = 0.6e-6, 1.2e-6, 1.8e-6, 2.1e-6, 2.5e-6
    e = 20e-12
    per = 1 / 6e9
    deck = ("* lartic_reg case 3 at ss, passives +20 %: byp=1 start-up and tap changes, "
            "byp handover, ripple with byp=0\n" + spice.header(c) + reg_only() +
            f"Vdd vdd 0 SIN({vd} {A_RIP} {F_RIP} {t_rp})\n"
            f"Ven en 0 PWL(0 0 {e} {vd})\n"
            f"Vbyp byp 0 PWL(0 {vd} {t_bf} {vd} {t_bf + e} 0)\n"
            f"Vt0 t0 0 PWL(0 0 {t_t3} 0 {t_t3 + e} {vd})\n"
            f"Vt1 t1 0 PWL(0 0 {t_t3} 0 {t_t3 + e} {vd} {t_t1} {vd} {t_t1 + e} 0)\n"
            "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n" + dcoload() +
            f"IL vreg 0 PULSE(-0.4m 0.4m 0 {per / 20:.4g} {per / 20:.4g} "
            f"{per / 2 - per / 20:.4g} {per:.4g})   $ ring current pulses, zero mean\n" +
            spice.tran_control("2p", f"{tstop:.4g}", maxstep="10p",
                               after="wrdata case3.txt v(vreg) v(x1.vset)"))
    spice.run(deck, folder, "case3")
    t, v = read(folder / "case3.txt")
    tt, va = mavg(t, v[:, 0], 1e-9, 5e-12)          # six 6 GHz periods
    for name, a, b in (("en", 0.0, t_t3), ("tap0to3", t_t3, t_t1), ("tap3to1", t_t1, t_bf)):
        ts, fin = settle_time(tt, va, a, b, 1e-3)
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
def settle_deck(name: str):
    c = spice.corner(name)
    tau = R_F * C_F * c["params"]["res_scale"] * c["params"]["cap_scale"]
    tstop = 8 * tau
    deck = (f"* lartic_reg settling after en with byp=0, tap 3 ({name})\n" + spice.header(c)
            + reg_only() + f"Vdd vdd 0 {{vdd}}\nVen en 0 PWL(0 0 100p {c['vdd']})\n"
            "Vbyp byp 0 0\nVt0 t0 0 {vdd}\nVt1 t1 0 {vdd}\n"
            "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n" + dcoload() +
            spice.tran_control("10p", f"{tstop:.4g}", maxstep="2n",
                               after="wrdata settle.txt v(vreg)"))
    return deck, tau


def settle() -> None:
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {}
        for name in CORNERS:
            deck, tau = settle_deck(name)
            folder = spice.run_dir("lartic_reg", name)
            futs[name] = (ex.submit(spice.run, deck, folder, "settle"), tau, folder)
        for name, (fut, tau, folder) in futs.items():
            fut.result()
            t, v = read(folder / "settle.txt")
            fin = v[t > 7.5 * tau, 0].mean()
            cn = name.split("_")[0]
            bad = np.nonzero(np.abs(v[:, 0] - fin) > math.exp(-5) * fin)[0]
            ts = t[bad[-1]] if len(bad) else 0.0
            bad1 = np.nonzero(np.abs(v[:, 0] - fin) > 1e-3)[0]
            spice.emit(f"reg.tau_ref_us_{cn}", 1e6 * tau, "{:.2f}")
            spice.emit(f"reg.settle_en_us_e5_{cn}", 1e6 * ts, "{:.2f}")
            spice.emit(f"reg.settle_en_us_1mv_{cn}", 1e6 * (t[bad1[-1]] if len(bad1) else 0.0), "{:.2f}")
            spice.emit(f"reg.settle_en_tau_{cn}", ts / tau, "{:.2f}")
            spice.emit(f"reg.vreg_final_{cn}", fin, "{:.4f}")


# ---------------------------------------------------------------- en at ff
def en() -> None:
    c = spice.corner("ff_0p735_m40c")
    folder = spice.run_dir("lartic_reg", c["name"])
    vd, tstop = c["vdd"], 0.6e-6
    for tr in (20e-12, 100e-12, 500e-12, 2e-9):
        tag = f"{tr * 1e12:.0f}ps"
        deck = (f"* lartic_reg en rising in {tag} at ff, -40 C, byp=1, tap 0\n" + spice.header(c)
                + reg_only() + f"Vdd vdd 0 {{vdd}}\nVen en 0 PWL(0 0 {tr:.4g} {vd})\n"
                f"Vbyp byp 0 {vd}\nVt0 t0 0 0\nVt1 t1 0 0\n"
                "X1 vdd 0 en byp t0 t1 vreg lartic_reg\n" + dcoload() +
                spice.tran_control("1p", f"{tstop:.4g}", maxstep="5p",
                                   after="let vend = v(vreg)[length(time)-1]\n"
                                         "echo \"vreg_end = $&vend\""))
        fig = spice.figures(spice.run(deck, folder, f"en_{tag}"))
        spice.emit(f"reg.en_ff_vreg_{tag}", spice.need(fig, "vreg_end")[0], "{:.4f}")


def main() -> None:
    runs = {"dc": dc, "psrr": psrr, "case3": case3, "settle": settle, "en": en}
    parts = sys.argv[1:] or list(runs)
    unknown = [p for p in parts if p not in runs]
    if unknown:
        raise spice.BenchError(f"unknown part(s) {', '.join(unknown)}; known: {', '.join(runs)}")
    for p in parts:
        runs[p]()


if __name__ == "__main__":
    spice.main_guard(main)
