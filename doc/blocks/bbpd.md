# lartic_bbpd: bang-bang phase detector

`analog/lartic_bbpd.sp`, ports `vdd vss ref d db early`. Bench: `benches/bbpd.py`.

## What it is

A StrongARM comparator clocked by `ref` samples the level of the feedback clock
(`d` = divider out, `db` = outb, full swing) and an SR latch holds the answer:
`early` = 1 when fb rose before ref (d high at ref's rising edge). The decision is held
from shortly after ref rises until the next ref rise, through the comparator's reset
phase, so the logic samples `early` with one flop on the next ref edge.

```
 d  ──►inv──► di ─┐                         ┌─► inv ─► sn ──┐
                  ├─ StrongARM (clk = ref) ─┤               ├─ NOR SR latch ─► early
 db ──►inv──► dbi ┘    + hold devices       └─► inv ─► rn ──┘
       (sides swapped: di = not db, dbi = not d)
```

Stages and the reasons for their sizes (the comments beside each device say the same):

- **Input inverters, sides swapped** (1-fin lvt each). Without them the decision flips
  with fb 4.4 / 5.4 / 6.6 ps *late* (ff / tt / ss, `--only meta` on that design): the
  pair keeps integrating the moving fb after ref rises, so the StrongARM samples a few
  ps after ref's mid-swing. One inverter delays fb by about as much and tracks it over
  corners, which brings the flip within 2 ps of the fb edge everywhere. They also
  sharpen the edge the pair sees and keep the pair's kickback off the divider, which
  now sees two 1-fin inverter gates.
- **StrongARM**: tail 6 fins lvt; input pair 8 fins slvt (conducts well at the fb
  crossing, vdd/2, and its gain refers the latch's mismatch down); cross-coupled
  latch 2 + 2 fins lvt; 1-fin precharge devices on xn, xp, p and n (no memory of the
  last decision: hysteresis measured 0.000 ps).
- **Hold devices** Nh1, Nh2 (1 fin, gated by the output inverters): without them a late
  decision left xp stranded near 0.27 V, because db falls after the decision and turns
  the db-side input device off; the rising d then overturned the decision 100..450 ps
  later for leads within about 1 ps of the flip (ss). Gated by sn / rn, they are off
  while the pair integrates, so they cost no gain and add no offset. A first version,
  gated by xn / xp, also removed the overturn but was on during integration and moved
  the flip by 0.30 ps for 15 mV on one of them (`--only sens`).
- **Output inverters** (1 n + 2 p fins): the same load on xn and xp whatever the
  latch's state (a NAND latch on xn / xp directly loads them by its state).
- **NOR SR latch**: sn sets, rn resets, both low in reset holds; each input's pmos sits
  in its series stack, so a set never fights the feedback leg; 3-fin pmos stacks drive
  one flop of the logic.

Mismatch: every device takes `delvtrand` from a subcircuit parameter (`dvt`, `dvin1`,
...) that defaults to 0; the bench draws them at 15 mV sigma from fixed numpy seeds.

## Bench

`python3 benches/bbpd.py --corner NAME [--only timing,meta,seeds,r8,sens] [--r8] [--ratios 24,12,14] [--ideal-fb]`
writes plain decks to `build/run/bbpd/<corner>/<run>/<run>.sp` (rerun by hand with
`ngspice -b <run>.sp` in that folder) and prints `name = value`. Drivers: ref and fb
are ideal full-swing ramps of 20 ps (0..100 %), ref through 200 Ω (a clock buffer),
d and db through 2 kΩ each (the divider's TSPC output stage), early loaded by 0.5 fF.
The lead is taken between the ideal sources' mid-swing crossings (in the R8 runs,
from the divider's own out crossing vdd/2); positive lead = fb rises first.
Seeds and the mismatch-free copy each have their own ref and fb driver resistors.

The sweeps use a 1 GHz ref: the cell holds no dynamic state (every node is precharged
or statically latched), and the 500 ps reset phase restores it. The two rates were
not compared at equal leads; at tt the 250 MHz run's worst decision (31.25 ps at
|lead| >= 5 ps) lies within the 1 GHz sweep's 26.75..39.06 ps at 1.6..1.9 ps from
the flip.

## Measured

All runs single-threaded, trap, tstep 0.25 ps, maximum step 2 ps. Wall time and steps
of each run are in that run's `steps.txt`.

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c | Limit | Run |
|---|---|---|---|---|---|
| decision_ps (ref rise to early valid, \|lead\| >= 5 ps, early toggling each cycle) | 31.25 | 42.09 | 23.55 | <= 150 | `python3 benches/bbpd.py --corner C --only timing,meta` |
| flip_ps (lead where the decision flips, no mismatch) | -1.625 | -1.875 | -1.125 | (inside +-5, R8) | same |
| hyst_ps (flip after an early decision minus after a late one) | 0.000 | 0.000 | 0.000 | - | same |
| meta_decision_ps (largest decision time in the 0.25 ps sweep across the flip) | 70.02 | 84.35 | 54.20 | <= 150 | same |
| power_mw (cell supply plus ref pin drive, 250 MHz, decision toggling) | 0.000544 | 0.000506 | 0.000656 | <= 0.2 | same |
| power_ref_pin_mw (ref pin drive alone, included above) | 9.97e-06 | 9.07e-06 | 1.09e-05 | - | same |
| offset_3sigma_ps (25 seeds, 3 x rms of each seed's flip about the nominal copy's) | 1.723 | not run | not run | <= 2 | `python3 benches/bbpd.py --only seeds` |
| offset_sigma_ps / offset_mean_ps / offset_max_ps | 0.579 / -0.092 / 1.100 | | | - | same |

R8 (design review R8), at tt, fb from `analog/lartic_divp.sp` driven by an ideal clock
of N x 125 MHz (3.0, 1.5, 1.75 GHz), `python3 benches/bbpd.py --only r8`:

| N (M) | fb duty measured | right_pct: right share outside +-5 ps of fb's edges and the half period | wrong arc |
|---|---|---|---|
| 24 (12) | 50.29 % | 100.000 % | none |
| 12 (6) | 50.29 % | 100.000 % | none |
| 14 (7) | 43.15 % | 93.197 % | 269.9 ps, fb leading by 1717.8..1993.0 ps |

N = 14 was rerun with `python3 benches/bbpd.py --only r8 --ratios 14` after the
figure `level_pct` (share where early equals fb's level at ref's rise, outside +-5 ps
of fb's rise and fall) was added: r8_n14_level_pct = 99.824 %. The one point off is
at fb leading by 1717.8 ps, 8 ps before out's fall, where the detector already says
late: the divider's outb rises 10.5 ps before out falls (and falls 10.6 ps after out
rises), so the pair sees fb's fall early. Skew measured at tt on a copy of the bench's
divider-alone deck saving outb too, 0.5 fF on each output, 1.75 GHz ideal clock:
`cd build/run/bbpd/tt_0p70_25c/r8_n14_fb && ngspice -b skew.sp` (hand-run, not a
bench figure). With the ideal pulse of 3/7 duty and no skew (`--only r8 --ideal-fb
--ratios 14`): right_pct 93.025 %, level_pct 100.000 %.

The per-point tables are `build/run/bbpd/tt_0p70_25c/r8_nN/sweep.txt`.

Offset sources (design aid, not a specification figure; `python3 benches/bbpd.py
--only sens`, tt, final design, 0.05 ps steps): flip shift for +15 mV on one device:
tail 0.45 ps (its threshold moves the sampling instant by 15 mV over ref's slew,
about 35 mV/ps), d-side input inverter nmos -0.30 and pmos 0.10, db-side input device
0.20, hold, latch and output-inverter devices 0.05 or less, precharge and SR latch
0.00; rss 0.596 ps (sens_rss_ps), in line with the seeds' sigma of 0.579 ps.
Integration note: the tail's share scales with ref's edge time; the figures hold for
ref edges of 20 ps 0..100 % (about 12 ps 20..80 %) from a 200 Ω driver.

An earlier state of the design (2-fin input inverters, hold devices gated by xn / xp)
gave rss 0.750 ps, with 0.30 ps from one hold device and 0.25..0.35 ps from the latch
devices, which gating the hold devices by sn / rn removed.

## Unmet and open

- **R8 at N = 14 (odd M)**: the divider's out is high for floor(M/2) = 3 of 7 input
  periods (43 %), so for fb leading ref by 1.73..2.0 ns the detector (which samples
  fb's level) correctly reads fb low and says late, while the R8 definition (early for
  fb leading by 0..T/2) wants early: 93.2 % of the circle is right, not 100 %.
  With respect to fb's level the detector decides right outside +-5 ps of fb's
  edges (ideal pulse: 100 %; real divider: 99.824 %, the one point off caused by the
  divider's out/outb skew, next item). The same holds
  for N = 18 and 22 (M = 9, 11): by the same arithmetic, (1/2 - floor(M/2)/M) x 4 ns,
  their wrong arcs are 222 and 182 ps against 286 ps at N = 14 (not run). A fix
  belongs to the divider (a half-period-retimed output giving 50 % duty at odd M) or to the R8 definition (the wrong arc sits at the
  far side of the phase circle, where a bang-bang loop's unstable point is, and only
  moves it from T/2 to 3T/7); the lead decides.
- **Divider out/outb skew, for the divider's designer and the lead**: 10.5 ps at tt
  (outb leads out at fb's fall, lags at its rise) against the architecture's <= 3 ps,
  measured by the hand-run deck above, not by the divider's bench. The detector
  decides on the pair's differential crossing, so this skew moves its decision at the
  fall by about 8 ps. At the rise (the lock point) the flip stays inside +-3 ps of
  out's crossing (R8 sweep at N = 24: late at -2.5 ps, early at +0.05 ps).
- The offset's 3-sigma (1.72 ps) is estimated from 25 seeds; the sigma of a 25-sample
  estimate is itself about +-14 %, so the 2 ps limit is met with little margin.
  Seeds were run at tt only, as the brief asks.
- Decision time is unbounded for a lead exactly at the flip (metastability); the
  0.25 ps sweep's worst point is 84 ps (ss). The logic samples `early` 4 ns later.
- The R8 sweep was run at tt only (`--r8` runs it at another corner).
- The sweeps at 1 GHz ref are not repeated at 250 MHz (argued above, not run).
- No signoff `[[bench]]` entry was added for this bench (signoff/lartic.toml is the
  lead's); there is no specification row for the detector's own figures.

## Design failures met

1. Symptom: transients stop with "Timestep too small ... trouble with node
   vref#branch" at a ref ramp corner, at any tolerance or solver option. Cause: ref
   driven by an ideal source straight onto the StrongARM's tail and precharge gates
   (BSIM-CMG via OSDI fails to converge at the ramp's corner). Fix: ref through 200 Ω
   (a clock buffer's output resistance); the bench also reruns a deck with another
   maximum step if ngspice stops so. Run: `--only meta` completes at every corner.
2. Symptom: the decision flipped with fb 5.4 ps late (tt), outside R8's +-5 ps window.
   Cause: the pair integrates the moving fb after ref rises. Fix: an inverter on each
   of d and db with the sides swapped. Run: `--only meta` gives flip -1.1..-1.9 ps.
3. Symptom: decisions near the flip took 100..470 ps and went late, then early.
   Cause: a late decision left xp stranded at 0.27 V when db's input device turned off,
   and the rising d overturned it. Fix: hold devices pulling the losing side to the tail
   once the output inverter has tripped. Run: `--only meta`, meta_decision_ps 54..84 ps.
4. Symptom: seeds gave offset 3-sigma 2.71 ps and a nominal flip 2.5 ps off the
   single-copy run. Causes: the 26 copies shared one 200 Ω ref resistor (slower ref
   edge at every tail), and the hold devices gated by xn / xp were on during
   integration (0.30 ps per 15 mV). Fix: a ref and fb driver per copy; hold devices
   gated by sn / rn (and 1-fin input inverters); all applied before the rerun, so
   their shares are not separated. Run: `--only seeds`, 1.72 ps.
