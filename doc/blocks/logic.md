# Logic bench: lartic_ctrl in a loop of the model's equations

The logic bench closes the loop around `lartic_ctrl` with the model's equations for the
analog blocks and checks, case by case, what the logic must do: start up, search the bands,
take and refuse register writes, relock after every ratio step, hold lock through a supply
move and count the monitor's window. It runs the DCO with the dco bench's figures at tt,
ss and ff, and once with a DCO whose range misses N = 24, so that one band search must fail
and be flagged. It also runs the Icarus reset test of `lartic_ctrl`. You run it with

    python3 benches/logic.py

It builds `lartic_ctrl` with Verilator (the modules under `rtl/` are found by name), runs
every case on one core, and prints one line a case as it ends, then its figures. A full
run takes about 40 s with the build.

| File | What it is |
|---|---|
| `benches/logic.py` | builds, runs the cases and the reset test, prints the figures |
| `benches/logic/plant.h` | the loop around the logic: DCO, regulator, dividers, detector, monitor front end |
| `benches/logic/dco_sets.h` | the DCO parameter sets, with their sources |
| `benches/logic/logic_bench.cpp` | the cases |
| `tests/logic/test_logic.py` | tests of the tally, the listed misses and the reset test's reading |
| `tests/logic/test_plant.py` | builds the plant around `stand_ctrl.sv`, a stand-in whose outputs the bus sets, and runs `plant_check.cpp`: known answers for the DCO tables and tap gain, the ppm measure (both signs), the monitor count, the divider's duty at M = 7, the detector's sign, kv and tau_ref |

You run the tests with `python3 -m pytest -q tests/logic` (about 10 s; it needs Verilator).

## What the bench models

The loop is stepped one reference cycle (4 ns) at a time. Between reference edges the
bench computes every fb edge and every toggle of the monitor counter's q[3] exactly, from
the DCO frequency the logic's outputs set at the last edge, so the slip detector sees fb
edges between reference edges and the overflow counter sees each falling q[3].

| Block | Model |
|---|---|
| DCO | period linear in the fine code between the set's band tables at fine 0 and fine 128 (band code from `band_o`, fine code from `code_o`), times the tap's gain, (1 + kv (v_ref − vdd_corner)) and (1 + kt (T − T_corner)); stopped while `reg_en_o` is low |
| Regulator | its reference v_ref follows vdd through tau_ref, or at once while `byp_o` is high; 0 while `reg_en_o` is low |
| Dividers | ideal phase accumulator: ÷2 then ÷M (M = `m_o` at the release), out high floor(M/2) of M; held at zero while `div_rst_o` is high, started 30 ps after the reference edge that drops it |
| Detector | fb's level 1.5 ps after the reference's rising edge (1 = fb rose first, early), to the logic's `early_i` at that edge; 0.2 ps rms of white fb phase noise a cycle |
| Monitor front end | DCO/2 edges counted while `mon_en_o` is high, cleared by `mon_clr_o`; `mon_q_i` is the count mod 16 |
| Bus | one write or read a cycle, sampled at the rising edge; a read's data is taken after that edge |

The fine thermometer `fine_o` is not the DCO's input here; the bench checks in every cycle
that it matches `code_o`.

## DCO parameter sets

Each set holds f at fine 0 and fine 128 for all 64 bands, from the dco bench's sweep at the
tap the sequencer chooses, typed in from the CI run of 2026-12-20. Between fine 0 and 128
the period is linear in the code: at the sweep's fine-64 points this is within 0.02 %.

| Set | Source (dco bench, CI run of 2026-12-20) | Table tap | Tap gains (taps 0..3) | kv (/V of vdd) | kt (/C) | tau_ref |
|---|---|---|---|---|---|---|
| tt | tt_0p70_25c, sweep at tap 0 | 0 | 1, 1.073, 1.144, 1.210 | 2.04 | −4.48e-4 | 8.17 µs |
| ss | ss_0p665_125c, sweep at tap 2 | 2 | 0.882, 0.942, 1, 1.056 | 1.75 | −6.28e-4 | 11.76 µs |
| ff | ff_0p735_m40c, sweep at tap 0 | 0 | 1, 1.076, 1.147, 1.214 | 2.10 | −5.23e-4 | 5.23 µs |
| tt_cut | tt, with 93.9 ps of period added at tap 0 | 0 | as tt | as tt | as tt | as tt |

- Tap gains come from the power-up runs at band 0, fine 0: at ss 0.665 V 125 C, at ff
  0.735 V −40 C, and at tt the geometric mean of the four crossings (0.665 and 0.735 V,
  −40 and 125 C).
- kv comes from the same runs at 0.665 and 0.735 V: about 1.8 to 2.3 % of f for 10 mV of
  vdd, more than the 1.4 % the design review's R6 assumed.
- kt comes from band 0, fine 0 at the corner's two temperature ends (runs `..._temp_-40`
  and `..._temp_125`).
- tau_ref is the regulator's R_f = 3.8 MΩ times C_f = 2.15 pF, with the corner's passive
  spread.
- tt_cut stands for a band bank whose fixed load is too large: band 0, fine 0 at the top
  tap falls to 5.85 GHz. No tap reaches the 7.6 GHz tap threshold, so the sequencer takes
  the top tap and sets tap_flag, N = 24 (6.0 GHz) is out of reach, and N = 22 lies within
  band 0's fine reach (fine 93).

## Cases

Each case runs at tt, ss and ff (its name ends `_tt`, `_ss` or `_ff`), on a fresh logic
and plant. A relock is counted from the reference edge that samples the RATIO write to the
first edge with lock high. A relock passes when lock falls at once, stays low at least 32
cycles, rises within 250 cycles (design review D2; the architecture's budget is 180, which
each line reports), and the 32 cycles before it average under 500 ppm. A case waits 2000
cycles for lock; a relock that never came prints as 99999 cycles.

| Case | What it does | Passes when |
|---|---|---|
| `cold_start` | reset; the sequencer runs from reset (CTRL.enable resets to 1); STATUS read each cycle until the search is done; the band table read back | done within 15 000 cycles (60 µs); the tap is the lowest whose band 0, fine 0 reaches 7.6 GHz; no band_fail; every table entry's band and fine start lies within 6 units of its target in the set |
| `ratio_write_each_state` | in the same run, RATIO written once in each sequencer state before the search is done, then once in acquisition, settle and tracking | every early write refused with bad_write set and nothing changed; every later write relocks cleanly |
| `band_edge` | the DCO moved before the search, so that the band nearest the target at fine 64 counts 1.5 above or below it (N = 12, 24; R2) | band found, fine start within 6 units, relock passes |
| `ratio_steps_cold`, `ratio_steps_warm` | all 42 ordered ratio steps in one Euler circuit of the 7 ratios; warm has CTRL.warm set and every ratio visited once first, so that each has a kept code | all 42 relocks pass |
| `residual` | N = 12 and 24, from N = 18: the DCO moved by −26..+26 fine units (step 2) after the search, so the table's start is off by that much; fb 30 ps early or late at the first edge | all 108 relocks pass |
| `residual_far_phase` | the same with fb 1000 ps early or late | all 108 relocks pass |
| `kept_stale` | warm start at N = 12 and 24 from a kept code 0, ±2, ±4, ±8, ±16 units stale; fb 30 ps early or late | all 36 relocks pass |
| `kept_stale_far_phase` | the same with fb 1000 ps early or late | all 36 relocks pass |
| `research` | warm steps through all 7 ratios, then CTRL.research written | 7 kept codes valid before, none after; the search done again; CTRL.research reads 0; a relock passes |
| `bad_writes` | in lock at N = 20: RATIO odd, below 12, above 24, 0, 31; MON_WINDOW 0 and 2049; TABLE_SEL odd, above, below; GAINS with a shift too large; BAND_TABLE and KEPT_FINE with fine 129 | each refused: bad_write set, every register (all 7 table entries too), band and m unchanged, lock kept |
| `ratio_write_monitor` | monitor windows back to back (W = 32, T = 2) in lock; RATIO written at each of 40 cycles after a window's start, N 20 and 22 in turn | no monitor flag; every relock passes; the next window's count within 1 of W·N/2 |
| `monitor_count` | in lock at every ratio, W = 32 then 64 | every count within 1 of W·N/2 (16 N over 32 cycles); no flag at T = 2 |
| `vdd_step`, `vdd_ramp` | in lock at N = 12 and 24, vdd stepped, or ramped over 10 µs, by ±35 mV after the search; 48 µs run | locked at the end, the last 32 cycles under 500 ppm, a band hop seen |
| `drift_relock` | vdd 35 mV above or below the search's, or temperature at the other end (ramped over 40 µs), then steps from N = 18 to every other ratio | all relocks pass |
| `invariants` | counted over every run of the corner | m never moves while the divider runs; fine_o always the thermometer of code_o; no lock rises on a window 500 ppm or more off |
| `band_fail_tt_cut` | the tt_cut set: cold start, every other ratio locked, then RATIO = 24 | band_fail is exactly N = 24's bit and the write is refused with bad_write set and nothing changed |

## Figures

| Figure | Meaning |
|---|---|
| `failures` | failed cases not listed in `signoff/pending` |
| `band_fail_flagged` | 1 when `band_fail_tt_cut` passes |
| `reset_unknown` | output bits of `lartic_ctrl` still x or z after reset, from the reset test (`tests/rtl/reset/tb_reset.sv`, `iverilog -g2012`, `vvp`) |
| `steps` | reference cycles simulated over all cases |
| `wall_s` | wall time, build and reset test included |

A case that fails and is listed in `signoff/pending` as `logic:CASE  reason` prints
`LISTED MISS CASE` and is not counted. If the bench program stops before its last line,
prints a line it does not know, or the reset test does not compile or run, the bench exits
with an error and prints no figure after that point.

Each relock also goes to `relock.csv` in the run folder (`$SIGNOFF_DIR` under signoff,
else `build/logic/`): corner, case, ratios from and to, cold or warm, the case's offset
and its unit (fine units, counts, mV of vdd or C), the starting phase, relock cycles, lock
ppm, cycles with lock low, and the band and code at lock. `build.log`, `reset_build.log`
and `reset.log` sit beside it.

## Running one case

    python3 benches/logic.py --case residual_ss

builds, runs that case alone and prints its line, `failures`, `steps` and `wall_s` (no
reset test). To follow a case cycle by cycle, run the built program with `LOGIC_TRACE`
set; it writes one line a cycle to stderr (cycle, fb-to-ref time, early, gear, band, code,
lock, divider reset, tap, bypass, monitor enable, DCO GHz):

    LOGIC_TRACE=1 build/logic/obj/logic_bench --case residual_ss 2> trace.txt

## Results

These figures come from `python3 benches/logic.py` on the first complete `lartic_ctrl`
(2026-12-20, before its first commit): 52 cases, 37 pass; 2 370 107 reference cycles;
39.4 s with a clean build. `failures = 15` (none listed yet), `band_fail_flagged = 1`,
`reset_unknown = 0`.

| Case | tt | ss | ff |
|---|---|---|---|
| cold_start: search done after enable; tap; worst fine start | 13 272 cycles; tap 0; +5.7 units | 13 710; tap 2; +2.7 | 13 272; tap 0; +3.1 |
| ratio_write_each_state | pass | pass | pass |
| band_edge: worst fine start; worst relock | +4.2 units; 229 cycles | +2.9; 164 | +4.7; 218 |
| ratio_steps_cold: worst relock; steps over 180 | 238 cycles (24 → 14); 24 | 195 (18 → 16); 15 | 214 (18 → 14); 2 |
| ratio_steps_warm: worst relock; steps over 180 | 183 (14 → 20); 1 | 157; 0 | 155; 0 |
| research | pass | pass | pass |
| bad_writes (16 kinds) | pass | pass | pass |
| ratio_write_monitor: flags; worst relock | 0; 193 | 0; 203 | 0; 200 |
| monitor_count, W = 32: N = 12 .. 24 | 191 .. 384 | 191 .. 384 | 191 .. 383 |
| vdd_step, vdd_ramp | pass; N = 12 step loses lock for about 2 800 cycles and regains it | pass, lock held | pass; N = 12 step and ramp lose lock for about 2 600 to 3 100 cycles and regain it |
| residual: relocks over 250 of 108; worst | **48; 1 787 cycles** | **49; 1 730** | **48; 1 648** |
| residual_far_phase: over 250 of 108 | **59** | **61** | **52** |
| kept_stale: over 250 of 36 | **4, all at N = 12, ±16 units** | **4, same** | **4, same** |
| kept_stale_far_phase: over 250 of 36 | **21** | **21** | **21** |
| drift_relock: over 250 of 18; worst | **18; 1 381** | **18; 3 never locked in 2 000** | **18; 1 never locked** |
| invariants | pass | pass | pass |
| band_fail_tt_cut | pass: band_fail 0x40, tap_flag 1, RATIO 24 refused | | |

What fails, from `relock.csv`:

- **residual**: a cold relock takes 148 to 230 cycles at N = 24 from a start within
  ±10 units, and over 250 beyond about ±12 units at both ratios; a few starts take over
  1 000 cycles (N = 12, +22 units). With 20 units or more the acquisition gear slips
  cycles for hundreds of cycles before the settle gear.
- **kept_stale**: a warm start at N = 24 relocks within 250 cycles for every staleness;
  at N = 12 a kept code 16 units stale takes 328 to 1 654 cycles.
- **far phase**: with fb 1000 ps off at the first edge, a warm start takes over 250
  cycles even from a fresh kept code: the warm path has no phase pull-in. The divider is
  released on a reference edge, so its first edge sits near its natural release phase;
  these cases stand for a divider whose first edge comes late.
- **drift_relock**: after vdd moves 35 mV, or the temperature goes to the other end, a
  step to another ratio starts from that ratio's band as the search left it, 2 to 4 bands
  off. The loop then needs band hops in acquisition and takes 445 to 1 937 cycles, or does
  not lock within 2 000.

## What the bench does not model

- The DCO's f is linear in vdd and temperature about the corner; the band tables are those
  at the corner's supply and temperature.
- The ripple counter has no delay between its bits, and the detector has no metastable
  zone; the dividers and the detector have no jitter beyond the white fb phase noise.
- The regulator's reference is one RC; its PSRR at the reference rate is taken as ideal.
