"""dco tuning plot: f against band code at the three corners"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = (("tt_0p70_25c", "tt, 0.70 V"), ("ss_0p665_125c", "ss, 0.665 V"), ("ff_0p735_m40c", "ff, 0.735 V"))
TEMPS = ((-40, "tab:blue"), (125, "tab:red"))


def table(corner: str, temp: int, suffix: str) -> tuple[int, list]:
    """The lowest swept tap's sweep table of one run."""
    d = ROOT / "build/run/dco/dev" / f"{corner}_{temp}c{suffix}"
    tabs = sorted(d.glob("sweep_t*.csv"), key=lambda p: int(p.stem.split("_t")[-1]))
    if not tabs:
        sys.exit(f"no sweep table in {d}: run benches/dco.py --corner {corner} --temp {temp} first")
    return int(tabs[0].stem.split("_t")[-1]), list(csv.DictReader(open(tabs[0])))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ideal-reg", action="store_true", help="plot the runs made with an ideal vreg")
    suffix = "_ideal" if ap.parse_args().ideal_reg else ""
    fig, axs = plt.subplots(1, 3, figsize=(9, 3.0), dpi=80, sharey=True)
    for ax, (corner, title) in zip(axs, CORNERS):
        for temp, col in TEMPS:
            tap, rows = table(corner, temp, suffix)
            print(f"dco_plot: {corner} at {temp} C, tap {tap}, {len(rows)} points", flush=True)
            for fine, ls in (("0", "-"), ("128", "--")):
                pts = sorted((int(r["band"]), float(r["f_ghz"])) for r in rows if r["fine"] == fine)
                ax.plot(*zip(*pts), ls, color=col, lw=1.0, label=f"{temp} C, fine {fine}, tap {tap}")
        for f in (3.0, 6.0):
            ax.axhline(f, color="k", lw=0.5)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("band code", fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
        ax.tick_params(labelsize=7)
    axs[0].set_ylabel("f at the clock root (GHz)", fontsize=8)
    fig.suptitle("lartic_dco tuning at the operating point (benches/dco.py"
                 + (" --ideal-reg" if suffix else "") + ")", fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc/plots/dco_tuning.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
