# Dividers: lartic_div2, lartic_divp, lartic_ripple4

First cut. Three transistor blocks on ASAP7 (BSIM-CMG), one subcircuit a file in
`analog/`, and two benches, `benches/divider.py` and `benches/ripple.py`. Every figure
below names the command that made it and its corner; runs not listed were not made.

## What was built

| Block | Ports | Devices | Structure |
|---|---|---|---|
| `lartic_div2` | vdd vss clk en rst q qb | 36 | Clock gate (en, rst held in a C2MOS latch open while clk is low, then NAND + inverter: gclk never loses part of a high pulse); TSPC 9T flip-flop toggling (D = s3); weak static keeper on s3; rst pulls s3 low with the clock gated off; q = s3 through two inverters (3 fins), qb one more (not skew-matched) |
| `lartic_divp` | vdd vss clk rst m0..m3 out outb | 140 | Twisted-ring (Johnson) counter of six TSPC flip-flops; feedback D1 = NOR of the selected taps in one AOI gate (even M = 2k: tap k; odd M = 2k-1: taps k and k-1), taps decoded statically from m; reset synchronous (D1 forced 0 in F1's first stage) and asynchronous (1-fin set of every ring node to the all-zero state); output from one static cross-coupled latch written while clk is low, out and outb buffered from its two nodes |
| `lartic_ripple4` | vdd vss clk clr q0..q3 | 68 (17 a bit) | Four TSPC toggle flip-flops, each clocked by the previous bit's s3 (an up-counter); clr pulls each bit's n2 low, so P4 drives s3 high (q = 0) in either clock phase without a fight; held state made static: full weak keeper on s3 (clock stopped low), pmos half keeper on n2 (clock stopped high, s3 = 0), and the leakage of floating n1 and n2 steered to the right rail by flavour (P2, P3 rvt against N1, N2 lvt) |

### Sizes, in brief (the reasons are beside each device in the netlists)
- div2: TSPC devices 2 fins where they set the edge (stage-2 evaluate, stage 3, stage-1
  pmos stack), 1 fin where half a period is available (precharge, stage-1 nmos); gate
  path 2..3 fins to pass 62 ps pulses at ss; keeper 1 fin at 2x length so stage 3
  overrides it; q 3 fins to drive divp's clock gates (about 30 fins).
- divp: ring stages as div2's; AOI pmos 4-stack at 2 fins (a full input period is
  available); decoder 1 fin (it switches only while rst is high); output latch pair 1 fin
  against 3-fin write stacks; output buffers n 3 : p 2 (low threshold, meant to centre
  the two edges: see unmet items).
- ripple4: keepers 1 fin, 2x length, rvt; clear nmos 2 fins against the 1-fin precharge.

### Timing facts for the logic and the loop
- divp: out changes at the falling clk edge after the rising edge at which Q1 changes.
  After rst falls, edge 0 is the first rising edge of divp's clock (div2's q); out's first
  rising crossing comes 0.53..0.56 input periods after edge 0 (tt, all M: `first_out_mM`
  below), i.e. half an input period plus the latch and buffer delay, for every M.
- divp's reset needs no clock (asynchronous set), and also shifts zeros (synchronous);
  m may change only while rst is high. With the clock stopped, out keeps its level until
  the clock runs.
- div2: with en low or rst high the gated clock stops low and the state is static
  (keeper), so the monitor's div2 never makes a spurious edge into ripple4 while stopped.
- Simulation: divp's DC operating point at tt failed (ring nodes float while clk is low)
  until the asynchronous set was added; it converges now with rst high at t = 0. A deck
  that starts with div_rst low may still need `uic` or a held reset.

## Figures measured

### lartic_divp duty, ratio, latency and skew; power (tt_0p70_25c)
Command: `python3 benches/divider.py --corner tt_0p70_25c --only chain`
(chain div2 -> divp as in the top, tap clock ideal at 2M x 250 MHz, 0.5 fF on out and
outb; run folder build/run/divider/dev/tt_0p70_25c).

| M | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| duty_pct (target floor(M/2)/M) | 50.26 | 43.12 | 50.27 | 44.71 | 50.27 | 45.72 | 50.27 |
| ratio | 6.0001 | 7.0000 | 8.0000 | 9.0000 | 10.0000 | 11.0000 | 12.0000 |
| first_out (input periods after edge 0) | 0.532 | 0.537 | 0.542 | 0.547 | 0.553 | 0.558 | 0.563 |

- skew_ps = 10.919 (all M; out rises 10.9 ps before outb falls and falls 10.9 ps after
  outb rises: the directly written latch node leads the regenerated one). **Unmet: R8
  asks <= 3 ps** (14.5 ps at ss).
- power_uw = 19.31: div2 at 6 GHz + divp at 3 GHz, M = 12, the two cells' supply only
  (the tap's gate charge is the buffer's), over two out periods.

### Highest dividing input frequency (ss_0p665_125c)
Command: `python3 benches/divider.py --corner ss_0p665_125c --only fmax`
(div2 alone, en = 1, input stepped 6..14 GHz, 24 cycles a step, 1 fF on q; divp alone at
each M, 10 cycles at 3 GHz under rst, then 3.0..6.0 GHz in 0.5 GHz steps, 3M cycles a step,
ideal 15 ps edges, 0.5 fF on out and outb; run folder build/run/divider/dev/ss_0p665_125c.)

| Figure | Value | Note |
|---|---|---|
| div2_ok_8ghz | 1 | every step 6..14 GHz divided by 2 exactly |
| fmax_div2_ghz | 14.00 | the sweep's top step: a lower bound |
| divp_ok_3ghz | 1 | every M = 6..12 divides correctly at 3.0 GHz |
| fmax_divp_ghz | 6.00 | every M passed every step to 6.0 GHz, the sweep's top: a lower bound |

### The same chain at ss_0p665_125c
Command: `python3 benches/divider.py --corner ss_0p665_125c --only chain`

| M | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| duty_pct | 50.35 | 43.21 | 50.36 | 44.80 | 50.36 | 45.81 | 50.36 |
| ratio | 6.0002 | 7.0000 | 8.0000 | 9.0000 | 10.0000 | 11.0000 | 12.0001 |
| first_out | 0.538 | 0.544 | 0.550 | 0.552 | 0.562 | 0.568 | 0.574 |

skew_ps = 14.510 (unmet, as at tt); power_uw = 17.56.

### lartic_ripple4 count and hold
Commands: `python3 benches/ripple.py --corner ss_0p665_125c` and
`python3 benches/ripple.py --corner ff_0p735_m40c --temp 125` (ff, 0.735 V, 125 C, passives
0.8: the corner's own settings at the hot end). Every count 0..15 tried, the clock stopped
low and stopped high (32 transients a run; count 0 reached by 16 edges, the wrap), burst
at 3 GHz, window 60 ns after the stop.

| Figure | ss 0.665 V 125 C | ff 0.735 V 125 C |
|---|---|---|
| count_errors (of 32) | 0 | 0 |
| count_burst11 | 11 | 11 |
| hold_ns (no q changed in any case: a lower bound, the window) | >= 60 | >= 60 |

At the end of every window each q sat within 0.005 % of vdd of its rail (read from the
runs' case files), as the keepers hold the state statically; the read window (8..12 ns
after the stop, >= 20 ns asked) is met at both points with the window's margin.

## Unmet and not run
- **divp out/outb skew 10.9 ps at tt and 14.5 ps at ss against <= 3 ps (R8).** Cause: out and outb come from
  the two nodes of one latch, but one node is pulled down directly and the other rises
  only by the latch's regeneration (a 1-fin pmos); the n 3 : p 2 low-threshold buffers
  recover too little of that. Next step: buffers with a lower threshold (n 4 : p 1, or
  slvt n), a stronger latch pmos, or both nodes driven in each write (pull-up stacks),
  each checked at tt, ss and ff by the chain run.
- Duty, skew and power were run at tt and ss; nothing at ff_0p735_m40c for the dividers.
- fmax was run at ss only (the brief's corner); both sweeps passed to their top step, so
  the true highest frequencies are above the printed ones and were not found.
- No mismatch seeds were run on the dividers (duty and skew under 15 mV delvtrand).
- ripple4's hold was not run without its keepers, so the need for each keeper is argued
  (node by node, in the netlist's header), not shown by a failing run.
