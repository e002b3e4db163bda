"""ngspice plumbing for the benches"""
from __future__ import annotations

import hashlib
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/lartic.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
TOP = ROOT / "analog/lartic_pll.sp"


class BenchError(RuntimeError):
    """A simulation failed, stopped short, or printed no figure it was asked for."""


def corners() -> dict:
    """The specification's corners, by name, from the locked limits file."""
    with open(LIMITS, "rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: c for c in data["corner"]}


def corner(name: str | None = None) -> dict:
    """The corner to run: SIGNOFF_CORNER under signoff, else NAME (default typical).

    Returns name, process, vdd, temp and params (res_scale, cap_scale, cwire)."""
    table = corners()
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt_0p70_25c"
    if name not in table:
        raise BenchError(f"unknown corner '{name}'; known: {', '.join(table)}")
    c = dict(table[name])
    c["params"] = dict(c.get("params", {}))
    # signoff sets SIGNOFF_<PARAM> and may move one with --at; follow it
    for key in list(c["params"]):
        env = os.environ.get("SIGNOFF_" + key.upper())
        if env:
            c["params"][key] = float(env)
    if os.environ.get("SIGNOFF_VDD"):
        c["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_TEMP"):
        c["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return c


def header(c: dict, temp: float | None = None) -> str:
    """Model, temperature and parameter lines for corner C.

    Under signoff this includes $SIGNOFF_HEADER, which sets the run's temperature, and
    any TEMP given follows as a later .temp line: a caller that moved C's temperature
    (the monitor bench's 125 C point at ff) must not be left at the header's. Outside
    signoff a TEMP other than C's overrides it the same way (the dco bench runs both
    ends)."""
    lines = []
    hdr = os.environ.get("SIGNOFF_HEADER")
    if hdr:
        lines.append(f".include {hdr}")
    else:
        lines.append(f"* corner {c['name']} (made by benches/spice.py, as signoff would)")
        lines.append(f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILE[c['process']]}")
        lines.append(f".temp {c['temp']}")
        lines.append(f".param vdd={c['vdd']}")
        for k, v in c["params"].items():
            lines.append(f".param {k}={v}")
    if temp is not None and (hdr or temp != c["temp"]):
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def cell_files(candidates: str | None = None) -> list[Path]:
    """The leaf cells' files: signoff's netlist, else every analog/lartic_*.sp but the top.

    While designing, CANDIDATES names a folder whose lartic_*.sp (a block under design)
    stand in for analog/'s files of the same name."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net and not candidates:
        return [Path(net)]
    cand = {p.name: p for p in Path(candidates).resolve().glob("lartic_*.sp")} if candidates else {}
    return [cand.get(p.name, p) for p in sorted((ROOT / "analog").glob("lartic_*.sp"))
            if p.name != TOP.name]


def cells(candidates: str | None = None, merge: dict[str, str] | None = None,
          folder: Path | None = None) -> str:
    """Include lines for the leaf cells (cell_files).

    With MERGE (the DCO's fine port -> the net its instance gives it, merge.fine_nets),
    the cells are read now and written to FOLDER with the DCO's identical fine units
    merged: units on one ring node whose lines one net drives become one device of
    summed fins. LARTIC_MERGE=off in the environment keeps every unit (to compare)."""
    files = cell_files(candidates)
    if merge is None or os.environ.get("LARTIC_MERGE", "").lower() == "off":
        return "".join(f".include {p}\n" for p in files)
    import merge as merging
    if folder is None:
        raise BenchError("a merged netlist needs the run folder to write it in")
    text = "".join(p.read_text() + "\n" for p in files)
    try:
        merged, before, after = merging.merge_units(text, "lartic_dco", merge)
    except merging.MergeError as exc:
        raise BenchError(f"merging the DCO's units: {exc}") from exc
    key = hashlib.sha1(merged.encode()).hexdigest()[:10]
    path = Path(folder) / f"cells_merged_{key}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists():
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(f"* Leaf cells with the DCO's fine units merged ({before} units as {after} devices)\n"
                       + merged)
        os.replace(tmp, path)
    return f".include {path}\n"


def top() -> str:
    """The top level, never listed as a cell (a listed parent hides its children)."""
    return f".include {TOP}\n"


def run_dir(bench: str, label: str = "") -> Path:
    """The folder a run writes: $SIGNOFF_DIR under signoff, else build/run/BENCH/CORNER."""
    base = os.environ.get("SIGNOFF_DIR")
    d = Path(base) if base else ROOT / "build/run" / bench / (os.environ.get("SIGNOFF_CORNER") or "dev")
    if label:
        d = d / label
    d.mkdir(parents=True, exist_ok=True)
    return d


# Transients use KLU: with the regulator's cascoded loop the default sparse solver spent 80 %
# of a run refactoring (ss, 0.665 V: 18.3 s against 3.1 s for 1,029 time points). KLU breaks
# .noise (known-here), so a .noise deck must not carry this line.
KLU = ".option klu                          $ KLU for transients (not .noise)\n"

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi {OSDI}
"""


# Cost by deck kind: runs, steps, core-seconds and wall seconds of every ngspice run
_costs: dict[str, list[float]] = {}
_costs_lock = threading.Lock()


def run(deck: str, folder: Path, name: str, progress: bool = False, kind: str | None = None) -> str:
    """Write NAME.sp and .spiceinit in FOLDER, run ngspice in batch mode, return the log.

    Raises BenchError on an ngspice error, a non-zero exit or a 'tran_end' short of
    'tran_stop' (both echoed by tran_control below). A run is bounded by its deck's stop
    time, not by a wall-clock limit; signoff's bench minutes bound the whole bench. Its
    steps and core-seconds count under KIND (default NAME) in the bench's cost by deck."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        # atomic: another run in the same folder may be reading it right now
        tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(SPICEINIT)
        os.replace(tmp, init)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    t0 = time.time()
    proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, bufsize=1)
    log = _read_streaming(proc, name, t0) if progress else proc.stdout.read()
    proc.stdout.close()
    # Reap it here: wait4 gives this run's own CPU time, whatever else runs beside it
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = returncode = os.waitstatus_to_exitcode(status)
    core = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(log)
    wall = time.time() - t0

    # Count the run, a failed one too: a rerun's cost is the bench's
    steps = re.findall(r"^tran_steps\s*=\s*(\S+)", log, re.M)
    n = sum(int(float(s)) for s in steps if re.fullmatch(r"[-+0-9.eE]+", s))
    with _costs_lock:
        cost = _costs.setdefault(kind or name, [0, 0, 0.0, 0.0])
        cost[0] += 1
        cost[1] += n
        cost[2] += core
        cost[3] += wall
    with open(folder / "steps.txt", "a") as fh:
        fh.write(f"{name} kind={kind or name} steps={n} core_s={core:.1f} wall_s={wall:.1f}"
                 f"{'' if returncode == 0 else f' exit={returncode}'}\n")
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exit {returncode}; see {folder / (name + '.log')}")
    check_log(log, name)
    return log


def _read_streaming(proc, name: str, t0: float) -> str:
    """ngspice's log, echoing each `progress: T` line as it comes (a deck made with
    tran_control(..., progress=...) prints one at every stop)."""
    lines = []
    for line in proc.stdout:
        lines.append(line)
        m = re.match(r"^progress:\s*(\S+)", line)
        if m:
            print(f"{name}: simulated {float(m.group(1)) * 1e9:.1f} ns, "
                  f"wall {time.time() - t0:.0f} s", flush=True)
        elif line.startswith("progress_level:"):
            print(f"{name}: {line.split(':', 1)[1].strip()} V", flush=True)
    return "".join(lines)


def check_log(log: str, name: str) -> None:
    """BenchError on an ngspice error in LOG, or a transient that stopped short."""
    for pat in (r"^Error", r"^\s*Error:", r"fatal", r"could not find a valid modelname",
                r"no such vector", r"simulation\(s\) aborted", r"Timestep too small"):
        m = re.search(pat, log, re.M | re.I)
        if m:
            line = log[max(0, m.start() - 200): m.end() + 200]
            raise BenchError(f"{name}: ngspice said '{m.group(0)}':\n{line}")
    stop = re.findall(r"^tran_stop\s*=\s*(\S+)", log, re.M)
    end = re.findall(r"^tran_end\s*=\s*(\S+)", log, re.M)
    if len(stop) != len(end):
        raise BenchError(f"{name}: {len(stop)} transients asked, {len(end)} finished")
    for s, e in zip(stop, end):
        if float(e) < float(s) * (1 - 2e-5):   # ngspice echoes 6 digits
            raise BenchError(f"{name}: transient stopped at {e} s of {s} s")


def tran_control(tstep: str, tstop: str, tstart: str = "0", maxstep: str | None = None,
                 uic: bool = False, after: str = "", progress: list[float] | None = None,
                 end_when: tuple[str, float, int] | None = None,
                 actions: dict[float, str] | None = None) -> str:
    """A .control block that runs one transient, then echoes tran_stop, tran_end and
    tran_steps for run() to check, then AFTER (meas, wrdata, ...).

    PROGRESS lists simulated times at which the transient pauses, prints `progress: T`
    and resumes; a pause changes no time step. ACTIONS maps a pause time to control
    lines run there before the transient resumes (alter a source, meas on the run so
    far). END_WHEN = (vector, level, count) ends the transient at a pause once the vector
    has stood above level at count pauses in a row; it then echoes `tran_ended_early = 1`
    and its stop is that pause.

    An option set at a pause does not act on the resumed transient: a chgtol or reltol
    change between stop and resume left the step count as it was."""
    args = f"{tstep} {tstop} {tstart}" + (f" {maxstep}" if maxstep else "") + (" uic" if uic else "")
    actions = dict(actions or {})
    stops = sorted(set(progress or []) | set(actions))
    run = ["let ended_early = 0", "let held = 0"]
    run += [f"stop when time > {stops[0]:.6e}"] if stops else []
    run.append(f"tran {args}")
    for i, t in enumerate(stops):
        run += ["if ended_early = 0",
                "let progress_t = time[length(time)-1]", 'echo "progress: $&progress_t"',
                "delete all"]
        if t in actions:
            run.append(actions[t])
        if end_when:
            vec, level, count = end_when
            run += [f"let end_v = {vec}[length(time)-1]", f'echo "progress_level: {vec} $&end_v"',
                    f"if end_v > {level:g}", "let held = held + 1", "else", "let held = 0", "end",
                    f"if held >= {count}", "let ended_early = 1", "end"]
        run.append("if ended_early = 0")
        if i + 1 < len(stops):
            run.append(f"stop when time > {stops[i + 1]:.6e}")
        run += ["resume", "end", "end"]
    body = "\n".join(run)
    return f""".control
set noaskquit
{body}
if ended_early = 0
let tran_stop_v = {tstop}
else
let tran_stop_v = time[length(time)-1]
echo "tran_ended_early = 1"
end
let tran_end_v = time[length(time)-1]
let tran_steps_v = length(time)
echo "tran_stop = $&tran_stop_v"
echo "tran_end = $&tran_end_v"
echo "tran_steps = $&tran_steps_v"
{after}
.endc
"""


def figures(log: str) -> dict:
    """Every 'name = number' line of a log (ngspice's meas and echo print so)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def need(fig: dict, *names: str) -> list:
    """The named figures, or BenchError naming those missing (a failed measure)."""
    miss = [n for n in names if n.lower() not in fig]
    if miss:
        raise BenchError(f"measure(s) missing: {', '.join(miss)}")
    return [fig[n.lower()] for n in names]


def emit(name: str, value: float, fmt: str = "{:.6g}") -> None:
    """Print one figure as signoff reads it: 'name = value'."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def load_table(path: Path, columns: tuple[str, ...], stop: float | None = None):
    """A wrdata table of COLUMNS (time first) as a numpy array; BenchError if the file is
    missing, garbled, not of that many finite columns, or ends before STOP (s)."""
    import numpy as np
    if not path.exists():
        raise BenchError(f"no waveforms at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable: {exc}") from exc
    if data.shape[1] != len(columns):
        raise BenchError(f"{path.name}: {data.shape[1]} columns, {len(columns)} needed "
                         f"({', '.join(columns)})")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: fewer than two rows, or a value not finite")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: waveforms end at {data[-1, 0]:.4e} s, before {stop:.4e} s")
    return data


def core_seconds() -> float:
    """CPU seconds of this process and every child it has waited for (ngspice, Icarus,
    Verilator, make): what the bench cost the machine, whatever ran in parallel."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        r = resource.getrusage(who)
        total += r.ru_utime + r.ru_stime
    return total


_core_emitted = False


def deck_costs() -> dict[str, tuple[int, int, float, float]]:
    """Runs, steps, core-seconds and wall seconds of this bench's ngspice runs, by kind."""
    with _costs_lock:
        return {k: (int(v[0]), int(v[1]), v[2], v[3]) for k, v in _costs.items()}


def emit_core_seconds() -> None:
    """Print the cost by deck kind ('deck_KIND_steps', 'deck_KIND_core_s'), then the
    bench's core-seconds as its last figure: 'core_s = N'."""
    global _core_emitted
    for kind, (runs, steps, core, wall) in sorted(deck_costs().items()):
        print(f"cost: {kind}: {runs} run(s), {steps} steps, {core:.0f} core-s, {wall:.0f} s wall",
              flush=True)
        label = re.sub(r"\W", "_", kind)
        emit(f"deck_{label}_steps", steps, "{:.0f}")
        emit(f"deck_{label}_core_s", core, "{:.0f}")
    emit("core_s", core_seconds(), "{:.0f}")
    _core_emitted = True


def bus(prefix: str, width: int) -> str:
    """Nets PREFIX0 .. PREFIX(WIDTH-1), LSB first, as the subcircuits' ports list them."""
    return " ".join(f"{prefix}{i}" for i in range(width))


def drive_bits(prefix: str, width: int, value: int, level: str = "vdd", thermo: bool = False,
               active_low: bool = False) -> str:
    """DC sources for a bus: binary VALUE, or a thermometer of VALUE ones; with ACTIVE_LOW
    a one is 0 V (the DCO's band and fine lines)."""
    lines = []
    for i in range(width):
        on = (i < value) if thermo else bool((value >> i) & 1)
        lines.append(f"V{prefix}{i} {prefix}{i} 0 {{{level if on != active_low else 0}}}")
    return "\n".join(lines) + "\n"


# The regulator's taps: vreg = vdd x (TAP_BASE + TAP_STEP x vtrim), vtrim = 0..4 on three
# lines, LSB first (G7: a fifth tap below 0.72). Codes 5..7 are never driven.
TAP_BITS = 3
TAPS = (0, 1, 2, 3, 4)
TAP_BASE, TAP_STEP = 0.68, 0.04


def tap_code(tap: int) -> int:
    """TAP as a driven code; BenchError for any other than TAPS."""
    if isinstance(tap, bool) or not isinstance(tap, int) or tap not in TAPS:
        raise BenchError(f"tap {tap!r}: the regulator takes taps {TAPS[0]}..{TAPS[-1]} alone")
    return tap


def tap_ratio(tap: int) -> float:
    """vreg over vdd that the regulator's divider sets at TAP."""
    return TAP_BASE + TAP_STEP * tap_code(tap)


def tap_nets() -> str:
    """The regulator's tap lines, LSB first, as lartic_reg and lartic_pll list them."""
    return bus("vtrim", TAP_BITS)


def tap_lines(tap: int, level: str = "vdd", name: str = "Vt") -> list[str]:
    """DC sources NAME0..NAME2 for the tap lines at TAP: a one at LEVEL (a parameter)."""
    code = tap_code(tap)
    return [f"{name}{i} vtrim{i} 0 {{{(code >> i) & 1}*{level}}}" for i in range(TAP_BITS)]


def tap_alters(tap: int, level: float, name: str = "Vt") -> str:
    """Control lines that move tap_lines' sources to TAP, a one at LEVEL volts."""
    code = tap_code(tap)
    return "\n".join(f"alter {name}{i} dc={((code >> i) & 1) * level}" for i in range(TAP_BITS))


def line_level(on: bool, high: str = "vdd") -> str:
    """The level of a DCO band or fine line: 0 V switches its capacitor on."""
    return "0" if on else high


def main_guard(fn):
    """Run FN(), then print its core-seconds unless it has; on BenchError print it and
    exit 1 (signoff: a failed simulation)."""
    try:
        fn()
        if not _core_emitted:
            emit_core_seconds()
    except BenchError as exc:
        print(f"BENCH ERROR: {exc}", file=sys.stderr)
        sys.exit(1)
