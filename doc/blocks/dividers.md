# Dividers: lartic_div2, lartic_divp, lartic_ripple4

Second pass. Three transistor blocks on ASAP7 (BSIM-CMG), one subcircuit a file in
`analog/`, and two benches, `benches/divider.py` and `benches/ripple.py`. Every figure
below names the command that made it and its corner; runs not listed were not made.

The figures were measured on candidate files in `build/run/dividers2/cand/` through the
benches' `--cells DIR` option (the same deck, with the candidate in place of `analog/`'s
file), then the candidates were copied unchanged into `analog/` (`cmp` equal). Rerunning a
command without `--cells` now runs the same netlists.

## What was built

| Block | Ports | Devices (first cut) | Structure |
|---|---|---|---|
| `lartic_div2` | vdd vss clk en rst q qb | 34 (36) | Clock gate (en, rst held in a C2MOS latch open while clk is low, then NAND + inverter: gclk never loses part of a high pulse); TSPC 9T flip-flop toggling (D = s3); weak static keeper on s3; rst pulls s3 low with the clock gated off; qb = !s3 (the keeper's driver), q = !qb (3 fins). qb is no longer a separate inverter after q |
| `lartic_divp` | vdd vss clk rst m0..m3 out outb | 120 (140) | Twisted-ring (Johnson) counter of six TSPC flip-flops; feedback D1 = NOR of the enabled taps (even M = 2k: tap k; odd M = 2k-1: taps k and k-1) in **one static complex gate** on the raw m bits plus two literals (t3 = !m3, nor12 = !(m1 + m2)), using the free codes 13..15; reset synchronous (D1 forced 0 in F1's first stage) and asynchronous (1-fin set of each ring node to the all-zero state); output latch **written on both sides**: out and outb are the latch's two nodes, each driven by a C2MOS inverter while clk is low (one pulled up while the other is pulled down), held by a weak cross-coupled pair |
| `lartic_ripple4` | vdd vss clk clr q0..q3 | 60 (68), 15 a bit | Four TSPC toggle flip-flops; each bit's s3 clocks the next directly (the 2-device clock buffer a bit removed); clr pulls each bit's n2 low, so P4 drives s3 high (q = 0) in either clock phase without a fight; held state static: full weak keeper on s3, pmos half keeper on n2, leakage of floating n1/n2 steered by flavour (P2, P3 rvt against N1, N2 lvt). The keepers stay: the run without them fails (below) |

Total 214 devices (first cut 244).

### Sizes, in brief (the reasons are beside each device in the netlists)
- divp output latch: C2MOS pull-up stacks 3 fins (start at clk's fall), pull-down stacks
  2 fins (start one inverter later, on ckb); the two vdd/2 crossings then fall within
  2.1 ps at every corner. Cross-coupled pair 1 fin, so the writes overpower it.
- divp feedback gate: n network 1 fin (a full input period is available), p network 2
  fins (up to six in series for M = 8 with Q6 low).
- divp ring, div2 TSPC: 2 fins where they set the edge (stage-2 evaluate, stage 3, stage-1
  pmos stack), 1 fin where half a period is available (precharge, stage-1 nmos).
- ripple4: keepers 1 fin, 2x length, rvt; clear nmos 2 fins against the 1-fin precharge.

### Timing facts for the logic and the loop
- divp: out changes at the falling clk edge after the rising edge at which Q1 changes.
  After rst falls, out's first rising crossing comes 0.52..0.56 input periods after edge 0
  (the first rising edge of divp's clock), at every M and corner (`first_out_mM` below).
- divp's reset needs no clock (asynchronous set) and also shifts zeros if the clock runs;
  m may change only while rst is high. In the top, clk is low during rst, so out = 0 and
  outb = 1 are driven through the reset.
- div2: with en low or rst high the gated clock stops low and the state is static (keeper).
- **Operating point at ff -40 C**: divp's DC operating point (first cut and this one) fails
  at ff_0p735_m40c with rst high (NaN node voltages; gmin and source stepping fail, also
  with gmin = 1e-10): nodes between two off devices are singular at -40 C.
  `.option rshunt=1e10` (10 GOhm a node, 70 pA at 0.7 V) solves it; the divider bench's
  decks now carry it at every corner. A top-level deck run at ff needs the same option
  (or uic). It passes without the option at ff 25 C and at tt and ss.

## Figures measured

### lartic_divp duty, ratio, latency and skew; power (chain div2 -> divp)
Commands (one a corner):
`python3 benches/divider.py --corner tt_0p70_25c --only chain --cells build/run/dividers2/cand`,
the same with `--corner ss_0p665_125c` and `--corner ff_0p735_m40c`.
Chain as in the top: tap clock ideal at 2M x 250 MHz, div2 -> divp on one rst, 0.5 fF on
out and outb; run folders build/run/divider/dev/<corner>_cand.

| M | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| target floor(M/2)/M, % | 50.00 | 42.86 | 50.00 | 44.44 | 50.00 | 45.45 | 50.00 |
| duty_pct tt | 50.022 | 42.887 | 50.036 | 44.480 | 50.036 | 45.491 | 50.036 |
| duty_pct ss | 50.023 | 42.890 | 50.040 | 44.485 | 50.041 | 45.496 | 50.041 |
| duty_pct ff | 50.017 | 42.882 | 50.029 | 44.474 | 50.030 | 45.485 | 50.030 |
| ratio tt / ss / ff | 6.0002 / 6.0003 / 6.0002 | 7.0000 (all) | 8.0000 (all) | 9.0000 (all) | 10.0000 (all) | 11.0000 (all) | 12.0000 (all) |
| first_out tt | 0.525 | 0.529 | 0.533 | 0.537 | 0.541 | 0.545 | 0.549 |
| first_out ss | 0.530 | 0.535 | 0.540 | 0.541 | 0.550 | 0.554 | 0.559 |
| first_out ff | 0.522 | 0.526 | 0.529 | 0.533 | 0.537 | 0.540 | 0.544 |

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c | Limit |
|---|---|---|---|---|
| skew_ps (largest over both edge kinds, all M) | 1.751 | 2.035 | 1.508 | <= 3 (R8) |
| power_uw (div2 at 6 GHz + divp at 3 GHz, M = 12, the two cells' supply) | 18.77 | 16.99 | 22.64 | dividers' share 1.5 mW |

First cut, same commands without `--cells`: skew 10.9 ps (tt), 14.5 ps (ss).
Sign: the C2MOS pull-up side crosses vdd/2 about 1.5..2 ps before the pull-down side on
both edges (out rises before outb falls, outb rises before out falls).

### Highest dividing input frequency (ss_0p665_125c)
Command: `python3 benches/divider.py --corner ss_0p665_125c --only fmax --cells build/run/dividers2/cand`
(div2 alone, en = 1, input stepped 6..14 GHz, 24 cycles a step, 1 fF on q; divp alone at
each M, 10 cycles at 3 GHz under rst, then 3.0..6.0 GHz in 0.5 GHz steps, 3M cycles a step,
ideal 15 ps edges, 0.5 fF on out and outb.)

| Figure | Value | Note |
|---|---|---|
| div2_ok_8ghz | 1 | every step 6..14 GHz divided by 2 exactly |
| fmax_div2_ghz | 14.00 | the sweep's top step: a lower bound |
| divp_ok_3ghz | 1 | every M = 6..12 divides correctly at 3.0 GHz |
| fmax_divp_ghz | 6.00 | every M passed every step to 6.0 GHz, the sweep's top: a lower bound |

### lartic_ripple4 count and hold
Commands: `python3 benches/ripple.py --corner ss_0p665_125c --cells build/run/dividers2/cand`
and `python3 benches/ripple.py --corner ff_0p735_m40c --temp 125 --cells build/run/dividers2/cand`
(ff, 0.735 V, 125 C, passives 0.8). Every count 0..15, the clock stopped low and stopped
high (32 transients a run, count 0 reached by 16 edges: the wrap), burst at 3 GHz, window
60 ns after the stop. 473 072 steps a run, 270..330 s.

| Figure | ss 0.665 V 125 C | ff 0.735 V 125 C |
|---|---|---|
| count_errors (of 32) | 0 | 0 |
| count_burst11 | 11 | 11 |
| hold_ns (no q changed in any case: the window, a lower bound) | >= 60 | >= 60 |

The need for the keepers (second review case 4): the same two commands with
`--cells build/run/dividers2/nokeep` (ripple4 with the s3 keeper and the n2 half keeper
removed, 12 devices a bit; run folders build/run/ripple/dev/*_nokeep, kept):

| Figure | ss 0.665 V 125 C | ff 0.735 V 125 C |
|---|---|---|
| count_errors | 0 | 0 |
| hold_ns | 1.02 (case 5, stopped low) | 0.63 (case 5, stopped low) |

Both stop levels fail within 0.6..11 ns, against a 20 ns read window: the s3 keeper
(clock stopped low) and the n2 half keeper (clock stopped high) are both needed.

## Design failures met in this pass
- **divp out/outb skew 10.9 ps (tt), 14.5 ps (ss).** Cause: one latch node was pulled down
  by the write and the other rose only by regeneration through a 1-fin pmos. Fix: each
  node written by its own C2MOS inverter, one pulled up while the other is pulled down,
  p 3 fins : n 2 fins; out and outb taken straight from the two nodes. Run: the chain
  commands above, skew 1.75 / 2.04 / 1.51 ps at tt / ss / ff.
- **Pseudo-nMOS feedback gate broke the ring at M = 12.** A first attempt at a cheaper
  feedback (the tap network with a 1-fin, 2x-length pmos load) left y at 0.22..0.38 V
  behind a 3-stack (tt chain run with that candidate: out made one edge, M = 12); on
  this kit a pmos fin is about as strong as an nmos fin, and even two rvt loads in series
  leave 0.15 V behind a 2-fin 4-stack at ff -40 C (DC decks build/run/dividers2/r_*.sp).
  Fix: a static complex gate, the exact dual p network; no ratio, no static current.
  Run: the tt chain, every ratio exact.
- **divp's operating point fails at ff -40 C** (first cut too; found by running ff for
  the first time). Cause and fix above (`rshunt`). Run: the ff chain command.
- **ripple4 without keepers loses the count within 1 ns** (table above): keepers kept.

## Unmet and not run
- Device aims not reached: divp 120 against the aim of 90, ripple4 60 against 40. The
  six-stage TSPC ring alone is 56 devices with F1's reset gate, and the async reset 6;
  a cheaper feedback (pseudo-nMOS, 16 devices) failed on this kit's p:n ratio (above).
  ripple4 needs its keepers (the run above); 10 devices a bit would need q taken from s3
  itself, which changes the count's polarity on the port (not done: other benches and
  the logic read q as the count).
- div2 keeps its s3 keeper: its hold without it was not run (the monitor's count depends
  on div2's held state too).
- No mismatch seeds (15 mV delvtrand) were run on the dividers: skew and duty under
  mismatch are not known. The skew margin is about 1 ps at ss.
- ripple4 was not run at tt; its bench's design points are ss 125 C and ff 0.735 V 125 C.
- fmax was run at ss only; the sweeps' tops are lower bounds.
