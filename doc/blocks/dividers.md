# Dividers: lartic_div2, lartic_divp, lartic_ripple4

Three TSPC blocks divide the DCO's clock. In the feedback path `lartic_div2` halves the
buffer's tap and `lartic_divp` divides by M = N/2 (6 to 12) into the detector. In the
monitor a second `lartic_div2`, gated by en, feeds the 4-bit ripple counter
`lartic_ripple4`. Each block is one subcircuit in `analog/`. The benches are
`benches/divider.py` and `benches/ripple.py`. This is the second pass.

| Block | Ports | Devices (first cut) |
|---|---|---|
| `lartic_div2` | vdd vss clk en rst q qb | 34 (36) |
| `lartic_divp` | vdd vss clk rst m0..m3 out outb | 120 (140) |
| `lartic_ripple4` | vdd vss clk clr q0..q3 | 60 (68), 15 a bit |

The three blocks hold 214 devices (first cut 244).

## Design

**lartic_div2.** A clock gate feeds a TSPC 9T flip-flop that toggles (D = s3). The gate
holds en and rst in a C2MOS latch that is open while clk is low, then applies a NAND and
an inverter, so gclk never loses part of a high pulse. A weak static keeper holds s3. rst
pulls s3 low with the clock gated off. qb = !s3 (the keeper's driver) and q = !qb
(3 fins); qb is no longer a separate inverter after q.

**lartic_divp.** A twisted-ring (Johnson) counter of six TSPC flip-flops.
- Feedback: D1 is the NOR of the enabled taps (even M = 2k: tap k; odd M = 2k-1: taps k
  and k-1). It is one static complex gate on the raw m bits plus two literals (t3 = !m3,
  nor12 = !(m1 + m2)), using the free codes 13 to 15.
- Reset: synchronous (D1 forced to 0 in F1's first stage) and asynchronous (a 1-fin set
  of each ring node to the all-zero state).
- Output latch, written on both sides: out and outb are the latch's two nodes. Each is
  driven by a C2MOS inverter while clk is low, one pulled up while the other is pulled
  down, and a weak cross-coupled pair holds them.

**lartic_ripple4.** Four TSPC toggle flip-flops; each bit's s3 clocks the next directly
(the first cut's 2-device clock buffer a bit is removed). clr pulls each bit's n2 low, so
P4 drives s3 high (q = 0) in either clock phase without a fight. The held state is
static: a full weak keeper on s3, a pmos half keeper on n2, and the leakage of the
floating n1 and n2 steered by flavour (P2, P3 rvt against N1, N2 lvt). The keepers are
needed: the run without them fails (below).

### Sizes

The netlists give the reason beside each device. In brief:

| Where | Size | Why |
|---|---|---|
| divp output latch, C2MOS pull-up stacks | 3 fins | start at clk's fall |
| divp output latch, pull-down stacks | 2 fins | start one inverter later, on ckb; the two vdd/2 crossings then fall within 2.1 ps at every corner |
| divp output latch, cross-coupled pair | 1 fin | the writes overpower it |
| divp feedback gate, n network | 1 fin | a full input period is available |
| divp feedback gate, p network | 2 fins | up to six in series for M = 8 with Q6 low |
| divp ring, div2 TSPC: stage-2 evaluate, stage 3, stage-1 pmos stack | 2 fins | they set the edge |
| divp ring, div2 TSPC: precharge, stage-1 nmos | 1 fin | half a period is available |
| ripple4 keepers | 1 fin, 2x length, rvt | |
| ripple4 clear nmos | 2 fins | against the 1-fin precharge |

## Operation

- divp's out changes at the falling clk edge after the rising edge at which Q1 changes.
  After rst falls, out's first rising crossing comes 0.52 to 0.56 input periods after
  edge 0 (the first rising edge of divp's clock), at every M and corner (`first_out`
  below).
- divp's reset needs no clock (asynchronous set), and it also shifts zeros if the clock
  runs. You change m only while rst is high. In the top, clk is low during rst, so out = 0
  and outb = 1 are driven through the reset.
- div2 with en low or rst high stops its gated clock low, and its state is static (keeper).

### Operating point at ff, -40 C

divp's DC operating point (first cut and this one) fails at ff_0p735_m40c with rst high:
node voltages are NaN, and gmin and source stepping fail, also with gmin = 1e-10. Nodes
between two off devices are singular at -40 C. `.option rshunt=1e10` (10 GOhm a node,
70 pA at 0.7 V) solves it, and the divider bench's decks carry it at every corner. A
top-level deck you run at ff needs the same option, or uic. The operating point passes
without the option at ff 25 C and at tt and ss.

## Results

The figures were measured on candidate files in `build/run/dividers2/cand/`, through the
benches' `--cells DIR` option (the same deck with the candidate in place of `analog/`'s
file). The candidates were then copied unchanged into `analog/` (`cmp` equal), so a
command without `--cells` now runs the same netlists. Every figure names its command and
corner; runs not listed were not made.

### divp duty, ratio, latency and skew; power

Command, one a corner:
`python3 benches/divider.py --corner tt_0p70_25c --only chain --cells build/run/dividers2/cand`,
and the same with `--corner ss_0p665_125c` and `--corner ff_0p735_m40c`. The chain is as in
the top: the tap clock ideal at 2M x 250 MHz, div2 -> divp on one rst, 0.5 fF on out and
outb. Run folders: `build/run/divider/dev/<corner>_cand`.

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

The first cut, by the same commands without `--cells`, gave a skew of 10.9 ps (tt) and
14.5 ps (ss). The C2MOS pull-up side crosses vdd/2 about 1.5 to 2 ps before the pull-down
side on both edges: out rises before outb falls, and outb rises before out falls.

### Highest dividing input frequency (ss_0p665_125c)

Command:
`python3 benches/divider.py --corner ss_0p665_125c --only fmax --cells build/run/dividers2/cand`.
div2 runs alone with en = 1, its input stepped from 6 to 14 GHz, 24 cycles a step, 1 fF
on q. divp runs alone at each M, 10 cycles at 3 GHz under rst, then 3.0 to 6.0 GHz in
0.5 GHz steps, 3M cycles a step, with ideal 15 ps edges and 0.5 fF on out and outb.

| Figure | Value | Note |
|---|---|---|
| div2_ok_8ghz | 1 | every step from 6 to 14 GHz divided by 2 exactly |
| fmax_div2_ghz | 14.00 | the sweep's top step: a lower bound |
| divp_ok_3ghz | 1 | every M = 6..12 divides correctly at 3.0 GHz |
| fmax_divp_ghz | 6.00 | every M passed every step to 6.0 GHz, the sweep's top: a lower bound |

### ripple4 count and hold

Commands: `python3 benches/ripple.py --corner ss_0p665_125c --cells build/run/dividers2/cand`
and `python3 benches/ripple.py --corner ff_0p735_m40c --temp 125 --cells build/run/dividers2/cand`
(ff, 0.735 V, 125 C, passives 0.8). Each run covers every count from 0 to 15 with the
clock stopped low and stopped high (32 transients; count 0 is reached by 16 edges, the
wrap), a burst at 3 GHz, and a 60 ns window after the stop. A run takes 473 072 steps and
270 to 330 s.

| Figure | ss 0.665 V 125 C | ff 0.735 V 125 C |
|---|---|---|
| count_errors (of 32) | 0 | 0 |
| count_burst11 | 11 | 11 |
| hold_ns (no q changed in any case: the window, a lower bound) | >= 60 | >= 60 |

The same two commands with `--cells build/run/dividers2/nokeep` run ripple4 with the s3
keeper and the n2 half keeper removed (12 devices a bit; run folders
`build/run/ripple/dev/*_nokeep`, kept). This is the check for the second review's case
S4.

| Figure | ss 0.665 V 125 C | ff 0.735 V 125 C |
|---|---|---|
| count_errors | 0 | 0 |
| hold_ns | 1.02 (case 5, stopped low) | 0.63 (case 5, stopped low) |

Without the keepers both stop levels fail within 0.6 to 11 ns, against a 20 ns read
window. The s3 keeper (clock stopped low) and the n2 half keeper (clock stopped high) are
both needed.

## Open items

- Device aims are not reached: divp has 120 devices against an aim of 90, and ripple4 60
  against 40. The six-stage TSPC ring alone is 56 devices with F1's reset gate, and the
  asynchronous reset adds 6. A cheaper pseudo-nMOS feedback (16 devices) failed on this
  kit's p:n ratio (F32). ripple4 needs its keepers (above). 10 devices a bit would need q
  taken from s3 itself, which changes the count's polarity on the port; this was not done,
  since other benches and the logic read q as the count.
- div2 keeps its s3 keeper. Its hold without the keeper was not run; the monitor's count
  depends on div2's held state too.
- No mismatch seeds (15 mV delvtrand) were run on the dividers, so skew and duty under
  mismatch are not known. The skew margin is about 1 ps at ss.
- ripple4 was not run at tt; its bench's design points are ss 125 C and ff 0.735 V 125 C.
- fmax was run at ss only, and the sweeps' tops are lower bounds.

## Design failures

The failures met on the dividers are F11 to F15 and F32 to F34 in *Lartic design
failures*. In this pass: the out/outb skew of 10.9 and 14.5 ps that the two-sided latch
write fixed (F15, closed with the chain commands above: 1.75 / 2.04 / 1.51 ps at tt / ss /
ff), the pseudo-nMOS feedback gate that broke the ring at M = 12 (F32), divp's operating
point at ff, -40 C (F33, the ff chain command), and ripple4's loss of count without its
keepers (F34, the table above).
