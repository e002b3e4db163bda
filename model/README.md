# Lartic behavioural loop model

The loop of the Lartic PLL as behavioural blocks in one ngspice deck, around the RTL that
the transistor loop runs, fitted at each corner from transistor runs. The user guide,
with the equations, the runs the fit takes and the figures, is *Behavioural loop model*
(`doc/blocks/model.md`).

| File | What it is |
|---|---|
| `lartic_dco.va` | The DCO as its equation, f(band, fine, vreg); phase = ∫f dt; out a smooth square of the phase; fb the divided phase, ÷2 then ÷M, counted from the divider's release |
| `fit.py` | The fit's transistor runs at a corner and the least-squares fit: DCO, divider delays, detector flip and decision time, written as `fit.json` |
| `loop.py` | Writes and runs the model deck (`simulate`); `run_fitted` starts it as the transistor loop starts; `dco_lines()` gives the DCO with its divider's reset, bridge and delays, which `ctrl_loop.py` reuses; `logic_lines()` gives the logic instance and its bridges alone, which the transistor loop reuses |
| `measure.py` | VCD reader, lock figures, step gap (R7), jitter transfer, bandwidth, integrated jitter |
| `plot_lock.py` | Plots a run's per-cycle CSV |

Commands:

```
python3 benches/model.py --corner tt_0p70_25c     # fit, then the model bench's figures
python3 model/fit.py --corner tt_0p70_25c          # the fit alone
python3 model/loop.py --ratio 24 --fit build/run/model/dev/tt_0p70_25c/fit.json
python3 model/loop.py --ratio 24                   # typical-corner placeholders, no fit
python3 -m pytest -q tests/model
```

Tools: ngspice 45 with XSPICE and d_cosim (Icarus shim `ivlng`), OpenVAF, Icarus Verilog
13, Python 3.11 with numpy and matplotlib. The `.osdi` and the `.vvp` are built into the
run folder on each run, never kept in the repository.

Without `--fit`, `loop.py` uses placeholders at the typical corner (`PLACEHOLDER_TT`,
also the `.va` defaults: f00 7.0 GHz, vnom 0.56 V, kv 1.75 /V, kb 0.0448, kf 1.05e-3),
with vreg from an ideal tap, vdd·(0.68 + 0.04·vtrim), vtrim 0..4.

## The loop bench's model run

After its transistor loop, the loop bench (`benches/transistor_loop.py`) fits the model at
the corner and runs it from the same start. The fit takes only what that start needs
(`fit.run_loop_subset`): the DCO from the trim's nine points (three bands at fine 0, 64
and 128, one supply), kv from the supply-gain run at the trimmed band and code, and the
divider and detector from this folder's own decks, two at a time. The fit holds one DCO
set, `n24` or `n12` by the bench's ratio (`--ratio`). `run_fitted` then starts the model
at the transistor loop's band, tap, fine code and fraction, in the forced tracking gear,
with the starting phase error of the transistor loop's first judged cycle, timed on the
fb and ref waveforms.

The regulator is not part of the model, so its output is the model's boundary
condition:

- The model DCO's vreg input follows the transistor loop's own vreg (column `vreg` of
  `root.dat`), from the same time origin. `loop.vreg_pwl` averages it over one reference
  period around each of the deck's reference time points and puts the PWL's corners on
  those points only, so it adds no time point: at tt, 60 cycles from the loop bench's
  start with a flat waveform follow the held run to 0.01 ps, in 5,346 steps against
  5,348 (a script outside the bench). Past the transistor run's end the
  PWL holds its last value.
- kv is the slope of ln f against vreg at the trim's vreg (`fit.supply_slope`, a
  quadratic through the four points), from the supply-gain run: the power-up run's deck
  (regulator, DCO and buffer, the DCO's fine units merged) at the trimmed band and fine
  code, one transient on each of the five taps (`supply_gain`, cost kind supply-gain).
  The trim's points do not serve: they lie at one vreg. The same slope from the power-up
  run at band 0, fine 0 is printed beside it as `model_fit_kv_band0`; the model ran with
  that one before, and the ring's supply gain falls with the band (the review of supply,
  monitor and loop in lock, G2):

  | Ratio, corner | Trimmed band | `model_fit_kv` | `model_fit_kv_band0` | Run |
  |---|---|---|---|---|
  | N = 24, tt | 11 | 2.15 /V | 2.94 /V | the loop bench at tt, 2026-12-22 (`signoff sim signoff/lartic.toml loop --corner tt_0p70_25c`) |
  | N = 12, tt | 49 | 1.40 /V | 2.94 /V | `python3 benches/transistor_loop.py --corner tt_0p70_25c --ratio 12`, run n12 of 2026-12-22, outside CI |
- f00 is centred on the ring's frequency from the start run at that run's own vreg
  (`vreg_start_v`), where it was measured.

With vreg held, as the model bench and `ctrl_loop.py` run it, `run_fitted` and `deck` are
unchanged.

| Figure | Run | Meaning |
|---|---|---|
| `step_gap_pct` | transistor closed loop and model | largest gap of the 16-cycle moving averages of fb-to-ref, % of the start, over the transistor's cycles |
| `model_lock_cycle`, `model_lock_ppm` | model | the model's lock, as the transistor loop's is taken |
| `model_fine_gain_ratio` | model and trim | the model's fine gain at the start code over the trim's |
| `model_fit_kv` | supply-gain run | the model DCO's supply slope at the trimmed band and code, /V |
| `model_fit_kv_band0` | power-up run | the same at band 0, fine 0, for comparison |
| `loop_vreg_rise_uv` | transistor closed loop | its mean vreg over the judged cycles less the start run's |
| `fit_steps`, `fit_wall_s`, `model_steps`, `model_wall_s` | fit and model | the added cost; the `cost:` lines and `deck_KIND_core_s` give it by deck kind |

At ff the whole transistor loop takes over 30 min, so the bench runs the two runs that
stand in for it: ten cycles started in lock on transistors (count, correction sign,
`power_mw`, `spur_dbc`) and the model's settling run from the trimmed start, 26 ps late
(`lock_ppm`), vreg held. The bench prints a `NAME_run:` line naming the run of each row's
figure, and no `step_gap_pct` at ff, where there is no transistor response to compare.
The rule is fixed by process in `TWO_RUNS_BY_PROCESS`; `--whole` runs the whole loop at
ff outside CI, and `--inlock` runs the two runs at any corner.

Results of 2026-12-21. The transistor figures and the ff column are from the runs with the
model deck of that hour (it was being changed for speed); the model's figures at tt and ss
are from `--measure-only` on the same saved transistor runs, with vreg held and then fed.

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c |
|---|---|---|---|
| run | whole loop, then the model | whole loop, then the model | two runs |
| `step_gap_pct` (limit 20), vreg held | 24.5 | 24.5 | not printed |
| `step_gap_pct`, vreg fed | 13.5 | 16.0 | not printed |
| `model_fit_kv` (then at band 0), `loop_vreg_rise_uv` | 2.867 /V, 16.5 µV | 2.303 /V, 16.6 µV | |
| start: transistor, model | −22.92 ps, −22.9 ps | −23.64 ps, −23.6 ps | model −26.0 ps |
| `lock_cycle` | 45 | 46 | |
| `model_lock_cycle`: vreg held, fed | 47, 46 | 50, 47 | 48 (held) |
| `lock_ppm` | 103.9 (transistor) | 46.4 (transistor) | 201.8 (model settling run) |
| `power_mw`, `spur_dbc` | 0.627, −65.9 (lock window) | 0.513, −66.0 (lock window) | 0.925, −56.3 (10 in-lock cycles) |
| fit: steps, wall | 48,922, 30 s | 48,922, 33 s | 48,922, 62 s |
| model: steps, vreg held, fed | 9,867, 9,526 | 10,020, 10,071 | 9,460 |
| bench wall | 1,933 s | 1,725 s | 1,387 s |

The commands were `python3 benches/transistor_loop.py --corner tt_0p70_25c --label d_tt`,
the same with `--corner ss_0p665_125c --label d_ss`, each then again with
`--measure-only`, and at ff the bench at its default (then `--measure-only` for the last
figures). The machine ran other work beside them. `--measure-only` reruns the trim, the
fit and the model, not the start run or the closed loop.

What is left of the gap at tt is mostly f_start. Taken cycle by cycle, the transistor
ring runs 34.7 ppm above the fitted DCO at its code and vreg at tt, 9.6 ppm at ss (78.5
and 50.0 ppm with vreg held). In the start run itself, a line through the clock's
crossings over its last 8 ns, corrected to the same vreg, gives 34.1 ppm above f_start at
tt and 8.5 ppm at ss: the start run's f is taken from the first and last crossing of a
2.5 ns window, and such windows scatter from 0 to 50 ppm at tt. The start code of the
transistor loop comes from the same f_start, so a better estimate needs a new
transistor run. These figures came from scripts outside the bench, on the saved runs.

## Time steps

The model deck lands a step only where a bridge reads an edge: at fb's edges and at fb's
arrival at the logic, and at the DCO's own edges only while a monitor counts them.
Between them a step runs up to the deck's 1 ns. These rules hold it there; keep them when
you change the deck.

- The DCO model outputs the divided edge itself (fb, counted from the divider's release;
  *Behavioural loop model*, "The divided output") and bounds each step at the time to
  fb's next edge plus `tres` (0.1 ps), so the bridge from fb sees each edge within
  0.1 ps. Where fb's arrival at the logic (`tlog` after its rise) needs a step too, it
  approaches fb's rise in halves: ngspice rejects a step whose bound at its end is under
  0.9 of it, and `d_cosim` takes an input edge only at the end of the step that holds it
  (F115). The DCO's own output is bounded at its half-cycle edges only while its `mon`
  input is high: in `ctrl_loop.py` while the monitor counts (`mon_en` or `mon_clr`); the
  loop deck ties `mon` to 0.
- While band lies between whole codes (a bridge's 32-LSB ramp), steps are at most 1 ps
  (`tband`, F117).
- div_rst reaches the DCO model at half level 2 ps before it falls, and the model steps
  0.1 ps (`tpend`) through the release; the divided phase runs 3.5 ps late (`trel`), and
  `dco_lines` takes that off fb's digital delay (F118).
- The reference, `rst_n`, fb, early and div_rst reach the logic as digital nets, each
  behind its bridge's delay: ref and `rst_n` 1 ps (their crossings come from a `d_source`
  file, `ref_edges`), fb and early 1.5 ps (half their 1 ps ramp, then the bridge), div_rst
  6 ps (half the logic's 10 ps ramp, then the bridge). An analog edge is a breakpoint,
  after which ngspice restarts from a tenth of the step and doubles back up.
- A dummy PWL (`time_points`) puts a time point 5 ps (`T_MARK`) after each rise of the
  logic's reference. `d_cosim` dates the logic's outputs from the end of the step that
  holds its input edge; when that step runs past the edge by more than the 20 ps delay,
  `d_cosim` cuts it, and a rejected step after the cut stops the run with "XSPICE time
  is behind vtime" and an Icarus time reversal (F72). At 1 fs after the rise, where the
  point first sat, fb's arrival in lock came just after it and each step cut there was
  rejected (F116); at 5 ps the point follows that arrival. The relock deck keeps its
  point 1 fs after the rise.

`fb_to_ref` is timed on `d_fb`, 1.5 ps after the divider's edge, so it is ref's crossing
less fb's crossing, as on transistors. Before, fb went through a 1 ps dac ramp into an
adc, and `d_fb` lagged the divider by 1.9 to 6.0 ps, by the step.

The model bench at tt before and after the divided output (`signoff sim
signoff/lartic.toml model --corner tt_0p70_25c`, runs of 2026-12-22), with the
core-seconds of the old and the new model on the same fit at the same machine load:

| Run | Steps before | Steps after | Core-seconds, old model | Core-seconds, new model |
|---|---|---|---|---|
| transfer (16,640 cycles) | 1,209,080 | 380,414 | 200 | 81 |
| limit (1,280 cycles) | 94,240 | 29,786 | 12 | 5.4 |
| relock, cold and warm | 1,934,606 | 1,128,241 | 200 | 215 |

The transfer and limit runs now share one pair of dry start runs. The whole bench took
1,814,739 steps and 740 core-seconds after the change, 3,530,102 steps and 1,806
core-seconds before (that run at a heavier machine load). Relock's steps fell, its
core-seconds a reference cycle did not.

Before that, the step rules of F71 (a step at each half cycle of the DCO, about three
time points a DCO cycle, in place of the edges approached in shrinking steps) had cut
the steps so:

| Run (tt, the CI run's fit) | Steps before F71 | Steps after F71 | Wall after F71 |
|---|---|---|---|
| `loop.py --ratio 24 --cycles 200 --fit FIT` | 257,718 | 13,950 | 3.8 s |
| `loop.py --ratio 12 --cycles 200 --fit FIT` | 148,414 | 7,322 | 2.1 s |
| model bench, limit run (1,280 cycles, 5.1 us) | 1,646,000 | 92,112 | 16.5 s |
| model bench, transfer run (3,328 cycles) | 4,268,970 | 241,413 | 37 to 75 s |
| `ctrl_loop.py --corner tt_0p70_25c`, cold run (typed-in DCO figures, before the fit) | 17,586,900 | 962,071 | 118 to 200 s |
| `ctrl_loop.py --corner tt_0p70_25c`, warm run (the same) | 19,251,300 | 1,052,330 | 220 to 278 s |

FIT is the CI run's `fit.json` at tt. The wall times are on a shared machine with other
runs beside them; the model bench ran with `--fit FIT --no-ring`.

## Relock around the whole logic (ctrl_loop.py)

`ctrl_loop.py` closes the model around the whole logic (`lartic_ctrl` in
`lartic_model_ctrl.sv`, with a bus master playing a write list): the search from reset,
then every one of the 42 ratio steps, once with CTRL.warm clear (cold) and once with it set
(warm, after a first pass that keeps a code for each ratio). The model bench runs both
after its limit and transfer runs, side by side, and prints the relock row; you can run
them alone with a fit at the corner:

```
python3 model/ctrl_loop.py --corner tt_0p70_25c --fit FIT --jobs 2
```

FIT is a `fit.json` of `fit.py` or of the model bench; the fit's transistor runs must sit
beside it (`fit/`) or with it, since the power-up run is read from there. Without `--fit`
the script stops and says how to get a fit: there are no typed-in figures. A fit without
both DCO sets (the loop bench's subset has one, `n24` or `n12`) is refused.

| Block | Taken from the fit |
|---|---|
| DCO f00, kb | 1/f linear in band through the `n24` and `n12` sets' f at their middle band and fine 64, at the fit's tap |
| DCO kf | the mean of the two sets' period per fine unit there |
| DCO kv, kv2 | band 0, fine 0 at the five taps of the power-up run (least squares, exact at the fit's tap) |
| DCO kbv, kfv | 0: vreg leaves the fit's tap only for the tap choice, which counts at band 0, fine 0 |
| vreg per tap | the power-up run's, measured as the dco bench measures it; with the regulator off, the level where f00 falls to a tenth |
| divider | `t_div2_ps` + `t_divp_ps` from the counted DCO edge to fb: the model's 3.5 ps, 1 ps each in the bridge and the clearing gate, the rest in a buffer (`loop.dco_lines`) |
| detector | `flip_ps` and `decision_ps` |

The script stops if the power-up's vreg at the fit's tap is more than 1 mV from the sets'
vnom, or if the model's band 0, fine 0 would make the sequencer pick another tap than the
fit's. On the CI run's fits the one set stays within 0.0079 % (tt), 0.0089 % (ss) and
0.0224 % (ff) of both sets over their bands at fine 0, 64 and 128, a quarter of a fine
unit at most (`relock_dco_dev_pct`).

| Figure | Meaning |
|---|---|
| `relock_ns` | worst relock over every step of both runs, printed only when both runs ran, every step relocked, no write was refused and no band failed |
| `relock_cold_ns`, `relock_warm_ns` | worst of the cold steps and of the warm steps; the lines `relock_cold_step:` and `relock_warm_step:` name the step and run |
| `cold_search_cycles`, `cold_tap`, `cold_first_lock_ns`, `cold_band_fail`, `cold_bad_write` | the cold run's search, tap, first lock and status (the same for `warm_`) |
| `cold_steps`, `cold_wall_s`, `warm_steps`, `warm_wall_s`, `relock_steps`, `relock_wall_s` | the cost |

A step relocks at the first cycle from which lock stays asserted and the 32-cycle window's
frequency error stays within 500 ppm to the next write, held at least 32 cycles. Every
step's record is in `relock_steps.csv` in the run folder (the model bench's own folder
under signoff).

| Corner (CI run's fit) | relock_ns | Worst cold step | Worst warm step | Steps | Relock wall | Bench wall |
|---|---|---|---|---|---|---|
| tt_0p70_25c | 596.0 | 580.0 ns, 18 -> 20 | 596.0 ns, 16 -> 18 | 1,910,666 | 396 s | 512 s |
| ss_0p665_125c | 592.0 | 572.0 ns, 14 -> 20 | 592.0 ns, 24 -> 16 | 2,019,775 | 176 s | 347 s |
| ff_0p735_m40c | 608.0 | 604.0 ns, 12 -> 14 | 608.0 ns, 24 -> 20 | 1,981,264 | 269 s | 314 s |

Run: `python3 benches/model.py --corner C --fit FIT --no-ring` with the CI run's `fit.json`
at each corner, one corner at a time, two processes each, on a shared machine. Every
step relocked, in 117 to 152 cycles; the warm steps took 130.5 to 131.2 cycles on
average and the cold ones 130.2 to 131.0, so the kept codes do not shorten relock.

## d_cosim with Icarus on this machine

- `ivlng` lists a vector port MSB first: the instance reads `[din31 .. din0]` and
  `[dout175 .. dout0]`.
- It moves at most 32 bits a port: a 33-bit output port stays 0, and the 176-bit `dout`
  hung ngspice; `rtl/lartic_cosim.sv` cuts `dout` into ports of at most 32 bits.
- Only one `ivlng` instance can run in a deck ("This VVP simulation has already run and
  can not be reused"), and a Verilator (`vlnggen`) instance beside it crashed ngspice
  (exit 139): so the detector is an XSPICE primitive and the divider part of the DCO
  model, not Verilog.
- The whole of `rtl/` is compiled with `-s lartic_cosim`, so any file there that Icarus
  refuses stops the model: `--rtl DIR` on the bench takes the sources from DIR.
