"""Logic bench"""
from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/logic"
RTL = ROOT / "rtl"
RESET = ROOT / "tests/rtl/reset"
PENDING = ROOT / "signoff/pending"

CASE_LINE = re.compile(r"^(PASS|FAIL) ([A-Za-z0-9_]+): (.*)$")
FIGURE_LINE = re.compile(r"^figure ([a-z_]+) (-?[0-9]+)$")
PROGRESS_LINE = re.compile(r"^corner [a-z_]+$")


class BenchError(Exception):
    pass


def run_dir() -> Path:
    """The folder a run writes: $SIGNOFF_DIR under signoff, else build/logic."""
    base = os.environ.get("SIGNOFF_DIR")
    d = Path(base) if base else ROOT / "build/logic"
    d.mkdir(parents=True, exist_ok=True)
    return d


def read_listed(path: Path) -> dict[str, str]:
    """Listed misses: rows 'logic:CASE  reason' of signoff/pending."""
    listed = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^logic:([A-Za-z0-9_]+)\s+(\S.*)$", line)
        if m:
            listed[m.group(1)] = m.group(2)
        elif line.startswith("logic:"):
            raise BenchError(f"pending row without a case and a reason: {line!r}")
    return listed


class Tally:
    """The bench's cases as they are printed, and its figures."""

    def __init__(self, listed: dict[str, str]):
        self.listed = listed
        self.passed: list[str] = []
        self.failed: list[str] = []
        self.missed: list[str] = []
        self.figures: dict[str, int] = {}
        self.ended = False

    def take(self, line: str) -> str:
        """Judge one line of the bench program; return what to print."""
        if self.ended:
            raise BenchError(f"line after END: {line!r}")
        if line == "END":
            self.ended = True
            return ""
        if PROGRESS_LINE.match(line):
            return line
        m = FIGURE_LINE.match(line)
        if m:
            self.figures[m.group(1)] = int(m.group(2))
            return ""
        m = CASE_LINE.match(line)
        if not m:
            raise BenchError(f"unparsed line from the bench program: {line!r}")
        verdict, name, text = m.groups()
        if name in self.passed + self.failed + self.missed:
            raise BenchError(f"case printed twice: {name}")
        if verdict == "PASS":
            self.passed.append(name)
            note = " (listed in signoff/pending: the row can go)" if name in self.listed else ""
            return f"PASS {name}: {text}{note}"
        if name in self.listed:
            self.missed.append(name)
            return f"LISTED MISS {name}: {text}"
        self.failed.append(name)
        return f"FAIL {name}: {text}"

    def failures(self) -> int:
        if not self.ended:
            raise BenchError("the bench program stopped before END")
        if not self.passed and not self.failed and not self.missed:
            raise BenchError("the bench program ran no case")
        return len(self.failed)


def count_unknown(text: str) -> int:
    """Unknown outputs from the reset test's log: its 'reset_unknown = K' line, once."""
    found = re.findall(r"^reset_unknown = ([0-9]+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} reset_unknown lines, not 1")
    return int(found[0])


def build(folder: Path) -> Path:
    """Verilate lartic_ctrl with the bench program into FOLDER/obj."""
    obj = folder / "obj"
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal", "-Mdir", str(obj),
           "-y", str(RTL), "--top-module", "lartic_ctrl", str(RTL / "lartic_ctrl.sv"),
           str(BENCH / "logic_bench.cpp"), "-CFLAGS", f"-I{BENCH} -I{ROOT / 'tests/rtl'}",
           "-o", "logic_bench"]
    print("build: verilator lartic_ctrl with benches/logic/logic_bench.cpp", flush=True)
    log = folder / "build.log"
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=folder)
    if r.returncode != 0:
        raise BenchError(f"verilator build failed: see {log}")
    return obj / "logic_bench"


def run_cases(exe: Path, folder: Path, tally: Tally, case: str | None) -> None:
    """Run the bench program, printing each case as it ends."""
    cmd = [str(exe), "--csv", str(folder / "relock.csv")]
    if case:
        cmd += ["--case", case]
    with subprocess.Popen(cmd, stdout=subprocess.PIPE, text=True, cwd=folder) as p:
        for raw in p.stdout:
            out = tally.take(raw.rstrip("\n"))
            if out:
                print(out, flush=True)
        rc = p.wait()
    if rc != 0:
        raise BenchError(f"the bench program exited with {rc}")


def reset_test(folder: Path) -> int:
    """Compile and run the Icarus reset test of lartic_ctrl; its unknown outputs."""
    sources = sorted(RESET.glob("*.sv"))
    if not sources:
        raise BenchError(f"no reset test in {RESET}")
    vvp = folder / "reset.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(vvp), "-y", str(RTL), "-Y", ".sv",
           *[str(s) for s in sources], str(RTL / "lartic_ctrl.sv")]
    print("reset test: iverilog -g2012 tests/rtl/reset/ with rtl/, then vvp", flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    (folder / "reset_build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the reset test does not compile: see {folder / 'reset_build.log'}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the reset test exited with {r.returncode}: see {folder / 'reset.log'}")
    for line in r.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test: {line}", flush=True)
    return count_unknown(r.stdout)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--case", help="run this case alone (no figures but its line)")
    args = ap.parse_args()
    t0 = time.time()
    folder = run_dir()
    tally = Tally(read_listed(PENDING))
    exe = build(folder)
    run_cases(exe, folder, tally, args.case)
    print(f"failures = {tally.failures()}", flush=True)
    if not args.case:
        if "band_fail_flagged" not in tally.figures:
            raise BenchError("the bench program printed no band_fail_flagged")
        print(f"band_fail_flagged = {tally.figures['band_fail_flagged']}", flush=True)
    if "steps" not in tally.figures:
        raise BenchError("the bench program printed no steps")
    print(f"steps = {tally.figures['steps']}", flush=True)
    unknown = None if args.case else reset_test(folder)
    print(f"wall_s = {time.time() - t0:.1f}", flush=True)
    if unknown is not None:
        print(f"reset_unknown = {unknown}", flush=True)
    cpu = sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"core_s = {cpu:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"BENCH ERROR: {exc}", file=sys.stderr)
        sys.exit(1)
