# Logic bench: lartic_ctrl in a loop of the model's equations

The logic bench closes the loop around `lartic_ctrl` with the model's equations for the
analog blocks and checks, case by case, what the logic must do: start up, search the bands,
take and refuse register writes, relock after every ratio step, hold lock through a supply
move and count the monitor's window. It runs the DCO with the dco bench's figures at tt,
ss and ff, and once with a DCO whose range misses N = 24, so that one band search must fail
and be flagged. Three more dies check the regulator's tap: one that no tap serves, a fast
one that needs the 0.68 tap, and two whose low end is out of reach at their tap. It also
runs the Icarus reset test of `lartic_ctrl`. You run it with

    python3 benches/logic.py

It builds `lartic_ctrl` with Verilator (the modules under `rtl/` are found by name), runs
every case on one core, and prints one line a case as it ends, then its figures. A full
run takes about 30 s with the build (27 s, 5 150 644 reference cycles).

| File | What it is |
|---|---|
| `benches/logic.py` | builds, runs the cases and the reset test, prints the figures |
| `benches/logic/plant.h` | the loop around the logic: DCO, regulator, dividers, detector, monitor front end |
| `benches/logic/dco_sets.h` | the DCO parameter sets, with their sources |
| `benches/logic/logic_bench.cpp` | the cases |
| `tests/logic/test_logic.py` | tests of the tally, the listed misses and the reset test's reading |
| `tests/logic/test_plant.py` | builds the plant around `stand_ctrl.sv`, a stand-in whose outputs the bus sets, and runs `plant_check.cpp`: known answers for the DCO tables and tap gains (the 0.68 tap too, and a tap code of 5..7 counted), the ppm measure (both signs), the monitor count, the divider's duty at M = 7, the detector's sign, kv and tau_ref |

You run the tests with `python3 -m pytest -q tests/logic` (about 10 s; it needs Verilator).

## What the bench models

The loop is stepped one reference cycle (4 ns) at a time. Between reference edges the
bench computes every fb edge and every toggle of the monitor counter's q[3] exactly, from
the DCO frequency the logic's outputs set at the last edge, so the slip detector sees fb
edges between reference edges and the overflow counter sees each falling q[3].

| Block | Model |
|---|---|
| DCO | period linear in the fine code between the set's band tables at fine 0 and fine 128 (band code from `band_o`, fine code from `code_o`), times the tap's gain over the table tap's, (1 + kv (v_ref − vdd_corner)) and (1 + kt (T − T_corner)); stopped while `reg_en_o` is low |
| Regulator | five taps, vdd × (0.68 + 0.04 vtrim), from `vtrim_o`; a code of 5..7 is never driven, and the bench counts any such cycle against the invariants; its reference v_ref follows vdd through tau_ref, or at once while `byp_o` is high; 0 while `reg_en_o` is low |
| Dividers | ideal phase accumulator: ÷2 then ÷M (M = `m_o` at the release), out high floor(M/2) of M; held at zero while `div_rst_o` is high, started 30 ps after the reference edge that drops it |
| Detector | fb's level 1.5 ps after the reference's rising edge (1 = fb rose first, early), to the logic's `early_i` at that edge; 0.2 ps rms of white fb phase noise a cycle |
| Monitor front end | DCO/2 edges counted while `mon_en_o` is high, cleared by `mon_clr_o`; `mon_q_i` is the count mod 16. The DCO runs freely, so each window starts at whatever DCO/2 phase the DCO has then, and its count carries that window's own ±1 |
| Bus | one write or read a cycle, sampled at the rising edge; a read's data is taken after that edge |

The fine thermometer `fine_o` is not the DCO's input here; the bench checks in every cycle
that it matches `code_o`.

## DCO parameter sets

Each set holds f at fine 0 and fine 128 for all 64 bands, from the dco bench's sweep at the
tap the four-tap sequencer chose, typed in from the dco bench's runs tt25, ss125 and ffm40
of 2026-12-21. Between fine 0 and 128 the period is linear in the code: at the sweep's
fine-64 points this is within 0.02 %. Taps are numbered as the five-tap regulator numbers
them: tap 0 is 0.68 of vdd, tap 1 is 0.72 (the four-tap regulator's tap 0), up to tap 4,
0.84.

| Set | Source (dco bench, 2026-12-21) | Table tap | Tap gains (taps 0..4) | kv (/V of vdd) | kt (/C) | tau_ref |
|---|---|---|---|---|---|---|
| tt | run tt25, sweep at 0.72 | 1 | 0.925 (estimate), 1, 1.073, 1.143, 1.209 | 2.03 | −4.24e-4 | 8.17 µs |
| ss | run ss125, sweep at 0.80 | 3 | 0.823 (estimate), 0.883, 0.942, 1, 1.056 | 1.73 | −6.04e-4 | 11.76 µs |
| ff | run ffm40, sweep at 0.72 | 1 | 0.922 (estimate), 1, 1.075, 1.146, 1.213 | 2.09 | −5.02e-4 | 5.23 µs |
| tt_cut | tt, with 93.9 ps of period added at the table tap | 1 | as tt | as tt | as tt | as tt |
| ff_fast | ff, every f × 1.14 | 1 | as ff | as ff | as ff | as ff |
| ff_fastest | ff, every f × 1.25 | 1 | as ff | as ff | as ff | as ff |
| ss_short_bank | ss, every period's distance from band 0, fine 0 halved | 3 | as ss | as ss | as ss | as ss |

- Tap gains come from the power-up runs at band 0, fine 0: at ss 0.665 V 125 C, at ff
  0.735 V −40 C, and at tt the geometric mean of the four crossings (0.665 and 0.735 V,
  −40 and 125 C). The 0.68 tap's gain is an estimate, until the dco bench's run with the
  five-tap regulator: the step from 0.72 to 0.76 extrapolated one tap down,
  r(0.68, 0.72) = r(0.72, 0.76)² / r(0.76, 0.80). With it the tt and ff sets start at the
  0.68 tap (band 0, fine 0 at 8.49 and 11.35 GHz, above 7.6), ss stays at 0.80.
- kv comes from the same runs at 0.665 and 0.735 V: about 1.8 to 2.3 % of f for 10 mV of
  vdd, more than the 1.4 % the design review's R6 assumed.
- kt comes from band 0, fine 0 at the corner's two temperature ends (runs `..._temp_-40`
  and `..._temp_125`).
- tau_ref is the regulator's R_f = 3.8 MΩ times C_f = 2.15 pF, with the corner's passive
  spread.
- tt_cut stands for a band bank whose fixed load is too large: band 0, fine 0 at the top
  tap falls to 5.96 GHz. No tap reaches the 7.6 GHz tap threshold, so the sequencer takes
  the top tap (4) and sets tap_flag, N = 24 (6.0 GHz) is out of reach, and N = 22 lies
  within band 0's fine reach.
- ff_fast is a fast die at ff −40 C: the mean + 3 sigma of the dco bench's 32 mismatch
  seeds there (sigma 4.6 % of f, design review G1). Band 63, fine 128 runs at 3.06 GHz at
  the 0.72 tap, so N = 12 needs the 0.68 tap, where it runs at 2.82 GHz.
- ff_fastest is 25 % fast: even at the 0.68 tap band 63, fine 128 runs at 3.10 GHz.
- ss_short_bank has half the band bank's capacitance: band 0 is as ss, so the tap stays
  0.80, where band 63, fine 128 runs at 3.56 GHz; the 0.68 tap would give 2.93 GHz, but the
  tap rule judges band 0 alone (design review G7).

## Cases

Each case runs at tt, ss and ff (its name ends `_tt`, `_ss` or `_ff`), on a fresh logic
and plant. A relock is counted from the reference edge that samples the RATIO write to the
first edge with lock high. A relock passes when lock falls at once, stays low at least 32
cycles, rises within 250 cycles (design review D2; the architecture's budget is 180, which
each line reports), and the 32 cycles before it average under 500 ppm. A case waits 2000
cycles for lock; a relock that never came prints as 99999 cycles.

| Case | What it does | Passes when |
|---|---|---|
| `cold_start` | reset; the sequencer runs from reset (CTRL.enable resets to 1); STATUS read each cycle until the search is done; the band table and VTRIM read back | done within 15 000 cycles (60 µs); the tap is the lowest whose band 0, fine 0 reaches 7.6 GHz; low_flag as the set's band 63, fine 128 counts against 385; no band_fail; every table entry's band and fine start lies within 6 units of its target in the set |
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
| `relock_after_move` | start-up and search at two power-up points at the far ends of the supply and temperature ranges (tt: 0.735 V −40 C and 0.665 V 125 C; ss: 0.735 V at 125 C and −40 C; ff: 0.665 V at −40 C and 125 C), lock at N = 24, vdd and temperature moved linearly to the corner's own point over 40 µs and held there 40 µs while locked, then all 42 ratio steps twice, each pass opened by a restart of the running ratio (86 writes); each point from four DCO/2 phases at reset (688 writes a corner) | every write: lock asserted 1 µs after it and held since it rose, within 250 cycles, under 500 ppm over the window that raised lock and over the 32 cycles ending 1 µs after the write; the worst write is printed with its power-up point, phase, pass and step |
| `invariants` | counted over every run of the corner | m never moves while the divider runs; fine_o always the thermometer of code_o; no lock rises on a window 500 ppm or more off; no tap code of 5..7 |
| `band_fail_tt_cut` | the tt_cut set: cold start, every other ratio locked, then RATIO = 24 | band_fail is exactly N = 24's bit and the write is refused with bad_write set and nothing changed |
| `no_tap_tt_cut` | the tt_cut set, whose band 0, fine 0 is under 7.6 GHz at every tap: cold start, then RATIO written for every ratio | taps 0, 1, 2, 3, 4 driven in turn, tap 4 kept, tap_flag set; then, at tap 4, the search flags exactly the ratios out of reach, each of them is refused, every other one locks, and the tap never moves |
| `fast_die_ff_fast` | the ff_fast set, whose low end is above 3.0 GHz at 0.72: cold start, then every ratio | tap 0 (0.68) kept at the first window, no tap_flag, no low_flag, no band_fail, all 7 ratios lock |
| `low_end_ss_short_bank`, `low_end_ff_fastest` | a set whose band 63, fine 128 is above 3.0 GHz at the tap the rule picks: cold start, then every ratio | the tap the rule picks from band 0 alone is kept (3 and 0) and never moves; low_flag set, tap_flag clear; the search flags exactly the ratios out of reach (N = 12, 14 and N = 12), each refused, the rest lock |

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
and its unit (fine units, counts, mV of vdd or C; for `relock_after_move` the search's vdd
in mV, its temperature and the DCO/2 phase at reset in the unit), the starting phase,
relock cycles, lock ppm (for `relock_after_move`, over the 32 cycles ending 1 µs after the
write), cycles with lock low, and the band and code at lock. `build.log`, `reset_build.log`
and `reset.log` sit beside it.

## Running one case

    python3 benches/logic.py --case residual_ss

builds, runs that case alone and prints its line, `failures`, `steps` and `wall_s` (no
reset test). To follow a case cycle by cycle, run the built program with `LOGIC_TRACE`
set; it writes one line a cycle to stderr (cycle, fb-to-ref time, early, gear, band, code,
lock, divider reset, tap, bypass, monitor enable, DCO GHz):

    LOGIC_TRACE=1 build/logic/obj/logic_bench --case residual_ss 2> trace.txt

## Results

These figures come from `python3 benches/logic.py` (run of 2026-12-23): 59 cases, 56
pass and 3 are listed misses; 5 150 644 reference cycles; 27 s with a clean build.
`failures = 0`, `band_fail_flagged = 1`, `reset_unknown = 0`.

| Case | tt | ss | ff |
|---|---|---|---|
| cold_start: search done after enable; tap; low end's count; worst fine start | 13 278 cycles; tap 0; 293 counts; −2.4 units | 13 935; tap 3; 293; −2.2 | 13 278; tap 0; 317; −2.3 |
| ratio_write_each_state: early writes refused | 5 of 5 states | 5 of 5 | 5 of 5 |
| band_edge: worst fine start; worst relock | −2.6 units; 132 cycles | +2.6; 129 | +2.5; 141 |
| ratio_steps_cold, ratio_steps_warm: worst relock | 143, 147 cycles | 142, 152 | 144, 141 |
| residual, residual_far_phase: worst relock | 145, 181 | 159, 165 | 151, 168 |
| kept_stale, kept_stale_far_phase: worst relock | 142, 154 | 147, 157 | 145, 161 |
| research, bad_writes (16 kinds) | pass | pass | pass |
| ratio_write_monitor: flags; worst relock | 0; 146 | 0; 138 | 0; 139 |
| monitor_count, W = 32: N = 12 .. 24 | 192 .. 384 | 192 .. 383 | 192 .. 384 |
| vdd_step: sub-cases unlocked over 250 cycles; longest | **14 of 14; 381 .. 2 158** (listed) | **10 of 14; 173 .. 1 298** (listed) | **14 of 14; 1 064 .. 2 250** (listed) |
| vdd_ramp: longest unlocked | 0 | 0 | 0 |
| drift_relock: worst relock; over 180 | 148 cycles; 0 | 138; 0 | 133; 0 |
| relock_after_move: misses of 688; worst relock; median | 0; 154 cycles; 125 | 0; 177; 125 | 0; 181; 125 |
| invariants | pass | pass | pass |

| Die | Case | Result |
|---|---|---|
| tt_cut | `band_fail_tt_cut` | band_fail 0x40 (N = 24), tap_flag 1; RATIO 24 refused, nothing changed |
| tt_cut | `no_tap_tt_cut` | band 0, fine 0 at 4.56 .. 5.96 GHz over taps 0..4; taps 0, 1, 2, 3, 4 driven, 4 kept, tap_flag 1, low_flag 0; search done after 14 221 cycles; then N = 24 refused, the 6 others lock, tap 4 throughout |
| ff_fast | `fast_die_ff_fast` | low end 3.063 GHz at 0.72, 2.824 at 0.68; tap 0 kept at the first window, low_flag 0 (362 counts); all 7 ratios lock |
| ss_short_bank | `low_end_ss_short_bank` | low end 3.559 GHz at tap 3 (456 counts), 2.928 at 0.68; taps 0..3 driven, 3 kept, low_flag 1; band_fail 0x03, N = 12 and 14 refused, the 5 others lock |
| ff_fastest | `low_end_ff_fastest` | low end 3.096 GHz at tap 0 (396 counts); tap 0 kept, low_flag 1; band_fail 0x01, N = 12 refused, the 6 others lock |

In `relock_after_move` the search runs at a power-up point at the far ends of the ranges,
so the table is made at one supply and temperature and used at another: with the plant's
linear kv and kt the move to the corner's point scales f by ×0.91 and ×1.12 at tt, ×0.89
and ×0.81 at ss, and ×1.17 and ×1.28 at ff. The table's drift moves carry every entry
along, and every one of the 2,064 writes relocks within 181 cycles (724 ns) with lock
held through 1 µs. In 4 of them (all at ss) the loop locked one band from the entry it
loaded: that relock hopped and corrected its own entry, and moved no other (a copy of
the bench that reads each entry before its write, run of 2026-12-23).

The step cases stay listed in `signoff/pending` (design review E2, G4, G8).

## What the bench does not model

- The DCO's f is linear in vdd and temperature about the corner, and a move scales every
  band and fine code alike; the band tables are those at the corner's supply and
  temperature. A ring whose supply gain differs by band (design review G2) would leave
  the drift moves' entries off by the difference; a relock there hops and corrects that
  entry alone.
- The ripple counter has no delay between its bits, and the detector has no metastable
  zone; the dividers and the detector have no jitter beyond the white fb phase noise.
- The regulator's reference is one RC; its PSRR at the reference rate is taken as ideal.
- A tap scales every band and fine code alike, and the 0.68 tap's gain is an estimate
  until the dco bench's run with the five-tap regulator.
