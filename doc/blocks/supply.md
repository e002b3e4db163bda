# Supply bench: jitter from the tile supply

The supply bench measures how much a ripple on the tile supply moves the clock's edges at
6.0 GHz. It runs the regulator, the DCO and the buffer on transistors into the 20 fF clock
root, with every band and fine line driven through the kit's inverters as the logic drives
them. The bench is `benches/supply.py`; signoff runs it at every corner as bench `supply`
(row `supply_jitter`, limit 10 ps pp, stretch 6 ps pp). Under signoff it runs the whole
path alone; the budget split, one supply path at a time, is `make supply-split`, outside
CI.

## What it runs

1. **Trim.** The loop bench's open-loop trim (power-up tap choice, end points, the three
   bands around the estimate at fine 0, 64 and 128) finds the tap, band and fine code for
   6.0 GHz at the corner. The bench takes the nearest whole fine code.
2. **Ripple runs.** Each run starts from the operating point with byp low, so the
   reference filter is settled, and kicks the ring. At 4 ns a 20 mV peak, 100 MHz sine
   starts on the supply. The step is 200 a 6 GHz cycle (0.83 ps). The bench takes the
   root's rising edges at half the supply over the 4 whole ripple cycles from 9 ns to
   49 ns, removes the mean period (first edge to last), and gives the time interval
   error's peak-to-peak.

| Run | Ripple on | Figure | Run by |
|---|---|---|---|
| all | regulator, buffer and line drivers | `jitter_pp_ps` (the row) | the bench, under signoff |
| reg | regulator alone (regulator and ring) | `reg_pp_ps` (budget 5 ps) | `make supply-split` (`--split`) |
| buf | buffer alone | `buf_pp_ps` (budget 3 ps) | `make supply-split` (`--split`) |
| lines | line drivers alone | `lines_pp_ps` | `make supply-split` (`--split`) |
| lines_quiet | regulator and buffer, the drivers on a quiet copy | `lines_quiet_pp_ps` | on request: `--runs` |

Each run also prints vreg's ripple at 100 MHz (mV peak) and the mean frequency. The paths
not rippled sit on a quiet copy of the supply at the corner's voltage.

## The line drivers

A code bit of 1 drives its line low, which switches its capacitor on (the DCO's block
note says why). The band bits have their own drivers, INVx1, x1, x2, x4, x8 and x13 from
bit 0 to bit 5, so that each line settles well inside a reference cycle. Each fine line has
an INVx1. The bench models the fine lines on one ring node in one state as one line driven
by one inverter of their summed size: identical drivers into identical lines give the same
waveform, and the run saves 244 devices. The DCO's fine units are merged the same way:
the units on one ring node whose lines one such driver drives run as one device
(*lartic_dco and lartic_buf*, "How the benches simulate the fine bank"). The inverters
are the kit cells' devices (3 rvt fins a finger, l = 20n) without their layout's RC,
like every schematic here.

## Running it

```
python3 benches/supply.py --corner ss_0p665_125c [--runs all,reg,buf,lines,lines_quiet] [--label L]
python3 benches/supply.py --corner ss_0p665_125c --split     # reg, buf and lines
make supply-split CORNER=ss_0p665_125c
signoff sim signoff/lartic.toml supply --corner ss_0p665_125c
```

Without `--runs` or `--split` the bench runs `all` alone, as signoff does. `make
supply-split` runs the split under the label `split/<corner>`. At most two ngspice runs go
at a time. You can skip the trim with `--tap` (0..4, default 1), `--band` and `--fine`.
The decks drive the regulator's three tap lines, vtrim0..2, LSB first: vreg = vdd x
(0.68 + 0.04 x tap). The decks and
waveforms are in `build/run/supply/<corner>/<label>`. The bench prints its cost by deck
kind (`cost:` lines, `deck_KIND_core_s`): ripple (the whole path), split (the split's
runs), lines_quiet, and the trim's power-up, ends and trim.

## Results

The CI run of commit c9831a5 (`signoff run`, the bench as signoff runs it, with the DCO's
resized bank) gave these figures. Every run reached its stop time, and each TIE is over
about 240 edges. That run had the four-tap regulator (0.72 to 0.84 of vdd); the taps below
are in the five-tap numbering, in which its tap k is tap k + 1. No run of this page has
the fifth tap (0.68 of vdd) yet, which the trim at tt and ff may now choose.

| Corner | Tap, band, fine | f (GHz) | Whole path (ps pp) | Regulator and ring | Buffer | Line drivers | vreg ripple (mV peak) | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 1, 11, 57 | 6.025 | 1.47 | 1.51 | 1.10 | 0.61 | 0.196 | 1,816 |
| ss, 0.665 V, 125 C | 3, 7, 55 | 6.069 | 3.20 | 2.27 | 1.82 | 0.73 | 0.353 | 1,787 |
| ff, 0.735 V, -40 C | 1, 17, 74 | 5.984 | 0.81 | 1.22 | 0.64 | 0.58 | 0.200 | 1,806 |

The ring runs up to 1.1 % off 6.0 GHz at the trimmed code, because the trim's decks drive
the lines from ideal sources and this bench from the kit's inverters (design review table,
P20). The TIE is a fraction of the period's change, so this moves it by about 1 %.

Before the bank's last resize (band LSB 23 fins a node, fine units at l = 80n), the bench's
runs of commit 5b38c12 gave 1.50 / 3.65 / 0.83 ps pp at tt / ss / ff, and at tt 2.03 ps
with the drivers on a quiet copy (`--runs all,reg,buf,lines,lines_quiet`, label dev_tt):
the drivers' own ripple runs against the rest there.

The row (10 ps) and its stretch (6 ps) are met at every corner, and so are the budgets of
the regulator and ring (5 ps) and of the buffer (3 ps). The paths add as phasors, so the
whole path can read less than one of its parts: at tt the drivers' share runs against the
regulator's.

![TIE at tt](../plots/supply_tie_tt.png)

`doc/plots/supply_tie_tt.png` shows the four TIE waveforms of the tt run dev_tt of commit
5b38c12; `python3 benches/supply_plot.py build/run/supply/dev/dev_tt` makes it. The plot
takes each run from the first folder given that holds it, so for a new plot give it the
bench's folder (the whole path) and then the split's.

Before the bank's capacitors switched on at vss, the same ripple gave 21.5 ps pp at tt and
12.4 ps at ss, 23.2 and 13.8 ps from the lines alone (the design review's measurement,
lines as ideal sources at their supply, 2 ps steps; failure F87).

A run costs about 59,000 steps (4 ns start, half a ripple cycle to settle, 4 ripple cycles
at 0.83 ps). In the CI run each took about 1,300 s of wall time, four at a time.

### The whole path alone, and the split outside CI

With the split out of CI and the DCO's units merged by ring node and state, the bench at
tt (`signoff sim signoff/lartic.toml supply --corner tt_0p70_25c`, run of 2026-12-22)
gave the whole path of the CI run of c9831a5 (above), and the split (`make supply-split
CORNER=tt_0p70_25c`, the same day) the three paths of the CI run of 387644a:

| Run | Tap, band, fine | Figures (ps pp) | Steps | Core-seconds |
|---|---|---|---|---|
| the bench (whole path) | 1, 11, 57 | 1.47 | 58,823 (the whole path) | 186: the whole path 158, the trim 28 |
| `make supply-split` | 1, 11, 57 | reg 1.51, buf 1.10, lines 0.61 | 176,469 (three runs) | 348: the split's runs 332, the trim 15 |

Before the change, with the split in the bench and every DCO unit apart, the bench took
1,492 core-seconds at tt (its run of the same day).
