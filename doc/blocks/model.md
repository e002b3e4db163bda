# Behavioural loop model (model/)

## What was built

The first step of the model: the loop closed on behavioural blocks in one ngspice deck,
locking at N = 24, around the real logic (`rtl/lartic_cosim.sv` by d_cosim, Icarus).

- `model/lartic_dco.va`: f = f0(vreg)·(1 + fm)/(1 + kb·band + kf·fine), f0(vreg) =
  f00·(1 + kv·(vreg − vnom)); phase = ∫f dt (unwrapped `idt`); out = vhi/2·(1 +
  tanh(sin(2π·phase)/w)); `$bound_step` puts the step across each edge at ≤ 0.1 ps.
  Band and fine enter as volts (1 V a code step) summed from dac_bridges on the logic's
  binary band[5:0] and code[7:0]; `fm` is a seeded white-FM input, off by default.
- Ideal divider (XSPICE `d_tff` ÷2, Johnson ÷M, out high floor(M/2) of M, cleared by
  div_rst) and ideal detector (`d_dff`: fb's level at ref's rise, 100 ps decision delay).
  Every XSPICE delay is set (README, "delays set").
- `model/loop.py`: deck writer and runner; `logic_lines()` is the logic instance and its
  bridges alone (thermometer or binary fine outputs) for the transistor loop to reuse.
- `model/measure.py`: VCD reader and figures; `tests/model/test_measure.py`: 23 cases
  with known and wrong data (VCD, runs, moving average, lock_ppm, divider sequence,
  trimmed start, d_cosim port order).

Sizes' reasons in brief: tres = 0.1 ps keeps the bridge's edge error far below the 3.6 ps
a fine unit moves fb in one reference cycle; the 100 ps decision delay is inside the
detector's 150 ps budget; 20 ps logic clock-to-out and 10 ps code ramps keep code changes
early in the 4 ns cycle and monotonic (all bits ramp together).

## Figures measured (typical corner supply, PLACEHOLDER DCO; not fitted to transistors)

| Figure | Value | Command (run folder) |
|---|---|---|
| lock_cycle | none within 298 cycles | `python3 model/loop.py --ratio 24` (build/run/model/n24) |
| longest_run, sign_changes_32 | 21, 2 | same |
| steps, wall_s | 383 959, 23.0..25.8 s | same |
| lock_cycle | 298 | `python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400` (build/run/model/n24_step25) |
| lock_ppm (cycles 366..397) | 76.7 ppm | same |
| longest_run, sign_changes_32 (before the step) | 20, 2 | same |
| lock held for 500 cycles after the 25 ps step | yes (lock_held_after_step = 1) | same |
| fb_to_ref 16-cycle average: before / peak after the step | −0.56 ps / 34.2 ps | same; per cycle in step_response.csv |
| longest_run after the step | 23 | same |
| lock_ppm_end (last 32 cycles) | −6.8 ppm | same |
| steps, wall_s | 1 150 180, 86.2 s | same |
| pytest | 23 passed | `python3 -m pytest -q tests/model` |

Plot: `doc/plots/lock_transient_model.png`, made by
`python3 model/plot_lock.py build/run/model/n24/cycles.csv doc/plots/lock_transient_model.png`
from the first run above.

Not run: other corners (only vdd follows `--corner`; the DCO parameters are typical-corner
placeholders), other ratios, the phase-noise input with noise on, the two-start-state
self-agreement of R7.

## Unmet or open

- Lock is slow: first asserted at cycle 298 (architecture: ≤ 180 cycles to lock, R9
  asks ≤ 40 from the trimmed start). In tracking the loop sits in a limit cycle of about
  ±15 ps with a period near 40 cycles; the logic enters its slew gear (gear 3) every 16
  to 20 cycles, since runs of 16 to 23 equal signs occur (longest_run 20..23, against
  the 5 of the architecture's tracking budget). The 0.4-unit residual takes the
  tracking integrator (4 LSB a cycle) about 100 cycles to absorb. This is the logic's
  dynamics seen through the model, for the logic's designer; the model was not changed.
- `step_recovery_cycles` is not printed: the limit cycle (±15 ps) never lets the moving
  average stay within 10 % of the step (2.5 ps) of its mean for 16 cycles.
- Gear and code in acquisition swing between 58 and 81 for 35 cycles from an initial
  phase of fb about 160 ps late (the divider released one DCO period after ref).

## Design failures met on the way

1. Symptom: the logic's outputs never moved in the deck (all 0), yet no error.
   Cause: `ivlng` maps a vector port MSB first, and passes nothing through an output
   port wider than 32 bits (probe decks: a 32-bit port works, a 33-bit port stays 0; a
   176-bit `dout` hung ngspice once a bit changed). Fix: the instance lists
   `[din23 .. din0] [dout175 .. dout0]`; `rtl/lartic_cosim.sv` (logic designer) now
   declares dout as ports of ≤ 32 bits from the top down. Run that shows the fix:
   `python3 model/loop.py --ratio 24` (the code moves; csv in build/run/model/n24).
2. Symptom: the reference edges seen by XSPICE were 5 ps late at some cycles (period
   4000 ± 5 ps). Cause: the adc_bridge sees a crossing only at a time point, and a
   10 ps PWL ramp fell inside one 50 ps step. Fix: a PWL corner just past mid-swing on
   each ramp. Run: same command; ref period from loop.vcd 4000 ± 0.09 ps.
3. Symptom: div_rst released 1 ns after the ref edge. Cause: d_cosim's default output
   delay is 1 ns. Fix: `delay=20p` on the d_cosim model. Run: same; div_rst falls
   20 ps after the ref edge in loop.vcd.
4. Symptom: the 16-cycle moving average was all NaN. Cause: cycles before the divider
   is released have no fb edge (NaN), and a cumulative sum carried it forward. Fix:
   windows with a gap are NaN, the rest are not (pytest case). Run:
   `python3 -m pytest -q tests/model`.
5. Symptom: a second d_cosim instance (an ideal divider in Verilog) failed: two `ivlng`
   instances ("This VVP simulation has already run and can not be reused"), and a
   Verilator instance beside `ivlng` ended ngspice with exit 139. Fix: divider and
   detector as XSPICE primitives. Run: the commands above.
