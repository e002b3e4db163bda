# lartic_dco and lartic_buf

Second pass. Every figure below names the run that made it; runs that were not made say so.

## What was built

- `analog/lartic_dco.sp`: a 3-stage single-ended inverter ring on vreg, not starved, with
  both banks made of switched MOS gate capacitors. 152 devices (first cut: 158).
  - Ring: slvt, l = 20n, nfin = 40, n and p equal (unchanged).
  - Band bank, 6-bit binary: one pmos_slvt a bit and a node (18 devices), l = 40n, gate on
    the ring node, source, drain and body on the band line; 23 fins a node for the LSB,
    23 x 2^i for bit i.
  - Fine bank, 128 thermometer units: one pmos_slvt each, l = 40n, nfin = 2, gate on a
    ring node (units spread over the three nodes in turn), source, drain and body on the
    fine line.
  - No floor capacitance, no ideal capacitors, no internal nets (the first cut had a MOS
    floor of 6 devices, 18 band switches, 18 ideal caps and 18 internal nets).
- `analog/lartic_buf.sp`: unchanged from the first cut (its duty and power figures hold
  with the new ring; see the table).
- `benches/dco.py`: the same bench and the same function names and signatures
  (`Bench.power_up`, `Bench.ends`, `schedule`, `deck`, `read_points`, `F_THR_GHZ`). Changes:
  - the band sweep runs at the lowest and the highest chosen tap only (the end points run
    at every chosen tap), so a run with four taps chosen stays under 0.5 M steps;
  - the end points print all four corners of the bank and the bank ratio a tap;
  - `fine_unit_6g_pct` is the unit's share of f where f = 6.0 GHz, (dT/dk)/T6, from the
    period slope of the band holding 6.0 GHz. The first cut divided a unit in Hz, taken
    at that band's own frequency (up to ~6.6 GHz), by 6.0 GHz, which overstates it by
    (f/6)^2 (up to ~1.2x) and depends on where the band falls;
  - `band_to_span_6g` (band step over fine span at the band holding 6.0 GHz) is printed.
- `benches/dco_plot.py`: three panels (tt, ss, ff), both temperatures, fine 0 and 128.

## Why these sizes

- **Both banks MOS (the change that closes R1 and R2 together).** A step's share of f at a
  given frequency is C_step / G, with G the ring's drive.
  - A gate capacitance tracks G over process and temperature. An ideal capacitor
    (x cap_scale) does not: its share moves about 3x from ss to ff.
  - The first cut had an ideal band bank and a MOS fine bank. Its band-to-fine ratio
    moved from 0.21 (ff -40 C) to 0.32 (tt 125 C), so the LSB could not both stay under
    a third of the fine span at ss and reach 2.85 GHz at ff.
  - With both banks MOS the ratio stayed at 0.271..0.274 over ss/tt/ff and -40/125 C in
    the exploratory runs (ideal vreg, one LSB step), and at 0.28..0.31 over every band in
    the bench runs below.
- **l = 40n for the capacitors.** A FinFET gate capacitor keeps its overlap and fringe
  capacitance when off. At l = 20n that off load was about 0.65 of the on-off step.
  - Exploratory run, ss 125 C, vreg 0.552 V: with l = 20n caps, f(band 0, fine 0) was
    5.67 GHz; with l = 40n at the same band step it was 9.59 GHz. The channel part
    doubles with l; the fringe stays.
  - 40n is the project's 2x-minimum length (architecture, DCO row).
- **Fine unit nfin = 2 at l = 40n.** The smallest whole fin count that keeps the span at
  3 GHz >= 3.7 %. nfin = 3 at l = 20n gave a span of 3.69..4.07 % (too short at ss);
  nfin = 4 at l = 20n gave a unit of up to 0.0955 % (first cut).
- **Band LSB 23 fins a node.** Band step about 0.28 of the fine span (<= 1/3 with margin),
  and 63 LSB take the fastest band 0 (ff, 0.735 V, -40 C, ~11.8 GHz at tap 0) to about
  2.5 GHz at fine 128 (R1 asks <= 2.85).
- **One device a bit and a node for every bit.** An intermediate netlist put bits 0..2
  each whole on one node (12 band devices). The nodes do not weigh alike (bit 2, on
  `out`, was 9 % weak), and the 7 -> 8 carry gave a band step of 0.33 to 0.36 of the fine
  span, against 0.27 elsewhere (ss 125 C bench run with that netlist, --ideal-reg). With
  every bit split over the three nodes the steps are 0.28..0.31.
- **No floor.** The banks' off capacitance now sets f(band 0). At the slowest power-up
  point (ss, 0.665 V, 125 C) the top tap gives 8.25 GHz (ideal vreg) against F_thr = 7.6,
  so the sequencer no longer has to flag there.
- **Ring nfin = 40, l = 20n, slvt**: unchanged, with the first cut's reasons (supply
  sensitivity, power inside the regulator's design load).

## Measured figures at the six corner-temperature points (R1's table)

Made by, one run at a time (at most two ngspice processes), all with the netlist in
`analog/lartic_dco.sp` and `analog/lartic_buf.sp` as committed with this page:

```
python3 benches/dco.py --corner tt_0p70_25c   --temp 125 --ideal-reg
python3 benches/dco.py --corner tt_0p70_25c   --temp -40 --ideal-reg
python3 benches/dco.py --corner ss_0p665_125c --temp 125 --ideal-reg
python3 benches/dco.py --corner ss_0p665_125c --temp -40 --ideal-reg
python3 benches/dco.py --corner ff_0p735_m40c --temp 125 --ideal-reg
python3 benches/dco.py --corner ff_0p735_m40c --temp -40 --ideal-reg
```

Each runs at its corner's vdd (tt 0.70, ss 0.665, ff 0.735 V) and the given temperature,
with the taps the four power-up points chose. **vreg is ideal in all six** (see "Not run").
Every figure is the worst over the taps chosen. Steps are all transients of the run
(limit 0.5 M); wall is seconds on the shared machine.

**Figures** (limits: f_high >= 6.3 (R1; row 6.0), f_low <= 2.85 (R1; row 3.0), overlap >=
0.25, span at 3 GHz >= 3.7 %, unit at 6 GHz <= 0.09 %, band step <= 1/3 of the span, duty
error <= 5 %, DCO <= 3 mW, buffer <= 1.5 mW):

| point | taps chosen (pu 0.665/-40, 0.665/125, 0.735/-40, 0.735/125) | f_high_ghz | f_low_ghz | overlap_min | fine_span_3g_pct | fine_unit_6g_pct | band_step_6g_pct | band_to_span_6g | duty_err_pct | dco_power_mw | buf_power_mw | kdco_6g_mhz | steps | wall_s |
| tt125 | 0,0,0,0 | 8.712 | 2.272 | 0.7002 | 5.583 | 0.0847 | 3.538 | 0.2922 | 1.057 | 0.2781 | 0.121 | 5.083 | 1.072e+05 | 234.9 |
| ttm40 | 0,0,0,0 | 9.208 | 2.362 | 0.6982 | 5.518 | 0.0821 | 3.331 | 0.2911 | 1.135 | 0.2818 | 0.1031 | 4.928 | 1.035e+05 | 215.8 |
| ss125 | 1,2,0,0 | 6.836 | 2.364 | 0.7051 | 5.119 | 0.0907 | 3.661 | 0.2937 | 1.371 | 0.2583 | 0.1122 | 5.443 | 2.214e+05 | 313.2 |
| ssm40 | 1,2,0,0 | 7.088 | 2.643 | 0.7046 | 4.451 | 0.0886 | 3.606 | 0.2946 | 1.853 | 0.2685 | 0.1055 | 5.317 | 2.094e+05 | 266.2 |
| ff125 | 0,0,0,0 | 10.93 | 2.393 | 0.6938 | 5.717 | 0.0851 | 3.497 | 0.2921 | 0.8949 | 0.4157 | 0.1274 | 5.107 | 9.987e+04 | 219.9 |
| ffm40 | 0,0,0,0 | 11.77 | 2.508 | 0.6906 | 5.38 | 0.0815 | 3.306 | 0.2903 | 1.073 | 0.425 | 0.1138 | 4.889 | 9.58e+04 | 213 |

**End points a tap** (GHz; vreg in V, the ideal source; bank ratio f(0, 0) / f(63, 128)):

| point | tap | f(b0,f0) | f(b0,f128) | f(b63,f0) | f(b63,f128) | bank ratio | vreg |
| tt125 | 0 | 8.712 | 7.526 | 2.369 | 2.272 | 3.835 | 0.504 |
| ttm40 | 0 | 9.208 | 7.924 | 2.464 | 2.362 | 3.898 | 0.504 |
| ss125 | 0 | 6.836 | 6.036 | 2.107 | 2.025 | 3.377 | 0.479 |
| ss125 | 1 | 7.328 | 6.480 | 2.283 | 2.194 | 3.340 | 0.505 |
| ss125 | 2 | 7.800 | 6.913 | 2.459 | 2.364 | 3.300 | 0.532 |
| ssm40 | 0 | 7.088 | 6.249 | 2.172 | 2.087 | 3.396 | 0.479 |
| ssm40 | 1 | 7.792 | 6.896 | 2.454 | 2.360 | 3.303 | 0.505 |
| ssm40 | 2 | 8.466 | 7.526 | 2.748 | 2.643 | 3.203 | 0.532 |
| ff125 | 0 | 10.934 | 9.123 | 2.502 | 2.393 | 4.569 | 0.529 |
| ffm40 | 0 | 11.768 | 9.755 | 2.623 | 2.508 | 4.692 | 0.529 |

**Speed factors** (f(band 0, fine 0) at tap 0 at each power-up point, from the same runs'
power-up tables; the power-up points are the same for both temperatures of a corner),
and the fall of f(band 0) at a fixed tap from each power-up point to 0.665 V, 125 C:

| power-up point | tt f(b0,f0,tap0) | ss/tt | ff/tt | fall to 0.665 V 125 C (tt, ss, ff) |
| 0p665_m40 | 8.438 | 0.840 | 1.187 | 0.968, 0.964, 0.967 |
| 0p665_125 | 8.171 | 0.837 | 1.186 | 1.000, 1.000, 1.000 |
| 0p735_m40 | 9.945 | 0.844 | 1.183 | 0.822, 0.814, 0.824 |
| 0p735_125 | 9.232 | 0.840 | 1.184 | 0.885, 0.882, 0.886 |

**Band step over fine span at every band, and the least overlap** (from the sweep
tables `build/run/dco/dev/<corner>_<temp>c_ideal/sweep_t<tap>.csv`):

| point | tap | band step / fine span, min .. max over bands 0..62 | overlap min |
| tt125 | 0 | 0.278 .. 0.300 (band 0) | 0.700 |
| ttm40 | 0 | 0.278 .. 0.302 (band 0) | 0.698 |
| ss125 | 0 | 0.277 .. 0.295 (band 0) | 0.705 |
| ss125 | 2 | 0.277 .. 0.294 (band 0) | 0.706 |
| ssm40 | 0 | 0.278 .. 0.295 (band 0) | 0.705 |
| ssm40 | 2 | 0.277 .. 0.295 (band 0) | 0.705 |
| ff125 | 0 | 0.277 .. 0.306 (band 0) | 0.694 |
| ffm40 | 0 | 0.277 .. 0.309 (band 0) | 0.691 |

Reading the tables:
- R1: f_high >= 6.3 GHz at all six points with the taps chosen (least 6.836 GHz, ss
  125 C, tap 0, chosen at 0.735 V); f_low <= 2.85 GHz at all six (highest 2.643 GHz, ss
  -40 C at tap 2; ff -40 C is 2.508 GHz, was 2.943 GHz in the first cut). Both met, with
  vreg ideal.
- The bank ratio f(0, 0) / f(63, 128) is 3.2..4.7 (first cut, ff -40 C: 3.47). The ff
  points need the most (band 0 at 11.8 GHz); ss at the top tap the least.
- Band step over fine span: 0.277..0.309 over every band at every point (<= 1/3).
- Fine span at 3 GHz: 4.45..6.0 % (>= 3.7).
- Fine unit at 6 GHz: 0.0815..0.0886 % at five points; **0.0907 % at ss 125 C, tap 0**
  (0.8 % over 0.09; unmet). The unit is largest at the lowest tap of the slow corner
  (lowest drive, largest vdd - vreg, so the most inversion of the capacitor); at ss
  125 C tap 2 it is 0.0769 %.
- Overlap at least 0.69; duty error at most 1.85 % (ss -40 C); DCO 0.26..0.43 mW, buffer
  0.10..0.13 mW, at the band holding 6 GHz.
- **The trimmed code for 6.0 GHz at tt moves**: at tt 125 C, tap 0, 6.0 GHz is now in
  band 7 (first cut: band 5), kdco 5.08 MHz a unit at 6 GHz (first cut 5.73), band step
  at 6 GHz 3.54 % (first cut 3.94 %). The loop bench trims from the measured sweep, so
  it needs no change; the model's fit should be redone from these runs.

Plot: `doc/plots/dco_tuning.png`, made by `python3 benches/dco_plot.py --ideal-reg` from
the six runs above.

![dco tuning](../plots/dco_tuning.png)

## The threshold F_thr (R1; second review, case 1)

The sequencer keeps the tap it chose at power-up: the lowest tap at which f(band 0,
fine 0) >= F_thr, else the top tap and a flag. The tap then stays while vdd and
temperature move, so F_thr must be at least 6.3 GHz divided by the worst later fall of
f(band 0) at a fixed tap, from power-up at 0.735 V, -40 C to operation at 0.665 V, 125 C.

- With the real lartic_reg (the partial run below, ss, tap 0): 8.568 -> 7.209 GHz, a fall
  of 0.841, so F_thr >= 7.49 GHz.
- With an ideal vreg (the six runs above, tap 0): ss 8.396 -> 6.837 GHz, a fall of 0.814,
  so F_thr >= 7.74 GHz. An ideal vreg follows vdd fully; the real one compresses the taps.
- `F_THR_GHZ` stays 7.6 GHz (unchanged for the sequencer and the loop bench). It holds
  with the real regulator. The six ideal-vreg runs check f_high at the operating point
  directly with the taps chosen, and all are >= 6.3 GHz.
- The slowest power-up point (ss, 0.665 V, 125 C) now reaches F_thr: 7.80 GHz at tap 2 and
  8.25 GHz at tap 3 (ideal vreg; real regulator, earlier netlist: 7.80 and 8.15). The
  first cut's flag there (7.418 GHz at the top tap) is gone.

## Not run, and unmet

- **Unmet: fine unit at 6 GHz at ss 125 C, tap 0: 0.0907 %** (budget 0.09 %; R2 asks it
  with margin, and ss -40 C at 0.0886 % has little). Not yet fixed; the fix proposed, not
  run: fine units at l = 36n (channel capacitance about 0.9x: unit ~0.082 %, span at
  3 GHz >= ~4.0 %), band LSB 21 fins a node to keep the step near 0.29 of the span; the
  cost is range, f_low at ff -40 C from 2.51 to about 2.70 GHz (estimate from the period
  model T = T00 + 63 tb + 128 tf, not a run). All six points must be rerun after it.
- **Real-regulator runs.** The six points were run with `--ideal-reg` (vreg =
  vdd x (0.72 + 0.04 x tap) from a source), not with lartic_reg.
  - Why: lartic_reg was being revised while these runs were made (PSRR; the file changed
    at 08:17 during the first real-regulator run). With that version the end-point deck
    took 108 s for 5070 steps, against 11 s with an ideal vreg: about 10x, which put six
    points past the time box. The real-regulator run of ss 125 C was stopped after its
    power-up and end points; its power-up table is quoted above (old regulator version
    for power-up, new for the end points, an earlier 12-device band bank).
  - What moves with the real regulator: it compresses the taps (tt, 0.665 V, 125 C:
    0.498..0.552 V measured in the first cut, against 0.479..0.559 V ideal). Tap 0 runs
    faster and the top tap slower than here, so f_low at ff -40 C (tap 0) rises by about
    the ratio of vreg^1.5: with 0.537 V against 0.529 V, ~2 %, i.e. ~2.56 GHz against 2.85.
  - To do: `python3 benches/dco.py --corner C --temp T` (no `--ideal-reg`) at the six
    points once lartic_reg is final.
- **Mismatch seeds** (architecture, dco bench: seeds at tt on the least-overlap pair and
  the end bands): not done.
- **Single-unit fine steps** (DNL of one unit) were not measured. The unit is the larger
  half-span slope where fine 64 was run at the band holding 6 GHz; the sweep's estimate
  of that band (`sweep_points`, linear in period between the ends) missed it by 2..5
  bands in these runs (tt 125 C: fine 64 at bands 10..12, 6 GHz in band 7), so the unit
  printed is the full-span average slope of that band. Since the period is linear in the
  code to within the band step's 0.28..0.31 spread, the two differ little, but the
  estimate should be fixed (take the band from the end points' measured f(b, 0)).

## Bench (benches/dco.py)

One process corner and one temperature a run. The bench emulates the sequencer's tap
choice at the four power-up points (0.665 and 0.735 V, -40 and 125 C), then, at the
operating point (the corner's vdd, the run's temperature):
- **End points**, at every chosen tap: one PWL transient of (0, 0), (63, 128), (63, 0),
  (0, 128).
- **Sweep**, at the lowest and the highest chosen tap: one PWL transient of every band at
  fine 0 and 128, and fine 64 at three bands near 6 GHz. 2 periods of settling, then 4
  measured periods a point; rising crossings of the root at vdd/2, interpolated.
- Every transient starts from the DC operating point (reference filter charged, as after
  5 tau) with a 20 ps kick on the ring node, and is checked to reach its stop time.
- About 0.1 M steps and 4 min a point with one tap chosen, 0.22 M and 5 min with three
  (ideal vreg). With lartic_reg as it stood at 08:17 the end-point deck ran about 10x
  slower a step.
