"""Transistor loop bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import merge  # noqa: E402
import dco  # noqa: E402
import monitor_logic  # noqa: E402
import measure  # noqa: E402
import fit  # noqa: E402

# The logic's instance and bridges are the model's (model/loop.py), so both run one RTL.
_spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model/loop.py")
mloop = importlib.util.module_from_spec(_spec)
sys.modules["model_loop"] = mloop      # its dataclasses look the module up
_spec.loader.exec_module(mloop)

RATIO = 24
T_REF = mloop.T_REF
T_REF0 = mloop.T_REF0
MAXSTEP = "3.3p"           # 50 points a DCO period at 6 GHz
# Take 2 ps steps at ff -40 C: at 3.3 ps Newton failed where the detector's tail and pair
# collapse at a reference edge and the run never recovered (F41); 2 ps costs 1.65 times
# the steps, a charge tolerance of 1e-18 C (the other cure) 2 to 2.5 times
MAXSTEP_BY_PROCESS = {"tt": MAXSTEP, "ss": MAXSTEP, "ff": "2p"}
maxstep_given: str | None = None     # --maxstep, while designing
GEAR_TRACKING = 2
LOCK_WINDOW = 32           # reference cycles the lock rule judges
PHASE_MIN = 20e-12         # least starting phase error
PHASE_AIM = 26e-12         # aimed at: the first cycle runs a few ps off the target

# Trim: the estimate from the end points fell within 0.15 band of the best band at tt,
# ss and ff, so one band either side of it holds the target
TRIM_BANDS = 1             # bands measured either side of the estimate

# Supply gain at the trimmed band and code: the power-up run's deck on each tap, the ring
# measured once it runs as the power-up run measures it
SUPPLY_SETTLE = 4          # periods at the target after dco.PU_FROM before the window
SUPPLY_PERIODS = 4         # periods measured a tap
SUPPLY_SLOW = 1.35         # the window long enough for a ring this much slower (tap 0 against
                           # tap 3, the trimmed tap at ss: about 1.2)

# Start run: the ring started from its operating point, the divider held
START_CYCLES = 3           # reference cycles; vreg settles within 1 ns with byp high
START_MEASURE = 2.5e-9     # s at the end of the start run that give f and vreg

# Closed loop
RST_RISE = 0.5e-9          # rst_n rises before the first reference edge
RELEASE_EDGE = 3           # the logic releases the divider after reference edge 3
BYP_LOW = 12e-9            # the reference filter's bypass released, before the divider
T_CLKQ = 20e-12            # the logic's clock-to-out (mloop.logic_lines)
CYCLES = 140               # reference cycles after the release, at most
PROGRESS_CYCLES = 1        # a progress line every reference cycle
DONE_PAUSES = 1            # the run ends at the progress line where the monitor's window ended

# The monitor in lock: lartic_mon by d_cosim on the front end's q lines, one window of W
# cycles started once lock is asserted (dropped if lock falls), as lartic_ctrl runs it
MON_PREFIX = "dm_"
MON_WINDOW = 32            # W: W N / 2 = 16 N counts in lock
MON_THRESH = 2
ROOT_COLUMNS = ("t", "clk_root", "i(Vdd)", "vreg", "fb", "ref")   # root.dat, as wrdata writes it
INLOCK_COLUMNS = ("t", "clk_root", "i(Vdd)", "fb", "ref")          # inlock.dat

# Runs a corner, by its known cost: with its trim the whole loop took 1,698 s at tt,
# 1,645 s at ss and 2,499 s at ff (2 ps steps) in the CI run of commit 9cb5b10. Past
# 30 min the specification's two runs stand in: the in-lock run on transistors, and the
# settling run with the model fitted at the corner
TWO_RUNS_BY_PROCESS = {"tt": False, "ss": False, "ff": True}

# The model from the same start
MODEL_CYCLES = CYCLES      # reference cycles of each model run, from its first judged cycle
MODEL_PHASE = -PHASE_AIM   # the settling run's start: fb late, as in every transistor loop so far
GAP_AVERAGE = 16           # cycles of the moving average the step gap is taken on

# The DCO's fine lines: a line that sits at one level all run shares one net with the
# others at its level, so that the cells' identical units merge (spice.cells)
FINE_ON = "fine_on"        # lines held on (0 V)
FINE_OFF = "fine_off"      # lines held off (vdd)
OPEN_LOOP_NETS = ["fA"] + ["fB"] * 63 + ["fC"] * 64   # dco.netlist's fine nets, fine0..127
# Where the logic drives the fine code, lines within FINE_WINDOW of the start code keep
# their own nets; the lines outside are tied and the logic's outputs for them only sensed
# (a run whose logic drives one away from its group fails). The tt loop drove codes 56..58
# from 57, the slew gear on for 16 cycles of its 25 ps start: 8 either way is four times that
FINE_WINDOW = 8
HELD_PER_VCD = 64          # held lines a record (eprvcd takes at most 93 nets)

LOOP_OPTIONS = [
    ".option rshunt=1e10                $ nodes between two off devices made the op singular at ff -40 C",
    ".option reltol=2e-3                $ as in the runs of 2026-12-20; F41's cure is the step",
]


def maxstep(c: dict) -> str:
    """The transient's largest step at corner C."""
    return maxstep_given or MAXSTEP_BY_PROCESS[c["process"]]


def f_target(ratio: int) -> float:
    return ratio / T_REF


# ---------------------------------------------------------------- trim (open loop)
def trim(c: dict, folder: Path, ratio: int) -> dict:
    """Tap, band and fine code for RATIO x 250 MHz from open-loop runs of the regulator,
    DCO and buffer (the dco bench's decks)."""
    ft = f_target(ratio) / 1e9
    b = dco.Bench(c["name"], c["temp"], ideal=False)
    b.dir = folder
    b.sim = lambda name, text, *_, **__: open_loop_run(
        text, folder, name, "power-up" if name.startswith("pu_") else "ends")
    tap, f_pu = b.power_up(float(c["vdd"]), float(c["temp"]))
    e = b.ends(tap)

    # Estimate the band from 1/f, near linear in the band code
    p0 = 0.5 * (1 / e[(0, 0)]["f"] + 1 / e[(0, 128)]["f"])
    p63 = 0.5 * (1 / e[(63, 0)]["f"] + 1 / e[(63, 128)]["f"])
    est = int(round((1 / ft - p0) / (p63 - p0) * 63))
    bands = [x for x in range(est - TRIM_BANDS, est + TRIM_BANDS + 1) if 0 <= x <= 63]

    # Measure its neighbours at fine 0, 64 and 128
    pts = []
    for i, x in enumerate(bands):
        pts += [(x, f, 1.5 / ft * 1e-9) for f in ((0, 64, 128) if i % 2 == 0 else (128, 64, 0))]
    sched, wins = dco.schedule(pts, 1.0e-9)
    stop = wins[-1][3]
    text = dco.deck(f"loop bench trim: bands {bands[0]}..{bands[-1]} at fine 0, 64, 128, tap {tap}",
                    c, float(c["temp"]), float(c["vdd"]), tap, False, sched,
                    [("trim_bands", stop, "")])
    open_loop_run(text, folder, "trim_bands", "trim")
    s = dco.read_points(folder / "trim_bands.dat", wins, float(c["vdd"]))
    points = [(x, k, s[(x, k)]["vreg"], s[(x, k)]["f"] * 1e9) for x in bands for k in (0, 64, 128)]
    write_trim_points(folder, points)

    # Keep the band whose fine code for the target lies nearest mid-range
    best = None
    for x in bands:
        f = np.array([s[(x, k)]["f"] for k in (0, 64, 128)])
        if not (f[2] <= ft <= f[0]):
            continue
        poly = np.polyfit([0, 64, 128], f, 2)
        roots = [r.real for r in np.roots(poly - np.array([0, 0, ft]))
                 if abs(r.imag) < 1e-9 and -1 <= r.real <= 129]
        if not roots:
            continue
        code = min(roots, key=lambda r: abs(r - 64))
        if best is None or abs(code - 64) < abs(best[1] - 64):
            best = (x, code, poly)
    if best is None:
        raise spice.BenchError(f"trim: no band of {bands} holds {ft:.3f} GHz at tap {tap}")
    band, code, poly = best
    if abs(code - 64) > 32 and band in (bands[0], bands[-1]) and 0 < band < 63:
        raise spice.BenchError(f"trim: band {band}, fine {code:.1f} lies at the window's end; "
                               f"the band estimate {est} missed")
    slope = float(np.polyval(np.polyder(poly), code)) * 1e9     # Hz a fine unit
    spice.emit("trim_code_open_loop", code, "{:.2f}")
    return dict(tap=tap, band=band, code=float(code), slope=slope, points=points)


def open_loop_run(text: str, folder: Path, name: str, kind: str) -> str:
    """Run a deck of the dco bench's (dco.deck) as run KIND, its DCO's units merged by the
    three nets that drive its fine lines (OPEN_LOOP_NETS); return the log."""
    plain = spice.cells()
    if plain in text:
        text = text.replace(plain, spice.cells(merge=merge.fine_nets(OPEN_LOOP_NETS), folder=folder), 1)
    elif "cells_merged_" not in text:
        raise spice.BenchError(f"{name}: the dco bench's deck does not include the cells as expected")
    log = spice.run(text, folder, name, kind=kind)
    steps = sum(int(float(x)) for x in spice.re.findall(r"^tran_steps\s*=\s*(\S+)", log, spice.re.M))
    print(f"loop: {name} done, {steps} steps", flush=True)
    return log


def write_trim_points(folder: Path, points: list[tuple]) -> None:
    """The trim's points (band, fine, vreg, f in Hz), for the model's fit."""
    with open(folder / "trim_points.csv", "w") as fh:
        fh.write("band,fine,vreg_v,f_hz\n")
        for b, k, v, f in points:
            fh.write(f"{b},{k},{v:.6f},{f:.6e}\n")


def read_trim_points(folder: Path) -> list[tuple]:
    """The trim's points written by write_trim_points; BenchError if missing or garbled."""
    path = folder / "trim_points.csv"
    if not path.exists():
        raise spice.BenchError(f"no trim points at {path}: the model's fit needs the trim's runs")
    lines = path.read_text().split()
    if not lines or lines[0] != "band,fine,vreg_v,f_hz":
        raise spice.BenchError(f"{path}: not a trim point table")
    out = []
    for line in lines[1:]:
        try:
            b, k, v, f = line.split(",")
            out.append((int(b), int(k), float(v), float(f)))
        except ValueError as exc:
            raise spice.BenchError(f"{path}: unreadable line '{line}'") from exc
    return out


def power_up_points(c: dict, folder: Path) -> list[tuple]:
    """The power-up run's points (vreg, f in Hz): the ring at band 0, fine 0 on each tap,
    measured as the dco bench measures them; BenchError if the run is missing."""
    vdd, temp = float(c["vdd"]), float(c["temp"])
    name = f"pu_{vdd:.3f}_{temp:g}".replace("-", "m")
    out = []
    for tap in dco.TAPS:
        path = folder / f"{name}_t{tap}.dat"
        if not path.exists():
            raise spice.BenchError(f"no power-up run at {path}: kv needs the trim's runs")
        m = dco.measure(dco.load(path), dco.PU_FROM, dco.PU_STOP, vdd, dco.FAST_NPER, 0)
        out.append((m["vreg"], m["f"] * 1e9))
    return out


def supply_gain_deck(c: dict, t: dict, code: int, folder: Path) -> tuple[str, float, float]:
    """The power-up run's netlist (dco.netlist: regulator, DCO, buffer) at the trimmed
    band and fine CODE, one transient a tap as there. Returns the deck and the window
    (start, stop in s) each tap's frequency and vreg are measured over."""
    vdd = float(c["vdd"])
    period = 1 / f_target(RATIO)
    t_from = dco.PU_FROM + SUPPLY_SETTLE * period
    stop = t_from + (SUPPLY_PERIODS + 1) * period * SUPPLY_SLOW
    body = dco.netlist(vdd, 0, False)
    bank = " ".join(OPEN_LOOP_NETS)
    if bank not in body:
        raise spice.BenchError("the dco bench's netlist no longer drives its fine lines from fA, fB and fC")
    nets = fine_nets(code)
    body = body.replace(bank, " ".join(nets), 1)
    lines = [f"Vb{i} b{i} 0 {spice.line_level((t['band'] >> i) & 1, '{vsup}')}" for i in range(6)]
    lines += [x.replace("{vdd}", "{vsup}") for x in fine_sources(nets, logic=False)]
    runs = [(f"kv_t{tap}", stop, spice.tap_alters(tap, vdd)) for tap in dco.TAPS]
    text = (f"* loop bench supply gain: band {t['band']}, fine {code}, taps {dco.TAPS[0]}..{dco.TAPS[-1]}\n"
            + spice.KLU + dco.RSHUNT + spice.header(c)
            + spice.cells(merge=merge.fine_nets(nets), folder=folder) + body + "\n".join(lines) + "\n"
            + dco.control(runs) + ".end\n")
    return text, t_from, stop


def supply_gain_points(c: dict, folder: Path, window: tuple[float, float]) -> list[tuple]:
    """The supply-gain run's points (vreg, f in Hz), one a tap, over WINDOW (s) as the
    dco bench measures them; BenchError if a tap's run is missing."""
    vdd = float(c["vdd"])
    out = []
    for tap in dco.TAPS:
        path = folder / f"kv_t{tap}.dat"
        if not path.exists():
            raise spice.BenchError(f"no supply-gain run at {path}")
        m = dco.measure(dco.load(path), window[0], window[1], vdd, SUPPLY_PERIODS, 0)
        out.append((m["vreg"], m["f"] * 1e9))
    return out


def supply_gain(c: dict, folder: Path, t: dict, code: int) -> list[tuple]:
    """Run the supply-gain deck at the trimmed band and fine CODE; its points (vreg, f in
    Hz), one a tap, printed as they come."""
    text, t_from, t_stop = supply_gain_deck(c, t, code, folder)
    print(f"loop: supply gain at band {t['band']}, fine {code} on taps "
          f"{dco.TAPS[0]}..{dco.TAPS[-1]}", flush=True)
    spice.run(text, folder, "supply_gain", kind="supply-gain")
    points = supply_gain_points(c, folder, (t_from, t_stop))
    for tap, (v, f) in zip(dco.TAPS, points):
        print(f"supply_gain_point: tap {tap}, vreg {v:.6f} V, {f / 1e9:.6f} GHz", flush=True)
    return points


def read_vreg(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """The closed loop's vreg (t s, V) from root.dat; BenchError without its column."""
    data = read_waves(folder / "root.dat", ROOT_COLUMNS)
    t, v = data[:, 0], data[:, ROOT_COLUMNS.index("vreg")]
    if len(t) < 2 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise spice.BenchError("root.dat: vreg is not a positive voltage throughout")
    return t, v


def init_code(code0: int, f: float, slope: float) -> tuple[float, tuple[int, int]]:
    """The fine code for the target from the ring's F (Hz) at CODE0 and the trim's SLOPE
    (Hz a unit): the exact code, and as integer and 1/64 fraction."""
    exact = min(128.0, max(0.0, code0 + (f_target(RATIO) - f) / slope))
    init = (int(exact), int(round((exact - int(exact)) * 64)))
    if init[1] == 64:
        init = (init[0] + 1, 0)
    return exact, init


# ---------------------------------------------------------------- shared deck parts
def pll_lines(c: dict, tap: int, title: str, nets: list[str], folder: Path,
              monitor: bool = False) -> list[str]:
    """The loop's netlist head, the DCO's fine lines on NETS (fine_nets) and its units
    merged by them; MONITOR leaves mon_en and mon_clr to the monitor's logic."""
    band = spice.bus("band", 6)
    m = spice.bus("m", 4)
    idle = [] if monitor else ["Vmen mon_en 0 0                    $ monitor idle",
                               "Vmclr mon_clr 0 {vdd}              $ monitor held clear"]
    cells = spice.cells(merge=merge.fine_nets(nets), folder=folder)
    fine = " ".join(nets)
    return [f"* {title}",
            spice.KLU + spice.header(c), cells, spice.top(), *LOOP_OPTIONS,
            "Vdd vdd 0 {vdd}                    $ tile supply; its current is the power",
            "Ven en 0 {vdd}",
            *spice.tap_lines(tap),
            *idle,
            f"Xpll vdd 0 ref en byp {spice.tap_nets()} {band} {fine} {m} div_rst mon_en mon_clr",
            "+ early fb fbb clk_root vreg q0 q1 q2 q3 lartic_pll"]


# ---------------------------------------------------------------- fine lines
def fine_window(code: int) -> tuple[int, int]:
    """The fine lines LOW..HIGH-1 kept on their own nets around the start CODE."""
    return max(0, code - FINE_WINDOW), min(128, code + FINE_WINDOW)


def fine_nets(code: int, window: tuple[int, int] | None = None) -> list[str]:
    """The nets of fine0..fine127. With no WINDOW the lines below CODE are on FINE_ON and
    the rest on FINE_OFF; with WINDOW = (LOW, HIGH) the lines LOW..HIGH-1 keep their own
    nets fine<k>, those below are on FINE_ON and those above on FINE_OFF."""
    low, high = window if window is not None else (code, code)
    if not 0 <= low <= high <= 128:
        raise spice.BenchError(f"fine window {low}..{high - 1} lies outside the bank")
    return [FINE_ON if k < low else FINE_OFF if k >= high else f"fine{k}" for k in range(128)]


def fine_sources(nets: list[str], logic: bool) -> list[str]:
    """Sources for the held nets: both where no LOGIC drives the fine lines; with LOGIC
    (whose outputs drive the groups, fine_routes) only a net that NETS leave unused, since
    the next deck's initial conditions, written by the start run, name both."""
    return [f"V{net} {net} 0 {level}" + " " * (14 - len(net) - len(level)) + f"$ fine lines held {state}"
            for net, level, state in ((FINE_ON, "0", "on"), (FINE_OFF, "{vdd}", "off"))
            if not logic or net not in nets]


def route_outputs(lines: list[str], rename: dict[str, str]) -> list[str]:
    """The logic's lines with its output bridges' analog nets renamed by RENAME."""
    out = []
    for line in lines:
        if line.startswith("Alg_out"):
            head, rest = line.split("[", 1)
            ins, rest = rest.split("]", 1)
            nets, tail = rest.split("[", 1)[1].split("]", 1)
            line = f"{head}[{ins}] [{' '.join(rename.get(n, n) for n in nets.split())}]{tail}"
        out.append(line)
    return out


def fine_groups(nets: list[str]) -> dict[str, tuple[int, list[int]]]:
    """The held groups among NETS: FINE_ON and FINE_OFF, each to the line whose logic
    output drives the group's net (the one nearest the window, the first to leave) and
    the group's other lines."""
    out = {}
    for net, pick in ((FINE_ON, max), (FINE_OFF, min)):
        lines = [k for k, n in enumerate(nets) if n == net]
        if lines:
            driver = pick(lines)
            out[net] = (driver, [k for k in lines if k != driver])
    return out


def fine_routes(nets: list[str]) -> dict[str, str]:
    """The logic's fine outputs renamed for NETS: each held group's net driven by its
    driver line's output, the group's other lines' outputs sent to sense nets
    fine<k>_sense that load nothing."""
    rename = {}
    for net, (driver, others) in fine_groups(nets).items():
        rename[f"fine{driver}"] = net
        rename.update({f"fine{k}": f"fine{k}_sense" for k in others})
    return rename


def held_records(nets: list[str], name: str) -> list[str]:
    """Control lines writing the logic's digital outputs for the held lines among NETS
    to NAME_held<k>.vcd (eprvcd takes at most 93 nets a call)."""
    base = mloop.DOUT["fine"][0]
    probes = [f"d_o{base + k}" for k, n in enumerate(nets) if n in (FINE_ON, FINE_OFF)]
    return [f"eprvcd {' '.join(probes[i:i + HELD_PER_VCD])} > {name}_held{i // HELD_PER_VCD}.vcd"
            for i in range(0, len(probes), HELD_PER_VCD)]


def read_held(folder: Path, nets: list[str], name: str) -> dict:
    """The records held_records wrote, as one measure.read_vcd dict."""
    count = sum(n in (FINE_ON, FINE_OFF) for n in nets)
    ev = {}
    for i in range(-(-count // HELD_PER_VCD)):
        path = folder / f"{name}_held{i}.vcd"
        try:
            ev.update(measure.read_vcd(path))
        except (OSError, measure.VcdError) as exc:
            raise spice.BenchError(f"{name}: {path.name}: {exc}") from exc
    return ev


def check_held(ev: dict, nets: list[str], run: str) -> None:
    """BenchError if, in a run's VCD (EV), the logic drove a held line (NETS) to a level
    other than its group's driver line at any time, or a held line is not recorded.
    In reset the logic drives every line off; the groups follow it through their
    drivers."""
    base = mloop.DOUT["fine"][0]
    strays = []
    for net, (driver, others) in fine_groups(nets).items():
        for k in [driver] + others:
            if f"d_o{base + k}" not in ev:
                raise spice.BenchError(f"{run}: the logic's output for fine line {k} is not in the VCD")
        lead = ev[f"d_o{base + driver}"]
        if not np.any(lead[1] >= 0):
            raise spice.BenchError(f"{run}: the logic never drove fine line {driver}")
        for k in others:
            ts, vs = ev[f"d_o{base + k}"]
            times = np.unique(np.concatenate([ts, lead[0]]))
            mine, group = measure.level_at((ts, vs), times), measure.level_at(lead, times)
            away = times[(mine != group) & ((mine >= 0) | (group >= 0))]
            if len(away):
                strays.append(f"{k} at {away[0] * 1e9:.3f} ns")
    if strays:
        raise spice.BenchError(f"{run}: the logic drove held fine line(s) {', '.join(strays[:8])} "
                               f"away from their merged group's level; widen the window")


def code_range(ev: dict, run: str) -> tuple[int, int]:
    """The lowest and highest fine code (0..128) the logic drove once it loaded the start
    code (its code output from the first change after reset), where every bit is known."""
    bits = [f"d_o{mloop.DOUT['code'][0] + i}" for i in range(8)]
    if any(b not in ev for b in bits) or "d_rst_n" not in ev:
        raise spice.BenchError(f"{run}: the logic's code or reset is not in the VCD")
    t_rst = measure.rising(ev["d_rst_n"])
    if len(t_rst) == 0:
        raise spice.BenchError(f"{run}: the logic's reset never released")
    times = np.unique(np.concatenate([ev[b][0] for b in bits]))
    after = times[times > t_rst[0]]
    if len(after) == 0:
        raise spice.BenchError(f"{run}: the logic never loaded a code after its reset")
    levels = np.array([measure.level_at(ev[b], after) for b in bits])
    known = np.all(levels >= 0, axis=0)
    if not np.any(known):
        raise spice.BenchError(f"{run}: the logic's code was never known")
    code = sum(levels[i][known].astype(np.int64) << i for i in range(8))
    return int(code.min()), int(code.max())


def fine_check(folder: Path, nets: list[str], window: tuple[int, int], name: str) -> None:
    """Check run NAME's held fine lines (check_held on read_held) and print its window
    and the codes its logic drove (its NAME.vcd)."""
    check_held(read_held(folder, nets, name), nets, name)
    try:
        ev = measure.read_vcd(folder / f"{name}.vcd")
    except (OSError, measure.VcdError) as exc:
        raise spice.BenchError(f"{name}: {name}.vcd: {exc}") from exc
    fine_figures(name, window, code_range(ev, name))


def fine_figures(name: str, window: tuple[int, int], codes: tuple[int, int]) -> None:
    """Print the fine window run NAME used and the lowest and highest code its logic drove."""
    low, high = window
    print(f"{name}: fine lines {low}..{high - 1} on their own nets, 0..{low - 1} held on, "
          f"{high}..127 held off; the logic drove codes {codes[0]}..{codes[1]}", flush=True)
    spice.emit(f"{name}_fine_window_low", low)
    spice.emit(f"{name}_fine_window_high", high - 1)
    spice.emit(f"{name}_fine_code_min", codes[0])
    spice.emit(f"{name}_fine_code_max", codes[1])


def monitor_lines(force: str | None) -> tuple[list[str], tuple[str, ...], tuple[str, ...]]:
    """The monitor's bridges for the loop's logic (benches/loop_cosim.sv: lartic_mon beside
    lartic_cosim, one Icarus instance): q0..q3 in, FORCE (an analog net, None for never)
    running windows without lock; mon_en, mon_clr and mon_done out. Returns the lines and
    the wrapper's extra inputs and outputs, MSB first, for mloop.logic_lines."""
    p = MON_PREFIX
    ins = ["q0", "q1", "q2", "q3"] + ([force] if force else [])
    nets = [f"{p}q{i}" for i in range(4)] + ([f"{p}force"] if force else [])
    L = [f"A{p}in [{' '.join(ins)}] [{' '.join(nets)}] {p}adc",
         f".model {p}adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)",
         *monitor_logic.front_end_bridges(p, "o0", "o1"),
         f"A{p}done [{p}o3] [mon_done] {p}done",
         f".model {p}done dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=20p t_fall=20p)"]
    more_in = (f"{p}force" if force else "d_zero",) + tuple(f"{p}q{i}" for i in (3, 2, 1, 0))
    more_out = tuple(f"{p}o{k}" for k in reversed(range(monitor_logic.DOUT_W)))
    return L, more_in, more_out


def build_logic(folder: Path) -> Path:
    """The loop's logic and the monitor in one wrapper, compiled by Icarus (ngspice runs
    one Icarus simulation a process)."""
    return mloop.build_vvp(folder, mloop.RTL, top="lartic_loop_mon_cosim", more=(HERE / "loop_cosim.sv",))


def release_time(edge: int) -> float:
    """When the logic's div_rst crosses half swing after reference edge EDGE."""
    return T_REF0 + edge * T_REF + mloop.T_EDGE / 2 + T_CLKQ + 5e-12


# ---------------------------------------------------------------- start run
def start_deck(c: dict, t: dict, code: int, folder: Path, name: str = "start",
               cycles: int = START_CYCLES, release: float | None = None) -> str:
    """The whole netlist with the logic's outputs as sources at the trimmed codes, the
    divider held (or released at RELEASE, s); the ring starts from its operating point
    with the reference filter bypassed, as the sequencer leaves it. Writes the last
    point's node voltages, the running ring's, to NAME_ic.txt for the next run."""
    t_stop = T_REF0 + cycles * T_REF
    mm = RATIO // 2
    nets = fine_nets(code)
    L = pll_lines(c, t["tap"], f"lartic loop {name}: N = {RATIO}, corner {c['name']}, tap {t['tap']}, "
                  f"band {t['band']}, fine {code}", nets, folder)
    L += ["Vbyp byp 0 {vdd}                   $ filter bypassed: the sequencer's start-up",
          mloop.ref_pwl(cycles + 1, None, 0.0)]
    if release is None:
        L.append("Vdivrst div_rst 0 {vdd}            $ divider held")
    else:
        L.append(f"Vdivrst div_rst 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 10e-12:.4e} 0)")
    L += [f"Vband{i} band{i} 0 {{{spice.line_level((t['band'] >> i) & 1)}}}" for i in range(6)]
    L += fine_sources(nets, logic=False)
    L += [f"Vm{i} m{i} 0 {{{(mm >> i) & 1}*vdd}}" for i in range(4)]
    L.append("Ikick 0 xpll.dco_out PULSE(0 100u 10p 5p 5p 20p 1)   $ start kick on the ring")
    after = "\n".join(["set wr_singlescale",
                       f"wrdata {name}.dat v(clk_root) v(vreg) v(fb)",
                       f"wrnodev {name}_ic.txt"])
    L.append(".save v(clk_root) v(vreg) v(fb)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", maxstep(c), after=after))
    L.append(".end")
    return "\n".join(L) + "\n"


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Rising crossings of LEVEL, linearly interpolated; BenchError on a garbled waveform."""
    try:
        return measure.crossings(t, v, level)
    except ValueError as exc:
        raise spice.BenchError(f"waveform: {exc}") from exc


def read_waves(path: Path, columns: tuple[str, ...]) -> np.ndarray:
    """A wrdata table of COLUMNS; BenchError if missing, garbled or of other columns."""
    return spice.load_table(path, columns)


def timed(rec: dict, t: np.ndarray, v_fb: np.ndarray, v_ref: np.ndarray, vdd: float) -> dict:
    """The logic's per-cycle record REC with its times from the waveforms: t_ref and
    fb_to_ref from the half-swing crossings of ref and fb, the logic's own fb-to-ref kept
    as fb_to_ref_sampled. The bridges date an edge at the first time point past its
    crossing, up to a step (3.3 ps) late; decisions, codes and lock stay the logic's."""
    try:
        t_ref, fb_to_ref = measure.fb_to_ref_crossings(rec["t_ref"], rising(t, v_ref, vdd / 2),
                                                       rising(t, v_fb, vdd / 2), T_REF)
    except ValueError as exc:
        raise spice.BenchError(f"waveform: {exc}") from exc
    out = dict(rec)
    out.update(t_ref=t_ref, fb_to_ref=fb_to_ref, fb_to_ref_sampled=rec["fb_to_ref"])
    return out


def read_start(folder: Path, vdd: float, name: str = "start") -> dict:
    """Ring frequency and vreg over the last START_MEASURE of the start run."""
    d = read_waves(folder / f"{name}.dat", ("t", "clk_root", "vreg", "fb"))
    tt, vroot, vreg = d[:, 0], d[:, 1], d[:, 2]
    t1 = tt[-1]
    t0 = t1 - START_MEASURE
    up = rising(tt, vroot, vdd / 2)
    up = up[up > t0]
    if len(up) < 8:
        raise spice.BenchError(f"start: {len(up)} clock edges at the end; the ring did not run")
    f = (len(up) - 1) / (up[-1] - up[0])
    m = tt > t0
    half = t0 + START_MEASURE / 2
    drift = np.mean(vreg[m & (tt > half)]) - np.mean(vreg[m & (tt <= half)])
    return dict(f=f, vreg=float(np.mean(vreg[m])), drift=float(drift))


def release_action(vdd: float) -> tuple[float, str]:
    """The pause just past the divider's release and its control lines: measure the
    divider's natural phase at the first judged reference edge (> 0 when fb rose first),
    then move the reference's edges from that one on so that the loop starts PHASE_AIM
    off in the natural direction.

    fb's first edge comes early in the first cycle, and the loop starts at the target
    frequency, so the judged edge is one period later. The ring's phase at the release
    sets the natural phase, so it is measured in the run that goes on to close the loop."""
    t_pause = release_time(RELEASE_EDGE) + 1.5e-9
    t_ref = T_REF0 + (RELEASE_EDGE + 1) * T_REF + 0.5 * mloop.T_EDGE
    t_moved = T_REF0 + (RELEASE_EDGE + 1) * T_REF - 1e-12
    lines = [
        # Measure fb's first edge after the release
        f"meas tran fb_first when v(fb)={vdd / 2:.6g} rise=1 from={release_time(RELEASE_EDGE):.6e}",
        f"let phase_natural = {t_ref:.9e} - (fb_first + {T_REF:.6e})",
        "if phase_natural < 0",
        f"let reference_shift = -{PHASE_AIM:.6e} - phase_natural",
        "else",
        f"let reference_shift = {PHASE_AIM:.6e} - phase_natural",
        "end",

        # Move the reference's time points from the judged edge on (even entries are times)
        "let ref_pwl = @vref[pwl]",
        "let ref_index = vector(length(ref_pwl))",
        f"let ref_moved = (ref_pwl gt {t_moved:.9e}) * (1 - (ref_index - 2 * floor(ref_index / 2)))",
        "let ref_new = ref_pwl + reference_shift * ref_moved",
        "alter @vref[pwl] = ref_new",
        "let natural_ps = phase_natural * 1e12",
        "let shift_ps = reference_shift * 1e12",
        'echo "phase_natural_ps = $&natural_ps"',
        'echo "reference_shift_ps = $&shift_ps"']
    return t_pause, "\n".join(lines)


# ---------------------------------------------------------------- closed loop
def loop_deck(c: dict, vvp: Path, t: dict, init: tuple[int, int], nets: list[str], folder: Path,
              cycles: int = CYCLES) -> tuple[str, float]:
    """The closed loop from the running ring's voltages, the logic (VVP: build_logic)
    forced into tracking from the code INIT (integer, 1/64 fraction), the fine lines on
    NETS (fine_nets, fine_routes); the reference is moved just after the divider's
    release (release_action). The monitor counts one window once lock is asserted, and
    the run ends where that window ends."""
    n_edges = RELEASE_EDGE + 1 + cycles
    t_stop = T_REF0 + n_edges * T_REF
    fine_int, fine_frac = init
    L = pll_lines(c, t["tap"], f"lartic transistor loop: N = {RATIO}, corner {c['name']}, tap {t['tap']}, "
                  f"band {t['band']}, fine {fine_int} + {fine_frac}/64, tracking", nets, folder,
                  monitor=True)
    # Keep byp high while the logic's reset holds band 0, as the sequencer leaves it
    L += [f"Vbyp byp 0 PWL(0 {{vdd}} {BYP_LOW:.4e} {{vdd}} {BYP_LOW + 100e-12:.4e} 0)",
          # Start from an operating point with every node held at the start run's last
          # values: under uic the device charges disagreed with them, and the kick left
          # vreg 1.7 mV high for microseconds (F46)
          ".include start_ic.txt              $ the running ring, from the start run",
          mloop.ref_pwl(n_edges + 1, None, 0.0),
          f"Vrst rst_n 0 PWL(0 0 {RST_RISE:.4e} 0 {RST_RISE + 10e-12:.4e} {{vdd}})"]

    # Show the trimmed codes and the divider in reset until the logic's first output
    mm = RATIO // 2
    undef = {"div_rst": "vdd"}
    undef.update({f"m{i}": ("vdd" if (mm >> i) & 1 else "0") for i in range(4)})
    undef.update({f"band{i}": spice.line_level((t["band"] >> i) & 1) for i in range(6)})
    undef.update({f"fine{i}": spice.line_level(i < fine_int) for i in range(128)})
    mon, more_in, more_out = monitor_lines(None)
    logic = mloop.logic_lines(vvp, RATIO, t["band"], fine_int, fine="thermo", vdd="vdd", undef=undef,
                              fine_frac=fine_frac, force_gear=GEAR_TRACKING, t_clkq=T_CLKQ,
                              more_in=more_in, more_out=more_out)
    L += route_outputs(logic, fine_routes(nets)) + fine_sources(nets, logic=True)
    L += mon

    d = mloop.DOUT
    probes = ["d_ref", "d_fb", "d_early", "d_rst_n", f"d_o{d['lock'][0]}",
              f"d_o{d['div_rst'][0]}", f"d_o{d['lol'][0]}", f"d_o{d['slip'][0]}"] + \
        [f"d_o{d['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{d['code'][0] + i}" for i in range(8)] + \
        [f"d_o{d['band'][0] + i}" for i in range(6)] + monitor_logic.probes(MON_PREFIX)[1:]
    after = "\n".join([f"eprvcd {' '.join(probes)} > loop.vcd", *held_records(nets, "loop"),
                       "set wr_singlescale",
                       "wrdata root.dat v(clk_root) i(Vdd) v(vreg) v(fb) v(ref)"])
    t_release, action = release_action(float(c["vdd"]))
    stops = [T_REF0 + k * T_REF for k in range(PROGRESS_CYCLES, n_edges, PROGRESS_CYCLES)]
    L.append(".save v(clk_root) i(Vdd) v(vreg) v(lock) v(fb) v(ref) v(mon_done)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", maxstep(c), after=after,
                                progress=stops, actions={t_release: action},
                                end_when=("v(mon_done)", float(c["vdd"]) / 2, DONE_PAUSES)))
    L.append(".end")
    return "\n".join(L) + "\n", t_stop


# ---------------------------------------------------------------- in-lock run
# Where the closed loop takes over 30 min, cycles started in lock stand in for it on
# transistors (specification, "Verification"): ten judged ones, then the monitor's window
# and the step's response; the divider already runs, so no release falls inside the run
LOCKSTART_RELEASE = 10e-9  # s: the divider released in the lock-start run
LOCKSTART_CYCLES = 5       # reference cycles of the lock-start run: 3 with the divider running
INLOCK_CYCLES = 10         # judged reference cycles: count, correction sign, spur
INLOCK_PHASE_MAX = 10e-12  # fb within this of the first judged edge: in lock
# The logic loads the fine code at reference edge 2 and drives it from edge 3; fb's
# period is measured over the next cycles, and the reference aligned from edge 6 on
INLOCK_FIRST = 7           # first judged reference edge
# The monitor's window runs from the judged edges on (the gear forced, as at bring-up: the
# lock flag's 32-cycle rule cannot rise inside the run); a 25 ps reference phase step after
# the judged cycles falls inside it and moves the count by under 0.1; the model starts
# from the same state with the same step
INLOCK_MON_RUN = T_REF0 + (INLOCK_FIRST - 2) * T_REF + 1e-9   # run seen at edge 6: clear
STEP_EDGE = INLOCK_FIRST + INLOCK_CYCLES + 1   # the reference later from this edge on
STEP = 25e-12
STEP_CYCLES = 40           # timed cycles from the step on: the loop takes about 34 to recover
INLOCK_EDGES = STEP_EDGE + STEP_CYCLES + 2


def inlock_action(vdd: float) -> tuple[float, str]:
    """The pause of the in-lock run and its control lines: from fb's two edges before the
    pause, predict fb's edge nearest the first judged reference edge and move the
    reference's edges from the one before on so that the judged edge crosses half swing
    with it. The divider restarts from a held operating point, which moved its phase by
    about 100 ps, so the phase is measured in this run, once the fine code is the trim's."""
    t_moved = T_REF0 + (INLOCK_FIRST - 1) * T_REF - 1e-12
    t_pause = t_moved - 1.45e-9
    t_judged = T_REF0 + INLOCK_FIRST * T_REF + 0.5 * mloop.T_EDGE
    t_from = T_REF0 + RELEASE_EDGE * T_REF + 0.2e-9
    earliest = -1.4e-9         # the first moved edge at least 0.6 ns after the one before falls
    lines = [
        # Measure fb's period from its first two edges at the trimmed code
        f"meas tran fb_one when v(fb)={vdd / 2:.6g} rise=1 from={t_from:.6e}",
        f"meas tran fb_two when v(fb)={vdd / 2:.6g} rise=2 from={t_from:.6e}",
        "let fb_period = fb_two - fb_one",

        # Refuse a period 2 % off the reference's: fb is not dividing by N
        f"if abs(fb_period - {T_REF:.6e}) > {0.02 * T_REF:.6e}",
        'echo "Error: fb runs off its period in the in-lock run"',
        "let ended_early = 1",
        "end",

        # Predict fb's edge nearest the judged edge, no earlier than the moved edges allow
        f"let fb_ahead = ceil(({t_judged:.9e} + {earliest:.6e} - fb_two) / fb_period)",
        f"let reference_shift = fb_two + fb_ahead * fb_period - {t_judged:.9e}",

        # Move the reference's time points from the edge before the judged one on
        "let ref_pwl = @vref[pwl]",
        "let ref_index = vector(length(ref_pwl))",
        f"let ref_moved = (ref_pwl gt {t_moved:.9e}) * (1 - (ref_index - 2 * floor(ref_index / 2)))",
        "let ref_new = ref_pwl + reference_shift * ref_moved",
        "alter @vref[pwl] = ref_new",
        "let period_ns = fb_period * 1e9",
        "let shift_ps = reference_shift * 1e12",
        'echo "inlock_fb_period_ns = $&period_ns"',
        'echo "inlock_reference_shift_ps = $&shift_ps"']
    return t_pause, "\n".join(lines)


def inlock_deck(c: dict, vvp: Path, t: dict, init: tuple[int, int], nets: list[str], folder: Path,
                edges: int = INLOCK_EDGES) -> tuple[str, float]:
    """The in-lock run from the lock-start run's end: the divider running, its reset,
    ratio and the band held by sources (the logic's own outputs for them drive no net:
    its reset would clear them under the running divider), the logic forced into
    tracking at INIT (integer, 1/64 fraction) on the fine lines (NETS: fine_nets,
    fine_routes), the reference aligned to fb (inlock_action) and stepped STEP later from
    STEP_EDGE on; the monitor counts one window from the judged edges on (VVP:
    build_logic). EDGES reference edges (fewer only to compare decks)."""
    code, frac = init
    n_edges = edges
    t_stop = T_REF0 + n_edges * T_REF + 3e-9
    mm = RATIO // 2
    L = pll_lines(c, t["tap"], f"lartic loop in lock: N = {RATIO}, corner {c['name']}, tap {t['tap']}, "
                  f"band {t['band']}, fine {code} + {frac}/64, tracking, {STEP * 1e12:.0f} ps "
                  f"reference step at edge {STEP_EDGE}", nets, folder, monitor=True)
    L += ["Vbyp byp 0 0                       $ filter in, as after the start-up",
          ".include lockstart_ic.txt          $ the running ring and dividers, from the lock-start run",
          mloop.ref_pwl(n_edges + 2, STEP_EDGE, STEP),
          f"Vmrun mon_run 0 PWL(0 0 {INLOCK_MON_RUN:.4e} 0 {INLOCK_MON_RUN + 10e-12:.4e} {{vdd}})",
          f"Vrst rst_n 0 PWL(0 0 {RST_RISE:.4e} 0 {RST_RISE + 10e-12:.4e} {{vdd}})",
          "Vdivrst div_rst 0 0                $ divider running"]
    L += [f"Vband{i} band{i} 0 {{{spice.line_level((t['band'] >> i) & 1)}}}" for i in range(6)]
    L += [f"Vm{i} m{i} 0 {{{(mm >> i) & 1}*vdd}}" for i in range(4)]
    undef = {f"fine{i}": spice.line_level(i < code) for i in range(128)}
    mon, more_in, more_out = monitor_lines("mon_run")
    logic = mloop.logic_lines(vvp, RATIO, t["band"], code, fine="thermo", vdd="vdd", undef=undef,
                              fine_frac=frac, force_gear=GEAR_TRACKING, t_clkq=T_CLKQ,
                              more_in=more_in, more_out=more_out)

    # Leave the logic's reset, ratio and band outputs open
    held = ["div_rst"] + [f"m{i}" for i in range(4)] + [f"band{i}" for i in range(6)]
    rename = {n: f"{n}_logic" for n in held}
    rename.update(fine_routes(nets))
    L += route_outputs(logic, rename) + fine_sources(nets, logic=True)
    L += mon

    d = mloop.DOUT
    probes = ["d_ref", "d_fb", "d_early", "d_rst_n", f"d_o{d['lock'][0]}"] + \
        [f"d_o{d['gear'][0] + i}" for i in range(2)] + \
        [f"d_o{d['code'][0] + i}" for i in range(8)] + \
        [f"d_o{d['integ'][0] + i}" for i in range(d['integ'][1])] + monitor_logic.probes(MON_PREFIX)[1:]
    after = "\n".join([f"eprvcd {' '.join(probes)} > inlock.vcd", *held_records(nets, "inlock"),
                       "set wr_singlescale",
                       "wrdata inlock.dat v(clk_root) i(Vdd) v(fb) v(ref)"])
    t_pause, action = inlock_action(float(c["vdd"]))
    stops = [T_REF0 + k * T_REF for k in range(INLOCK_FIRST + 8, n_edges, 8)]
    L.append(".save v(clk_root) v(ref) v(fb) i(Vdd) v(mon_done)")
    L.append(spice.tran_control("1p", f"{t_stop:.6e}", "0", maxstep(c), after=after,
                                progress=stops, actions={t_pause: action}))
    L.append(".end")
    return "\n".join(L) + "\n", t_stop


def count_per_cycle(t_clock: np.ndarray, t_ref: np.ndarray) -> np.ndarray:
    """Clock rising edges in each reference cycle [t_ref[k], t_ref[k+1])."""
    idx = np.searchsorted(t_clock, t_ref)
    return np.diff(idx)


def sign_agreement(e: np.ndarray, integ: np.ndarray, width: int = 17) -> np.ndarray:
    """Per decision e[k] (+1 early, -1 late), +1 where the integrator's step that it
    makes, integ[k+2] - integ[k+1] (the logic takes the decision at the next reference
    edge and registers the sum at the one after), moves the code against the phase error
    (up when fb is early: more capacitance, a slower ring), -1 where it moves with it,
    0 where it stays. INTEG holds two values more than E."""
    e = np.asarray(e)
    if len(integ) != len(e) + 2:
        raise spice.BenchError(f"sign_agreement: {len(e)} decisions need {len(e) + 2} integrator values")
    half = 1 << (width - 1)
    step = (np.diff(integ.astype(np.int64))[1:] + half) % (1 << width) - half
    return np.sign(step) * e


def report_inlock(c: dict, folder: Path) -> tuple[dict, np.ndarray]:
    """Phase, count and correction sign over the judged cycles of the in-lock run, every
    time from the waveforms' crossings; the monitor's window. Returns the per-cycle
    record and the integrator's value after each reference edge."""
    data = read_waves(folder / "inlock.dat", INLOCK_COLUMNS)
    col = {k: data[:, INLOCK_COLUMNS.index(k)] for k in INLOCK_COLUMNS}
    vdd = float(c["vdd"])
    ev = measure.read_vcd(folder / "inlock.vcd")
    d = mloop.DOUT
    logic = measure.cycles(ev, ref="d_ref", fb="d_fb", early="d_early", rst="d_rst_n",
                           lock=f"d_o{d['lock'][0]}",
                           code=[f"d_o{d['code'][0] + i}" for i in range(8)],
                           gear=[f"d_o{d['gear'][0] + i}" for i in range(2)])
    integ = sum((measure.level_at(ev[f"d_o{d['integ'][0] + i}"], logic["t_ref"] + T_REF / 2) == 1)
                .astype(np.int64) << i for i in range(d["integ"][1]))
    first = INLOCK_FIRST
    last = first + INLOCK_CYCLES
    if len(logic["t_ref"]) < last + 1:
        raise spice.BenchError(f"in-lock run: {len(logic['t_ref'])} reference edges, {last + 1} needed")
    rec = timed(logic, col["t"], col["fb"], col["ref"], vdd)

    # Time fb against ref on the judged cycles
    phase = rec["fb_to_ref"][first:last]
    if np.any(np.isnan(phase)):
        missing = [first + int(k) for k in np.flatnonzero(np.isnan(phase))]
        raise spice.BenchError(f"in-lock run: no fb edge within half a period of reference edge(s) {missing}")
    spice.emit("inlock_phase_first_ps", phase[0] * 1e12, "{:.2f}")
    spice.emit("inlock_phase_first_sampled_ps", rec["fb_to_ref_sampled"][first] * 1e12, "{:.2f}")
    spice.emit("inlock_phase_worst_ps", np.max(np.abs(phase)) * 1e12, "{:.2f}")
    if not abs(phase[0]) <= INLOCK_PHASE_MAX:
        raise spice.BenchError(f"in-lock run: fb is {phase[0] * 1e12:.1f} ps from the "
                               f"first judged reference edge, not in lock")

    # Count the clock's edges in each judged reference cycle
    t_clock = rising(col["t"], col["clk_root"], vdd / 2)
    t_ref = rec["t_ref"][first:last + 1]
    counts = count_per_cycle(t_clock, t_ref)
    print("inlock_counts: " + " ".join(str(int(x)) for x in counts), flush=True)
    spice.emit("inlock_count_min", int(counts.min()))
    spice.emit("inlock_count_max", int(counts.max()))
    spice.emit("inlock_count_ok", int(len(counts) == INLOCK_CYCLES and np.all(counts == RATIO)))

    # Check that each decision moves the integrator against the phase error
    if len(integ) < last + 2:
        raise spice.BenchError("in-lock run: the integrator's last step lies past the run")
    agree = sign_agreement(rec["e"][first:last], integ[first:last + 2])
    print("inlock_decisions: " + " ".join(f"{int(x):+d}" for x in rec["e"][first:last]), flush=True)
    print("inlock_agreement: " + " ".join(f"{int(x):+d}" for x in agree), flush=True)
    spice.emit("inlock_sign_agree", int(np.sum(agree > 0)))
    spice.emit("inlock_sign_against", int(np.sum(agree < 0)))
    spice.emit("inlock_sign_ok", int(len(agree) == INLOCK_CYCLES and np.all(agree > 0)))

    # Take power and spur over the judged cycles
    print(f"power_mw_run: transistor in-lock run, the {INLOCK_CYCLES} judged reference cycles", flush=True)
    print(f"spur_dbc_run: transistor in-lock run, the {INLOCK_CYCLES} judged reference cycles", flush=True)
    power_and_spur(c, col["t"], col["clk_root"], col["i(Vdd)"], t_ref[0], t_ref[-1])

    # Read the monitor's window, the step inside it
    found = monitor_window(rec, ev)
    if found is None:
        raise spice.BenchError("in-lock run: the monitor's window did not end")
    w, k0, k1 = found
    if not k0 <= STEP_EDGE - 1 < k1:
        raise spice.BenchError(f"in-lock run: the monitor's window (edges {k0}..{k1}) does not hold "
                               f"the step at edge {STEP_EDGE}")
    run = (f"transistor in-lock run (started in lock, the tracking gear forced), the monitor's "
           f"{MON_WINDOW}-cycle window from edge {k0}, the {STEP * 1e12:.0f} ps reference step at "
           f"edge {STEP_EDGE} inside it")
    window_figures(c, rec, col, w, k0, k1, run, swing_to=STEP_EDGE - 1)
    return rec, integ


def read_lockstart(c: dict, folder: Path) -> float:
    """The ring's frequency at the trimmed code, from fb's period after the release in
    the lock-start run."""
    d = read_waves(folder / "lockstart.dat", ("t", "clk_root", "vreg", "fb"))
    fb_up = rising(d[:, 0], d[:, 3], float(c["vdd"]) / 2)
    fb_up = fb_up[fb_up > LOCKSTART_RELEASE + T_REF]
    if len(fb_up) < 2:
        raise spice.BenchError("lock-start run: under 2 fb edges after the divider's release")
    return RATIO / float(np.mean(np.diff(fb_up)))


def inlock_run(c: dict, folder: Path, vvp: Path, t: dict, code: int, measure_only: bool = False,
               edges: int = INLOCK_EDGES) -> tuple[float, tuple[int, int], dict | None, np.ndarray | None]:
    """The lock-start run (divider released, no logic), then the in-lock run of EDGES
    reference edges from its end. Returns the ring's frequency at CODE, the start code
    (integer, 1/64 fraction), and the in-lock run's record and integrator
    (report_inlock; None for a run cut short to compare decks)."""
    if not measure_only:
        print(f"loop: lock-start run at fine {code}, divider released at "
              f"{LOCKSTART_RELEASE * 1e9:.0f} ns", flush=True)
        spice.run(start_deck(c, t, code, folder, name="lockstart", cycles=LOCKSTART_CYCLES,
                             release=LOCKSTART_RELEASE), folder, "lockstart", kind="lockstart")

    # Start the logic at the code for the target, from fb's period at the trimmed code
    f = read_lockstart(c, folder)
    spice.emit("lockstart_f_ghz", f / 1e9, "{:.5f}")
    init = (code, 0)
    if t.get("slope"):
        exact, init = init_code(code, f, t["slope"])
        spice.emit("inlock_fine_exact", exact, "{:.3f}")
    else:
        print("inlock_note: no slope given; the logic starts at the trimmed integer code", flush=True)
    window = fine_window(init[0])
    nets = fine_nets(init[0], window)
    text, t_stop = inlock_deck(c, vvp, t, init, nets, folder, edges)
    if measure_only:
        log = (folder / "inlock.log").read_text()
        spice.check_log(log, "inlock")
    else:
        what = (f"{INLOCK_CYCLES} judged reference cycles, then the monitor's window with a "
                f"{STEP * 1e12:.0f} ps reference step at edge {STEP_EDGE}" if edges == INLOCK_EDGES
                else f"cut to {edges} reference edges to compare decks")
        print(f"loop: in-lock run, {what} ({t_stop * 1e9:.0f} ns); fine lines {window[0]}..{window[1] - 1} "
              f"on their own nets", flush=True)
        log = spice.run(text, folder, "inlock", kind="inlock")
    fine_check(folder, nets, window, "inlock")
    if edges < INLOCK_EDGES:
        return f, init, None, None
    fig = spice.figures(log)
    period, shift = spice.need(fig, "inlock_fb_period_ns", "inlock_reference_shift_ps")
    spice.emit("inlock_fb_period_ns", period, "{:.5f}")
    spice.emit("inlock_reference_shift_ps", shift, "{:.1f}")
    rec, integ = report_inlock(c, folder)
    return f, init, rec, integ


def edge_table(c: dict, folder: Path, name: str, columns: tuple[str, ...]) -> None:
    """Write NAME_edges.csv from the run's waveforms NAME.dat (COLUMNS): each reference
    edge's time, fb-to-ref (> 0 when fb rose first) and the fb period ending there, all
    from interpolated half-swing crossings, to compare one deck against another."""
    data = read_waves(folder / f"{name}.dat", columns)
    t, half = data[:, 0], float(c["vdd"]) / 2
    t_ref = rising(t, data[:, columns.index("ref")], half)
    t_fb = rising(t, data[:, columns.index("fb")], half)
    if len(t_fb) < 2 or len(t_ref) < 2:
        raise spice.BenchError(f"{name}.dat: under two fb or reference edges")
    with open(folder / f"{name}_edges.csv", "w") as fh:
        fh.write("edge,t_ref_ns,fb_to_ref_ps,fb_period_ps\n")
        for k, tr in enumerate(t_ref):
            j = int(np.argmin(np.abs(t_fb - tr)))
            if abs(t_fb[j] - tr) > T_REF / 2:
                continue
            period = (t_fb[j] - t_fb[j - 1]) * 1e12 if j else float("nan")
            fh.write(f"{k},{tr * 1e9:.6f},{(tr - t_fb[j]) * 1e12:.4f},{period:.4f}\n")
    print(f"compare: {name}_edges.csv, {len(t_ref)} reference edges, {len(t_fb)} fb edges", flush=True)


def spur_dbc(t: np.ndarray, v: np.ndarray, f0: float) -> float:
    """Larger reference sideband (f0 +- 250 MHz) against the carrier, in dBc."""
    dt = 0.5e-12
    tu = np.arange(t[0], t[-1], dt)
    n_ref = int((tu[-1] - tu[0]) / T_REF)
    tu = tu[: int(round(n_ref * T_REF / dt))]
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    spec = np.abs(np.fft.rfft(vu * np.hanning(len(vu))))
    freq = np.fft.rfftfreq(len(vu), dt)

    def peak(f):
        k = int(round(f / (freq[1] - freq[0])))
        return spec[max(k - 2, 0): k + 3].max()

    side = max(peak(f0 - 1 / T_REF), peak(f0 + 1 / T_REF))
    return 20 * np.log10(side / peak(f0))


def power_and_spur(c: dict, t: np.ndarray, vroot: np.ndarray, idd: np.ndarray,
                   t_a: float, t_b: float) -> None:
    """Print the tile's power and the reference spur at the clock root over [T_A, T_B]."""
    m = (t >= t_a) & (t <= t_b)
    if m.sum() < 2 or t[m][-1] - t[m][0] < 0.9 * (t_b - t_a):
        raise spice.BenchError(f"the run does not cover {t_a * 1e9:.1f}..{t_b * 1e9:.1f} ns")
    p = -np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]) * c["vdd"]
    spice.emit("power_mw", p * 1e3, "{:.3f}")
    spice.emit("spur_dbc", spur_dbc(t[m], vroot[m], f_target(RATIO)), "{:.1f}")


def report(c: dict, folder: Path) -> tuple[dict, int, int, int]:
    """Figures of the finished closed loop, every time from the crossings of fb and ref,
    the lock figures from its lock window: the 32 reference cycles that raised lock; the
    monitor's, spur, power, swing and frequency error from the monitor's window after.
    Returns the per-cycle record, the first judged cycle, the number of cycles with a
    decision and the end of the settling response (the cycle after lock rose)."""
    data = read_waves(folder / "root.dat", ROOT_COLUMNS)
    col = {k: data[:, ROOT_COLUMNS.index(k)] for k in ROOT_COLUMNS}
    ev = measure.read_vcd(folder / "loop.vcd")
    d = mloop.DOUT
    logic = measure.cycles(ev, ref="d_ref", fb="d_fb", early="d_early", rst="d_rst_n",
                           lock=f"d_o{d['lock'][0]}",
                           code=[f"d_o{d['code'][0] + i}" for i in range(8)],
                           gear=[f"d_o{d['gear'][0] + i}" for i in range(2)])
    rec = timed(logic, col["t"], col["fb"], col["ref"], float(c["vdd"]))
    measure.write_csv(folder / "cycles.csv", rec, measure.moving_average(rec["fb_to_ref"], GAP_AVERAGE))

    # Drop the last record: its decision lies past the end of the run
    n = len(rec["lock"]) - 1
    seen = np.flatnonzero(~np.isnan(rec["fb_to_ref"][RELEASE_EDGE + 1:]))
    if len(seen) == 0:
        raise spice.BenchError("no fb edge near a reference edge after the divider's release")
    first = RELEASE_EDGE + 1 + int(seen[0])
    print("phase_start_run: transistor closed loop, fb and ref timed on their waveforms; "
          "phase_start_sampled_ps: the same edge as the logic's bridges dated it", flush=True)
    spice.emit("phase_start_ps", rec["fb_to_ref"][first] * 1e12, "{:.2f}")
    spice.emit("phase_start_sampled_ps", rec["fb_to_ref_sampled"][first] * 1e12, "{:.2f}")
    if abs(rec["fb_to_ref"][first]) < PHASE_MIN:
        raise spice.BenchError(f"the starting phase error is under {PHASE_MIN * 1e12:.0f} ps")
    spice.emit("cycles", n - first)
    lc = measure.lock_cycle(rec["lock"][:n])
    spice.emit("longest_run", measure.longest_run(rec["e"][first:n]))
    if lc is None:
        print("lock_note: lock never asserted; no figure from a lock window", flush=True)
        return rec, first, n, n
    else:
        spice.emit("lock_cycle", lc - first)
        held = measure.lock_held(rec["lock"], lc, n)
        spice.emit("lock_held_to_end", int(held))
        ppm = measure.lock_ppm(rec, lc, RATIO, T_REF, LOCK_WINDOW, need_lock=False)
        if held and ppm is not None:
            print("lock_ppm_run: transistor closed loop, the window that raised lock, fb timed on "
                  "its waveform", flush=True)
            spice.emit("lock_ppm", abs(ppm), "{:.1f}")
            spice.emit("lock_ppm_signed", ppm, "{:.1f}")
        else:
            print("lock_note: lock not held to the end of the run; lock_ppm not printed", flush=True)
        spice.emit("sign_changes_window", measure.sign_changes(rec["e"][lc - LOCK_WINDOW:lc]))

    # The monitor's window in lock: count, spur, power, swing and frequency error
    settled = min(n, lc + 1)
    found = monitor_window(rec, ev)
    if found is None:
        print("monitor_note: no monitor window ended with lock asserted; no figure from it", flush=True)
        return rec, first, n, settled
    w, k0, k1 = found
    if not np.all(rec["lock"][k0 - 1:k1 + 1]):
        raise spice.BenchError(f"lock fell inside the monitor's window (edges {k0}..{k1})")
    spice.emit("monitor_window_start", k0 - first)
    run = f"transistor closed loop, the monitor's {MON_WINDOW}-cycle window with lock asserted"
    window_figures(c, rec, col, w, k0, k1, run)
    print(f"power_mw_run: {run}", flush=True)
    print(f"spur_dbc_run: {run}", flush=True)
    power_and_spur(c, col["t"], col["clk_root"], col["i(Vdd)"], rec["t_ref"][k0], rec["t_ref"][k1])
    return rec, first, n, settled


def monitor_window(rec: dict, ev: dict) -> tuple[dict, int, int] | None:
    """The first monitor window that ended in the run, and the record's reference edges
    after which its en rose and fell; None when no window ended."""
    ws = monitor_logic.windows(ev, done_net=f"{MON_PREFIX}o3", prefix=MON_PREFIX)
    if not ws:
        return None
    w = ws[0]
    k0 = int(np.searchsorted(rec["t_ref"], w["en"][0])) - 1
    k1 = int(np.searchsorted(rec["t_ref"], w["en"][1])) - 1
    if k0 < 0 or k1 - k0 != MON_WINDOW:
        raise spice.BenchError(f"monitor window: en spans reference edges {k0}..{k1}, "
                               f"not {MON_WINDOW} cycles")
    return w, k0, k1


def window_figures(c: dict, rec: dict, col: dict, w: dict, k0: int, k1: int, run: str,
                   swing_to: int | None = None) -> None:
    """The monitor's reading against 16 N and against the clock's own count over the
    window (edges K0..K1), and the in-lock swing and frequency error over edges K0 to
    SWING_TO (K1 when None)."""
    ideal = MON_WINDOW * RATIO // 2
    t_clock = rising(col["t"], col["clk_root"], float(c["vdd"]) / 2)
    a, b = rec["t_ref"][k0], rec["t_ref"][k1]
    inside = t_clock[(t_clock >= a) & (t_clock < b)]
    if len(inside) < 2:
        raise spice.BenchError("monitor window: no clock edges inside it")
    f = (len(inside) - 1) / (inside[-1] - inside[0])
    print(f"monitor_err_run: {run}", flush=True)
    spice.emit("monitor_count", w["count"], "{:d}")
    spice.emit("monitor_count_from_f", f * MON_WINDOW * T_REF / 2, "{:.2f}")
    spice.emit("monitor_err_signed", w["count"] - ideal, "{:d}")
    spice.emit("monitor_err", abs(w["count"] - ideal), "{:d}")
    spice.emit("monitor_flag_seen", w["flag"], "{:d}")
    end = k1 if swing_to is None else swing_to
    phase = rec["fb_to_ref"][k0:end + 1]
    if np.any(np.isnan(phase)):
        raise spice.BenchError(f"monitor window: an fb edge is missing between edges {k0} and {end}")
    span = "the monitor's window" if swing_to is None else f"edges {k0}..{end} of the monitor's window"
    print(f"inlock_swing_ps_run: {run}, fb and ref timed on their waveforms over {span}", flush=True)
    spice.emit("inlock_swing_ps", np.ptp(phase) * 1e12, "{:.2f}")
    ppm = measure.lock_ppm(rec, end + 1, RATIO, T_REF, end - k0, need_lock=False)
    if ppm is None:
        raise spice.BenchError("monitor window: no frequency error over it")
    spice.emit("inlock_ppm", abs(ppm), "{:.1f}")
    spice.emit("inlock_ppm_signed", ppm, "{:.1f}")


# ---------------------------------------------------------------- the model from the same start
def fit_model(c: dict, folder: Path, t: dict, code: int) -> dict:
    """The model fitted at the corner for the start at N: the DCO from the trim's points,
    kv from the supply-gain run at the trimmed band and fine CODE (kv_band0 beside it from
    the power-up run at band 0, fine 0), the divider and detector by the fit's own decks
    (model/fit.py)."""
    points = t.get("points") or read_trim_points(folder)
    supply = supply_gain(c, folder, t, code)
    band0 = power_up_points(c, folder)
    try:
        params = fit.run_loop_subset(c, folder / "fit", t["tap"], points, supply, band0, ratio=RATIO)
    except fit.FitError as exc:
        raise spice.BenchError(f"model fit: {exc}") from exc
    (folder / "fit" / "fit.json").write_text(json.dumps(params, indent=1))
    d = params["dco"][f"n{RATIO}"]
    spice.emit("model_fit_f00_ghz", d["f00"] / 1e9, "{:.5f}")
    spice.emit("model_fit_kb", d["kb"], "{:.5e}")
    spice.emit("model_fit_kf", d["kf"], "{:.5e}")
    print(f"model_fit_kv_run: supply-gain run, band {t['band']}, fine {code} on taps "
          f"{dco.TAPS[0]}..{dco.TAPS[-1]} (the model's); model_fit_kv_band0: power-up run, band 0, "
          f"fine 0 on the same taps; each the slope of ln f at the trim's vreg", flush=True)
    spice.emit("model_fit_kv", d["kv"], "{:.4f}")
    spice.emit("model_fit_kv_band0", d["kv_band0"], "{:.4f}")
    spice.emit("model_fit_max_pct", d["max_pct"], "{:.4f}")
    spice.emit("model_fit_div2_ps", params["divider"]["t_div2_ps"], "{:.2f}")
    spice.emit("model_fit_divp_ps", params["divider"]["t_divp_ps"], "{:.2f}")
    spice.emit("model_fit_flip_ps", params["detector"]["flip_ps"], "{:.3f}")
    spice.emit("model_fit_decision_ps", params["detector"]["decision_ps"], "{:.2f}")
    return params


def f_at(params: dict, band: int, code_from: float, f_from: float, code_to: float) -> float:
    """The fitted DCO's frequency at CODE_TO when it runs at F_FROM (Hz) at CODE_FROM:
    f00 centred on the transistor ring's measured point, the fitted gain kept."""
    b = mloop.fitted_blocks(params, RATIO)
    return f_from * mloop.dco_frequency(b, band, code_to) / mloop.dco_frequency(b, band, code_from)


def run_model(params: dict, folder: Path, t: dict, code0: int, f_code0: float,
              init: tuple[int, int], phase_start: float, vreg_wave: tuple | None = None,
              vreg_start: float | None = None, name: str = "model",
              cycles: int = MODEL_CYCLES, step: tuple[int, float] | None = None) -> dict:
    """The fitted model started as the transistor loop: band, tap and start code INIT,
    the ring's measured F_CODE0 (Hz) at CODE0, the tracking gear forced, PHASE_START (s)
    at the first judged cycle, CYCLES cycles, the same RTL; figures and files under NAME.
    STEP = (K, S): the reference S later from the Kth cycle after the first judged one. VREG_WAVE (t s, V),
    when given, is the transistor loop's vreg, driven into the model's DCO; VREG_START
    (V) the vreg at which F_CODE0 was measured."""
    code = init[0] + init[1] / 64
    f_init = f_at(params, t["band"], code0, f_code0, code)
    if t.get("slope"):
        b = mloop.centred(mloop.fitted_blocks(params, RATIO), t["band"], code, f_init)
        slope = mloop.dco_frequency(b, t["band"], code + 0.5) - mloop.dco_frequency(b, t["band"], code - 0.5)
        spice.emit(f"{name}_fine_gain_ratio", slope / t["slope"], "{:.4f}")
    print(f"loop: {name} run from band {t['band']}, fine {init[0]} + {init[1]}/64 at "
          f"{f_init / 1e9:.5f} GHz, {phase_start * 1e12:.1f} ps, {cycles} cycles", flush=True)
    m = mloop.run_fitted(params, folder / name, t["band"], init[0], init[1], t["tap"], phase_start,
                         cycles, f_start=f_init, force_gear=GEAR_TRACKING, ratio=RATIO,
                         name=name, vreg_wave=vreg_wave, vreg_start=vreg_start, step=step)
    spice.emit(f"{name}_phase_start_ps", m["phase_start"] * 1e12, "{:.1f}")
    n = len(m["lock"]) - 1
    m["held"] = m["lock_cycle"] is not None and measure.lock_held(m["lock"], m["lock_cycle"], n)
    if m["lock_cycle"] is None:
        print(f"{name}_note: lock never asserted in the {name} run", flush=True)
    else:
        spice.emit(f"{name}_lock_cycle", m["lock_cycle"])
        spice.emit(f"{name}_lock_held_to_end", int(m["held"]))
    spice.emit(f"{name}_longest_run", measure.longest_run(m["e"][:n]))
    return m


def step_gap(fb_transistor, fb_model, phase_start: float, folder: Path) -> float:
    """The largest gap between the transistor's and the model's responses to the starting
    phase error (fb-to-ref, s, each from its first judged cycle) on the GAP_AVERAGE-cycle
    moving average, % of PHASE_START; both written side by side to model_gap.csv."""
    a = np.asarray(fb_transistor, dtype=float)
    b = np.asarray(fb_model, dtype=float)
    try:
        gap = measure.step_gap_pct(a, b, phase_start, GAP_AVERAGE)
    except ValueError as exc:
        raise spice.BenchError(f"step gap: {exc}") from exc
    m = min(len(a), len(b))
    ma_a = measure.moving_average(a[:m], GAP_AVERAGE)
    ma_b = measure.moving_average(b[:m], GAP_AVERAGE)
    with open(folder / "model_gap.csv", "w") as fh:
        fh.write("cycle,transistor_ps,model_ps,transistor_ma_ps,model_ma_ps\n")
        for k in range(m):
            fh.write(f"{k},{a[k] * 1e12:.4f},{b[k] * 1e12:.4f},{ma_a[k] * 1e12:.4f},{ma_b[k] * 1e12:.4f}\n")
    return gap


def settling_figures(m: dict) -> None:
    """The lock figures of the model's settling run, which stands in for the transistor
    loop's: from the window that raised lock, lock held to the end."""
    print("lock_ppm_run: model settling run (fitted behavioural DCO, dividers and detector, "
          "the RTL by d_cosim), the window that raised lock", flush=True)
    if m["lock_cycle"] is None:
        print("lock_note: lock never asserted in the model's settling run; lock_ppm not printed", flush=True)
        return
    lc = m["lock_cycle"]
    spice.emit("model_sign_changes_window", measure.sign_changes(m["e"][max(0, lc - LOCK_WINDOW):lc]))
    if m["held"] and m["lock_ppm"] is not None:
        spice.emit("lock_ppm", abs(m["lock_ppm"]), "{:.1f}")
        spice.emit("lock_ppm_signed", m["lock_ppm"], "{:.1f}")
    else:
        print("lock_note: lock not held to the end of the model's settling run; lock_ppm not printed",
              flush=True)


def two_runs(process: str) -> bool:
    """Whether the two runs stand in for the whole loop at a corner of PROCESS."""
    if process not in TWO_RUNS_BY_PROCESS:
        raise spice.BenchError(f"no run rule for process '{process}'")
    return TWO_RUNS_BY_PROCESS[process]


def main() -> None:
    global maxstep_given, RATIO
    ap = argparse.ArgumentParser(description="the whole Lartic loop on transistors at N (24 in CI)")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--ratio", type=int, default=RATIO, help="N, outside CI (CI runs 24)")
    ap.add_argument("--band", type=int, default=None, help="skip the trim: band")
    ap.add_argument("--code", type=float, default=None, help="skip the trim: fine code")
    ap.add_argument("--slope", type=float, default=None, help="skip the trim: Hz a fine unit")
    ap.add_argument("--tap", type=int, default=None, help="skip the trim: vtrim 0..4 (default 1, 0.72 of vdd)")
    ap.add_argument("--start-only", action="store_true", help="stop after the start run")
    ap.add_argument("--measure-only", action="store_true",
                    help="measure the finished transistor runs again (the model's fit and runs are rerun)")
    ap.add_argument("--compare", type=int, default=None, metavar="CYCLES",
                    help="the transistor decks alone, the closed loop (or in-lock run) cut to CYCLES "
                         "reference cycles, their edges written to NAME_edges.csv: run once merged "
                         "and once with LARTIC_MERGE=off to compare the decks; no figure")
    ap.add_argument("--label", default="", help="a run folder of its own, while designing")
    ap.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the release, at most")
    ap.add_argument("--maxstep", default=None, help="the transient's largest step (e.g. 5p), while designing")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="the logic's SystemVerilog folder")
    runs = ap.add_mutually_exclusive_group()
    runs.add_argument("--inlock", action="store_true",
                      help="the two runs (in-lock on transistors, settling on the model) at any corner")
    runs.add_argument("--whole", action="store_true",
                      help="the whole closed loop on transistors at any corner (ff: outside CI)")
    args = ap.parse_args()
    maxstep_given = args.maxstep
    RATIO = args.ratio
    c = spice.corner(args.corner)
    folder = spice.run_dir("loop", args.label)
    t0 = time.time()
    vdd = float(c["vdd"])
    mloop.RTL = Path(args.rtl).resolve()
    if not args.measure_only:
        (folder / "steps.txt").write_text("")

    # Trim
    if args.band is not None:
        t = dict(tap=args.tap if args.tap is not None else 1, band=args.band, code=args.code, slope=args.slope)
    else:
        print(f"loop: trimming band and fine code for N = {RATIO} by open-loop runs", flush=True)
        t = trim(c, folder, RATIO)
    for k in ("tap", "band"):
        spice.emit(k, t[k])
    vvp = build_logic(folder)

    code0 = int(min(128, max(0, round(t["code"]))))
    if args.compare:
        supply_gain(c, folder, t, code0)

    # Two runs in place of the whole loop: in-lock on transistors, settling on the model
    if args.inlock or (two_runs(c["process"]) and not args.whole):
        print(f"loop: at {c['name']} the two runs stand in for the whole loop: the in-lock run on "
              f"transistors, the settling run with the fitted model", flush=True)
        edges = INLOCK_EDGES if not args.compare else INLOCK_FIRST + args.compare + 1
        if args.compare:
            inlock_run(c, folder, vvp, t, code0, args.measure_only, edges)
            edge_table(c, folder, "inlock", INLOCK_COLUMNS)
            spice.emit_core_seconds()
            return
        # The fit needs only the trim's runs: it runs beside the in-lock deck
        with cf.ThreadPoolExecutor(max_workers=1) as ex:
            fitting = ex.submit(fit_model, c, folder, t, code0)
            f_code0, init, rec, _ = inlock_run(c, folder, vvp, t, code0, args.measure_only, edges)
            params = fitting.result()
        m = run_model(params, folder, t, code0, f_code0, init, MODEL_PHASE)
        settling_figures(m)

        # The model started as the in-lock run, with the same step
        # Both settle into their own limit cycle over the judged cycles first; a model
        # started at the step from the integrator alone began a few ps off (F104)
        response = rec["fb_to_ref"][STEP_EDGE:len(rec["lock"]) - 1]
        if len(response) < STEP_CYCLES or np.any(np.isnan(response)):
            raise spice.BenchError(f"in-lock run: {len(response)} timed cycles from the step, "
                                   f"{STEP_CYCLES} needed")
        after = STEP_EDGE - INLOCK_FIRST
        ms = run_model(params, folder, t, code0, f_code0, init, float(rec["fb_to_ref"][INLOCK_FIRST]),
                       name="model_step", cycles=after + len(response) + 2, step=(after, STEP))
        print(f"step_gap_pct_run: transistor in-lock run against the model started as it was (the "
              f"start code, the phase at the first judged edge) with the same {STEP * 1e12:.0f} ps "
              f"reference step {after} cycles later, over the {len(response)} cycles from the step, "
              f"on the {GAP_AVERAGE}-cycle moving average; the model's vreg held at the fit's", flush=True)
        spice.emit("step_phase_ps", response[0] * 1e12, "{:.2f}")
        spice.emit("model_step_phase_ps", ms["fb_to_ref"][after] * 1e12, "{:.2f}")
        spice.emit("step_gap_pct", step_gap(response, ms["fb_to_ref"][after:], float(response[0]), folder),
                   "{:.1f}")
        spice.emit("wall_s", time.time() - t0, "{:.0f}")
        spice.emit_core_seconds()
        return

    # The fit needs only the trim's runs: it runs beside the start and closed-loop decks
    fitter = None if args.start_only or args.compare else cf.ThreadPoolExecutor(max_workers=1)
    fitting = fitter.submit(fit_model, c, folder, t, code0) if fitter else None

    # Start run: the running ring and its frequency at the trimmed code
    if not args.measure_only:
        print(f"loop: start run at fine {code0} ({time.time() - t0:.0f} s)", flush=True)
        spice.run(start_deck(c, t, code0, folder), folder, "start", kind="start")
    s = read_start(folder, vdd)
    exact, init = init_code(code0, s["f"], t["slope"])
    spice.emit("f_start_ghz", s["f"] / 1e9, "{:.5f}")
    spice.emit("vreg_start_v", s["vreg"], "{:.5f}")
    spice.emit("vreg_drift_mv", s["drift"] * 1e3, "{:.3f}")
    spice.emit("fine_init_exact", exact, "{:.3f}")
    if args.start_only:
        spice.emit("wall_s", time.time() - t0, "{:.0f}")
        spice.emit_core_seconds()
        return

    # Closed loop, the reference aimed just after the divider's release
    window = fine_window(init[0])
    nets = fine_nets(init[0], window)
    cycles = args.compare or args.cycles
    text, t_stop = loop_deck(c, vvp, t, init, nets, folder, cycles)
    if not args.measure_only:
        print(f"loop: closed loop, at most {cycles} reference cycles after the release "
              f"({t_stop * 1e9:.0f} ns), ended where the monitor's {MON_WINDOW}-cycle window in lock "
              f"ends; fine lines {window[0]}..{window[1] - 1} on their own nets ({time.time() - t0:.0f} s)",
              flush=True)
        log = spice.run(text, folder, "loop", progress=True, kind="loop")
    else:
        log = (folder / "loop.log").read_text()
        spice.check_log(log, "loop")
    fine_check(folder, nets, window, "loop")
    if args.compare:
        edge_table(c, folder, "root", ROOT_COLUMNS)
        spice.emit_core_seconds()
        return
    fig = spice.figures(log)
    natural, shift = spice.need(fig, "phase_natural_ps", "reference_shift_ps")
    spice.emit("phase_natural_ps", natural, "{:.1f}")
    spice.emit("reference_shift_ps", shift, "{:.1f}")
    rec, first, n, settled = report(c, folder)

    # The model from the same start, compared on the response to the starting phase error
    print(f"loop: the model from the same start ({time.time() - t0:.0f} s)", flush=True)
    params = fitting.result()
    fitter.shutdown()
    response = rec["fb_to_ref"][first:settled]
    phase = float(response[0])
    # Feed the model the transistor loop's vreg
    print("model_vreg_run: transistor closed loop's vreg (root.dat) from its time origin, "
          "averaged over a reference period at each of the model's reference edges", flush=True)
    wave = read_vreg(folder)
    judged = (wave[0] >= rec["t_ref"][first]) & (wave[0] <= rec["t_ref"][n])
    level = np.trapezoid(wave[1][judged], wave[0][judged]) / np.ptp(wave[0][judged])
    spice.emit("loop_vreg_rise_uv", (level - s["vreg"]) * 1e6, "{:.1f}")
    m = run_model(params, folder, t, code0, s["f"], init, phase, vreg_wave=wave, vreg_start=s["vreg"])
    if m["held"] and m["lock_ppm"] is not None:
        spice.emit("model_lock_ppm", m["lock_ppm"], "{:.1f}")
    print(f"step_gap_pct_run: transistor closed loop (fb and ref timed on their waveforms) against "
          f"the model from its start, over the transistor's {settled - first} cycles to the one "
          f"after lock rose, on the {GAP_AVERAGE}-cycle moving average", flush=True)
    spice.emit("step_gap_pct", step_gap(response, m["fb_to_ref"], phase, folder), "{:.1f}")
    spice.emit("wall_s", time.time() - t0, "{:.0f}")
    spice.emit_core_seconds()


if __name__ == "__main__":
    spice.main_guard(main)
