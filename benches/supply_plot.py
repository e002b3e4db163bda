"""Supply-jitter plot"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import supply  # noqa: E402

RUNS = (("all", "whole path", "k"), ("reg", "regulator and ring", "tab:blue"),
        ("buf", "buffer", "tab:orange"), ("lines", "line drivers", "tab:green"))


def found(folders: list[Path]) -> list[tuple[str, str, str, Path]]:
    """The runs of RUNS in FOLDERS, each from the first folder that holds it; BenchError
    where a folder holds none (the whole path is in the bench's folder, the split in the
    split target's)."""
    out, seen = [], set()
    for folder in folders:
        here = [(n, lb, col, folder / f"{n}.dat") for n, lb, col in RUNS
                if (folder / f"{n}.dat").exists()]
        if not here:
            raise spice.BenchError(f"{folder}: no run of {', '.join(n for n, _, _ in RUNS)}")
        out += [r for r in here if r[0] not in seen]
        seen |= {r[0] for r in here}
    return sorted(out, key=lambda r: [n for n, _, _ in RUNS].index(r[0]))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("folders", nargs="+",
                    help="supply bench run folders: the bench's (whole path), the split target's")
    ap.add_argument("--corner", default="tt_0p70_25c")
    ap.add_argument("--out", default=str(HERE.parent / "doc/plots/supply_tie_tt.png"))
    a = ap.parse_args()
    vsup = float(spice.corner(a.corner)["vdd"])
    t0, t1 = supply.window()
    fig, ax = plt.subplots(figsize=(6, 3.0), dpi=80)
    for name, label, col, path in found([Path(f) for f in a.folders]):
        d = supply.load(path)
        edges = supply.rising(d[:, 0], d[:, 1], vsup / 2)
        edges = edges[(edges >= t0) & (edges <= t1)]
        err = supply.tie(edges)
        print(f"supply_plot: {name} from {path.parent}, {len(edges)} edges, "
              f"{1e12 * np.ptp(err):.2f} ps pp", flush=True)
        ax.plot(1e9 * edges, 1e12 * err, color=col, lw=1.0,
                label=f"{label}: {1e12 * np.ptp(err):.2f} ps pp")
    ax.set_xlabel("time (ns)", fontsize=8)
    ax.set_ylabel("TIE at the clock root (ps)", fontsize=8)
    ax.set_title(f"20 mV peak at 100 MHz on the tile supply, 6.0 GHz, {a.corner} "
                 "(benches/supply.py)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
