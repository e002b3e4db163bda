# lartic_bbpd: bang-bang phase detector

The detector tells the loop logic, once a reference cycle, whether the feedback clock rose
before the reference. It is a StrongARM comparator clocked by `ref` that samples the level
of the feedback clock, followed by an SR latch that holds the answer. The netlist is
`analog/lartic_bbpd.sp` and the bench is `benches/bbpd.py`.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | tile supply and ground |
| ref | in | reference clock; the comparator decides on its rising edge |
| d, db | in | feedback clock (divider out) and its complement (outb), full swing |
| early | out | 1 when fb rose before ref (d high at ref's rising edge) |

## Design

```
 d  ──►inv──► di ─┐                         ┌─► inv ─► sn ──┐
                  ├─ StrongARM (clk = ref) ─┤               ├─ NOR SR latch ─► early
 db ──►inv──► dbi ┘    + hold devices       └─► inv ─► rn ──┘
       (sides swapped: di = not db, dbi = not d)
```

The stages and the reasons for their sizes follow; the netlist gives the same reasons
beside each device.

| Stage | Devices | Why |
|---|---|---|
| Input inverters, sides swapped | 1-fin lvt each | The pair keeps integrating the moving fb after ref rises, so without them the decision flips with fb 4.4 / 5.4 / 6.6 ps late (ff / tt / ss, `--only meta` on that design). One inverter delays fb by about as much and tracks it over corners, which brings the flip within 2 ps of the fb edge everywhere. The inverters also sharpen the edge the pair sees and keep the pair's kickback off the divider, which sees two 1-fin inverter gates. |
| StrongARM tail | 6 fins lvt | |
| Input pair | 8 fins slvt | conducts well at the fb crossing, vdd/2, and its gain refers the latch's mismatch down |
| Cross-coupled latch | 2 + 2 fins lvt | |
| Precharge devices on xn, xp, p and n | 1 fin | no memory of the last decision: hysteresis measured 0.000 ps |
| Hold devices Nh1, Nh2 | 1 fin, gated by the output inverters (sn / rn) | Without them a late decision left xp stranded near 0.27 V, because db falls after the decision and turns the db-side input device off; the rising d then overturned the decision 100 to 450 ps later for leads within about 1 ps of the flip (ss). Gated by sn / rn they are off while the pair integrates, so they cost no gain and add no offset. A first version gated by xn / xp also removed the overturn, but it was on during integration and moved the flip by 0.30 ps for 15 mV on one device (`--only sens`). |
| Output inverters | 1 n + 2 p fins | the same load on xn and xp whatever the latch's state (a NAND latch on xn / xp loads them by its state) |
| NOR SR latch | 3-fin pmos stacks | sn sets, rn resets, and both low in reset holds. Each input's pmos sits in its series stack, so a set never fights the feedback leg. The stacks drive one flop of the logic. |

Every device takes `delvtrand` from a subcircuit parameter (`dvt`, `dvin1`, ...) that
defaults to 0. The bench draws them at 15 mV sigma from fixed numpy seeds.

## Operation

The decision is held from shortly after ref rises until the next ref rise, through the
comparator's reset phase. You sample `early` with one flop of the logic on the next ref
edge, 4 ns after the decision.

The decision time is unbounded for a lead exactly at the flip (metastability). The
0.25 ps sweep's worst point is 84 ps (ss), well inside the 4 ns before the logic samples.

The tail's share of the offset scales with ref's edge time. The figures below hold for ref
edges of 20 ps 0..100 % (about 12 ps 20..80 %) from a 200 Ω driver.

## Running the bench

```
python3 benches/bbpd.py --corner NAME [--only timing,meta,seeds,r8,sens] [--r8] [--ratios 24,12,14] [--ideal-fb]
```

The bench writes plain decks to `build/run/bbpd/<corner>/<run>/<run>.sp`, which you can
rerun by hand with `ngspice -b <run>.sp` in that folder, and prints `name = value`.

- Drivers: ref and fb are ideal full-swing ramps of 20 ps (0..100 %). ref goes through
  200 Ω (a clock buffer), d and db through 2 kΩ each (the divider's TSPC output stage),
  and early is loaded by 0.5 fF. Seeds and the mismatch-free copy each have their own ref
  and fb driver resistors.
- The lead is taken between the ideal sources' mid-swing crossings; in the R8 runs it is
  taken from the divider's own out crossing vdd/2. A positive lead means fb rises first.
- The sweeps use a 1 GHz ref. The cell holds no dynamic state (every node is precharged
  or statically latched), and the 500 ps reset phase restores it. The two rates were not
  compared at equal leads. At tt the 250 MHz run's worst decision (31.25 ps at
  |lead| >= 5 ps) lies within the 1 GHz sweep's 26.75 to 39.06 ps at 1.6 to 1.9 ps from
  the flip.
- All runs are single-threaded, trap, tstep 0.25 ps, maximum step 2 ps. The wall time and
  steps of each run are in that run's `steps.txt`.

## Results

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c | Limit | Run |
|---|---|---|---|---|---|
| decision_ps (ref rise to early valid, \|lead\| >= 5 ps, early toggling each cycle) | 31.25 | 42.09 | 23.55 | <= 150 | `python3 benches/bbpd.py --corner C --only timing,meta` |
| flip_ps (lead where the decision flips, no mismatch) | -1.625 | -1.875 | -1.125 | inside ±5 (R8) | same |
| hyst_ps (flip after an early decision minus after a late one) | 0.000 | 0.000 | 0.000 | - | same |
| meta_decision_ps (largest decision time in the 0.25 ps sweep across the flip) | 70.02 | 84.35 | 54.20 | <= 150 | same |
| power_mw (cell supply plus ref pin drive, 250 MHz, decision toggling) | 0.000544 | 0.000506 | 0.000656 | <= 0.2 | same |
| power_ref_pin_mw (ref pin drive alone, included above) | 9.97e-06 | 9.07e-06 | 1.09e-05 | - | same |
| offset_3sigma_ps (25 seeds, 3 x rms of each seed's flip about the nominal copy's) | 1.723 | not run | not run | <= 2 | `python3 benches/bbpd.py --only seeds` |
| offset_sigma_ps / offset_mean_ps / offset_max_ps | 0.579 / -0.092 / 1.100 | | | - | same |

The 3-sigma offset of 1.72 ps is estimated from 25 seeds. The sigma of a 25-sample
estimate is itself about ±14 %, so the 2 ps limit is met with little margin. Seeds were
run at tt only.

### Offset sources

This is a design aid, not a figure of the specification: `python3 benches/bbpd.py --only
sens` at tt on the final design, in 0.05 ps steps, gives the flip's shift for +15 mV on
one device.

| Device | Flip shift |
|---|---|
| tail | 0.45 ps (its threshold moves the sampling instant by 15 mV over ref's slew, about 35 mV/ps) |
| d-side input inverter, nmos / pmos | -0.30 / 0.10 ps |
| db-side input device | 0.20 ps |
| hold, latch and output-inverter devices | 0.05 ps or less |
| precharge and SR latch | 0.00 ps |
| rss (sens_rss_ps) | 0.596 ps, in line with the seeds' sigma of 0.579 ps |

An earlier state of the design (2-fin input inverters, hold devices gated by xn / xp)
gave an rss of 0.750 ps, with 0.30 ps from one hold device and 0.25 to 0.35 ps from the
latch devices. Gating the hold devices by sn / rn removed those shares.

### Ratio sweep (design review R8)

At tt, fb comes from `analog/lartic_divp.sp` driven by an ideal clock of N x 125 MHz
(3.0, 1.5 and 1.75 GHz): `python3 benches/bbpd.py --only r8`. The per-point tables are
`build/run/bbpd/tt_0p70_25c/r8_nN/sweep.txt`.

| N (M) | fb duty measured | right_pct: right share outside ±5 ps of fb's edges and the half period | wrong arc |
|---|---|---|---|
| 24 (12) | 50.29 % | 100.000 % | none |
| 12 (6) | 50.29 % | 100.000 % | none |
| 14 (7) | 43.15 % | 93.197 % | 269.9 ps, fb leading by 1717.8 to 1993.0 ps |

N = 14 was rerun with `python3 benches/bbpd.py --only r8 --ratios 14` after the figure
`level_pct` was added: the share where early equals fb's level at ref's rise, outside
±5 ps of fb's rise and fall. It gives r8_n14_level_pct = 99.824 %. The one point off is at
fb leading by 1717.8 ps, 8 ps before out's fall, where the detector already says late. The
divider's outb rose 10.5 ps before out fell (and fell 10.6 ps after out rose), so the pair
saw fb's fall early. That skew was measured at tt on a copy of the bench's divider-alone
deck that saves outb too, with 0.5 fF on each output and a 1.75 GHz ideal clock
(`cd build/run/bbpd/tt_0p70_25c/r8_n14_fb && ngspice -b skew.sp`, run by hand, not a bench
figure). With the ideal pulse of 3/7 duty and no skew (`--only r8 --ideal-fb --ratios 14`)
right_pct is 93.025 % and level_pct 100.000 %.

## Limits and open items

- **Odd M (N = 14, 18, 22).** The divider's out is high for floor(M/2) = 3 of 7 input
  periods (43 %) at N = 14. For fb leading ref by 1.73 to 2.0 ns the detector, which
  samples fb's level, correctly reads fb low and says late, while R8's definition (early
  for fb leading by 0 to T/2) wants early, so 93.2 % of the circle is right, not 100 %.
  With respect to fb's level the detector decides right outside ±5 ps of fb's edges
  (ideal pulse: 100 %; real divider: 99.824 %). By the same arithmetic,
  (1/2 - floor(M/2)/M) x 4 ns, the wrong arcs at N = 18 and 22 (M = 9, 11) are 222 and
  182 ps against 286 ps at N = 14 (not run). The fix belongs either to the divider (a
  half-period-retimed output giving 50 % duty at odd M) or to R8's definition: the wrong
  arc sits at the far side of the phase circle, where a bang-bang loop's unstable point
  is, and only moves that point from T/2 to 3T/7. The choice is open
  (budget:odd_ratio_detector).
- **Divider out/outb skew.** The 10.5 ps at tt above (outb leads out at fb's fall and lags
  at its rise), against the architecture's <= 3 ps (Lartic architecture, "Blocks and
  ports"), was measured by the hand-run deck, not by the divider's bench. The detector
  decides on the pair's differential crossing, so this skew moves its decision at the fall
  by about 8 ps. At the rise, the lock point, the flip stays inside ±3 ps of out's
  crossing (R8 sweep at N = 24: late at -2.5 ps, early at +0.05 ps). The divider's second
  pass has since brought the skew to 1.75 ps at tt (Lartic design failures, F15); the R8
  runs on this page are not recorded as rerun with it.
- The R8 sweep was run at tt only; `--r8` runs it at another corner.
- The sweeps at 1 GHz ref are not repeated at 250 MHz (argued above, not run).
- The bench has no signoff `[[bench]]` entry, and the specification has no row for the
  detector's own figures.

## Design failures

The failures met while designing the detector are F28 to F31 in *Lartic design
failures*: the ideal ref source that stopped the transient (F28), the late flip that the
input inverters fixed (F29), the overturned late decisions that the hold devices fixed
(F30), and the first mismatch run's 2.71 ps offset (F31).
