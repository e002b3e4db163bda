# Loop logic (rtl/)

The loop logic of Lartic is synthesisable SystemVerilog in the reference domain
(250 MHz). `lartic_loop` is the top: it holds the reset synchroniser, the divider reset
sequence and the early flop, and it joins three blocks. `lartic_lf` is the loop filter,
its delta-sigma and the fine thermometer. `lartic_fac` is the cycle-slip detector and
the gear controller. `lartic_lockdet` gives lock and loss of lock. `lartic_cosim` wraps
`lartic_loop` for ngspice's d_cosim. The band hop, sequencer, band search, monitor and
register block are not built yet.

| Module | Role |
|---|---|
| `lartic_loop` | reset synchroniser, divider reset sequence, early flop, the three blocks |
| `lartic_lf` | integrator 7.10, proportional path, first-order delta-sigma, thermometer |
| `lartic_fac` | cycle-slip detector, gears, settle test, slew gear, forced gear |
| `lartic_lockdet` | lock on the detector's signs, loss of lock, sticky flag |
| `lartic_cosim` | d_cosim wrapper: one 32-bit input vector, six output ports |

## Starting the loop

You hold rst_n low while you set the quasi-static inputs: band_init, fine_init and
fine_frac (the trimmed code), the ratio N, and, for bring-up, force and force_gear.
When you raise rst_n, the release passes two ref flops. The logic then holds div_rst
high for two more ref cycles and loads the band, m = N/2 and the integrator. div_rst
falls on the 4th ref rising edge after rst_n rose, and the dividers start there.

The load takes the fraction: I = fine_init + fine_frac/64 units. If fine_init is 128
or more, I saturates at its top (128 − 2⁻¹⁰). The code, and so the fine bank, starts at
the integer fine_init; the delta-sigma starts from zero.

Latency: the logic takes early through one flop, and the filter registers the code one
cycle later. A detector decision at ref edge k therefore moves the DCO from edge k+2
(D = 2).

## Gears

Without force, the reset sequence ends in acquisition, and the controller shifts down
to settle and then to tracking:

- **Acquisition** starts with a phase pull-in: Kp × 4, then × 2, with the integrator
  held, one level off at each sign change of e. The settle window starts after that.
- **Down-shifts** (acquisition → settle → tracking) need the settle test to pass: over a
  32-cycle window, the range of I over the first 8 samples overlaps its range over the
  last 8. The shift then acts at the next sign change of e, and I restarts from the
  passed window's mean.
- **Slew gear** (part of tracking): after 16 equal signs in tracking, Ki × 32 and Kp × 4.
  It is held off for 16 cycles after tracking is entered. It ends at a sign change once
  it has seen two sign changes, the sign change before last is at least 4 cycles back,
  and I has drifted no more than 128 LSB since then. Tracking then restarts from the
  centre of the slew limit cycle.
- **Loss of lock** (a cycle slip, or 64 equal signs in tracking) sends the controller
  back to acquisition, from the present band.

### Forced gear (bring-up)

With force high, the reset sequence ends in force_gear (0 acquisition, 1 settle,
2 tracking; 3 reads as tracking), and the controller stays there:

- A forced acquisition or settle never shifts down. A forced acquisition keeps its
  phase pull-in.
- A forced tracking starts with no pull-in. It keeps the slew gear, with the same entry
  rule, exit rule and 16-cycle hold-off as in normal tracking.
- A loss of lock still clears lock and sets the sticky flag, but the gear stays.
- If you raise force after the reset sequence, the gear moves to force_gear at the next
  cycle, and I is not reloaded.

With force low, nothing changes. The register block will drive force and force_gear
from a bring-up field later. The transistor loop bench uses forced tracking from the
trimmed code.

## Lock

Lock is judged on the detector's signs, not on the integrator (design review, D1). Lock
rises at the end of a 32-cycle window that meets all of these:

- every cycle of the window was in tracking (tracking or slew);
- the window held no cycle slip;
- e changed sign within its first 8 cycles, and again within its last 8 cycles.

The phase then crossed zero twice, more than 16 cycles apart. So lock cannot rise while
the window's mean frequency error is 500 ppm or more, yet it does rise while the loop
follows a slow ramp with its phase held. Runs of up to 15 equal signs can lock, but a
steady pattern of runs of 16 cannot.

Once lock is high, it holds until one of these happens:

- a loss of lock (a slip, or 64 equal signs in tracking), which also sets the sticky
  flag;
- a gear change out of tracking;
- the reset sequence.

The decisions taken up to the divider's release saw the held divider, not the loop. So
they are in no window: the first window starts with the first decision after the release.
A settled loop therefore locks 33 cycles after it enters tracking. The settle test no
longer raises lock; it only drives the down-shifts.

## d_cosim interface

You compile the logic with Icarus 13 into the run folder, never into the repository:

    iverilog -g2012 -s lartic_cosim -o RUN/lartic_cosim.vvp rtl/lartic_lf.sv \
      rtl/lartic_fac.sv rtl/lartic_lockdet.sv rtl/lartic_loop.sv rtl/lartic_cosim.sv

The instance and its model (ngspice runs in RUN, and the file name is relative to it):

    alogic [din31 din30 ... din0] [dout175 dout174 ... dout0] lartic_logic
    .model lartic_logic d_cosim simulation="ivlng" sim_args=["lartic_cosim.vvp"] delay=1p

`model/cosim_smoke/cosim_smoke.sp` is a complete, working example. Run it with
`make -f model/cosim_smoke/Makefile`.

| din bit | signal | domain |
|---|---|---|
| 0 | ref, the logic's clock (rising edge) | clock |
| 1 | early (bbpd: 1 = fb rose before ref = DCO fast) | async, one flop at the next ref rise |
| 2 | fb (divider output, for the cycle-slip detector) | async, Gray count on ref's falling edge |
| 3 | rst_n | async assert, released through two ref flops |
| 9:4 | band_init | static, loaded in the reset sequence |
| 17:10 | fine_init, integer 0..128 | static, loaded into I and the code |
| 22:18 | ratio N, 12..24 even | static, loaded in the reset sequence |
| 28:23 | fine_init fraction, 1/64 unit | static, loaded into I |
| 29 | force | static |
| 31:30 | forced gear: 0 acquisition, 1 settle, 2 tracking | static |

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

Keep these facts in mind when you write a deck. The smoke deck shows each of them:

- d_cosim lists a vector's nodes **MSB first**. The first node of `[...]` is din[31],
  and the first output node is dout[175]. A deck that lists LSB first reverses every bus.
- Icarus's shim (ivlng) moves **at most 32 bits a Verilog port**. A wider port hangs
  ngspice as soon as a bit above 31 changes. So din is exactly 32 bits, and dout is six
  ports of 32 bits or less, declared from the top down. d_cosim places the ports one
  after another, so the deck still lists dout[175:0] as one vector of 176 nodes.
- d_cosim's `delay` defaults to 1 ns, and so do the delays of adc_bridge and dac_bridge.
  Set them to what you mean (1 ps in the smoke deck). With 1 ps each, the outputs move
  3 ps after ref crosses vdd/2.

The smoke deck runs two resets. In the first, the values are those of an unforced
start: div_rst falls at the 26 ns edge (3 ps after it); band 37, m 12 and gear 0; the
pull-in's code is 96 at 31 ns and 32 at 67 ns. In the second, the logic runs forced
tracking from 64 + 38/64: the gear is 2 in the reset sequence and after it; I is 66 144
LSB (64 × 1024 + 38 × 16) and the code 64 at load; there is no pull-in, so at the first
edge after the release I is 66 148 and the code 64.

## Gains

The gains are parameters of `lartic_loop`, in integrator LSBs (2⁻¹⁰ unit). The register
block will drive them later.

| gear | Kp | Ki | reason |
|---|---|---|---|
| acquisition, pull-in | 32768, then 16384 (32, 16 units) | 0 | pulls up to 2 ns of start phase in about 20 cycles with no integrator wind-up |
| acquisition | 8192 (8 units) | 256 (1/4 unit) | Kp holds an error of up to 8 units (about 29 ps a cycle at 6 GHz); Kp/Ki = 32 |
| settle | 1024 (1 unit) | 32 | an eighth of acquisition, same ratio |
| tracking | 128 (1/8 unit) | 4 | see below |
| slew | 512 (× 4) | 128 (× 32) | Ki: 1.4 × the steepest supply slope; Kp/√Ki at 0.71 of tracking's |
| slip kick (acquisition) | 4096 (4 units) | | one step of the frequency sign a cycle slip gives |

### Tracking gains against the delta-sigma's dither (Mahmoud, sections 3.3.1 and 4.5.2.1)

One fine unit is worth 3.6 ps of fb phase a reference cycle at N = 24, and 1.8 ps at
N = 12, where the same capacitor is half the share of f. The phase the loop sees is

    theta[k] = theta[0] − 3.6 ps · ( Σ (v[j] − c_t) − acc[k] + acc[0] )

since a first-order modulator's output sums to the sum of its input minus its
accumulator. So Kp acts on the phase at once on average, but each unit lands only when
the accumulator carries. The modulator adds a bounded phase term of up to one unit
(3.6 ps pp, 1.04 ps rms if uniform), and Kp = 1/8 unit needs 8 cycles to move the phase
by as much. The bang-bang limit cycle of the proportional path alone is (Mahmoud,
eq. 3.63, D = 2) σ = (1 + D)/√3 · 0.45 ps = 0.78 ps rms, 2.7 ps pp (a triangle). With
the dither it is 1.3 ps rms rss, and up to 6.3 ps pp if the two add. Then
K_bbpd = √(2/π)/σ (eq. 3.59) = 0.61 /ps, and the proportional path's unity-gain
frequency is f_u ≈ Kp_ps · K_bbpd · f_ref / 2π ≈ 11 MHz (inside 8..20 MHz designed,
≤ 25 MHz). At N = 12 both Kp_ps and σ halve, so f_u is the same. The integral zero is at
Ki/Kp · f_ref/2π = 1.2 MHz, and f_u/f_z ≈ 9 (> 5, eq. 3.62's condition). A smaller Kp
(3/32) or dithering all 10 fraction bits (DW = 10) did not bring the N = 24 swing within
6 ps pp in the first pass, so Kp = 1/8, Ki = 4 and DW = 6 stay.

### Slew gear against a supply move (design review R6)

A 35 mV move of vdd is 4.9 % of f. Through the regulator's reference filter (τ ≥ 5.23 µs
at its fastest corner) its steepest slope is 0.94 %/µs, or 42 LSB of I a reference cycle
at N = 24. Ki × 32 (128 LSB a cycle) follows it and closes the lag of the 16-sign entry
run in about 8 cycles. Kp × 4 keeps Kp/√Ki at 0.71 of tracking's, so the damping stays
near tracking's.

The exit rule has two guards:

- I moves 128 LSB a cycle in the slew gear, so its drift over a limit cycle is a
  multiple of 128, and over an odd-length cycle never 0. An exit threshold below 128 can
  never be met there: the loop stays in the slew gear for good (seen at 44/64 with a
  threshold of 64).
- A chatter of signs at one zero crossing (1, 0, 1 in three cycles) shows no drift while
  the ramp goes on. So the sign change before last must be at least 4 cycles back.

## Figures (measured)

All figures come from `make -f tests/rtl/rtl.mk test` (Verilator 5.046; no transistor
corner applies), unless said. The phase-domain loop of `tests/rtl/tb_loop.cpp` has
D = 2, one unit is 3.6 ps a cycle at N = 24 (1.8 ps at N = 12), and the ring noise is
0.2 ps rms white unless the row says "noiseless".

| check | result |
|---|---|
| lint (verilator -Wall) | clean |
| yosys read_slang + synth + check | clean |
| R3, R4, thermometer (tb_lf, 7 checks) | all pass |
| lock rule (tb_lockdet, 9 checks): alternating signs | lock after 32 cycles |
| lock rule: runs of 15 / runs of 16 | lock after 46 cycles / no lock in 1000 |
| lock rule: acquisition, settle / slew | no lock / lock, held across tracking and slew |
| lock rule: slip at cycle 20 | lock after 53 cycles, sticky flag clear |
| lock rule: 64 equal signs | lock falls at the 65th sign, sticky flag set |
| lock rule: gear out of tracking, reset sequence | lock cleared, sticky flag clear |
| replay of the tt transistor run | **fails: tests/cases/loop_tt_cycles.csv not written yet** |
| lock from a 3.3-unit error, fb starting 1 ns late (N = 24) | 233 cycles after rst_n (budget 250), 47 after entering tracking |
| steady state, 1500 cycles: slew-gear cycles | 0 |
| steady state: fb-to-ref swing | **7.10 ps pp, 1.30 ps rms (budget 6 ps pp): FAIL** |
| steady state: longest run; sign changes in 32 cycles | 6; 17.0 mean, 10 min |
| 25 ps ref step: lock held, no loss of lock | held, 47 cycles in the slew gear, longest run 22 |
| 25 ps ref step: integrator back in its locked band | 97 cycles (limit 500) |
| 25 ps ref step: swing 800..1000 cycles after | 6.18 ps pp (not growing) |
| trimmed start, residual −1..+1 unit × 16 start phases, N = 24: lock ≤ 180 after rst_n | **40 of 144 later: FAIL**; median 164, worst 222 |
| same, N = 12 | **54 of 144 later: FAIL**; median 171, worst 235 |
| noiseless, 64 target fractions, N = 24: lock ≤ 64 cycles after entering tracking, never lost in 4000 (D1) | worst 60; never lost |
| same, N = 12 | worst 60; never lost |
| same, N = 24: lock ≤ 180 after rst_n | **21 of 64 later: FAIL** (worst 212) |
| same, N = 12: lock ≤ 180 after rst_n | **31 of 64 later: FAIL** (worst 211) |
| same, N = 24: worst swing | **6.75 ps pp, 2.05 ps rms at 63/64: FAIL** |
| same, N = 12: worst swing | 3.38 ps pp, 1.03 ps rms |
| R6: 4.9 % linear ramp over 5 µs, up / down (N = 24) | held; \|fb-to-ref\| ≤ 33.1 / 25.3 ps; longest run 37 / 34 |
| R6: 35 mV step through a 5 µs filter, up / down | held; \|fb-to-ref\| ≤ 37.6 / 36.8 ps; longest run 37 / 34 |
| code held 0.56 unit off with Ki = 0 (tracking forced), ± and 4 start phases, 4000 cycles, N = 24 (504 ppm) and N = 12 (252 ppm) | no lock in any cycle; the run never ends (4000) |
| forced tracking from 64 + 11/64 or 64 + 37/64, residual −1/4..+1/4 unit, phase error ±20, 25, 30 ps, N = 24: lock ≤ 100 cycles after the release | all 108; median 53, worst 72 |
| same, N = 12 | all 108; median 55, worst 95 |
| forced acquisition, forced settle, 3000 cycles each (N = 24) | never left their gear after the release; never locked |
| forced tracking, 1 ns reference step after lock | never left tracking and slew; lock lost (sticky flag set) and regained |
| force to settle raised after lock | settle at the next cycle, 1000 cycles after |
| fault `slew_kp_removed` (slew Kp × 1, Ki × 32 kept) | caught by 13 checks, among them step_lock_holds (swing 455 ps pp after the step) |

### The ngspice model around this RTL (placeholder DCO, typical-corner supply)

`model/loop.py` runs the same RTL by d_cosim. These runs start unforced, in acquisition:

| figure | value | command |
|---|---|---|
| lock_cycle; entering tracking | 150; 117 | `python3 model/loop.py --ratio 24` |
| lock_ppm | −8.2 | same |
| longest_run, sign_changes_32 | 2, 25 | same |
| steps, wall_s | 384 218, 58.4 s | same |
| lock_cycle, lock_ppm, lock_ppm_end | 150, −8.1, 20.3 | `python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400` |
| longest_run, sign_changes_32 (before the step) | 4, 23 | same |
| lock held 500 cycles after the 25 ps step | yes (lock_held_after_step = 1) | same |
| fb_to_ref 16-cycle average before / peak after | −0.06 ps / 22.99 ps | same |
| step_recovery_cycles; longest_run_after_step | 99; 24 | same |
| steps, wall_s | 1 151 690, 161.9 s | same |

## Unmet

- **Lock within 180 cycles of rst_n from the trimmed start** (architecture relock
  budget): medians 164 (N = 24) and 171 (N = 12). The acquisition and settle windows
  take 32 cycles each, plus the pull-in and the waits for sign changes, before the
  32-cycle lock window. The mean of I over a settle window also carries a phase
  transient: a loop that enters tracking with more than Kp of residual needs the slew
  gear first.
- **Swing at N = 24**: 7.10 ps pp with noise, 6.75 ps pp / 2.05 ps rms noiseless at the
  worst fraction (budget 6 ps pp, 1.7 ps rms). At N = 12 the budget is met. The one-unit
  delta-sigma term (3.6 ps at N = 24) is more than half the budget. A finer unit, or a
  delta-sigma clocked faster than the reference (Mahmoud, 4.5.2.1), is an architecture
  choice.
- **Replay of the tt transistor run**: the check fails until the loop bench writes
  `tests/cases/loop_tt_cycles.csv`. On records of the phase-domain loop written in that
  format, the replay matched the recorded lock on every cycle.
- A 4.9 % move at N = 12 (109 fine units) exceeds the fine bank without the band hop,
  which is not built, so the ramp checks run at N = 24 only.

Not run: the transistor loop; corners other than the model's typical supply; band
errors of a whole band; the 42 ratio pairs of R5.

## Design notes

The failures met while building the lock rule are F42 to F45 in *Lartic design failures*.
