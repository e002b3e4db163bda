# Behavioural loop model (model/)

The model closes the loop on behavioural blocks in one ngspice deck, around the real loop
logic (`rtl/lartic_cosim.sv`, run by d_cosim in Icarus). This first step of the model
locks at N = 24. Its DCO parameters are typical-corner placeholders, not yet fitted to
the transistors.

## Design

| Part | What it is |
|---|---|
| `model/lartic_dco.va` | f = f0(vreg)·(1 + fm)/(1 + kb·band + kf·fine), with f0(vreg) = f00·(1 + kv·(vreg − vnom)); phase = ∫f dt (an unwrapped `idt`); out = vhi/2·(1 + tanh(sin(2π·phase)/w)). `$bound_step` puts the step across each edge at ≤ 0.1 ps. Band and fine enter as volts (1 V a code step), summed from dac_bridges on the logic's binary band[5:0] and code[7:0]. `fm` is a seeded white-FM input, off by default. |
| Divider | ideal: XSPICE `d_tff` ÷2, then a Johnson ÷M whose out is high floor(M/2) of M, cleared by div_rst |
| Detector | ideal: `d_dff`, fb's level at ref's rise, 100 ps decision delay |
| `model/loop.py` | writes and runs the deck; `logic_lines()` gives the logic instance and its bridges alone (thermometer or binary fine outputs), which the transistor loop reuses |
| `model/measure.py` | VCD reader and figures |
| `tests/model/test_measure.py` | 23 cases with known and wrong data: VCD, runs, moving average, lock_ppm, divider sequence, trimmed start, d_cosim port order |

Every XSPICE delay is set (*Lartic behavioural loop model*, section "How the blocks are
ideal, and the delays set").

The reasons for the sizes:

| Value | Why |
|---|---|
| tres = 0.1 ps | keeps the bridge's edge error far below the 3.6 ps a fine unit moves fb in one reference cycle |
| decision delay 100 ps | inside the detector's 150 ps budget |
| logic clock-to-out 20 ps, code ramps 10 ps | keep code changes early in the 4 ns cycle and monotonic (all bits ramp together) |

## Running the model

```
python3 model/loop.py --ratio 24
python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400
python3 model/plot_lock.py build/run/model/n24/cycles.csv doc/plots/lock_transient_model.png
python3 -m pytest -q tests/model
```

The first command locks from the trimmed start; the second adds a 25 ps reference step
after lock. Each writes its run folder under `build/run/model/`.

## Results

These are at the typical corner's supply with the placeholder DCO, not fitted to the
transistors.

| Figure | Value | Command (run folder) |
|---|---|---|
| lock_cycle | none within 298 cycles | `python3 model/loop.py --ratio 24` (build/run/model/n24) |
| longest_run, sign_changes_32 | 21, 2 | same |
| steps, wall_s | 383 959, 23.0 to 25.8 s | same |
| lock_cycle | 298 | `python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400` (build/run/model/n24_step25) |
| lock_ppm (cycles 366..397) | 76.7 ppm | same |
| longest_run, sign_changes_32 (before the step) | 20, 2 | same |
| lock held for 500 cycles after the 25 ps step | yes (lock_held_after_step = 1) | same |
| fb_to_ref 16-cycle average: before / peak after the step | −0.56 ps / 34.2 ps | same; per cycle in step_response.csv |
| longest_run after the step | 23 | same |
| lock_ppm_end (last 32 cycles) | −6.8 ppm | same |
| steps, wall_s | 1 150 180, 86.2 s | same |
| pytest | 23 passed | `python3 -m pytest -q tests/model` |

`doc/plots/lock_transient_model.png` is made by
`python3 model/plot_lock.py build/run/model/n24/cycles.csv doc/plots/lock_transient_model.png`
from the first run above.

Not run: other corners (only vdd follows `--corner`, and the DCO parameters are
typical-corner placeholders), other ratios, the phase-noise input with noise on, and R7's
self-agreement from two start states.

## Open items

- **Lock is slow.** It first asserts at cycle 298, against ≤ 180 cycles to lock (Lartic
  architecture, "Loop and budgets") and R9's ≤ 40 from the trimmed start. In tracking the
  loop sits in a limit cycle of about ±15 ps with a period near 40 cycles. The logic
  enters its slew gear (gear 3) every 16 to 20 cycles, since runs of 16 to 23 equal signs
  occur (longest_run 20 to 23, against the tracking budget's 5). The 0.4-unit residual
  takes the tracking integrator (4 LSB a cycle) about 100 cycles to absorb. These are the
  logic's dynamics seen through the model; the model was not changed for them.
- `step_recovery_cycles` is not printed: the limit cycle (±15 ps) never lets the moving
  average stay within 10 % of the step (2.5 ps) of its mean for 16 cycles.
- In acquisition, gear and code swing between 58 and 81 for 35 cycles, from an initial
  phase of fb about 160 ps late (the divider released one DCO period after ref).

## Design failures

Four of the failures met on the model are also entries of *Lartic design failures* (F16
to F18, F24, F25). The model's runs show each fix as follows.

| Failure | Model's symptom | Model's fix and run |
|---|---|---|
| F16, F18: d_cosim ports | The logic's outputs never moved in the deck (all 0), with no error. `ivlng` maps a vector port MSB first and passes nothing through an output port wider than 32 bits: in probe decks a 32-bit port works, a 33-bit port stays 0, and a 176-bit `dout` hung ngspice once a bit changed. | The instance lists `[din23 .. din0] [dout175 .. dout0]`, and `rtl/lartic_cosim.sv` declares dout as ports of ≤ 32 bits from the top down. `python3 model/loop.py --ratio 24`: the code moves (csv in build/run/model/n24). |
| F24: late reference edges | The reference edges seen by XSPICE were 5 ps late at some cycles (period 4000 ± 5 ps): the adc_bridge sees a crossing only at a time point, and a 10 ps PWL ramp fell inside one 50 ps step. | A PWL corner just past mid-swing on each ramp. Same command: the ref period from loop.vcd is 4000 ± 0.09 ps. |
| F17: 1 ns logic delay | div_rst released 1 ns after the ref edge: d_cosim's default output delay is 1 ns. | `delay=20p` on the d_cosim model. Same command: div_rst falls 20 ps after the ref edge in loop.vcd. |
| F25: a second d_cosim instance | An ideal divider in Verilog as a second d_cosim instance failed: two `ivlng` instances ("This VVP simulation has already run and can not be reused"), and a Verilator instance beside `ivlng` ended ngspice with exit 139. | Divider and detector as XSPICE primitives. The commands above. |

One more failure was met in the measure. The 16-cycle moving average was all NaN, because
the cycles before the divider is released have no fb edge (NaN), and a cumulative sum
carried that forward. Windows with a gap are now NaN and the rest are not, with a pytest
case for it (`python3 -m pytest -q tests/model`).
