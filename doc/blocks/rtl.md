# Loop logic (rtl/)

The loop logic of Lartic in synthesisable SystemVerilog, ref domain (250 MHz):
`lartic_loop` (top: reset synchroniser, divider reset sequence, the early flop) with
`lartic_lf` (loop filter, delta-sigma, thermometer), `lartic_fac` (cycle-slip detector and
gear shifting) and `lartic_lockdet` (lock, loss of lock). `lartic_cosim` wraps
`lartic_loop` for ngspice's d_cosim. Band hop, sequencer, band search, monitor and the
register block are not built yet.

## d_cosim interface (for the model deck and the transistor loop)

Compile (Icarus 13, into the run folder, never into the repository):

    iverilog -g2012 -s lartic_cosim -o RUN/lartic_cosim.vvp rtl/lartic_lf.sv \
      rtl/lartic_fac.sv rtl/lartic_lockdet.sv rtl/lartic_loop.sv rtl/lartic_cosim.sv

Instance and model (ngspice runs in RUN; the file name is relative to it):

    alogic [din23 din22 ... din0] [dout175 dout174 ... dout0] lartic_logic
    .model lartic_logic d_cosim simulation="ivlng" sim_args=["lartic_cosim.vvp"] delay=1p

`model/cosim_smoke/cosim_smoke.sp` is a complete, working example
(`make -f model/cosim_smoke/Makefile`).

| din bit | signal | domain |
|---|---|---|
| 0 | ref, the logic's clock (rising edge) | clock |
| 1 | early (bbpd: 1 = fb rose before ref = DCO fast) | async, taken by one flop at the next ref rise |
| 2 | fb (divider output, for the cycle-slip detector) | async, Gray count sampled on ref's falling edge |
| 3 | rst_n | async assert, released through two ref flops |
| 9:4 | band_init | static, loaded in the reset sequence |
| 17:10 | fine_init 0..128 (trimmed code) | static, loaded into the integrator |
| 22:18 | ratio N, 12..24 even | static, loaded in the reset sequence |
| 23 | reserved, 0 | |

| dout bits | signal |
|---|---|
| 127:0 | fine thermometer, fine[k] = 1 for k < code (registered) |
| 133:128 | band |
| 137:134 | m = N/2 |
| 138 | div_rst |
| 139 | lock |
| 141:140 | gear: 0 acquisition, 1 settle, 2 tracking, 3 slew |
| 142 | loss of lock, sticky |
| 150:143 | code 0..128 (delta-sigma output, binary) |
| 167:151 | integrator, 7.10 unsigned |
| 168 | slip (one-cycle pulse) |
| 175:169 | 0 |

Facts found on this machine (shown by the smoke deck, `make -f model/cosim_smoke/Makefile`):

- d_cosim lists a vector's nodes **MSB first**: the first node of `[...]` is din[23],
  and the first output node is dout[175]. A deck that lists LSB first reverses every bus.
- Icarus's shim (ivlng) moves **at most 32 bits a Verilog port**. A 176-bit output port
  hangs ngspice (an endless loop in the shim) as soon as a bit above 31 changes, and
  below that the wide port's upper bits are never delivered. `lartic_cosim` therefore
  declares dout as six ports, [175:144], [143:112], [111:80], [79:48], [47:16], [15:0],
  in that order; d_cosim places ports one after another, so the deck still lists
  dout[175:0] as one vector of 176 nodes, MSB first. This departs from the module
  header in the brief (one `output [175:0] dout`) only inside the Verilog; the deck
  side is as specified.
- d_cosim's `delay` (output delay) defaults to 1 ns, as adc_bridge's and dac_bridge's
  delays do; set them (1 ps here). With 1 ps each, outputs move 3 ps after ref crosses
  vdd/2 (smoke figures `div_rst_delay_ps = 3`, `code_delay_ps = 3`, max step 1 ps).

Timing of the sequence (smoke deck, ref rising edges at 2 ns + k 4 ns, rst_n up at 11 ns):
div_rst falls at the 4th ref rising edge after rst_n rises (26 ns: two synchroniser
flops, then two cycles of divider reset, during which band, m and the integrator are
loaded); the code is fine_init from the 3rd edge. Loop latency D = 2: a detector decision
at ref edge k moves the code at edge k+2.

## What is built

- `lartic_lf`: I += Ki·e (+ the slip kick in acquisition), saturated to 0..128 − 2⁻¹⁰;
  v = I + Kp·e saturated to 0..128.0; first-order delta-sigma on the top DW = 6 fraction
  bits; code = min(128, floor(v) + carry); the thermometer fine[127:0] is registered with the
  code. Nothing wraps (R3); Ki ≥ 1 LSB in every gear (R4). Second pass: `set_i` restarts I
  from a value the controller gives at a gear change; `pull_i` scales the acquisition Kp by
  2^pull and holds the integrator during the phase pull-in.
- `lartic_fac`: cycle-slip detector (2-bit Gray count of fb rising edges in the fb domain,
  two synchroniser flops on ref's falling edge, difference per ref cycle: 2 = fast,
  0 = slow); settle test over a 32-cycle window (the ranges of the first and last 8
  integrator samples overlap); gears acquisition → settle → tracking, down-shifts at the
  next sign change after a passed test, up-shifts at once; loss of lock → acquisition.
  Second pass (loop dynamics):
  - phase pull-in: acquisition starts with Kp × 4 (32 units), then × 2, then × 1, one level
    off at each sign change of e, with the integrator held; the settle window starts only
    after it. The divider restarts at an arbitrary phase up to 2 ns from ref; pulling that
    in with the integrator running wound I up by about 10 units and the settle test then
    passed mid-transient (failure 4 below).
  - down-shifts restart I from the mean of I over the passed 32-cycle window (Mahmoud,
    section 3.3.1.4: the average of the filter output goes to the DCO when the gear
    shifts), not from the limit cycle's extreme that I holds at a sign change.
  - slew gear: Ki × 32, Kp × 4; entered after 16 equal signs in tracking, but never within
    32 cycles of entering tracking (hysteresis, from settle or from slew); left at a sign
    change once two sign changes were seen in it and I's drift over one limit-cycle
    period (I now against I two sign changes ago) is within 64 LSB, and then tracking
    starts from the centre of the slew limit cycle (the mean of I at the last two sign
    changes).
- `lartic_lockdet`: lock when the settle test passes in tracking with no slip for 32
  cycles; loss on a slip or 64 equal signs in tracking or slew; sticky flag once a held
  lock is lost (unchanged).
- `lartic_loop`: reset synchroniser, divider reset sequence, the early flop, the three
  blocks. Band hop, sequencer, band search, monitor and registers are not built.

Gains (parameters of `lartic_loop`, integrator LSBs = 2⁻¹⁰ unit; the register block will
drive them later):

| gear | Kp | Ki | reason |
|---|---|---|---|
| acquisition, pull-in | 32768, then 16384 (32, 16 units) | 0 | pulls up to 2 ns of start phase in about 20 cycles (115 ps a cycle at N = 24) with no integrator wind-up |
| acquisition | 8192 (8 units) | 256 (1/4 unit) | Kp holds an error of up to 8 units (about 29 ps a cycle at 6 GHz); Kp/Ki = 32 |
| settle | 1024 (1 unit) | 32 | an eighth of acquisition, same ratio |
| tracking | 128 (1/8 unit) | 4 | kept; reasoning below |
| slew | 512 (× 4) | 128 (× 32) | Ki: 1.4 × the steepest supply slope (below); Kp/√Ki at 0.71 of tracking's, so the damping stays near tracking's |
| slip kick (acquisition) | 4096 (4 units) | | one step of the frequency sign a cycle slip gives |

### Tracking gains against the delta-sigma's dither (Mahmoud, sections 3.3.1 and 4.5.2.1)

With one fine unit worth 3.6 ps of fb phase a reference cycle at N = 24 (1.8 ps at
N = 12, where the same capacitor is half the share of f), the phase the loop sees is

    theta[k] = theta[0] − 3.6 ps · ( Σ (v[j] − c_t) − acc[k] + acc[0] )

since a first-order modulator's output sums to the sum of its input minus its
accumulator. So Kp acts on the phase at once on average, but each unit lands only when
the accumulator carries: the modulator adds a bounded phase term of up to one unit
(3.6 ps pp, 1.04 ps rms if uniform), and Kp = 1/8 unit needs 8 cycles to move the phase
by as much as that term. The bang-bang limit cycle of the proportional path alone is
(Mahmoud, eq. 3.63, D = 2) σ = (1 + D)/√3 · 0.45 ps = 0.78 ps rms, 2.7 ps pp (a
triangle); with the dither, rss 1.3 ps rms and up to 6.3 ps pp if the two add. Then
K_bbpd = √(2/π)/σ (eq. 3.59) = 0.61 /ps, and the unity-gain frequency of the
proportional path f_u ≈ Kp_ps · K_bbpd · f_ref / 2π = 0.45 · 0.61 · 250 MHz / 2π ≈
11 MHz (inside 8..20 MHz designed, ≤ 25 MHz); at N = 12 both Kp_ps and σ halve, so f_u is
the same. The integral zero is at Ki/Kp · f_ref/2π = 1.2 MHz, f_u/f_z ≈ 9 (> 5, eq. 3.62's
condition). A smaller Kp (3/32) shrinks the triangle to 2.0 ps pp but lowers f_u to about
9 MHz and lengthens the runs to the dither's period; dithering all 10 fraction bits
(DW = 10) makes the code's average exact to 2⁻¹⁰ but leaves the one-unit term unchanged.
Both were measured (figures below) and neither brought the N = 24 swing within 6 ps pp,
so Kp = 1/8, Ki = 4 and DW = 6 stay. The measured runs are shorter than the
architecture's 5 (mean near 2: 16 sign changes in 32 cycles): the dither, not D, sets
them, as the equation says when Kp·(D + 1) < 1 unit.

### Slew gear against a supply move (design review R6)

A 35 mV move of vdd is 4.9 % of f (1.4 % per 10 mV); through the regulator's reference
filter (τ ≥ 5.23 µs at its fastest corner, regulator block page) its steepest slope is
4.9 %/5.23 µs = 0.94 %/µs, i.e. 42 LSB of I a reference cycle at N = 24. Ki × 16
(64 LSB a cycle, 1.4 %/µs) follows that slope, but the 16-cycle run before the gear
shifts leaves I about 650 LSB behind and the gear closes it at only 22 LSB a cycle, so the
run reached 64 and lock was lost (failure 3). Ki × 32 (128 LSB a cycle) recovers it in
about 8 cycles. Kp × 4 keeps Kp/√Ki at 0.71 of tracking's (the linearised loop's damping
scales with Kp/√Ki); Kp × 16, the first cut, overshot by 16 Kp past the zero crossing.

## Figures (measured)

All from `make -f tests/rtl/rtl.mk test` (Verilator 5.046; no transistor corner applies),
unless said. Phase-domain loop of `tests/rtl/tb_loop.cpp`: D = 2, one unit 3.6 ps a
cycle at N = 24 (1.8 ps at N = 12), 0.2 ps rms white ring noise unless "noiseless".

| check | result |
|---|---|
| lint (verilator -Wall) | clean |
| yosys read_slang + synth + check | clean |
| R3, R4, thermometer (tb_lf, 7 checks) | all pass, as in the first cut |
| lock from a 3.3-unit error, fb starting 1 ns late (N = 24) | **251 cycles after rst_n (budget 250): FAIL by 1** |
| steady state, 1500 cycles: slew-gear cycles | 0 (first cut 375) |
| steady state: fb-to-ref swing | **7.99 ps pp, 1.34 ps rms (budget 6 ps pp, 1.7 ps rms): FAIL** (first cut 50.2 ps pp) |
| steady state: longest run of equal signs; sign changes in 32 cycles | 7; 16.0 mean, 9 min |
| 25 ps ref step: lock held, no loss of lock | held, 83 cycles in the slew gear, longest run 20 |
| 25 ps ref step: integrator back in its locked band | 96 cycles (limit 500) |
| 25 ps ref step: swing 800..1000 cycles after | 7.08 ps pp (not growing) |
| trimmed start, residual −1..+1 unit in 1/4 steps × 16 start phases, N = 24 | **132 of 144 over 180 cycles: FAIL**; median 223, worst 350 |
| same, N = 12 | **134 of 144 over 180: FAIL**; median 230; one start (residual −0.5, phase 0.9375) not locked within 400 |
| R9 sweep, noiseless, 64 fractions, N = 24: lock ≤ 180, never lost in 4000 | **56 later than 180 (worst 310): FAIL**; lost lock 0 of 64 |
| R9 sweep N = 24: worst swing | **6.75 ps pp, 2.05 ps rms at fraction 63/64: FAIL** (longest run 22; 348 slew cycles over all 64 runs) |
| R9 sweep, noiseless, N = 12: lock | **54 later than 180 (worst 312): FAIL**; lost lock 0 of 64 |
| R9 sweep N = 12: worst swing | 3.38 ps pp, 1.03 ps rms: pass |
| R6: 4.9 % linear ramp over 5 µs, up / down (N = 24) | held: 0 unlocked, no loss; \|fb-to-ref\| ≤ 33.8 / 29.0 ps; longest run 38 / 36 |
| R6: 35 mV step through a 5 µs filter, up / down | held: 0 unlocked, no loss; \|fb-to-ref\| ≤ 41.7 / 87.2 ps; longest run 52 / 63 (loss at 64: thin margin) |
| fault `slew_kp_removed` (slew Kp × 1, Ki × 32 kept) | caught: 14 checks fail, among them step_lock_holds (244 of 1000 cycles unlocked, loss-of-lock flag set) |

Variants measured while choosing (same bench, parameters overridden; built with
`verilator --cc --exe --build -Wno-fatal -j 2 --top-module lartic_loop <-G...> rtl/lartic_lf.sv
rtl/lartic_fac.sv rtl/lartic_lockdet.sv rtl/lartic_loop.sv tests/rtl/tb_loop.cpp`, in
build/rtl/explore/; steady swing, R9 N = 24 worst swing):

| variant (-G) | steady ps pp | R9 N = 24 ps pp / rms | note |
|---|---|---|---|
| chosen (defaults) | 7.99 | 6.75 / 2.05 | ramps held |
| DW=10 | 7.29 | 6.98 / 2.06 | ramp up lost lock |
| KP_TRK=96 | 6.52 | 10.57 / 2.05 | slew stuck at some fractions; 35 mV step down lost lock |
| KP_TRK=96 KI_TRK=2 DW=10 | 7.28 | 6.86 / 1.96 | three of four ramps lost lock |
| AVG_LOAD=0 | 7.99 | 19.80 / 5.66 | slew stuck at a fraction |
| SLEW_KI_SH=4 (Ki × 16) | 7.99 | 6.75 / 2.05 | all four ramps lost lock |

### The ngspice model around this RTL (PLACEHOLDER DCO, typical-corner supply)

model/loop.py and the model were not changed.

| figure | value | command |
|---|---|---|
| lock_cycle | 150 (first cut 298) | `python3 model/loop.py --ratio 24` |
| lock_ppm | −8.2 | same |
| longest_run, sign_changes_32 | 2, 25 | same |
| steps, wall_s | 384 218, 26.0 s | same |
| lock_cycle, lock_ppm, lock_ppm_end | 150, −8.1, 19.8 | `python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400` |
| longest_run, sign_changes_32 (before the step) | 4, 23 | same |
| lock held 500 cycles after the 25 ps step | yes (lock_held_after_step = 1) | same |
| fb_to_ref 16-cycle average before / peak after | −0.06 ps / 22.99 ps | same |
| step_recovery_cycles | 112 (first cut: not printed, never within 10 %) | same |
| longest_run_after_step | 24 (the slew gear) | same |
| steps, wall_s | 1 151 810, 81.7 s | same |

## Unmet

- **Lock within 180 cycles from the trimmed start** (architecture relock budget; R9):
  medians 223 (N = 24) and 230 (N = 12) over residuals −1..+1 unit and 16 start phases;
  the model's one start locks at 150. Three 32-cycle windows (acquisition, settle,
  tracking) plus the pull-in and the waits for sign changes leave little room, and the
  window mean of I carries the acquisition limit cycle's bias (Kp·mean(e) with Kp =
  8 units), so settle often needs a second window. A mean of the code over whole
  limit-cycle periods (between like sign changes) would remove the bias; not built.
  R9's "lock within 40 cycles" is out of reach with three 32-cycle windows.
- **Swing at N = 24**: 7.99 ps pp with 0.2 ps rms noise, 6.75 ps pp / 2.05 ps rms noiseless
  at the worst fraction (budget 6 ps pp, 1.7 ps rms). At N = 12 it is met (3.38 ps pp). The
  one-unit delta-sigma term (3.6 ps at N = 24) is more than half the budget; a finer unit,
  or a delta-sigma clocked faster than the reference (Mahmoud, 4.5.2.1), is an
  architecture choice for the lead.
- The lock-from-3.3-units check misses its 250-cycle budget by one cycle.
- The 35 mV step down holds lock with a longest run of 63 against the 64-sign loss rule.
- A 4.9 % move at N = 12 (109 fine units) exceeds the fine bank without the band hop,
  which is not built; the ramp checks run at N = 24 only.
- **model/cosim_smoke now fails** (`make -f model/cosim_smoke/Makefile`: smoke_failures = 3):
  its expected values encode the first cut's acquisition gains (code 72 at 31 ns, 58 at
  67 ns, code bit 3 moving at 30 ns). With the pull-in the deck measures code 96 at 31 ns
  and 32 at 67 ns, and bit 3 does not move (64 → 96 moves bit 5). The interface and bit
  map are unchanged; the deck is not the logic designer's to edit: the lead should take
  the new values.

Not run: the transistor loop; corners other than the model's typical supply; band errors
of a whole band; the 42 ratio pairs of R5.

## Design failures met in the second pass

1. Symptom: with Kp × 4 in the slew gear and the first cut's exit (at the next sign
   change), the 25 ps step lost lock (202 of 1000 cycles unlocked). Cause: Ki × 16 had
   built an excess of about 600 LSB in I, which tracking's Kp (128 LSB) cannot hold.
   Fix: leave the slew gear only when I's drift over a limit-cycle period is small, and
   restart tracking from the limit cycle's centre. Run: `make -f tests/rtl/rtl.mk test`,
   step_lock_holds PASS.
2. Symptom: the slew gear fired one cycle after the down-shift into tracking. Cause: a
   legitimate run of 16 equal signs at the start of tracking, while the dither's period
   is 8 cycles. Fix: no slew gear within 32 cycles of entering tracking. Run: same,
   steady_no_slew_gear PASS (0 of 1500).
3. Symptom: the 4.9 % supply ramps lost lock (runs of 240..400). Cause: Ki × 16 is only
   1.5 × the steepest slope and cannot close the lag built in the 16-cycle entry run
   before the 64-sign loss. Fix: Ki × 32. Run: same, ramp_* and step_*_filtered_5us PASS.
4. Symptom: from the trimmed start, starts with fb up to 2 ns off slipped a cycle in the
   settle gear and relocked from acquisition (no lock in 400 cycles). Cause: pulling the
   start phase in with the integrator running wound I up by about 10 units, and the settle
   test passed mid-transient. Fix: proportional-only phase pull-in (Kp × 4, × 2, × 1 on
   sign changes). Run: same; trimmed_start_lock_n24 worst went from no lock to 350 cycles
   (still over 180: unmet).
