"""docs/plots/dco_tuning.png: f against band code at fine 0 and 128, typical corner, both
temperature ends, from the sweep tables that benches/dco.py writes (sweep_t<tap>.csv).

  python3 benches/dco.py --corner tt_0p70_25c --temp -40
  python3 benches/dco.py --corner tt_0p70_25c --temp 125
  python3 benches/dco_plot.py
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = {"-40 C": ROOT / "build/run/dco/dev/tt_0p70_25c_-40c",
        "125 C": ROOT / "build/run/dco/dev/tt_0p70_25c_125c"}


def main():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (label, d), col in zip(RUNS.items(), ("tab:blue", "tab:red")):
        tabs = sorted(d.glob("sweep_t*.csv"))
        if not tabs:
            sys.exit(f"no sweep table in {d}: run benches/dco.py first")
        t = tabs[0]
        rows = list(csv.DictReader(open(t)))
        for fine, ls in (("0", "-"), ("128", "--")):
            pts = sorted((int(r["band"]), float(r["f_ghz"])) for r in rows if r["fine"] == fine)
            ax.plot(*zip(*pts), ls, color=col, lw=1.2,
                    label=f"{label}, fine {fine} (tap {t.stem.split('_t')[-1]})")
    ax.axhline(6.0, color="k", lw=0.6)
    ax.axhline(3.0, color="k", lw=0.6)
    ax.set_xlabel("band code")
    ax.set_ylabel("f at the clock root (GHz)")
    ax.set_title("lartic_dco tuning, tt, vdd 0.70 V (benches/dco.py)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    out = ROOT / "docs/plots/dco_tuning.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
