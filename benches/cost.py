"""CI cost by bench"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/lartic/spec"

# Core-seconds a bench may take over all its runs in CI, from the merged decks' cost by deck
# (the architecture's budgets where the merge meets them; loop and monitor over theirs)
BUDGET = {"dco": 2000, "supply": 1000, "loop": 7000, "model": 4000, "logic": 120, "monitor": 8500}


def read_runs(folder: Path) -> dict[str, dict[str, dict[str, float]]]:
    """core_s, wall_s and each deck kind's deck_KIND_core_s and deck_KIND_steps of every
    run, by bench and run, from the logs signoff keeps."""
    out: dict[str, dict[str, dict[str, float]]] = {}
    for log in sorted(folder.glob("*/*/command.log")):
        bench, run = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        fig = {k: float(v) for k, v in re.findall(
            r"^(core_s|wall_s|deck_\w+_core_s|deck_\w+_steps)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
        out.setdefault(bench, {})[run] = fig
    return out


def decks(runs: dict) -> list[str]:
    """Lines of the cost by deck: each bench's deck kinds summed over its runs."""
    lines = [f"{'bench':8} {'deck':16} {'steps':>10} {'core_s':>8}"]
    for bench in sorted(runs):
        kinds: dict[str, list[float]] = {}
        for fig in runs[bench].values():
            for key, value in fig.items():
                m = re.fullmatch(r"deck_(\w+)_(core_s|steps)", key)
                if m:
                    slot = kinds.setdefault(m.group(1), [0.0, 0.0])
                    slot[0 if m.group(2) == "steps" else 1] += value
        for kind, (steps, core) in sorted(kinds.items(), key=lambda kv: -kv[1][1]):
            lines.append(f"{bench:8} {kind:16} {steps:10.0f} {core:8.0f}")
    return lines


def table(runs: dict) -> tuple[list[str], list[str]]:
    """The lines of the cost table, and the runs that printed no core_s."""
    lines = [f"{'bench':8} {'runs':>4} {'core_s':>8} {'budget':>8}  {'':7} per run"]
    missing, total = [], 0.0
    for bench in sorted(runs):
        each = runs[bench]
        missing += [f"{bench}/{r}" for r, f in each.items() if "core_s" not in f]
        cost = sum(f.get("core_s", 0.0) for f in each.values())
        total += cost
        budget = BUDGET.get(bench)
        verdict = "" if budget is None else ("within" if cost <= budget else "over")
        per = ", ".join(f"{r} {f['core_s']:.0f}" for r, f in sorted(each.items()) if "core_s" in f)
        lines.append(f"{bench:8} {len(each):4d} {cost:8.0f} {budget if budget else '-':>8}  {verdict:7} {per}")
    lines.append(f"{'all':8} {sum(len(v) for v in runs.values()):4d} {total:8.0f} {sum(BUDGET.values()):8d}")
    return lines, missing


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", default=str(RUNS), help="signoff's spec folder (build/signoff/lartic/spec)")
    folder = Path(ap.parse_args().runs)
    runs = read_runs(folder)
    if not runs:
        print(f"cost: no bench log under {folder}", file=sys.stderr)
        return 1
    lines, missing = table(runs)
    print("==== CI cost: core-seconds by bench (from each run's core_s) ====")
    print("\n".join(lines))
    print("==== CI cost by deck: ngspice runs' own steps and core-seconds, summed over each bench's runs ====")
    print("\n".join(decks(runs)))
    if missing:
        print(f"cost: no core_s in {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
