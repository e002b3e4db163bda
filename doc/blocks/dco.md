# lartic_dco and lartic_buf: ring DCO and clock buffer

The DCO is a 3-stage single-ended inverter ring on the regulated supply vreg, tuned by two
banks of switched MOS gate capacitors: a 6-bit binary band bank and a 128-unit
thermometer fine bank. The buffer takes the ring's output to the 20 fF clock root and to
the dividers. The netlists are `analog/lartic_dco.sp` and `analog/lartic_buf.sp`; the
bench is `benches/dco.py`. This is the second pass.

| Block | Port | Function |
|---|---|---|
| lartic_dco | vreg, vss | regulated supply and ground |
| | band0..band5 | band code, binary; up = lower f |
| | fine0..fine127 | fine code, thermometer; up = lower f |
| | out | ring node (swing 0..vreg) |
| lartic_buf | vreg, vdd, vss | supplies: the first stage on vreg, the rest on vdd |
| | in | from the ring |
| | out | the clock root (20 fF) |
| | tap | full-swing copy for the feedback and monitor dividers |

## Design

**Ring.** Three inverters, slvt, l = 20n, nfin = 40, n and p equal, not starved
(unchanged from the first cut).

**Band bank.** One pmos_slvt a bit and a ring node (18 devices), l = 40n, with its gate on
the ring node and source, drain and body on the band line. The LSB has 23 fins a node, and
bit i has 23 x 2^i.

**Fine bank.** 128 units of one pmos_slvt each, l = 40n, nfin = 2, with the gate on a ring
node (units spread over the three nodes in turn) and source, drain and body on the fine
line.

The DCO has 152 devices (first cut: 158), with no floor capacitance, no ideal capacitors
and no internal nets. The first cut had a MOS floor of 6 devices, 18 band switches, 18
ideal capacitors and 18 internal nets.

**Buffer.** `lartic_buf` is unchanged from the first cut; its duty and power figures hold
with the new ring (see the results). The ring node enters a small inverter on vreg, is
AC-coupled into a self-biased inverter on vdd (level restore and duty correction in one),
and a two-stage taper drives the root. `tap` is a separate full-swing copy for the
dividers.

### Why these sizes

- **Both banks are MOS.** This change closes R1 and R2 together. A step's share of f at a
  given frequency is C_step / G, with G the ring's drive.
  - A gate capacitance tracks G over process and temperature. An ideal capacitor
    (x cap_scale) does not: its share moves about 3x from ss to ff.
  - The first cut had an ideal band bank and a MOS fine bank. Its band-to-fine ratio
    moved from 0.21 (ff -40 C) to 0.32 (tt 125 C), so the LSB could not both stay under a
    third of the fine span at ss and reach 2.85 GHz at ff.
  - With both banks MOS the ratio stayed at 0.271 to 0.274 over ss/tt/ff and -40/125 C
    in the exploratory runs (ideal vreg, one LSB step), and at 0.28 to 0.31 over every
    band in the bench runs below.
- **l = 40n for the capacitors.** A FinFET gate capacitor keeps its overlap and fringe
  capacitance when off, and at l = 20n that off load was about 0.65 of the on-off step.
  In an exploratory run at ss 125 C, vreg 0.552 V, f(band 0, fine 0) was 5.67 GHz with
  l = 20n capacitors and 9.59 GHz with l = 40n at the same band step: the channel part
  doubles with l, and the fringe stays. 40n is the project's 2x-minimum length (Lartic
  architecture, "Blocks and ports").
- **Fine unit nfin = 2 at l = 40n.** This is the smallest whole fin count that keeps the
  span at 3 GHz >= 3.7 %. nfin = 3 at l = 20n gave a span of 3.69 to 4.07 % (too short at
  ss), and nfin = 4 at l = 20n gave a unit of up to 0.0955 % (first cut).
- **Band LSB of 23 fins a node.** The band step is about 0.28 of the fine span (<= 1/3
  with margin), and 63 LSB take the fastest band 0 (ff, 0.735 V, -40 C, ~11.8 GHz at tap
  0) to about 2.5 GHz at fine 128 (R1 asks <= 2.85).
- **One device a bit and a node, for every bit.** An intermediate netlist put bits 0 to 2
  each whole on one node (12 band devices). The nodes do not weigh alike (bit 2, on `out`,
  was 9 % weak), and the 7 -> 8 carry gave a band step of 0.33 to 0.36 of the fine span
  against 0.27 elsewhere (ss 125 C bench run with that netlist, --ideal-reg). With every
  bit split over the three nodes the steps are 0.28 to 0.31.
- **No floor.** The banks' off capacitance now sets f(band 0). At the slowest power-up
  point (ss, 0.665 V, 125 C) the top tap gives 8.25 GHz (ideal vreg) against F_thr =
  7.6 GHz, so the sequencer no longer has to flag there.
- **Ring nfin = 40, l = 20n, slvt**, unchanged, for the first cut's reasons: supply
  sensitivity, and power inside the regulator's design load.

## Choosing the tap: the threshold F_thr

The sequencer keeps the tap it chose at power-up: the lowest tap at which f(band 0,
fine 0) >= F_thr, else the top tap and a flag. The tap then stays while vdd and
temperature move. F_thr must therefore be at least 6.3 GHz divided by the worst later fall
of f(band 0) at a fixed tap, from power-up at 0.735 V, -40 C to operation at 0.665 V,
125 C (R1; second review, S1).

| Regulator | Run | f(band 0) at tap 0 | Fall | F_thr needed |
|---|---|---|---|---|
| real lartic_reg | the partial ss run below | 8.568 -> 7.209 GHz | 0.841 | >= 7.49 GHz |
| ideal vreg | the six runs below, ss | 8.396 -> 6.837 GHz | 0.814 | >= 7.74 GHz |

An ideal vreg follows vdd fully, while the real regulator compresses the taps.
`F_THR_GHZ` stays 7.6 GHz, unchanged for the sequencer and the loop bench. It holds with
the real regulator, and the six ideal-vreg runs check f_high at the operating point
directly, with the taps chosen: all are >= 6.3 GHz.

The slowest power-up point (ss, 0.665 V, 125 C) now reaches F_thr: 7.80 GHz at tap 2 and
8.25 GHz at tap 3 (ideal vreg; real regulator with an earlier netlist: 7.80 and 8.15). The
first cut's flag there (7.418 GHz at the top tap) is gone.

## Running the bench

```
python3 benches/dco.py --corner C --temp T [--ideal-reg] [--folder F]
```

The bench runs one process corner at one temperature. It emulates the sequencer's tap
choice at the four power-up points (0.665 and 0.735 V, -40 and 125 C), then runs at the
operating point (the corner's vdd and the given temperature). At most two ngspice runs go
at a time. Every deck is written to the run folder (`build/run/dco/dev/<corner>_<temp>c`,
or F), and you can rerun any of them with `ngspice -b`.

| Run | Deck | Points | Max step | Period timed on |
|---|---|---|---|---|
| Power-up | `pu_<vdd>_<temp>.sp`, four 1.2 ns transients, one a tap | band 0, fine 0 | 3 ps | root, last 2 periods after 0.7 ns |
| End points | `ends_t<tap>.sp`, at every chosen tap | (0, 0), (63, 128), (63, 0), (0, 128) | 3 ps | root |
| Sweep | `sweep_t<tap>_g<k>.sp`, at the lowest and the highest chosen tap | every band at fine 0 and 128; fine 64 at three bands near 6 GHz | 45 steps a period at the group's fastest point; half the root's 20-80 % rise at the bands near 3 and 6 GHz | ring node |

- **Power-up.** The tap is the lowest at which f(band 0, fine 0) >= F_thr, else the top
  tap. The power-up f of every tap is printed.
- **End points.** One PWL transient a chosen tap, each code held three guessed periods
  (the guesses are at least 1.7x slow). They print all four corners of the bank, the bank
  ratio, and the root's 20-80 % rise (`tap<k>_root_rise_ps`). f_high and f_low are the
  worst of these and the sweep's ends.
- **Sweep.** The points are split by band into groups of equal period ratio (five, plus
  the duty bands where they need a shorter step), one transient each. The step is sized
  to the group, so a slow band does not run at the fast bands' step. Each group starts
  at band 0, fine 0, and steps to its first code after 0.4 ns.
- **A point.** Each code is held for 4 estimated periods. The estimate is 1/f linear in
  the band between the end points, plus 3 % (the measured periods lie within 0.31 % of
  that line). The last 2 whole periods are measured, after at least one period of
  settling. Power is averaged over exactly those 2 periods, with the steps that the
  window cuts included in part.
- **Duty.** The duty is read on the root, whose edges stay sharp at every band. The bands
  near 3 and 6 GHz (predicted from the end points, one band either side) therefore run
  at a step of half the root's 20-80 % rise. If the sweep then finds the 3 or 6 GHz band
  outside them, the bench stops with an error.
- **Ring-node timing.** In the sweep you get the period from the ring node at vreg/2,
  because its edges slow down with the band while the root's do not. In an exploratory
  deck of bands 39 to 52 at tt, 25 C, run at 6.07 ps (0.7x the root's 20-80 % rise), the
  period timed on the root scattered by 0.06 % (sd) against CI, and on the ring node by
  0.009 %.
- Every transient starts from the DC operating point (reference filter charged, as after
  5 tau) with a 20 ps kick on the ring node, and is checked to reach its stop time. The
  bench prints its steps and wall time (`steps`, `wall_s`) and a progress line for each
  deck.

### Cost and accuracy of the bench

The bench was cut for CI time (three corners, each at its own temperature and at -40 and
125 C). The table compares the CI run of the previous bench (3 ps everywhere, 4 measured
periods after 2 of settling, four 2 ns power-up transients) with the current bench, run
with `python3 benches/dco.py --corner C --temp T --folder build/run/dco_fast/...` on the
same netlists. Wall time depends on the load on the machine: CI ran 8 benches on 8 cores.

| Figure | tt, 25 C, CI | tt, 25 C, now | ss, 125 C, CI | ss, 125 C, now | ff, -40 C, CI | ff, -40 C, now |
|---|---|---|---|---|---|---|
| `f_high_ghz` | 8.8540 | 8.8571 | 6.7493 | 6.7501 | 11.8532 | 11.8597 |
| `f_low_ghz` | 2.2800 | 2.2810 | 2.3097 | 2.3116 | 2.5356 | 2.5353 |
| `overlap_min` | 0.7012 | 0.6962 | 0.7018 | 0.6978 | 0.6917 | 0.6917 |
| `fine_span_3g_pct` | 5.641 | 5.639 | 5.302 | 5.338 | 5.433 | 5.422 |
| `fine_span_6g_pct` | 11.671 | 11.689 | 10.780 | 10.799 | 11.540 | 11.533 |
| `fine_unit_6g_pct` | 0.0850 | 0.0852 | 0.0925 | 0.0925 | 0.0810 | 0.0810 |
| `duty_err_pct` | 1.100 | 1.109 | 1.352 | 1.385 | 0.996 | 1.014 |
| `dco_power_mw` | 0.2717 | 0.2713 | 0.2453 | 0.2455 | 0.4332 | 0.4328 |
| `buf_power_mw` | 0.1094 | 0.1126 | 0.1155 | 0.1167 | 0.1143 | 0.1167 |
| `band_step_6g_pct` | 3.403 | 3.332 | 3.836 | 3.854 | 3.361 | 3.368 |
| `band_to_span_6g` | 0.2916 | 0.2850 | 0.2936 | 0.2933 | 0.2913 | 0.2921 |
| `kdco_6g_mhz` | 5.098 | 5.110 | 5.551 | 5.549 | 4.862 | 4.857 |
| `tap_min` | 0 | 0 | 0 | 0 | 0 | 0 |
| `tap` | 0 | 0 | 2 | 2 | 0 | 0 |
| `steps` | 106,614 | 40,655 | 224,820 | 74,286 | 95,026 | 43,435 |
| `wall_s` | 1024 | 200 | 1132 | 465 | 791 | 248 |
| taps at the power-up points | 0, 0, 0, 0 | 0, 0, 0, 0 | 1, 2, 0, 0 | 1, 2, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| bands holding 3 and 6 GHz, a swept tap | 42, 8 | 42, 8 | 32, 0; 41, 5 | 32, 0; 41, 5 | 50, 14 | 50, 14 |

What the table shows:
- **Steps fall to 0.38 (tt), 0.33 (ss, two swept taps) and 0.46 (ff) of CI's.** A tt
  point is 6,768 power-up, 2,542 end-point and 31,345 sweep steps. The sweep held 98.5 %
  of CI's steps, nearly all at its 3 ps max step. Its slow bands ran 110 to 146 steps a
  period, where 45 are enough once the period is timed on the ring node.
- **The figures stay within the accuracy set for the cut.** That is 0.2 % on f_high and
  f_low, 0.02 on overlap_min, 0.002 on fine_unit_6g_pct, and 0.3 points on duty_err_pct.
  The largest differences are 0.08 % (f_low, ss), 0.005 (overlap_min, tt), 0.0002 (fine
  unit) and 0.033 points (duty, ss). The taps and the 3 and 6 GHz bands are the same.
- **Differences of neighbouring points move more.** band_step_6g_pct and band_to_span_6g
  differ by up to 2.3 %, and fine_span_3g_pct by up to 0.7 %. Each is a difference of two
  points about 3 % apart in f, so each point's 0.02 to 0.04 % scatter counts 30x. CI's own
  figures scatter as much: the same CI waveforms measured over 2 periods instead of 4 move
  fine_span_6g_pct by up to 0.9 %.
- **buf_power_mw is 1 to 3 % higher.** The previous bench dropped the time steps cut by
  its averaging window. The window opens and closes on the root's rising edge, where the
  buffer draws its peak current. Over the sweep points of the CI runs at tt, ss and ff,
  the buffer's power read 0.2 to 9 % low (median 2 to 5 %), depending on where the steps
  fell; the DCO's moved by less than 0.5 %. The bench now integrates over exactly the
  measured periods. The same CI waveforms, integrated so, give 0.1124 mW at tt (CI
  printed 0.1094; the current bench 0.1126).
- Wall time is the machine's load as much as the bench's. CI ran 8 benches on 8 cores;
  the current runs shared the machine with other work (load 8 to 10 on 8 cores).

Steps at each of CI's nine points (its own temperature and -40 and 125 C a corner; ss at
125 C and ff at -40 C run twice there). The current bench was run once at each of the
seven distinct points; f_high, f_low, overlap_min, fine_unit_6g_pct, duty_err_pct, the
taps and the 3 and 6 GHz bands were within the accuracy above at all seven.

| Corner | Temperature | CI steps | Steps now | Ratio | Wall now (s) |
|---|---|---|---|---|---|
| tt | 25 C | 106,614 | 40,655 | 0.38 | 200 |
| tt | -40 C | 102,715 | 41,246 | 0.40 | 235 |
| tt | 125 C | 108,214 | 40,579 | 0.37 | 208 |
| ss | 125 C (twice) | 224,820 | 74,286 | 0.33 | 465 |
| ss | -40 C | 208,946 | 75,364 | 0.36 | 305 |
| ff | -40 C (twice) | 95,026 | 43,435 | 0.46 | 248 |
| ff | 125 C | 100,724 | 42,381 | 0.42 | 209 |
| all nine | | 1,266,905 | 475,667 | 0.38 | |

Two figures are defined as follows. `fine_unit_6g_pct` is the unit's share of f where
f = 6.0 GHz, (dT/dk)/T6, from the period slope of the band holding 6.0 GHz. The first cut
divided a unit in Hz, taken at that band's own frequency (up to ~6.6 GHz), by 6.0 GHz;
that overstates it by (f/6)^2 (up to ~1.2x) and depends on where the band falls.
`band_to_span_6g` is the band step over the fine span at the band holding 6.0 GHz.

The loop bench's trim and the model's fit use the bench's decks (`Bench.power_up`,
`Bench.ends`, `schedule`, `deck`, `read_points`, `F_THR_GHZ`). Their own sweeps keep the
defaults: 4 measured periods after 2 of settling, timed on the root, at 3 ps. The
power-up and end-point decks they call are the ones above. Every deck now also writes
v(ring), as a seventh column.

`benches/dco_plot.py` draws three panels (tt, ss, ff), both temperatures, fine 0 and 128.

## Results at the six corner-temperature points (R1)

The six runs, one at a time (at most two ngspice processes), with the netlists committed
with this page. They were made with the previous bench (see "Cost and accuracy of the
bench"), whose figures the current one matches within the table there:

```
python3 benches/dco.py --corner tt_0p70_25c   --temp 125 --ideal-reg
python3 benches/dco.py --corner tt_0p70_25c   --temp -40 --ideal-reg
python3 benches/dco.py --corner ss_0p665_125c --temp 125 --ideal-reg
python3 benches/dco.py --corner ss_0p665_125c --temp -40 --ideal-reg
python3 benches/dco.py --corner ff_0p735_m40c --temp 125 --ideal-reg
python3 benches/dco.py --corner ff_0p735_m40c --temp -40 --ideal-reg
```

Each runs at its corner's vdd (tt 0.70, ss 0.665, ff 0.735 V) and the given temperature,
with the taps the four power-up points chose. **vreg is ideal in all six**
(vdd x (0.72 + 0.04 x tap) from a source). Every figure is the worst over the taps
chosen. Steps count all transients of the run (limit 0.5 M); wall is seconds on the
shared machine.

Limits: f_high >= 6.3 GHz (R1; row 6.0), f_low <= 2.85 GHz (R1; row 3.0), overlap >=
0.25, span at 3 GHz >= 3.7 %, unit at 6 GHz <= 0.09 %, band step <= 1/3 of the span, duty
error <= 5 %, DCO <= 3 mW, buffer <= 1.5 mW.

| point | taps chosen (pu 0.665/-40, 0.665/125, 0.735/-40, 0.735/125) | f_high_ghz | f_low_ghz | overlap_min | fine_span_3g_pct | fine_unit_6g_pct | band_step_6g_pct | band_to_span_6g | duty_err_pct | dco_power_mw | buf_power_mw | kdco_6g_mhz | steps | wall_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt125 | 0,0,0,0 | 8.712 | 2.272 | 0.7002 | 5.583 | 0.0847 | 3.538 | 0.2922 | 1.057 | 0.2781 | 0.121 | 5.083 | 1.072e+05 | 234.9 |
| ttm40 | 0,0,0,0 | 9.208 | 2.362 | 0.6982 | 5.518 | 0.0821 | 3.331 | 0.2911 | 1.135 | 0.2818 | 0.1031 | 4.928 | 1.035e+05 | 215.8 |
| ss125 | 1,2,0,0 | 6.836 | 2.364 | 0.7051 | 5.119 | 0.0907 | 3.661 | 0.2937 | 1.371 | 0.2583 | 0.1122 | 5.443 | 2.214e+05 | 313.2 |
| ssm40 | 1,2,0,0 | 7.088 | 2.643 | 0.7046 | 4.451 | 0.0886 | 3.606 | 0.2946 | 1.853 | 0.2685 | 0.1055 | 5.317 | 2.094e+05 | 266.2 |
| ff125 | 0,0,0,0 | 10.93 | 2.393 | 0.6938 | 5.717 | 0.0851 | 3.497 | 0.2921 | 0.8949 | 0.4157 | 0.1274 | 5.107 | 9.987e+04 | 219.9 |
| ffm40 | 0,0,0,0 | 11.77 | 2.508 | 0.6906 | 5.38 | 0.0815 | 3.306 | 0.2903 | 1.073 | 0.425 | 0.1138 | 4.889 | 9.58e+04 | 213 |

End points a tap (GHz; vreg in V from the ideal source; bank ratio f(0, 0) / f(63, 128)):

| point | tap | f(b0,f0) | f(b0,f128) | f(b63,f0) | f(b63,f128) | bank ratio | vreg |
|---|---|---|---|---|---|---|---|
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

Speed factors: f(band 0, fine 0) at tap 0 at each power-up point, from the same runs'
power-up tables (the power-up points are the same for both temperatures of a corner), and
the fall of f(band 0) at a fixed tap from each power-up point to 0.665 V, 125 C:

| power-up point | tt f(b0,f0,tap0) | ss/tt | ff/tt | fall to 0.665 V 125 C (tt, ss, ff) |
|---|---|---|---|---|
| 0p665_m40 | 8.438 | 0.840 | 1.187 | 0.968, 0.964, 0.967 |
| 0p665_125 | 8.171 | 0.837 | 1.186 | 1.000, 1.000, 1.000 |
| 0p735_m40 | 9.945 | 0.844 | 1.183 | 0.822, 0.814, 0.824 |
| 0p735_125 | 9.232 | 0.840 | 1.184 | 0.885, 0.882, 0.886 |

Band step over fine span at every band, and the least overlap, from the sweep tables
`build/run/dco/dev/<corner>_<temp>c_ideal/sweep_t<tap>.csv`:

| point | tap | band step / fine span, min .. max over bands 0..62 | overlap min |
|---|---|---|---|
| tt125 | 0 | 0.278 .. 0.300 (band 0) | 0.700 |
| ttm40 | 0 | 0.278 .. 0.302 (band 0) | 0.698 |
| ss125 | 0 | 0.277 .. 0.295 (band 0) | 0.705 |
| ss125 | 2 | 0.277 .. 0.294 (band 0) | 0.706 |
| ssm40 | 0 | 0.278 .. 0.295 (band 0) | 0.705 |
| ssm40 | 2 | 0.277 .. 0.295 (band 0) | 0.705 |
| ff125 | 0 | 0.277 .. 0.306 (band 0) | 0.694 |
| ffm40 | 0 | 0.277 .. 0.309 (band 0) | 0.691 |

What the tables show:
- **R1 is met with vreg ideal.** f_high >= 6.3 GHz at all six points with the taps chosen
  (least 6.836 GHz: ss 125 C, tap 0, chosen at 0.735 V). f_low <= 2.85 GHz at all six
  (highest 2.643 GHz: ss -40 C at tap 2). ff -40 C gives 2.508 GHz, against 2.943 GHz in
  the first cut.
- The bank ratio f(0, 0) / f(63, 128) is 3.2 to 4.7 (first cut, ff -40 C: 3.47). The ff
  points need the most (band 0 at 11.8 GHz), and ss at the top tap the least.
- The band step over the fine span is 0.277 to 0.309 over every band at every point
  (<= 1/3).
- The fine span at 3 GHz is 4.45 to 6.0 % (>= 3.7).
- The fine unit at 6 GHz is 0.0815 to 0.0886 % at five points, and **0.0907 % at ss
  125 C, tap 0** (0.8 % over 0.09; unmet). The unit is largest at the lowest tap of the
  slow corner, which has the lowest drive and the largest vdd - vreg, so the most
  inversion of the capacitor. At ss 125 C, tap 2 it is 0.0769 %.
- The overlap is at least 0.69, and the duty error at most 1.85 % (ss -40 C). The DCO
  draws 0.26 to 0.43 mW and the buffer 0.10 to 0.13 mW at the band holding 6 GHz.
- **The trimmed code for 6.0 GHz at tt moves.** At tt 125 C, tap 0, 6.0 GHz is now in
  band 7 (first cut: band 5), kdco is 5.08 MHz a unit at 6 GHz (first cut 5.73), and the
  band step at 6 GHz is 3.54 % (first cut 3.94 %). The loop bench trims from the measured
  sweep, so it needs no change; the model's fit should be redone from these runs.

`doc/plots/dco_tuning.png` is made by `python3 benches/dco_plot.py --ideal-reg` from the
six runs above.

![dco tuning](../plots/dco_tuning.png)

### With the real regulator

The six runs above were made with `--ideal-reg`, not with lartic_reg. lartic_reg was being
revised for PSRR while they were made (the file changed at 08:17 during the first
real-regulator run). With that version the end-point deck took 108 s for 5070 steps,
against 11 s with an ideal vreg, about 10x, which put six points past the time box. The
real-regulator run of ss 125 C was stopped after its power-up and end points; its
power-up table is quoted under F_thr above (old regulator version for the power-up, new
for the end points, and an earlier 12-device band bank).

The real regulator compresses the taps: at tt, 0.665 V, 125 C the first cut measured
0.498 to 0.552 V, against 0.479 to 0.559 V ideal. Tap 0 then runs faster and the top tap
slower than with the ideal vreg, so f_low at ff -40 C (tap 0) rises by about the ratio of
vreg^1.5: with 0.537 V against 0.529 V, ~2 %, i.e. ~2.56 GHz against 2.85.

The dco bench with the real regulator (`signoff sim signoff/lartic.toml dco`) gives
f_high >= 6.75 GHz and f_low <= 2.64 GHz with the chosen tap, a fine span at 3 GHz
>= 4.44 %, a band step over fine span of 0.277 to 0.309, and a fine unit at 6 GHz of
0.081 to 0.0925 % (*Lartic design review table*, R1 and R2; the datasheet lists the
rest).

## Open items

- **Unmet: the fine unit at 6 GHz at ss 125 C, tap 0**: 0.0907 % with an ideal vreg, and
  0.0925 % by the dco bench with the real regulator, against the 0.09 % budget
  (budget:dco_fine_unit). R2 asks for it with margin, and ss -40 C at 0.0886 % has little.
  Not fixed yet. The proposed fix, not run: fine units at l = 36n (channel capacitance
  about 0.9x: unit ~0.082 %, span at 3 GHz >= ~4.0 %), with the band LSB at 21 fins a node
  to keep the step near 0.29 of the span. The cost is range: f_low at ff -40 C goes from
  2.51 to about 2.70 GHz (an estimate from the period model T = T00 + 63 tb + 128 tf, not a
  run). All six points must be rerun after it.
- **Mismatch seeds** (seeds at tt on the least-overlap pair and the end bands; Lartic
  architecture, "Benches", dco row): not done.
- **Single-unit fine steps** (the DNL of one unit) were not measured. The unit is meant to
  be the larger half-span slope where fine 64 was run at the band holding 6 GHz. The
  sweep's estimate of that band (`sweep_points`, linear in period between the ends)
  missed it by 2 to 5 bands in these runs (tt 125 C: fine 64 at bands 10 to 12, 6 GHz in
  band 7), so the unit printed is the full-span average slope of that band. Since the
  period is linear in the code to within the band step's 0.28 to 0.31 spread, the two
  differ little, but the estimate should take the band from the end points' measured
  f(b, 0).

- **f_high reads slightly low.** The trapezoidal rule reads f low by about 2.2 %/N^2 at
  N steps a period (tt, 25 C; 11 points run at 3 and 6 ps in an exploratory deck). The end
  points run at 3 ps, as in CI, so f(band 0, fine 0) is read about 0.15 % low at tt
  (39 steps a period) and 0.3 % low at ff (28). f_high, the worst of the end points and the
  sweep, takes that value. The figure is conservative, so it is left as CI had it.
- **The power-up decks repeat.** The four power-up decks do not depend on the run's
  temperature, so CI runs the same sixteen transients at the three temperatures of a
  corner. They are about 6,800 steps a point (15 % of a point at ff). The bench does not
  share them between runs.

## Design failures

The failures met on the DCO and its bench are F7 to F10 and F35 to F37 in *Lartic design
failures*. F35 to F37 are the reasons for the second pass's sizes above: the ideal band
capacitors (F35), the l = 20n band capacitors (F36) and the band bits placed whole on one
node (F37).
