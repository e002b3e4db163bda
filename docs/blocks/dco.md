# lartic_dco and lartic_buf

First cut. Every figure below names the run that made it. Runs that were not made say so.

## What was built

- `analog/lartic_dco.sp`: a 3-stage single-ended inverter ring on vreg. It is not starved.
  - Ring devices: slvt, l = 20n, nfin = 40, with n and p equal.
  - Floor: a MOS-capacitor floor on every node (nfin = 360 n + 360 p).
  - Band bank: 6-bit binary, on every node. Each bit is an nmos switch to vss (2 fins an
    LSB) in series with an ideal cap of 2.5 fF x 2^i x cap_scale.
  - Fine bank: 128 thermometer units, one FinFET each. A unit is a pmos_slvt gate
    capacitor (nfin = 4) with its gate on a ring node and its source, drain and body on
    the fine line. The units are spread over the three nodes in turn.
  - Device count: 6 ring, 6 floor, 18 band switches, 128 fine units.
- `analog/lartic_buf.sp`, in this order:
  1. An inverter on vreg (4 fins). It loads the ring node with about 0.3 fF.
  2. AC coupling (8 fF) into a self-biased inverter on vdd (100 kOhm feedback). This
     restores the level and centres the duty.
  3. Inverters of 12 and 36 fins into the 20 fF root.
  4. A separate 6-fin inverter for `tap`.
- `benches/dco.py`: the signoff command bench, described below.
- `benches/dco_plot.py`: the tuning plot, made from the bench's sweep tables.

## Why these sizes (short; the reasons are also beside the devices)

- **slvt, l = 20n.** Ring speed follows vreg^s. The exploratory ring runs measured
  s ≈ 1.5 for slvt at 20n, 1.8 for slvt at 40n and 2.4 for lvt at 20n. At 40n the cold
  end also runs 9..15 % faster than the hot end.
  - The tap is fixed at power-up and then vdd moves ±5 %, so s sets how far f(band 0)
    falls later. That fall sets F_thr and the range the bank must cover.
  - The range left no room for 2x length. The flicker penalty of l = 20n is left to the
    model bench's jitter estimate.
- **Device-capacitance floor and fine unit.** A fine unit made of an ideal cap scales with
  cap_scale, while the drive scales with process.
  - The unit's share of f at 6 GHz is cap_scale / k, where k is the drive, in GHz·fF a fin.
  - Over the operating points that ratio moves about 3x from ss (cap_scale 1.2, k ≈ 6.5)
    to ff (0.8, k ≈ 12.9).
  - "Unit ≤ 0.09 % at 6 GHz" and "span ≥ 3.7 % at 3 GHz" leave a window of only 1.56x,
    because span/unit = 128 x 3/6.
  - A gate capacitance follows the ring's own device capacitance. It moves about 1.3x
    (ci: 0.13 fF a fin at ss, 0.17 at ff), which fits the window.
  - The same argument sets the floor: slowing the ring with ideal caps would make
    f(band 0) follow cap_scale.
- **nfin = 40.** With this size the DCO draws ≤ ~1 mA at ff, inside the regulator's
  0.1..1 mA design load. Power at 6 GHz, tt, 125 C is 0.32 mW, against a 3 mW budget.
  - More fins would lower the ring's thermal jitter, but the regulator would have to be
    resized first.
- **Band LSB 2.5 fF.** 63 LSB take the fastest band 0 (ff, 0.735 V, -40 C, about
  11 GHz) below 3.0 GHz.
  - Exploratory run: band 63, fine 128 gave 2.95 GHz at ff, -40 C, 0.735 V, tap 0. That
    run used an ideal vreg and a floor of nfin = 320, not the final 360.

## Speed factors and the threshold (R1; second review, case 1)

**Speed factors, from exploratory ring runs.** The ring was slvt, l = 20n, at a fixed
load and equal vreg of 0.532 V, and was fitted as f = k/(Ci + C):

| Ratio | -40 C | 125 C |
|---|---|---|
| ss / tt | 0.785 | 0.781 |
| ff / tt | 1.273 | 1.275 |

- At equal vreg, ss runs at 0.62 of ff.
- The regulator's tap range (0.72..0.84 of vdd) is 1.167 in vreg, which is about 1.26 in
  f. It cannot absorb that ratio, so at ff tap 0 overshoots F_thr.
- **Bank ratio called for:** f(band 0) / f(band 63, fine 128) ≥ about 3.7 at ff, as worked
  out below.
  - At ff, f(band 0) reaches about 11 GHz at 0.735 V, -40 C.
  - At ss, f(band 0) falls to about 6.7 GHz at 0.665 V, 125 C.

**With the real lartic_reg, the taps are compressed.** The power-up runs below measured
vreg as follows:

| Tap | Measured vreg | Ideal vreg |
|---|---|---|
| 0 | 0.498 V | 0.479 V |
| 3 | 0.552 V | 0.559 V |

(tt, 0.665 V, 125 C, DCO load.) That range is 10.8 % instead of 16.7 %, so one tap step
is 2.5..5 % in f, not about 8 %. This is reported to the lead and to the regulator's
designer.

**Threshold F_thr = 7.6 GHz** (`F_THR_GHZ` in benches/dco.py; the sequencer must use it).
- The worst later fall of f(band 0, fine 0) at a fixed tap is from power-up at
  0.735 V, -40 C to operation at 0.665 V, 125 C.
  - Measured at ss, tap 0: 8.168 → 6.746 GHz, a factor of 0.826.
  - Source: the power-up runs of `python3 benches/dco.py --corner ss_0p665_125c --temp 125`.
- 6.0 / 0.826 = 7.26 GHz, and 6.3 / 0.826 = 7.63 GHz. So 7.6 GHz keeps f_high at about
  6.28 GHz or above after the worst fall.
- **Unmet, found by that run:** at ss, 0.665 V, 125 C, even the top tap gives only
  7.418 GHz, which is below F_thr. The sequencer would take the top tap and raise its flag.
  - f_high there is still 7.42 GHz, but the flag is a design miss.
  - The fix is about 3 % more ring speed (floor nfin 360 → ~330). The cost is a higher
    f_low at ff, which must then be rechecked.

## Measured figures

**tt_0p70_25c, run at 125 C.** Made by
`python3 benches/dco.py --corner tt_0p70_25c --temp 125`, with the real lartic_reg,
123 506 steps and 389 s wall.

Power-up taps: all four points chose tap 0. The f(band 0, fine 0) values at taps 0..3
were:

| Power-up point | f at taps 0..3 (GHz) |
|---|---|
| 0.665 V, -40 C | 8.18, 8.69, 9.17, 9.62 |
| 0.665 V, 125 C | 7.68, 7.89, 8.14, 8.41 |
| 0.735 V, -40 C | 9.24, 9.71, 10.15, 10.55 |
| 0.735 V, 125 C | 8.40, 8.59, 8.84, 9.09 |

Figures at the operating point (0.70 V, 125 C, tap 0):

| Figure | Value | Target |
|---|---|---|
| f_high_ghz (band 0, fine 0) | 8.051 | ≥ 6.0 (R1: ≥ 6.3) |
| f_low_ghz (band 63, fine 128) | 1.874 | ≤ 3.0 (R1: ≤ 2.85) |
| overlap_min | 0.584 | ≥ 0.25 |
| fine_span_3g_pct | 6.12 | ≥ 3.7 |
| fine_span_6g_pct | 12.22 | - |
| fine_unit_6g_pct | 0.0955 (see the note below) | ≤ 0.09: **unmet by 6 %** |
| band_step_6g_pct (band LSB at 6 GHz) | 3.94, which is 0.32 of the fine span | ≤ 1/3 of the span |
| duty_err_pct (root; 3 and 6 GHz bands; fine 0 and 128) | 0.61 | ≤ 5 |
| dco_power_mw (6 GHz band, fine 0) | 0.323 | ≤ 3 |
| buf_power_mw (vreg stage and vdd stages, 20 fF root) | 0.118 | ≤ 1.5 |

Note on fine_unit_6g_pct: it is the larger half-span per unit, (f(0) − f(64))/64, at the
band nearest 6 GHz. Single-unit steps were not measured.

**For the loop, at tt, 125 C, the same run:**
- DCO gain at 6 GHz: 5.73 MHz a fine unit, which is 0.0955 % a unit.
- Band step at 6 GHz: 3.94 % of f (about 236 MHz).

The other corner-temperature points are listed under "Not yet run".

## Not yet run, and unmet

- **Other corner-temperature runs.** When this page was written, the runs at ss_0p665_125c
  125 C, ff_0p735_m40c -40 C, tt -40 C, ss -40 C and ff 125 C were queued
  (build/run/dco/queue.sh). Their figures are not in this page.
  - So R1's end points at all six points are only partly shown. The power-up frequencies
    above, and the ss power-up runs, are the measured part.
- **The tuning plot** (`docs/plots/dco_tuning.png`) needs the tt -40 C run. Then run
  `python3 benches/dco_plot.py`.
- **Mismatch seeds** at tt on the least-overlap pair and on the end bands: not done (no
  time).
- **The ideal-regulator comparison** (`--ideal-reg`) was not run with the final sizes.
  Exploratory runs with an ideal vreg gave f(band 0) at tap 1 of 8.21 GHz (tt, 25 C,
  floor 400), which agrees with the bench's power-up results within the tap compression
  noted above.
- **Unmet:**
  - fine_unit_6g_pct at tt is 0.0955 % (limit 0.09 %).
  - The ss power-up point at 0.665 V, 125 C does not reach F_thr at the top tap.
  - The tt range is wider than it needs to be (1.87 GHz at the bottom). A smaller LSB and
    a smaller varactor could share that margin once ff is known.

## Bench (benches/dco.py)

The bench takes one process corner and one temperature a run. It emulates the sequencer's
tap choice at the four power-up points (0.665 and 0.735 V, at -40 and 125 C). Then, at the
operating point (the corner's vdd and the run's temperature), for each tap chosen:

- **End points:** a PWL transient of four points, (0, 0), (63, 128), (63, 0) and (0, 128).
- **Sweep:** one PWL transient of every band at fine 0 and 128, plus fine 64 at the three
  bands nearest 6 GHz.
  - Each point runs 2 periods of settling and then 4 measured periods. Rising crossings
    of the root at vdd/2 are linearly interpolated.
  - Every transient starts from the DC operating point, so the regulator's reference
    filter is charged as after 5 tau. A 20 ps kick on the ring node starts it.

The bench prints the worst figure over the chosen taps, and prints `steps` and `wall_s`.
About 0.12 M steps and 6.5 min per corner-temperature point when one tap is chosen; each
extra tap adds a sweep of about 0.11 M steps.
