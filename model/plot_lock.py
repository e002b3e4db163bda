#!/usr/bin/env python3
"""Lock transient plot"""
import argparse
import csv

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("csv")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    ap.add_argument("--first", type=int, default=0, help="first cycle shown")
    a = ap.parse_args()
    with open(a.csv) as fh:
        rows = [r for r in csv.DictReader(fh) if int(r["cycle"]) >= a.first]
    k = np.array([int(r["cycle"]) for r in rows])
    tfr = np.array([float(r["fb_to_ref_ps"]) for r in rows])
    ma = np.array([float(r["ma16_ps"]) for r in rows])
    code = np.array([int(r["code"]) for r in rows])
    lock = np.array([int(r["lock"]) for r in rows])
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, dpi=90)
    ax1.plot(k, tfr, lw=0.6, color="0.6", label="fb-to-ref, each cycle")
    ax1.plot(k, ma, lw=1.2, color="C0", label="16-cycle moving average")
    ax1.set_ylabel("ps")
    ax1.set_ylim(np.nanpercentile(tfr, 1) - 10, np.nanpercentile(tfr, 99) + 10)
    ax1.legend(fontsize=7, loc="upper right")
    ax2.step(k, code, where="post", lw=0.8, color="C1", label="fine code (delta-sigma out)")
    ax2.fill_between(k, code.min(), code.max(), where=lock > 0, step="post", color="C2",
                     alpha=0.2, label="lock asserted")
    ax2.set_ylabel("code")
    ax2.set_xlabel("reference cycle after rst_n")
    ax2.legend(fontsize=7, loc="upper right")
    if a.title:
        ax1.set_title(a.title, fontsize=8)
    fig.tight_layout()
    fig.savefig(a.png)


if __name__ == "__main__":
    main()
