# Supply bench: jitter from the tile supply

The supply bench measures how much a ripple on the tile supply moves the clock's edges at
6.0 GHz. It runs the regulator, the DCO and the buffer on transistors into the 20 fF clock
root, with every band and fine line driven through the kit's inverters as the logic drives
them. The bench is `benches/supply.py`; signoff runs it at every corner as bench `supply`
(row `supply_jitter`, limit 10 ps pp, stretch 6 ps pp).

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

| Run | Ripple on | Figure |
|---|---|---|
| all | regulator, buffer and line drivers | `jitter_pp_ps` (the row) |
| reg | regulator alone (regulator and ring) | `reg_pp_ps` (budget 5 ps) |
| buf | buffer alone | `buf_pp_ps` (budget 3 ps) |
| lines | line drivers alone | `lines_pp_ps` |
| lines_quiet | regulator and buffer, the drivers on a quiet copy | `lines_quiet_pp_ps` (on request: `--runs`) |

Each run also prints vreg's ripple at 100 MHz (mV peak) and the mean frequency. The paths
not rippled sit on a quiet copy of the supply at the corner's voltage.

## The line drivers

A code bit of 1 drives its line low, which switches its capacitor on (the DCO's block
note says why). The band bits have their own drivers, INVx1, x1, x2, x4, x8 and x13 from
bit 0 to bit 5, so that each line settles well inside a reference cycle. Each fine line has
an INVx1. The bench models the fine lines on one ring node in one state as one line driven
by one inverter of their summed size: identical drivers into identical lines give the same
waveform, and the run saves 244 devices. The inverters are the kit cells' devices (3 rvt
fins a finger, l = 20n) without their layout's RC, like every schematic here.

## Running it

```
python3 benches/supply.py --corner ss_0p665_125c [--runs all,reg,buf,lines,lines_quiet] [--label L]
signoff sim signoff/lartic.toml supply --corner ss_0p665_125c
```

At most four ngspice runs go at a time. You can skip the trim with `--tap`, `--band` and
`--fine`. The decks and waveforms are in `build/run/supply/<corner>/<label>`.

## Results

The figures below come from the bench's runs of 2026-12-21 on commit 5b38c12 (`python3
benches/supply.py --corner C --label dev_C`; at tt also `--runs all,reg,buf,lines,lines_quiet`),
on a machine running about ten ngspice processes on 8 cores. Every run reached its stop time,
and each TIE is over 240 edges.

| Corner | Tap, band, fine | f (GHz) | Whole path (ps pp) | Regulator and ring | Buffer | Line drivers | Drivers quiet | vreg ripple (mV peak) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 0, 9, 80 | 6.024 | 1.50 | 1.55 | 1.10 | 0.60 | 2.03 | 0.196 |
| ss, 0.665 V, 125 C | 2, 5, 81 | 6.065 | 3.65 | 2.49 | 2.04 | 0.72 | not run | 0.354 |
| ff, 0.735 V, -40 C | 0, 16, 59 | 5.982 | 0.83 | 1.25 | 0.64 | 0.60 | not run | 0.200 |

The row (10 ps) and its stretch (6 ps) are met at every corner, and so are the budgets of
the regulator and ring (5 ps) and of the buffer (3 ps). The paths add as phasors, so the
whole path can read less than one of its parts: at tt the drivers' share runs against the
regulator's.

![TIE at tt](../plots/supply_tie_tt.png)

`doc/plots/supply_tie_tt.png` shows the four TIE waveforms of the tt run; `python3
benches/supply_plot.py build/run/supply/dev/dev_tt` makes it.

Before the bank's capacitors switched on at vss, the same ripple gave 21.5 ps pp at tt and
12.4 ps at ss, 23.2 and 13.8 ps from the lines alone (the design review's measurement,
lines as ideal sources at their supply, 2 ps steps; failure F87).

A run costs about 59,000 steps (4 ns start, half a ripple cycle to settle, 4 ripple cycles
at 0.83 ps). On the loaded machine each took 650 to 810 s, and the bench took 1,945 to
2,210 core-seconds a corner with four runs (the trim included).
