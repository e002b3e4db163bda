"""Monitor logic by d_cosim"""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

import spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
MON_SRC = (HERE / "monitor_cosim.sv", ROOT / "rtl/lartic_mon.sv")
T_CLKQ = 20e-12           # the logic's clock-to-out
DOUT_W = 21               # en, clr, done, mon_done, flag, count[15:0]


def build_vvp(folder: Path) -> Path:
    """lartic_mon in its d_cosim wrapper, compiled by Icarus into the run folder."""
    vvp = folder / "lartic_mon_cosim.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "lartic_mon_cosim", "-o", str(vvp)]
                       + [str(s) for s in MON_SRC], capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.BenchError("iverilog: " + r.stderr)
    return vvp


def bits(value: int, width: int) -> list[int]:
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def logic_lines(vvp: Path, ratio: int, window: int, thresh: int, req_window: int) -> list[str]:
    """lartic_mon by d_cosim and its bridges. In: ref, rst_n, q0..q3, run, req (analog,
    threshold vdd/2). Out: mon_en and mon_clr at tile levels; d_o0..d_o20 for the VCD."""
    consts = bits(ratio, 5) + bits(window, 7) + bits(thresh, 4) + bits(req_window, 7) + [0]
    din = (["d_ref", "d_rst_n", "d_q0", "d_q1", "d_q2", "d_q3", "d_run", "d_req"]
           + ["d_one" if b else "d_zero" for b in consts])
    dout = [f"d_o{k}" for k in range(32)]
    return [
        "* ---- logic: lartic_mon by d_cosim (Icarus) ----",
        "Alg_pu d_one lg_pu", ".model lg_pu d_pullup",
        "Alg_pd d_zero lg_pd", ".model lg_pd d_pulldown",
        "Alg_in [ref rst_n q0 q1 q2 q3 run req] [d_ref d_rst_n d_q0 d_q1 d_q2 d_q3 d_run d_req] lg_adc",
        ".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        # d_cosim lists a vector MSB first
        f"Alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] lg_cosim",
        f'.model lg_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={T_CLKQ:g}',
        *front_end_bridges("d_", "o0", "o1")]


def front_end_bridges(prefix: str, en: str, clr: str) -> list[str]:
    """mon_en and mon_clr from the digital nets PREFIX+EN and PREFIX+CLR: en idles low
    and clear high while the logic's outputs are still unknown."""
    p = "lg" if prefix == "d_" else prefix.rstrip("_")
    return [f"A{p}_en [{prefix}{en}] [mon_en] {p}_en",
            f".model {p}_en dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=20p t_fall=20p)",
            f"A{p}_clr [{prefix}{clr}] [mon_clr] {p}_clr",
            f".model {p}_clr dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd}} t_rise=20p t_fall=20p)"]


def probes(prefix: str = "d_") -> list[str]:
    """The digital nets windows() reads, for eprvcd."""
    return [f"{prefix}ref"] + [f"{prefix}o{k}" for k in range(DOUT_W)]


def windows(vcd: dict, done_net: str = "d_o3", prefix: str = "d_") -> list[dict]:
    """Each window the logic ended: en's rise and fall, clear's fall before it, the read
    time (DONE_NET high; its rise where the run ends with it high), the count and the
    flag there; nets named PREFIX+o<k>."""
    def highs(net, open_end=False):
        if net not in vcd:
            raise spice.BenchError(f"VCD: no net {net}")
        t, v = vcd[net]
        out, up = [], None
        for ti, vi in zip(t, v):
            if vi == 1 and up is None:
                up = ti
            elif vi != 1 and up is not None:
                out.append((up, ti))
                up = None
        if open_end and up is not None:
            out.append((up, up))
        return out

    def value(net, when):
        if net not in vcd:
            raise spice.BenchError(f"VCD: no net {net}")
        t, v = vcd[net]
        i = np.searchsorted(t, when, side="right") - 1
        if i < 0 or v[i] not in (0, 1):
            raise spice.BenchError(f"VCD: {net} unknown at {when:.4e} s")
        return int(v[i])

    p = prefix
    ens, clrs = highs(f"{p}o0"), highs(f"{p}o1")
    out = []
    for a, b in highs(done_net, open_end=True):
        read = 0.5 * (a + b)
        en = [w for w in ens if w[1] <= a]
        cl = [w for w in clrs if w[1] <= a]
        if not en or not cl:
            raise spice.BenchError(f"VCD: a window ends at {a:.4e} s with no count before it")
        count = sum(value(f"{p}o{5 + i}", read) << i for i in range(16))
        out.append(dict(en=en[-1], clr_end=cl[-1][1], read=read, count=count,
                        flag=value(f"{p}o4", read)))
    return out
