# lartic_dco and lartic_buf: ring DCO and clock buffer

The DCO is a 3-stage single-ended inverter ring on the regulated supply vreg, tuned by two
banks of switched MOS gate capacitors: a 6-bit binary band bank and a 128-unit
thermometer fine bank. The buffer takes the ring's output to the 20 fF clock root and to
the dividers. The netlists are `analog/lartic_dco.sp` and `analog/lartic_buf.sp`; the
bench is `benches/dco.py`. This is the third pass: the banks are switched on at vss.

| Block | Port | Function |
|---|---|---|
| lartic_dco | vreg, vss | regulated supply and ground |
| | band0..band5 | band lines, binary; a line at 0 V switches its bit on; more bits on = lower f |
| | fine0..fine127 | fine lines, thermometer; a line at 0 V switches its unit on |
| | out | ring node (swing 0..vreg) |
| lartic_buf | vreg, vdd, vss | supplies: the first stage on vreg, the rest on vdd |
| | in | from the ring |
| | out | the clock root (20 fF) |
| | tap | full-swing copy for the feedback and monitor dividers |

The logic's band and fine codes are active high; its line drivers invert them, so a code
bit of 1 puts its line at 0 V. Every deck drives the lines this way (`spice.line_level`).

## Design

**Ring.** Three inverters, slvt, l = 20n, nfin = 40, n and p equal, not starved
(unchanged from the first cut).

**Band bank.** One nmos_slvt a bit and a ring node (18 devices), l = 80n, with its gate on
the ring node and source, drain and body on the band line. The LSB has 22 fins a node, and
bit i has 22 x 2^i. A line at 0 V (vss) switches the bit on; at vdd it is off.

**Fine bank.** 128 units of one nmos_slvt each, l = 78n, nfin = 2, with the gate on a ring
node (units spread over the three nodes in turn) and source, drain and body on the fine
line, switched as the band bank.

The DCO has 152 devices, with no floor capacitance, no ideal capacitors and no internal
nets.

**Buffer.** `lartic_buf` is unchanged from the first cut. The ring node enters a small
inverter on vreg, is AC-coupled into a self-biased inverter on vdd (level restore and duty
correction in one), and a two-stage taper drives the root. `tap` is a separate full-swing
copy for the dividers.

### Why these sizes

- **The banks are on at vss (design review D3).** The second pass used pmos_slvt
  capacitors switched on with the line at vdd, so the capacitance of every bit that was on
  followed the tile supply: 20 mV at 100 MHz on the lines alone gave 23.2 ps pp at tt
  against the 10 ps row. An nmos whose line sits at vss is on at ground, which carries no
  ripple. Its off level is vdd, where the gate sees only overlap and fringe, which do not
  move with the line's voltage.
- **l = 80n for the band capacitors.** The nmos's gate swings with the ring node, 0 to
  vreg, against a channel at 0 V, so it is inverted only over the part of the swing above
  its threshold. A pmos on at vdd was inverted over nearly all of it. At the same fin
  count, twice the pmos's channel gives about the same on step. The off load is overlap
  and fringe, which do not grow with l, so f(band 0, fine 0) stays where it was (6.78
  GHz at ss 125 C, tap 1, with 23 fins a node, against 6.75 in the second pass's CI run).
- **Fine unit at l = 78n.** With the units at l = 80n, the unit at 6 GHz was 0.0903 % at
  ss 125 C, tap 1 (the first nmos netlist, below), over the 0.09 % budget. The unit's on
  step is its channel, so it scales with l: at l = 78n it is 0.0874 % at ss 125 C (run
  ss125). A shorter channel does not serve. At l = 76n the unit was 0.0852 % (run a2), but
  the span at 3 GHz at ff -40 C fell to 4.90 %, and the logic bench's cold start at ff,
  with that run's tables, put the fine start 6.5 units from the target (limit 6): the band
  search's count is good to 0.26 % at N = 12, and smaller units make that more of them.
  At l = 78n the span there is 5.02 % and the fine start 4.9 units off.
- **Band LSB of 22 fins a node.** A shorter fine unit shortens the fine span, so the band
  step shrinks with it to keep its share: with 22 fins (23 before) the band step is 0.25
  to 0.32 of the fine span over every band at every point (<= 1/3). Fewer band fins also
  raise f_low: 2.69 GHz at ff -40 C (run ffm40) against 2.85 GHz (R1).
- **Each bit evenly over the three nodes.** A bit split 17:32:17 fins over n1, n2 and out
  (run a1, with fine units at l = 76n) was meant to cancel the duty error, but it moved
  the duty at ff -40 C, 3 GHz only from 6.7 to 6.2 % and cost range: the heavier node
  tunes less than its fins' share, and f_low at ff -40 C rose to 2.80 GHz. An even split
  tunes the most per fin.
- **The sizes took three attempts** after the first nmos netlist, each run at ss 125 C
  and ff -40 C at least (a2 and a3 at all seven points):

  | Netlist | Band LSB, fins n1:n2:out | Fine l | Unit at 6 GHz, ss 125 C | f_low, ff -40 C | Duty, ff -40 C | Cold start at ff (logic bench) |
  |---|---|---|---|---|---|---|
  | first nmos (commit 393c1ce) | 23:23:23 | 80n | 0.0903 % (full-span slope) | 2.577 GHz | 6.67 % | not run |
  | a1 | 17:32:17 | 76n | 0.0820 % | 2.798 GHz | 6.23 % | not run |
  | a2 | 22:22:22 | 76n | 0.0852 % | 2.691 GHz | 6.77 % | 6.5 units off (limit 6) |
  | a3, this page | 22:22:22 | 78n | 0.0874 % | 2.688 GHz | 6.76 % | 4.9 units off |

- **Both banks are MOS.** A step's share of f is C_step / G, with G the ring's drive. A gate
  capacitance tracks G over process and temperature; an ideal capacitor (x cap_scale) does
  not. The band step over the fine span stays at 0.25 to 0.32 over every band at all seven
  points.
- **No floor.** The banks' off capacitance sets f(band 0). At the slowest power-up point
  (ss, 0.665 V, 125 C) tap 3 gives 7.96 GHz and tap 4 8.40 GHz against F_thr = 7.6 GHz
  (run ss125), so the sequencer does not flag there.
- **Ring nfin = 40, l = 20n, slvt**, unchanged: supply sensitivity, and power inside the
  regulator's design load.

### The duty error grows with the band

An nmos on at vss holds its channel only while its ring node is above threshold. A node
therefore charges through the low part of its swing against a small capacitance and
discharges from the top against a large one, and `out` dwells high. The duty error at the
root grows with the band and with the cold: at 3 GHz it is 4.92 % at tt 25 C and 6.81 % at
ff -40 C (the corners' own points, below), against 1.0 to 1.4 % with the pmos bank. The
duty row is a stretch row (<= 5 %): it is met at tt and ss and unmet at ff.

Moving fins off `out` reduces it, but at a cost in range. In exploratory decks at ff
-40 C, band 50 (3.3 GHz), fine 0, with the fins of each bit split n1:n2:out (fine units
at l = 76n, 2 ps steps):

| Split (fins a LSB) | duty error at band 50 | f(band 63, fine 128) |
|---|---|---|
| 22:22:22 | 6.46 % | 2.693 GHz |
| 24:24:18 | 5.77 % | 2.711 GHz |
| 25:25:16 | 5.35 % | 2.735 GHz |
| 26:26:14 | 4.82 % | 2.773 GHz |

Each fin moved off `out` takes about 0.2 points off the duty error and adds about 0.4 %
to f_low, whose margin at ff -40 C is 0.16 GHz (6 %). The bank keeps the even split; the fix
belongs to the buffer's duty correction or to the bank's on level.

### Simulating the nmos bank

At -40 C the bank's off devices, with source, drain and body on one line, leave the
operating point singular. At tt, 0.665 V, -40 C the transient then stopped at 16 fs
("Timestep too small"), and at tt, 0.735 V, -40 C, tap 2, gmin and source stepping
failed. Every dco-bench deck therefore carries `.option rshunt=1e10` (70 pA a node, as the
loop's decks do) and a `.nodeset` of vreg and the three ring nodes near the ring's
metastable point (vreg estimated as vdd x (0.68 + 0.04 x tap), the ring at half of it).
The shunts move a node's current by at most 70 pA, and the seed only sets where the
search starts. With them, all seven points
and the three own points ran to their stop times.

### How the benches simulate the fine bank

Device evaluation is about 93 % of a transistor deck's CPU, and the 128 fine units are
identical, so every transistor deck except the mismatch seeds' simulates them merged. The
bench reads the cells signoff hands it (`$SIGNOFF_NETLIST`) at run time and writes a copy
into its run folder in which the fine units on one ring node whose lines one net drives
become one device of summed fins, on the port of the group's first unit
(`benches/merge.py`). Units in such a group are in parallel, with the same gate, model and
parameters, so the merge is exact. A unit that differs in any parameter, or whose line has
its own net, stays apart; the committed DCO is the only one.

A deck therefore merges as far as it ties lines that sit at one level:

| Bench | Fine lines | Fine devices |
|---|---|---|
| dco, supply, model's fit and phase noise | fine0, fine1..63, fine64..127 (dco); by ring node and state (supply, phase noise) | 6 or 7 |
| monitor's tap deck | lines with one waveform share a net | 12 |
| loop | 16 lines around the trimmed code on the logic's own outputs; below them one net held on, above them one held off | 22 |

In the loop the logic drives the lines, so its outputs for the tied lines go to sense nets
that load nothing, and the bench fails a run in which any of them left its group's level.
The mismatch seeds' decks draw a threshold for every device and are never merged. Set
`LARTIC_MERGE=off` to run any deck with every unit apart; the benches' difference against
the unmerged decks is in the README's cost section.

## The regulator's five taps

The regulator's reference divider has five taps, vreg = vdd x (0.68 + 0.04 x vtrim) for
vtrim = 0..4, picked by three lines `vtrim0 vtrim1 vtrim2` (LSB first) on `lartic_reg`
and `lartic_pll`. The fifth tap, 0.68, lies below the four of the first regulator (0.72 to
0.84), so every earlier tap index moved up by one: the old tap 0 (0.72) is tap 1, and a
tap that meant 0.80 is tap 3 (design review G1, G7). Codes 5..7 are never driven.

| Tap | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| vreg / vdd | 0.68 | 0.72 | 0.76 | 0.80 | 0.84 |
| vtrim2 vtrim1 vtrim0 | 000 | 001 | 010 | 011 | 100 |

Every bench deck that instantiates the regulator or the top drives the three lines from one
function, `spice.tap_lines(tap)` (and `spice.tap_alters(tap, vdd)` where a deck changes
the tap between transients), which refuses a tap outside 0..4. The tap rule is unchanged:
the lowest tap at which f(band 0, fine 0) reaches `F_THR_GHZ`, else the highest. The power-up
deck therefore runs five transients, one a tap. The behavioural regulator of the model
loop around the whole logic (`model/ctrl_loop.py`) maps the three lines to the five taps'
vreg and a code of 5..7 to the regulator-off level, and fails a run in which the logic
drives such a code.

With the fifth tap a fast die can now take a lower vreg, which lowers f_low (G1). A die
that powers up at 0.735 V, -40 C and then runs at 0.665 V, 125 C also takes the lower tap
more often, which lowers its f_high: the nominal ss die counts 7.97 GHz at tap 0 at that
power-up point, above F_thr, so it takes tap 0 and reads 6.54 GHz at ss 125 C against the
6.3 GHz budget (7.025 GHz at the four-tap regulator's lowest tap; run seeds_smoke in "The
range seeds").

## Choosing the tap: the threshold F_thr

The sequencer keeps the tap it chose at power-up: the lowest tap at which f(band 0,
fine 0) >= F_thr, else the top tap and a flag. The tap then stays while vdd and
temperature move. F_thr must therefore be at least 6.3 GHz divided by the worst later fall
of f(band 0) at a fixed tap, from power-up at 0.735 V, -40 C to operation at 0.665 V,
125 C (R1; second review, S1). From the power-up runs at tap 1 (real regulator):

| Corner | Run | f(band 0) at 0.735 V, -40 C -> 0.665 V, 125 C | Fall | F_thr needed |
|---|---|---|---|---|
| tt | tt25 | 10.361 -> 8.408 GHz | 0.811 | >= 7.76 GHz |
| ss | ss125 | 8.725 -> 7.023 GHz | 0.805 | >= 7.83 GHz |
| ff | ffm40 | 12.279 -> 9.977 GHz | 0.813 | >= 7.75 GHz |

With the nmos bank the fall is larger than with the pmos bank (0.841 with the real
regulator), so `F_THR_GHZ` = 7.6 GHz (the sequencer's and the loop bench's threshold) is
now 3 % short of the worst case: a die that reached just 7.6 GHz at power-up at 0.735 V,
-40 C could fall to 6.12 GHz at 0.665 V, 125 C. With the four-tap regulator the taps
chosen at the three process corners still gave f_high >= 7.02 GHz at every point (results
below). With the fifth tap the nominal ss die takes tap 0 at 0.735 V, -40 C (7.97 GHz there)
and reads 6.54 GHz at 125 C (run seeds_smoke, "The range seeds"), 0.24 GHz above the
budget. The threshold is unchanged here, since the sequencer's count, the logic bench and
the model carry it too.

## Running the bench

```
python3 benches/dco.py --corner C --temp T [--ideal-reg] [--folder F] [--duty-only]
```

The bench runs one process corner at one temperature. It emulates the sequencer's tap
choice at the four power-up points (0.665 and 0.735 V, -40 and 125 C), then runs at the
operating point (the corner's vdd and the given temperature). At most two ngspice runs go
at a time. Every deck is written to the run folder (`build/run/dco/dev/<corner>_<temp>c`,
or F), and you can rerun any of them with `ngspice -b`.

| Run | Deck | Points | Max step | Period timed on |
|---|---|---|---|---|
| Power-up | `pu_<vdd>_<temp>.sp`, five 1.2 ns transients, one a tap | band 0, fine 0 | 3 ps | root, last 2 periods after 0.7 ns |
| End points | `ends_t<tap>.sp`, at every chosen tap | (0, 0), (63, 128), (63, 0), (0, 128) | 3 ps | root |
| Sweep | `sweep_t<tap>_g<k>.sp`, at the lowest and the highest chosen tap | every band at fine 0 and 128; fine 64 at the band predicted to hold 6 GHz and either side | 45 steps a period at the group's fastest point; half the root's 20-80 % rise at the bands near 3 and 6 GHz | ring node |
| Duty alone | `duty_t<tap>_g<k>.sp`, at the lowest and the highest chosen tap | the bands near 3 and 6 GHz, at fine 0 and 128 | a quarter of the root's 20-80 % rise | ring node; duty on the root |
| Mismatch seeds (tt, duty alone) | `seed<k>_t<tap>.sp` for seeds 1..32 and `reference_t<tap>.sp`, at the lowest chosen tap (and the highest, where it differs) | (0, 0), (0, 128), (1, 128), (1, 0), (63, 128) | 45 steps a period of band 0, fine 0 | ring node |
| Range seeds, CI's short set (tt -40 C, ff -40 C, ss 125 C, whole sweep) | `spu_s<k>_<vdd>_<temp>_t<tap>.sp`, one 1.2 ns power-up transient a tap tried, then `send_s<k>_t<tap>.sp` at the seed's own and worst tap, for each seed of `SHORT_SEEDS` | power-up: band 0, fine 0; end: (63, 128) for f_low after 0.4 ns at (0, 0), or (0, 0) for f_high | power-up 3 ps; end 45 steps a period of the nominal die's end | root (power-up); ring node (end) |

- **Power-up.** The tap is the lowest at which f(band 0, fine 0) >= F_thr, else the top
  tap. The power-up f of every tap is printed.
- **End points.** One PWL transient a chosen tap, each code held three guessed periods.
  They print all four corners of the bank, the bank ratio, and the root's 20-80 % rise.
  f_high and f_low are the worst of these and the sweep's ends.
- **Sweep.** The points are split by band into groups of equal period ratio, one
  transient each, with the step sized to the group. Each group starts at band 0, fine 0,
  and steps to its first code after 0.4 ns. Each code is held for 4 estimated periods and
  the last 2 whole periods are measured. Power is averaged over exactly those 2 periods.
- **Fine unit.** `fine_unit_6g_pct` is the unit's share of f where f = 6.0 GHz: the larger
  of the two half-span period slopes (fine 0 to 64, 64 to 128) of the band holding
  6.0 GHz, (dT/dk)/T6. The sweep puts fine 64 at the band that the end points predict to
  hold 6 GHz and either side; the second pass put it where f(fine 0) was nearest 6 GHz,
  up to 5 bands off, and the figure was then the full-span slope.
- **Duty.** The duty is read on the root, whose edges stay sharp at every band, at the
  bands near 3 and 6 GHz (one band either side of the prediction), run at a step of half
  the root's 20-80 % rise. If the sweep finds the 3 or 6 GHz band outside them, the bench
  stops with an error.

The loop bench's trim and the model's fit build their decks with the bench's own
functions (`Bench.power_up`, `Bench.ends`, `schedule`, `deck`, `read_points`), so they carry
the same rshunt and operating-point seed.

### The corner's own point: the duty alone

Sign-off runs the bench three times a corner: at the corner's own point, which judges the
duty row alone (it has no temperatures), and at -40 and 125 C, which judge range_low,
range_high and band_overlap. At ss (125 C) and ff (-40 C) the own point repeats a range
point. At the own point the bench therefore runs only the power-up, the end points at the
lowest and the highest chosen tap, and the bands near 3 and 6 GHz at fine 0 and 128, one
transient a frequency, and prints the duty figures, the taps, `steps`, `wall_s` and
`core_s`. At the typical corner it also runs the mismatch seeds (see "Mismatch seeds at
the typical corner"). Its first line says which kind of run it is.

signoff sets the same variables at both kinds of run (`SIGNOFF_CORNER`, `SIGNOFF_TEMP`,
`SIGNOFF_VDD`, the parameters): at ss the own point and the 125 C point differ only in the
run folder's name, `ss_0p665_125c` against `ss_0p665_125c_temp_125` (seen with
`signoff sim` on a scratch configuration whose dco bench printed its environment; with
`--at cwire=3e-16` the names become `ss_0p665_125c_cwire_3e-16` and
`..._cwire_3e-16_temp_125`). The bench reads the kind from `SIGNOFF_DIR`: a folder named
for the corner with no `_temp_` part is the own point; one ending in `_temp_<T>` with T =
`SIGNOFF_TEMP` is a range point; a folder of any other name runs the whole bench, which
costs time but never leaves a range figure out. Outside
signoff the bench runs the whole sweep unless you give `--duty-only`.

- In the duty-alone run the holding band must have its lower neighbour run too, which
  shows that no lower band holds the frequency, so one more band is run below the
  prediction. The duty is read at a quarter of the root's rise: at half, two runs of the
  same band at tt 25 C read 5.26 and 4.86 %, and a 2 ps run of band 47, fine 128 read
  4.91 % (held 12 ns; the buffer settles within 1 ns of a code change; fine units at
  l = 76n).
- The range points still print the duty of their own sweep, which nothing judges.

### Cost

Each run of the final netlist and bench, one bench at a time on the shared machine (load
8 to 10 on 8 cores):

| Run | Points | steps | wall_s | core_s |
|---|---|---|---|---|
| tt, -40 C (ttm40) | whole sweep | 41,410 | 184 | 327 |
| tt, 125 C (tt125) | whole sweep | 40,913 | 160 | 292 |
| tt, 25 C (tt25) | whole sweep, outside signoff | 41,229 | 190 | 346 |
| tt, own point (ttown) | the duty alone | 17,807 | 90 | 143 |
| tt, own point (ttseeds) | the duty alone and the mismatch seeds | 95,434 | 443 | 833 |
| ss, -40 C (ssm40) | whole sweep, taps 1 and 3 | 75,122 | 289 | 547 |
| ss, 125 C (ss125) | whole sweep, taps 1 and 3 | 74,764 | 317 | 562 |
| ss, own point (ssown) | the duty alone | 21,738 | 95 | 167 |
| ff, -40 C (ffm40) | whole sweep | 43,987 | 208 | 385 |
| ff, 125 C (ff125) | whole sweep | 42,986 | 182 | 335 |
| ff, own point (ffown) | the duty alone | 22,408 | 124 | 198 |

Without the mismatch seeds, sign-off's nine runs so cost about 2,960 core-seconds, against
3,740 with the whole sweep at the own points too (the CI run of 08e579e, with the second
pass's netlist: 4,460). The own point's run costs 0.4 to 0.5 of a whole sweep at tt and ff
and 0.3 at ss. The mismatch seeds add 656 core-seconds at tt (run ttseeds, 833 against 143
for ttown), which brings the nine runs to about 3,650.

## Results at the seven points

The runs, one at a time (at most two ngspice processes each), with the netlist and bench
of this page and the real regulator, on 2026-12-21:

```
python3 benches/dco.py --corner tt_0p70_25c   --temp 25      # tt25
python3 benches/dco.py --corner tt_0p70_25c   --temp -40     # ttm40
python3 benches/dco.py --corner tt_0p70_25c   --temp 125     # tt125
python3 benches/dco.py --corner ss_0p665_125c --temp 125     # ss125
python3 benches/dco.py --corner ss_0p665_125c --temp -40     # ssm40
python3 benches/dco.py --corner ff_0p735_m40c --temp -40     # ffm40
python3 benches/dco.py --corner ff_0p735_m40c --temp 125     # ff125
python3 benches/dco.py --corner C --temp T --duty-only       # ttown, ssown, ffown at each corner's own point
```

These runs had the four-tap regulator (0.72 to 0.84 of vdd); their taps are given in the
five-tap numbering, in which its tap k is tap k + 1 (see "The regulator's five taps"). No
run of this page has the fifth tap yet. Each figure is the worst over the taps chosen at
the four power-up points. Budgets:
f_high >= 6.3 GHz (R1; row 6.0), f_low <= 2.85 GHz (R1; row 3.0), overlap >= 0.25, span at
3 GHz >= 3.7 %, unit at 6 GHz <= 0.09 %, band step <= 1/3 of the span, duty error <= 5 %
(stretch), DCO <= 3 mW, buffer <= 1.5 mW.

| point | taps chosen (pu 0.665/-40, 0.665/125, 0.735/-40, 0.735/125) | f_high_ghz | f_low_ghz | overlap_min | fine_span_3g_pct | fine_span_6g_pct | fine_unit_6g_pct | band_step_6g_pct | band_to_span_6g | duty_err_pct | dco_power_mw | buf_power_mw | kdco_6g_mhz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 | 1,1,1,1 | 9.169 | 2.481 | 0.699 | 5.19 | 11.21 | 0.0793 | 3.20 | 0.286 | 5.25 | 0.271 | 0.114 | 4.76 |
| ttm40 | 1,1,1,1 | 9.606 | 2.607 | 0.702 | 4.89 | 10.47 | 0.0754 | 2.99 | 0.286 | 6.00 | 0.286 | 0.110 | 4.52 |
| tt125 | 1,1,1,1 | 8.965 | 2.345 | 0.696 | 5.46 | 11.85 | 0.0843 | 3.46 | 0.292 | 3.39 | 0.270 | 0.123 | 5.06 |
| ss125 | 2,3,1,1 | 7.025 | 2.292 | 0.702 | 5.47 | 11.85 | 0.0874 | 3.52 | 0.295 | 2.75 | 0.245 | 0.116 | 5.25 |
| ssm40 | 2,3,1,1 | 7.383 | 2.592 | 0.704 | 4.74 | 10.17 | 0.0783 | 3.09 | 0.290 | 5.56 | 0.267 | 0.107 | 4.70 |
| ffm40 | 1,1,1,1 | 12.271 | 2.688 | 0.693 | 5.02 | 10.60 | 0.0771 | 3.01 | 0.284 | 6.76 | 0.433 | 0.115 | 4.63 |
| ff125 | 1,1,1,1 | 11.254 | 2.419 | 0.685 | 5.71 | 12.46 | 0.0870 | 3.63 | 0.291 | 3.99 | 0.404 | 0.135 | 5.22 |

The duty judged at each corner's own point (duty alone, a quarter of the root's rise):
4.92 % at tt 25 C (ttown), 2.78 % at ss 125 C (ssown) and 6.81 % at ff -40 C (ffown).

Band step over fine span at every band, and the least overlap, from the sweep tables
(`sweep_t<tap>.csv` in each run's folder):

| point | tap | band step / fine span, min .. max over bands 0..62 | overlap min |
|---|---|---|---|
| tt25 | 1 | 0.255 .. 0.301 (band 0) | 0.699 |
| ttm40 | 1 | 0.252 .. 0.298 (band 0) | 0.702 |
| tt125 | 1 | 0.268 .. 0.304 (band 2) | 0.696 |
| ss125 | 1 | 0.265 .. 0.297 (band 18) | 0.703 |
| ss125 | 3 | 0.267 .. 0.298 (band 0) | 0.702 |
| ssm40 | 1 | 0.264 .. 0.294 (band 0) | 0.706 |
| ssm40 | 3 | 0.267 .. 0.296 (band 0) | 0.704 |
| ffm40 | 1 | 0.254 .. 0.307 (band 0) | 0.693 |
| ff125 | 1 | 0.258 .. 0.315 (band 0) | 0.685 |

The period at fine 64 lies within 0.05 % of the midpoint of fine 0 and 128 at the three
bands run at every point, so the period is linear in the fine code.

What the tables show:
- **R1 is met with the real regulator.** f_high >= 6.3 GHz at every point with the taps
  chosen (least 7.025 GHz: ss 125 C, tap 1, chosen at 0.735 V). f_low <= 2.85 GHz at
  every point (highest 2.688 GHz: ff -40 C).
- **R2 is met.** The fine span at 3 GHz is 4.74 to 5.71 % (>= 3.7). The fine unit at
  6 GHz is 0.075 to 0.087 % (<= 0.09; the second pass missed it at ss 125 C with 0.0925 %).
  The band step over the fine span is 0.25 to 0.32 over every band (<= 1/3).
- **Overlap** is at least 0.685 (>= 0.25).
- **Duty** is unmet at the cold points: see "The duty error grows with the band".
- The DCO draws 0.24 to 0.43 mW and the buffer 0.11 to 0.13 mW at the band holding 6 GHz.

Against the second pass (pmos bank, l = 40n, 23 fins a node; CI run of the previous
bench with the real regulator at the own points, and the ideal-vreg runs elsewhere):

| point | f_high_ghz | f_low_ghz | overlap_min | fine_span_3g_pct | fine_unit_6g_pct | band_to_span_6g | duty_err_pct |
|---|---|---|---|---|---|---|---|
| tt 25 C (CI) | 8.854 -> 9.169 | 2.280 -> 2.481 | 0.701 -> 0.699 | 5.64 -> 5.19 | 0.0850 -> 0.0793 | 0.292 -> 0.286 | 1.10 -> 5.25 |
| ss 125 C (CI) | 6.749 -> 7.025 | 2.310 -> 2.292 | 0.702 -> 0.702 | 5.30 -> 5.47 | 0.0925 -> 0.0874 | 0.294 -> 0.295 | 1.35 -> 2.75 |
| ff -40 C (CI) | 11.853 -> 12.271 | 2.536 -> 2.688 | 0.692 -> 0.693 | 5.43 -> 5.02 | 0.0810 -> 0.0771 | 0.291 -> 0.284 | 1.00 -> 6.76 |
| ss -40 C (ideal vreg) | 7.088 -> 7.383 | 2.643 -> 2.592 | 0.705 -> 0.704 | 4.45 -> 4.74 | 0.0886 -> 0.0783 | 0.295 -> 0.290 | 1.85 -> 5.56 |
| tt -40 C (ideal vreg) | 9.208 -> 9.606 | 2.362 -> 2.607 | 0.698 -> 0.702 | 5.52 -> 4.89 | 0.0821 -> 0.0754 | 0.291 -> 0.286 | 1.14 -> 6.00 |
| tt 125 C (ideal vreg) | 8.712 -> 8.965 | 2.272 -> 2.345 | 0.700 -> 0.696 | 5.58 -> 5.46 | 0.0847 -> 0.0843 | 0.292 -> 0.292 | 1.06 -> 3.39 |
| ff 125 C (ideal vreg) | 10.93 -> 11.254 | 2.393 -> 2.419 | 0.694 -> 0.685 | 5.72 -> 5.71 | 0.0851 -> 0.0870 | 0.292 -> 0.291 | 0.89 -> 3.99 |

The first nmos netlist (the commit before this page: 23 fins a node, fine l = 80n) was run
with the same regulator and the previous bench (no rshunt, no seeded operating point, the
full-span unit) at four points: ss 125 C f_high 6.784, f_low 2.202, unit 0.0903 %,
band step 0.304 of the span, duty 2.64 %; ss -40 C 7.126, 2.488, 0.0804 %, 0.301,
5.19 %; ff -40 C 11.860, 2.577, 0.0792 %, 0.291, 6.67 %; ff 125 C 10.871, 2.323, 0.0888 %,
0.293, 3.96 %. Its three tt runs stopped in the power-up deck at 0.665 V, -40 C (see
"Simulating the nmos bank").

`doc/plots/dco_tuning.png` is made by `python3 benches/dco_plot.py` from the six range
runs above (ttm40, tt125, ssm40, ss125, ffm40, ff125), linked as the script's run folders.

![dco tuning](../plots/dco_tuning.png)

The logic bench's DCO parameter sets (`benches/logic/dco_sets.h`) are typed in from
tt25 (tap 1), ss125 (tap 3) and ffm40 (tap 1), with kv and kt from their power-up and end
points and the other temperatures' runs. With them the logic bench (`python3
benches/logic.py`) printed failures = 0 and band_fail_flagged = 1; its cold starts put the
fine start 4.7 (tt), 3.4 (ss) and 4.9 (ff) units from the target (limit 6).

## Mismatch seeds at the typical corner

Mismatch is a threshold offset of 15 mV sigma on every device. The kit has no mismatch
models, so the bench draws the offsets itself, at fixed seeds. At the typical corner's own
point (tt, 0.70 V, 25 C), after the duty, the bench builds for each seed 1..32 a whole copy
of the regulator, the DCO and the buffer in which each of the 200 devices (38, 152 and 10)
carries its own BSIM-CMG `delvtrand`, fixed by the seed and the device's path in the cell
(`benches/mismatch.py`). It then runs one transient a seed at the tap that the nominal
power-up chose, with the codes stepped by PWL:

| Code (band, fine) | Why |
|---|---|
| (0, 0) | f_high |
| (0, 128), (1, 128), (1, 0) | overlap of bands 0 and 1 |
| (63, 128) | f_low |

Bands 0 and 1 are the least-overlap pair of the whole sweep at tt 25 C (run tt25, overlap
0.699). The own point does not sweep the other bands, so the pair is fixed in the bench
(`SEED_PAIR`). Each code is held for four period guesses, each 1.3 times the nominal end
points' period (1/f linear in band), and the last two periods are timed on the ring node,
at 45 steps a period of band 0, fine 0. A reference transient with no offsets runs the same
deck, so that you can compare each seed with it. Where the power-up points choose two taps,
f_high is taken at the lowest and f_low at the highest, one transient a seed at each; at
tt all four points chose tap 1 with the four-tap regulator.

The bench prints a line a seed (`# seed k: ...`, and `# reference: ...`), the seed of each
worst figure, and these figures, none of which is a row:

| Figure | Meaning |
|---|---|
| `mismatch_seeds` | number of seeds run |
| `seed_f_high_min_ghz` | least f(band 0, fine 0) over the seeds |
| `seed_f_low_max_ghz` | highest f(band 63, fine 128) over the seeds |
| `seed_overlap_min` | least overlap of bands 0 and 1 over the seeds |
| `seed_core_s` | core-seconds of the seeds and the reference |

`seeds.csv` in the run folder holds every point of every seed.

### Results

Run ttseeds, on 2026-12-21, with the netlist and bench of this page: the dco bench under
`signoff sim` at tt_0p70_25c, in a scratch configuration that held the bench alone under
another name, so that the range points did not run (run folder
`build/signoff/lartic-seeds.sim.dcoown/spec/dcoown/tt_0p70_25c`). The own point of
`signoff sim signoff/lartic.toml dco --corner tt_0p70_25c` takes the same path, and so
does `python3 benches/dco.py --corner tt_0p70_25c --duty-only` outside signoff; neither
was run for this page.

Mean, sigma and the fits below are taken from the run's 32 `# seed` lines.

| Figure | Reference | Worst over 32 seeds (seed) | Mean | Sigma | Budget |
|---|---|---|---|---|---|
| f(band 0, fine 0), GHz | 9.178 | 8.058 (16) | 9.389 | 0.726 | >= 6.3 (R1) |
| f(band 63, fine 128), GHz | 2.482 | 2.779 (26) | 2.516 | 0.126 | <= 2.85 (R1) |
| overlap of bands 0 and 1 | 0.702 | 0.632 (30) | 0.700 | 0.018 | >= 0.25 |
| vreg at band 0, V | 0.5033 | 0.4594 .. 0.5525 | 0.5107 | 0.0263 | |

The run printed `mismatch_seeds = 32`, `seed_f_high_min_ghz = 8.0580`,
`seed_f_low_max_ghz = 2.7788`, `seed_overlap_min = 0.6324` and `seed_core_s = 656`. Its
duty, `duty_err_pct = 4.9249`, is the 4.92 % of ttown, which ran without the seeds.

What the run shows:
- **Every seed meets R1 and the overlap budget at tt 25 C.** The closest is f_low: 2.779 GHz
  at seed 26, 0.07 GHz inside 2.85 GHz.
- **The regulator's offset moves f most.** Its output at band 0 spreads by 26 mV sigma
  (5.2 % of vreg). f_high (7.9 % sigma) follows it as vreg^1.42, with a correlation of
  0.93 and 2.8 % sigma left over. f_low (5.1 % sigma) follows it less, with a correlation
  of 0.60 and 4.0 % sigma left over; the run does not split that rest by block.
- **The overlap barely moves.** Its sigma is 0.018, and the least overlap is 0.632.

The seeds run at tt alone. If f_low moved by the same ratio at ff -40 C, where it is
2.688 GHz without offsets (run ffm40), seed 26 (+12.0 %) would put it at 3.01 GHz, above the
3.0 GHz row. That is an estimate, not a run. With the four-tap regulator every power-up
point at ff chose its lowest tap (0.72 of vdd), so the tap could not take a fast die's
f_low back down; the fifth tap, 0.68 of vdd, is there for it (design review G1, G7; see
"The range seeds"). A slow die's f_high, by contrast, is partly restored at power-up,
where a lower f picks a higher tap.

### Cost of the seeds

The 33 transients (32 seeds and the reference) took 2,352 steps and 19.9 s of wall time
each on average, on the shared machine (load about 6 on 8 cores), two at a time. The seeds
add 656 core-seconds to the own point's run at tt (833 core-seconds in all, against 143
for ttown). CI's whole run, about 19,400 core-seconds, so grows by about 3 %.

## The range seeds

The range is thin at both ends over mismatch (design review G1): with the four-tap
regulator the worst of 32 seeds reached f_low 2.998 GHz at ff -40 C and fell to f_high
6.19 GHz at ss 125 C. The range seeds check the range rows over mismatch with the five-tap
regulator, each seed at the tap that its own power-up picks. They are a make target whose
results are recorded; CI runs a short fixed set of them (G6).

### What a seed runs

Each point runs on the corner's models and passives at one temperature:

| Point | Corner, temperature | End judged | Code |
|---|---|---|---|
| `tt_m40c` | tt_0p70_25c, -40 C | f_low, against range_low (<= 3.0 GHz) and the budget 2.85 GHz | band 63, fine 128 |
| `ff_m40c` | ff_0p735_m40c, -40 C | f_low | band 63, fine 128 |
| `ss_125c` | ss_0p665_125c, 125 C | f_high, against range_high (>= 6.0 GHz) and the budget 6.3 GHz | band 0, fine 0 |

A seed is the bench's fixed mismatch seed (1..32, 15 mV sigma of `delvtrand` on each of
the regulator's, the DCO's and the buffer's devices, `benches/mismatch.py`), the same die
at every point and run, simulated unmerged. For each seed the bench:

1. **Finds its tap at both power-up points** that bound the tap, 0.735 V, -40 C (the
   fastest ring: the lowest tap) and 0.665 V, 125 C (the slowest: the highest). The tap is
   the sequencer's, the lowest at which f(band 0, fine 0) reaches F_thr, else the highest.
   The search (`tap_search`) starts at the nominal die's tap and runs one 1.2 ns power-up
   transient a tap tried: down while the tap reaches F_thr, up while it does not. Since f
   rises with the tap this equals running all five, in fewer transients unless the search
   walks the whole way (seed 2 below took four); a seed whose f does not rise with the tap
   stops the run.
2. **Measures its end at the operating point** (the corner's vdd, the point's temperature)
   at two taps, one transient each (one where they are equal):
   - **own**: the tap of the power-up at the point's own temperature, 0.735 V, -40 C for
     f_low, 0.665 V, 125 C for f_high;
   - **worst**: of the two power-up points' taps, the worse for the end: the higher for
     f_low, the lower for f_high.

The two taps answer two questions. The own tap is a tile that powered up where it runs.
The worst tap is the rule the range rows apply to the nominal die, which the bench judges
at the worst tap over the four power-up points (f_high at the lowest chosen tap, f_low at
the highest), since the tap chosen at power-up stays while vdd and temperature move
("Choosing the tap"). G1's failing cases were taken that way (f_high at ss 125 C at the
lowest tap). The own tap is the kinder of the two at both ends: a die powered up cold
takes the lowest tap, which is the best for f_low, and one powered up hot takes the
highest, the best for f_high. So judge the range by the worst tap; the own tap shows how
much of the margin depends on where the tile powers up.

### Running the seeds

```
make seeds                                      # the 32 seeds at the three points
make seeds SEEDS=2 SEED_AT=ss_125c               # a smoke run: seeds 1 and 2 at one point
make seeds SEED_LIST=16,26 SEED_AT=ff_m40c        # chosen seeds
```

`make seeds` runs `python3 benches/dco.py --seeds-at tt_m40c,ff_m40c,ss_125c --seeds 32
--folder build/run/dco/seeds --doc doc/dco_range_seeds.md`. Each point has its own run
folder, `build/run/dco/seeds/<point>`, and two ngspice runs go at a time (a seed's runs
one after another). At each point it first runs the nominal die (merged): the power-up
deck at both power-up points (`pu_*`), the end points at the taps they chose (`ends_t*`)
and the end at each of them (`send_ref_t*`), which set each seed's search start and its
period guess (1.5 times the nominal period at the nearest tap). Then it runs the seeds.

It prints a line a seed (`# range seed k at <point>: ...`: the tap and the f of every
tap tried at each power-up point, the end at each tap and vreg there), a line for the
nominal die (`# range reference ...`), then for each tap rule the mean, sigma (n - 1),
mean - 3 sigma, mean + 3 sigma and the worst seed, and whether the worst seed and the
three-sigma tail hold the row and the budget, and these figures:

| Figure | Meaning |
|---|---|
| `<point>_seeds` | seeds run |
| `<point>_seed_f_low_max_ghz`, `_seed` | highest f_low at the worst tap, and its seed (`f_high_min` at ss 125 C) |
| `<point>_seed_own_f_low_max_ghz`, `_seed` | the same at the own tap |

It writes `range_seeds.csv` in each point's folder and the page `doc/dco_range_seeds.md`,
which says that it is generated and by which command: each seed's taps and ends, the
statistics against the limits' exact rows (read from the locked limits file: range_low
f_low <= 3.0 GHz, range_high f_high >= 6.0 GHz) and the architecture's budgets (2.85 and
6.3 GHz), the worst seeds by number, and the cost by deck. A run of fewer seeds or points
says so at its top; its mean and sigma are not the three-sigma result.

### CI's short set

Where signoff runs the bench at a point's corner and temperature (its whole sweep, not the
own point; `own_point` tells them apart), the bench runs the seeds of `SHORT_SEEDS` there
after the sweep, from the nominal die's power-up taps and end points of that same run,
and prints, beside every figure it printed before:

| Figure | Meaning |
|---|---|
| `range_seeds` | seeds of the short set run at this point |
| `range_seed_f_low_max_ghz`, `range_seed_f_low_max_seed` | highest f_low at the worst tap, and its seed (tt -40 C, ff -40 C) |
| `range_seed_f_high_min_ghz`, `range_seed_f_high_min_seed` | least f_high at the worst tap, and its seed (ss 125 C) |
| `range_seed_own_...` | the same at the own tap |
| `range_seed_core_s` | core-seconds of the short set |

Its decks count under the kinds `range-seed-power-up` and `range-seed-end` in the cost by
deck. None of these figures is a row.

How the set is chosen: the short set is the few worst seeds by number at each point, from
`make seeds`'s results at the worst tap (the page lists the `SHORT_COUNT` = 2 worst of
each point as a ready `SHORT_SEEDS` line). `SHORT_SEEDS_FROM` names the run they came
from. Until `make seeds` has run with the five-tap regulator, the set is the worst of run
ttseeds (tt 25 C, four-tap regulator): seed 26 (f_low) at tt -40 C and ff -40 C, seed 16
(f_high) at ss 125 C, one seed a point. Seed 26 reads 2.991 GHz at ff -40 C on the
four-tap regulator, near G1's worst of 2.998 GHz (below), but seed 16 was the slowest die
at a fixed tap, which the worst tap at ss 125 C need not favour. After `make seeds`, copy
its line into `SHORT_SEEDS` and `SHORT_SEEDS_FROM`, and check the cost below against the
budget.

### Results and cost

Two runs with the five-tap regulator (its netlist as of 2026-12-22, 18:13; the other
blocks as on this page), on an otherwise idle machine, two ngspice runs at a time:

```
python3 benches/dco.py --corner tt_0p70_25c --temp -40 --folder build/run/dco/d_ttm40    # d_ttm40
make seeds SEEDS=2 SEED_AT=ss_125c SEED_DIR=build/run/dco/seeds_smoke \
    SEED_DOC=build/run/dco/seeds_smoke/dco_range_seeds.md                                # seeds_smoke
```

**d_ttm40**, the bench at tt -40 C with CI's short set (seed 26): all four power-up points
chose tap 0 (0.68 of vdd; f(band 0, fine 0) 7.85 GHz at 0.665 V, 125 C, the closest to
F_thr). Against run ttm40 (four-tap regulator, tap 1):

| Figure | ttm40 (tap 1) | d_ttm40 (tap 0) |
|---|---|---|
| f_high_ghz | 9.606 | 8.744 |
| f_low_ghz | 2.607 | 2.499 |
| overlap_min | 0.702 | 0.701 |
| fine_span_3g_pct, fine_span_6g_pct | 4.89, 10.47 | 4.90, 10.99 |
| fine_unit_6g_pct | 0.0754 | 0.0777 |
| band_to_span_6g | 0.286 | 0.286 |
| duty_err_pct | 6.00 | 5.86 |
| dco_power_mw, buf_power_mw | 0.286, 0.110 | 0.233, 0.112 |
| steps | 41,410 | 43,839 |

Seed 26 took tap 0 at both power-up points and read f_low 2.860 GHz
(`range_seed_f_low_max_ghz = 2.8603`, vreg 0.501 V against the nominal 0.479 V); on the
four-tap regulator at 0.72 of vdd it read 2.939 GHz at tt -40 C and 2.991 GHz at ff -40 C
(plumbing runs on a scratch copy of that regulator with an unconnected third tap line,
outside the project). The short set cost 9 core-seconds (3 transients, 1,247 steps) of
the run's 113.

**seeds_smoke**, seeds 1 and 2 at ss 125 C (a smoke run, not the three-sigma result):

| Die | Tap at 0.735 V, -40 C | Tap at 0.665 V, 125 C | f_high at own tap (GHz) | f_high at worst tap (GHz) |
|---|---|---|---|---|
| nominal | 0 | 3 | 7.949 | 6.536 |
| seed 1 | 1 | 4 | 7.802 | 6.422 |
| seed 2 | 0 | 1 | 7.975 | 7.514 |

At the worst tap the nominal ss die falls to 6.54 GHz at 125 C, against 7.025 GHz with
the four-tap regulator (run ss125): a die that powers up at 0.735 V, -40 C now takes tap
0, where it still counts 7.97 GHz, over F_thr = 7.6 GHz. Seed 1 reads 6.42 GHz, 0.12 GHz
above the 6.3 GHz budget. So the fifth tap, which G1 needs at the low end, takes margin
from the high end while F_thr stays 3 % short of the worst-case fall ("Choosing the tap").
The run took 66 core-seconds: 34 for the nominal die, 31 for the two seeds (9 power-up
transients, seed 2's search walking from tap 3 down to tap 0 at 0.665 V, 125 C, and 4 end
transients).

**Cost of `make seeds`.** A seed cost 9 core-seconds at tt -40 C (two power-up transients
and one end; a seed whose power-up at 0.665 V, 125 C misses F_thr at tap 0, 3 % above it
at tt, tries tap 1 too and may need a second end, up to about 15) and 15 on average at ss
125 C, and a point's nominal die 34. Taking ff -40 C as tt's cheaper case (its power-up
stays well above F_thr at tap 0: an estimate, not run), the 32 seeds at the three points
should take about 1,300 core-seconds and 11 minutes of wall time on an idle machine, and
up to about 1.8 times the core-seconds on a loaded one.

**CI.** The short set adds about 9 core-seconds a seed at tt and ff and 15 at ss on this
machine, so about 35 for today's one seed a point and about 70 for two; the fifth tap adds
a transient to each of the power-up decks (a quarter more of their 204 core-seconds in the
CI run of cbcbdc9). On that run's machine (1,732 core-seconds for the nine runs, about 1.8
times this machine's idle cost) two seeds a point would bring the bench to about 1,910
core-seconds against its 2,000: they fit, with little room. Three a point would leave
about 30.

## Open items

- **Duty at ff -40 C**: 6.81 % at 3 GHz against the 5 % stretch row (and 4.92 % at
  tt 25 C, within it by 0.08 points). See "The duty error grows with the band".
- **F_thr** is 3 % short of the worst-case fall with the nmos bank (7.83 GHz needed).
- **The range at three sigma of mismatch (G1).** `make seeds` (see "The range seeds") has
  not run its 32 seeds at the three points with the five-tap regulator. CI's short set is
  the worst of the four-tap run ttseeds until it has.
- **f_high at the lowest tap.** With tap 0 the nominal ss die powered up at 0.735 V,
  -40 C reads 6.54 GHz at 125 C, and seed 1 6.42 GHz (run seeds_smoke), against the
  6.3 GHz budget: F_thr is short of the worst-case fall (above), and the fifth tap lets
  more dies take the lowest tap. With G1's 6.9 % sigma, mean - 3 sigma at the worst tap
  would fall near 5.2 GHz, under the 6.0 GHz row (an estimate until `make seeds` runs).
- **The least-overlap pair under mismatch.** Each seed runs bands 0 and 1 only, the
  nominal least-overlap pair at tt 25 C; another pair could overlap less on some seed.
- **Single-unit fine steps** (the DNL of one unit) were not measured; the unit printed is
  the larger half-span slope of the band holding 6 GHz.
- **f_high reads slightly low.** The trapezoidal rule reads f low by about 2.2 %/N^2 at
  N steps a period. The end points run at 3 ps, so f(band 0, fine 0) is read about
  0.15 % low at tt and 0.3 % low at ff. The figure is conservative.
- **The power-up decks repeat.** The four power-up decks do not depend on the run's
  temperature, so sign-off runs the same twenty transients (four points, five taps) in all
  three runs of a corner.

## Design failures

The failures met on the DCO and its bench are F7 to F10 and F35 to F37 in *Lartic design
failures*, with those of this pass: the tt power-up decks that stopped with the nmos bank,
the duty error that the nmos bank brought, the fine unit over budget at l = 80n, and the
cold start's fine start out of reach at l = 76n.
