# Dividers: lartic_div2, lartic_divp, lartic_ripple4

Three TSPC blocks divide the DCO's clock. In the feedback path `lartic_div2` halves the
buffer's tap and `lartic_divp` divides by M = N/2 (6 to 12) into the detector. In the
monitor a second `lartic_div2`, gated by en, feeds the 4-bit ripple counter
`lartic_ripple4`. Each block is one subcircuit in `analog/`. The benches are
`benches/divider.py` and `benches/ripple.py`. This is the second pass, and a third for
`lartic_ripple4` (its top rate and a static hold).

| Block | Ports | Devices (first cut) |
|---|---|---|
| `lartic_div2` | vdd vss clk en rst q qb | 34 (36) |
| `lartic_divp` | vdd vss clk rst m0..m3 out outb | 120 (140) |
| `lartic_ripple4` | vdd vss clk clr q0..q3 | 88 (68), 22 a bit |

The three blocks hold 242 devices (first cut 244).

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

**lartic_ripple4.** Four TSPC toggle flip-flops (D = s3); each bit's s3 clocks the next
directly, so q = !s3 counts up. clr pulls each bit's n2 low, so P4 drives s3 high (q = 0)
in either clock phase. The clear overrides only the 1-fin precharge and the weak n2
keeper, never stage 3, and it needs no clock.

A stopped counter holds every node that drives a gate statically, in each of the four
states a bit can stop in:

| Clock stopped | Node the TSPC leaves floating | Held by |
|---|---|---|
| low | s3 | a full weak keeper from q |
| high, s3 = 0 | n1, low | n1's own inverter (n1b) and a weak pull-down, clocked by ck |
| high, s3 = 0 | n2, high | n2's own inverter (n2b) and a weak pull-up |
| high, s3 = 1 | n2, low | n2b and a weak pull-down through N3, clocked by ck |

Each keeper of n1 and n2 is driven from its own node through a 1-fin inverter, so it
only holds the level the node already has and never races an evaluation. The n1 and n2
pull-downs conduct only while ck is high, so stage 1 and the precharge never fight them.
The n2 pull-up loses to N2 and N3 when n2 evaluates low, as the second pass's half
keeper did. No node rests on a leakage contest, so mismatch cannot turn a hold into a loss.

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
| ripple4 keepers of s3, n1 and n2 | 1 fin, 2x length, rvt | weak: stage 3, N2 and N3 and the clear override them |
| ripple4 keepers' inverters (n1b, n2b) | 1 fin, lvt | a light load that follows its node at once |
| ripple4 clocked device under the n1 keeper | 1 fin, below the keeper | no charge is shared onto n1 when ck rises |
| ripple4 clear nmos | 2 fins | against the 1-fin precharge and the weak n2 pull-up |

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

### Highest dividing input frequency

Command:
`python3 benches/divider.py --corner ss_0p665_125c --only fmax --cells build/run/dividers2/cand`,
and `python3 benches/divider.py --corner ff_0p735_m40c --only fmax` (run folder
`build/run/divider/dev/ff_0p735_m40c`, 1 128 core-seconds), which runs `analog/`'s div2
and divp, the same netlists.
div2 runs alone with en = 1, its input stepped from 6 to 14 GHz, 24 cycles a step, 1 fF
on q. divp runs alone at each M, 10 cycles at 3 GHz under rst, then 3.0 to 6.0 GHz in
0.5 GHz steps, 3M cycles a step, with ideal 15 ps edges and 0.5 fF on out and outb.

| Figure | ss 0.665 V 125 C | ff 0.735 V -40 C | Note |
|---|---|---|---|
| div2_ok_8ghz | 1 | 1 | every step from 6 to 14 GHz divided by 2 exactly |
| fmax_div2_ghz | 14.00 | 14.00 | the sweep's top step: a lower bound |
| divp_ok_3ghz | 1 | 1 | every M = 6..12 divides correctly at 3.0 GHz |
| fmax_divp_ghz | 6.00 | 6.00 | every M passed every step to 6.0 GHz, the sweep's top: a lower bound |

At ff -40 C band 0 reaches 12.27 GHz at the chosen tap (dco bench, ff -40 C, tap 0): the
monitor's div2 divides it, with 1.7 GHz or more to spare.

### ripple4 count and hold

You run the ripple bench as
`python3 benches/ripple.py --corner C [--temp T] --rate GHZ [--seeds K] [--hold NS] [--cases LIST] [--cells DIR] [--jobs N]`.
A run tries every count from 0 to 15 with the clock stopped low and stopped high: 32
cases, one deck each, in the run folder. Count 0 is reached by 16 edges, so it also shows
the wrap. Each case clears the counter, sends a burst of edges at the rate you give (bit
0's clock), stops the clock mid-phase and holds it for 25 ns (`--hold`, at least 20). `--cases`
runs only the cases you list, numbered 16 x stopped high + count. The ideal clock reaches each
counter through its own 3-fin kit inverter, as div2's q stage drives it in the top, and
each q carries 0.3 fF. With `--seeds K`, K copies of the counter run in one transient,
seeds 1 to K, each with every device's threshold drawn at 15 mV sigma (`delvtrand`); the
copies share the clock and the clear. The bench prints:

| Figure | Meaning |
|---|---|
| count_errors | cases and copies whose count, read 0.5 ns after the stop, is not the number of edges mod 16 |
| hold_ns | least time from the stop to the first vdd/2 crossing of any q after the read; the window when nothing changed (hold_lower_bound = 1) |
| hold_worst_case, hold_worst_seed | the case (16 x stopped high + count) and seed that set hold_ns; -1 and 0 when nothing changed |
| rail_gap_mv | largest distance of any n1, n2 or q from its nearest rail at the window's end |
| steps, core_s | the run's transient steps, summed over its decks, and its core-seconds |

The figures below were measured on the candidate `build/run/ripple4/cand/lartic_ripple4.sp`
through `--cells build/run/ripple4/cand`. The candidate was then copied unchanged into
`analog/` (`cmp` equal), so the commands without `--cells` run the same netlist. Run
folders are `build/run/ripple/dev/<label>`, named in each table.

**Count at the top rate.** At ff 0.735 V -40 C, f(band 0, fine 0) reaches 12.27 GHz at the
chosen tap (dco bench, ff -40 C, tap 0), so bit 0 is clocked at up to 6.14 GHz; at ss
0.665 V 125 C band 0 gives bit 0 up to 4.2 GHz. The bursts run above both:

| Figure | ff 0.735 V -40 C, 6.5 GHz | ss 0.665 V 125 C, 4.5 GHz |
|---|---|---|
| count_errors (of 32) | 0 | 0 |
| hold_ns | >= 25 (nothing changed: a lower bound) | >= 25 (a lower bound) |
| rail_gap_mv | 0.001 | 0.167 |
| steps, core_s | 233 260, 459 | 219 744, 337 |
| run folder | `ff_0p735_m40c_r6.5_cand` | `ss_0p665_125c_r4.5_cand` |

Commands: `python3 benches/ripple.py --corner ff_0p735_m40c --rate 6.5 --cells build/run/ripple4/cand --jobs 1`
and `python3 benches/ripple.py --corner ss_0p665_125c --rate 4.5 --cells build/run/ripple4/cand --jobs 2`.

Higher rates, on `analog/`'s netlist with a 20 ns window (`--hold 20`, no `--cells`):

| Point, rate | count_errors (of 32) | core_s | Run folder |
|---|---|---|---|
| ff 0.735 V -40 C, 8 GHz | 0 | 377 | `ff_0p735_m40c_r8_h20` |
| ff 0.735 V -40 C, 10 GHz | 0 | 409 | `ff_0p735_m40c_r10_h20` |
| ss 0.665 V 125 C, 5.5 GHz | 0 | 336 | `ss_0p665_125c_r5.5_h20` |
| ss 0.665 V 125 C, 6.5 GHz | 0 | 311 | `ss_0p665_125c_r6.5_h20` |

Command: `python3 benches/ripple.py --corner C --rate R --hold 20 --jobs J` (J = 1 or 2).
Bit 0 counts right at 10 GHz at ff -40 C and 6.5 GHz at ss 125 C, 1.63 and 1.55 times the
highest rates it meets; no rate above these was tried, so they are lower bounds of the top
rate.

**Hold over mismatch.** Ten seeds at the two leakage-worst points:

| Figure | ff 0.735 V 125 C, 6.5 GHz | ss 0.665 V 125 C, 4.5 GHz |
|---|---|---|
| seeds | 10 (1 to 10) | 10 (1 to 10) |
| count_errors (of 320) | 0 | 0 |
| hold_ns | >= 25 (no q of any seed changed in any case: a lower bound) | >= 25 (a lower bound) |
| rail_gap_mv | 0.387 (case 2, seed 6, bit 1's n2) | 0.316 (case 2, seed 6, bit 1's n2) |
| steps, core_s | 232 976 (of a 10-copy deck), 4 881 | 219 744, 4 609 |
| run folder | `ff_0p735_m40c_t125_r6.5_k10_cand` | `ss_0p665_125c_r4.5_k10_cand` |

Commands:
`python3 benches/ripple.py --corner ff_0p735_m40c --temp 125 --rate 6.5 --seeds 10 --cells build/run/ripple4/cand --jobs 3`
and `python3 benches/ripple.py --corner ss_0p665_125c --rate 4.5 --seeds 10 --cells build/run/ripple4/cand --jobs 3`.
Every held node ends within 0.4 mV of its rail: the hold is static, not a slow drift that
a longer window would show.

**Without the new keepers.** The second pass's netlist (`build/run/ripple4/old/`, the
`analog/` file before this pass: the s3 keeper and the n2 half keeper gated by s3, with
n1 and the low n2 left to the flavours' leakage) is the design with the new keepers
removed. Run the same way, it keeps every count, but its floating nodes sit far from their
rails:

| Run | count_errors | hold_ns | rail_gap_mv | Where |
|---|---|---|---|---|
| ff 0.735 V 125 C, 10 seeds, 25 ns, all 32 cases (`ff_0p735_m40c_t125_r6.5_k10_old`) | 0 of 320 | >= 25 | 335.7 | seed 7, bit 0's n1, every odd count stopped high |
| ss 0.665 V 125 C, 10 seeds, 25 ns, all 32 cases (`ss_0p665_125c_r4.5_k10_old`) | 0 of 320 | >= 25 | 282.4 | seed 7, bit 0's n1, case 19 |
| ff 0.735 V 125 C, 10 seeds, 100 ns, case 19 (`ff_0p735_m40c_t125_r6.5_k10_h100_c19_old`) | 0 of 10 | >= 100 | 359.9 | seed 7, bit 0's n1 at 375 mV and its n2 at 525 mV |
| ss 0.665 V 125 C, 10 seeds, 100 ns, case 19 (`ss_0p665_125c_r4.5_k10_h100_c19_old`) | 0 of 10 | >= 100 | 318.9 | seed 3, bit 0's n1 at 319 mV and its n2 at 551 mV |

In the two 25 ns runs 200 (ff) and 232 (ss) of the 3 840 levels reported (32 cases, 10
seeds, 12 nodes) end more than 50 mV from their rail; in the same runs on the new netlist
none ends more than 0.4 mV away. The new netlist's 100 ns run of case 19 at ff 125 C
(`ff_0p735_m40c_t125_r6.5_k10_h100_c19_cand`, 491 core-seconds) ends with rail_gap_mv =
0.346 and seed 7's n1 at 0.1 mV. In seed 7 of the old netlist, n1, which should be at 0 V,
has passed vdd/2 after 100 ns, and N2 holds n2 at 525 mV against the half keeper: the
count survives only because the half keeper wins that contest. So without the new keepers the hold fails the
test that no node rests on a leakage contest, although no count was lost within 100 ns
in these seeds. Commands: the seed commands above with `--cells build/run/ripple4/old`,
and for the 100 ns runs `--hold 100 --cases 19` added (one deck each). The 25 ns runs
took 232 976 steps and 3 125 core-seconds (ff) and 219 744 steps and 3 061 (ss); the
100 ns runs 331 and 323 core-seconds.

The second pass's keepers themselves remain needed: with the s3 keeper and the n2 half
keeper removed as well, the count changed 0.63 ns (ff 0.735 V 125 C) and 1.02 ns (ss 125 C)
after the stop (F34, the second pass: `python3 benches/ripple.py --cells
build/run/dividers2/nokeep` with that pass's bench at 3 GHz; its folders are no longer on
this machine, and that run was not repeated).

## Open items

- Device aims are not reached: divp has 120 devices against an aim of 90, and ripple4 88
  against 40. The six-stage TSPC ring alone is 56 devices with F1's reset gate, and the
  asynchronous reset adds 6. A cheaper pseudo-nMOS feedback (16 devices) failed on this
  kit's p:n ratio (F32). ripple4's static hold costs 10 devices a bit: the s3 keeper (2)
  and the n1 and n2 keepers with their inverters (4 each). A keeper of n1 or n2 gated by
  a node that already exists (s3, n2) saves the inverters but races the edge (below).
- div2 keeps its s3 keeper. Its hold without the keeper was not run; the monitor's count
  depends on div2's held state too.
- No mismatch seeds (15 mV delvtrand) were run on the dividers, so skew and duty under
  mismatch are not known. The skew margin is about 1 ps at ss.
- ripple4 was not run at tt. Its count was run at ff -40 C (to 10 GHz) and ss 125 C (to
  6.5 GHz) only, without mismatch, and its hold over seeds at ff 0.735 V 125 C and ss
  125 C. The count over seeds was run at 6.5 GHz (ff 125 C) and 4.5 GHz (ss) alone.
- The ripple bench drives ripple4 from an ideal clock through a 3-fin kit inverter, not
  through the monitor's own div2, so the pair at band 0's 12.27 GHz is not run together
  here; the monitor bench's count at band 0, fine 0 covers it.
- ripple4's power with the new keepers was not measured; the keepers of n1 and n2 fight
  nothing in steady state, and the n2 pull-up meets N2 and N3 at each evaluation as the
  second pass's half keeper did.
- fmax was run at ss 125 C and ff -40 C only, and the sweeps' tops are lower bounds.

## Design failures

The failures met on the dividers are F11 to F15 and F32 to F34 in *Lartic design
failures*. In this pass: the out/outb skew of 10.9 and 14.5 ps that the two-sided latch
write fixed (F15, closed with the chain commands above: 1.75 / 2.04 / 1.51 ps at tt / ss /
ff), the pseudo-nMOS feedback gate that broke the ring at M = 12 (F32), divp's operating
point at ff, -40 C (F33, the ff chain command), and ripple4's loss of count without its
keepers (F34, the table above).

In the pass for the top rate and the static hold, the first try held n2 low by a weak
pull-down gated by s3 (through N3) and n1 low by one gated by n2. At the first rising edge
after the clear (s3 = 1, n2 to stay high) the pull-down drew n2 from 0.74 V to 0.50 V
within 5 ps while the loaded s3 fell only to 0.55 V; P4 turned on again, s3 went back high
and bit 0 never toggled (deck `build/run/ripple4/first_try_edge/edge.sp`, case 1 to 1.5 ns
at 1 ps steps). The run gave count_errors = 30 of 32 at ff 0.735 V -40 C, 6.5 GHz (run folder
`ff_0p735_m40c_r6.5_first_try`, netlist `build/run/ripple4/first_try/`). The fix drives
each keeper from its own node's inverter, so it holds only the level the node already has;
the count runs above show it.
