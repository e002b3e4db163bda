# Behavioural loop model

The model closes the Lartic loop on behavioural blocks in one ngspice deck, around the
same loop logic that the transistor loop runs (`rtl/lartic_cosim.sv`, by d_cosim in
Icarus). You use it for what transistors cannot reach in CI time: the jitter transfer,
the jitter estimate, long runs and relock. Its parameters are fitted at each corner from
transistor runs that the model bench makes itself, at that corner, before it runs the
model.

## Design

```
 ref (PWL, 250 MHz) ─┬─► detector: d_dff, D = fb, clock = ref ─► early ─┐
                     │   (fitted flip and decision time)                 ▼
                     └──────────────────────────────────────► logic: rtl/lartic_cosim.sv
                                                              (d_cosim, Icarus)
 fb ◄─ adc_bridge ◄─ lartic_dco.va: f, then ÷2 ÷M ◄─ band[5:0], code[7:0], div_rst
      (fitted delays)  (OpenVAF)                      (dac_bridges, summed to volts)
```

| Part | File | What it is |
|---|---|---|
| DCO | `model/lartic_dco.va` | the equation below; phase = ∫f dt, an unwrapped `idt`; out = vhi/2·(1 + tanh(sin(2π·phase)/w)); fb, the divided phase (below); the step across each edge a bridge reads is at most 0.1 ps |
| Divider | `model/lartic_dco.va`, and `model/loop.py`, `dco_lines` | the DCO's fb output: ÷2, then ÷M (high floor(M/2) of M periods of DCO/2), counting from the divider's release, M from a source at N/2; `dco_lines` gives the DCO with its reset, the bridge from fb, the transistor divider's two delays and the gate that clears fb with div_rst |
| Detector | `model/loop.py`, `detector_lines` | `d_dff` sampling fb at ref's rise; a ref delay and an fb delay put its flip at the StrongARM's; its output delay is the decision time |
| Logic | `rtl/lartic_cosim.sv` | the RTL by d_cosim, 20 ps clock-to-out, output bridges 10 ps |
| Fit | `model/fit.py` | the transistor runs and the least-squares fit |
| Bench | `benches/model.py` | fit, then the model runs and the figures |
| Measures | `model/measure.py` | VCD reader, lock figures, step gap, jitter transfer, integrated jitter |

### The DCO's equation

With dv = vreg − vnom, and band and fine as numbers (the logic's band and delta-sigma
code):

    f = f00 · (1 + kv·dv + kv2·dv²) · (1 + fm) / (1 + (kb + kbv·dv)·band + (kf + kfv·dv)·fine)

The denominator is the ring's load: the fixed part, plus each bank as a share of it, so
the period grows linearly with the switched capacitance. The numerator is the ring's
drive against its supply. kbv and kfv are there because a bank's share moves with the
supply: the banks' lines sit at vdd (design review D3), and their MOS capacitance moves
with the ring's swing. `fm` is a fractional-frequency input for noise, off by default.

| Parameter | Unit | Meaning | tt fit (N = 24) |
|---|---|---|---|
| f00 | Hz | f at band 0, fine 0, vreg = vnom | 8.849 GHz |
| vnom | V | vreg at the corner's vdd with the chosen tap | 0.50346 |
| kv, kv2 | 1/V, 1/V² | drive against vreg | 2.939, −1.75 |
| kb | 1/LSB | band bank's share | 0.04321 |
| kf | 1/unit | fine bank's share | 1.2532e-3 |
| kbv, kfv | 1/(LSB·V), 1/(unit·V) | the shares' move with vreg | 0.0310, 8.92e-4 |

### The divided output

The DCO model outputs the divided edge itself, so that a step lands only where a bridge
reads an edge (below), not at every half cycle of the DCO. Its ports are `vreg`, `band`,
`fine`, `fm`, `rst` (the divider's reset), `m` (M = N/2, 1 V a unit), `mon`, `out` (the
DCO's own output) and `fb`.

- **Count.** In reset (rst above a quarter of vhi) fb is low and the count is held. From
  the release on, the model counts DCO cycles from the first whole cycle after the time
  trel (3.5 ps) before it saw rst fall, which is the first DCO edge a flop clocked by
  `out` through a 1 ps bridge would take after the digital reset falls.
- **Divide.** fb is high for floor(M/2) of M periods of DCO/2, its first rise on the first
  counted edge, as the transistor divider's ÷2 and Johnson ÷M (`measure.johnson_sequence`
  is the same rule, and the tests check fb against it at M = 6, 7 and 12). Outside M = 6
  to 12, fb stays low.
- **Late by trel.** The divided phase runs trel late, so that an edge counted just before
  the model saw the release still gives fb its own rise (F118); `dco_lines` takes trel off
  fb's digital delay.
- **mon.** With mon high the model also lands a step on each edge of `out`, for a
  monitor that counts them; where none does, mon is tied to 0 and `out` takes no steps.

| Parameter | Value | Meaning |
|---|---|---|
| trel | 3.5 ps | the count starts this long before the model sees rst fall: the 1 ps bridge, the reset's 2 ps notice and half its 1 ps edge |
| tpend | 0.1 ps | the step while rst sits at half level, just before the release |
| tband | 1 ps | the step while band lies between whole codes |
| tlog | from `dco_lines` | fb's rise to the logic's fb input, where a step must land too |

### What is fitted, and from which runs

The fit runs at the corner's vdd and temperature, with the real regulator, and takes the
tap as the start-up sequencer takes it. Every run is a deck in the run folder that you
can rerun with `ngspice -b`.

| Quantity | Run (deck) | Points |
|---|---|---|
| tap | `pu_<vdd>_<temp>.sp`, the dco bench's power-up deck: f(band 0, fine 0) at each of the five taps (vreg = vdd x (0.68 + 0.04 x tap), lines vtrim0..2), the lowest tap at 7.6 GHz or faster | 5 |
| bands near 6.0 and 3.0 GHz | `ends_t<tap>.sp`, the dco bench's end points, 1/f taken linear in band | 4 |
| DCO at N = 24 and N = 12 | `fit_n<N>_<vdd>mv.sp`: five bands around the target's, fine 0, 64 and 128, one PWL transient each at vdd − 35 mV, vdd and vdd + 35 mV (tap held); f and mean vreg from 4 periods after 2 of settling | 45 a target |
| divider delays | `chain_m12.sp`, the divider bench's chain at M = 12: tap at 6.0 GHz from a 10 ps source, div2 then divp, 0.5 fF on out and outb | t_div2 (tap to DCO/2), t_divp (DCO/2 to fb) |
| detector flip and decision | `detector/detector_coarse.sp` and `detector_fine.sp`, the bbpd bench's decks at 1 GHz (fb through 2 kΩ, ref through 200 Ω, 20 ps edges): lead −10..10 ps in 1 ps steps, each after a preset of the other sign, then 17 leads 0.25 ps apart across the flip | flip_ps, decision_ps (ref rise to early, leads of 5 ps or more) |

The DCO is fitted by least squares on the equation multiplied out, which is linear in its
seven unknowns:

    T = a + a·kb·band + a·kf·fine + a·kbv·band·dv + a·kfv·fine·dv − kv·T·dv − kv2·T·dv²,   a = 1/f00

A fit is refused when any point misses by more than 0.045 % of f, half a fine unit at
6 GHz; it then needs at least 9 points, two bands, two fine codes and three vreg levels
5 mV apart. Each target has its own fit, and the model at ratio N takes the one nearest
(N ≤ 18: the N = 12 fit). Between the two targets the bank's share of f moves only
slightly (kb 0.04321 at N = 24 and 0.04305 at N = 12 at tt).

The supply is moved by vdd rather than by the tap. The R6 runs move vdd, and a vdd step
moves vreg through the regulator (0.716 V/V at tt, `vreg_per_vdd`) and the bank lines
together, so the fit holds along that line. The model itself holds vreg at vnom.

The fit's DCO decks simulate the DCO's 128 fine units merged: the units on one ring node
whose lines one net drives run as one device (*lartic_dco and lartic_buf*, "How the
benches simulate the fine bank"). The merged cells are written into the fit's folder
beside the decks, so each deck still reruns alone.

In the run of 2026-12-22 at tt (`signoff sim signoff/lartic.toml model --corner
tt_0p70_25c`) the fit took 128,963 transient steps and 294 core-seconds, 192 s of wall on
two processes:

| Deck kind | Decks | Steps | Core-seconds |
|---|---|---|---|
| fit-tap (power-up) | 1 | 1,692 | 7 |
| fit-ends | 1 | 2,542 | 8 |
| fit-dco | 6 | 75,807 | 207 |
| fit-divider | 1 | 7,989 | 43 |
| fit-detector | 2 | 40,933 | 29 |

Before the merge, the tt fit of the Results below took 132 561 steps and 281 s of wall:
84 k of regulator, DCO and buffer (about 3.5 ms a step), 8 k of the divider and 41 k of
the detector.

### Delays and offsets in the deck

- Divider: fb's digital edge comes t_div2 + t_divp after the counted DCO edge: the
  model's fb crosses half level trel (3.5 ps) late, the adc bridge from it takes 1 ps, a
  buffer t_div2 + t_divp − trel − 2 ps, and the gate that clears it with div_rst 1 ps
  (digital fb falls 1 ps after div_rst rises). At tt, t_divp is 183 ps because divp's
  output latch moves on its clock's fall.
- Divider reset: div_rst reaches the model through two dac bridges (1 ps edges), one of
  them 2 ps late, averaged, so the model's rst sits at half level for the 2 ps before it
  falls and the model steps finely (tpend) through the release (F118). Before the logic's
  first event the bridges hold the divider in reset.
- Detector: it says early when fb's digital edge, delayed by d_fb, comes before ref's
  crossing delayed by d_ref. With d_ref = 1 ps + max(0, −flip − 0.5 ps) and d_fb =
  1 ps + max(0, flip + 0.5 ps), the flip falls where the transistor detector's does
  (fb's analog crossing is 0.5 ps after its digital edge). The flop's output delay is
  the decision time less its 1 ps clock delay.
- Reference: a PWL whose ramps carry a corner just past mid-swing, so the bridge sees each
  edge within 0.09 ps. Edge times are written with 10 significant digits: with 7, a run
  past 10 µs put the edges on a 1 ps grid.
- Only `v(vreg)` is saved as an analog vector: the transfer run's 16,640 cycles take
  380,414 steps (run of 2026-12-22 at tt).

### Time steps

The model deck lands a step only where a bridge reads an edge; between them a step runs
up to the deck's 1 ns. These rules hold it there; keep them when you change the deck.

- The DCO bounds each step at the time to fb's next edge plus `tres` (0.1 ps), and at
  fb's arrival at the logic (tlog after its rise), which it approaches in halves so that
  no step is rejected: `d_cosim` takes an input edge only at the end of the step that
  holds it (F115). `out` is bounded at its half-cycle edges only while mon is high, that
  is while a monitor counts it (`model/ctrl_loop.py`); the model bench's and the loop
  bench's decks tie mon to 0.
- While band lies between whole codes (a bridge's 32-LSB ramp), steps are capped at 1 ps
  (F117).
- While rst sits at half level, just before the release, steps are 0.1 ps (F118).
- A dummy PWL (`time_points`) puts a time point 5 ps after each rise of the logic's
  reference (`T_MARK`), which also follows fb's arrival in lock; at 1 fs after the rise
  (F72) fb's own time point came just after it, and the step that reached it was
  rejected (F116). The relock deck (`model/ctrl_loop.py`) keeps its point 1 fs after
  the rise.

## Running the model

```
python3 benches/model.py --corner tt_0p70_25c            # fit, then the model bench
python3 benches/model.py --corner tt_0p70_25c --fit build/run/model/dev/tt_0p70_25c/fit.json
python3 model/fit.py --corner tt_0p70_25c                 # the fit alone
python3 model/loop.py --ratio 24 --fit build/run/model/dev/tt_0p70_25c/fit.json
python3 -m pytest -q tests/model
```

Under signoff the corner comes from `SIGNOFF_CORNER` and the cells from
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside it, the bench writes
`build/run/model/dev/<corner>/`. `--rtl DIR` compiles the logic from DIR instead of
`rtl/`. `--no-ring` leaves out the ring's phase noise runs.

### What the bench runs

1. The fit above, written to `fit.json` in the run folder, and printed as `fit_*`.
2. The model at N = 24 from the code at which it runs at 6.0 GHz (band, fine and 1/64
   fraction), in the tracking gear (forced, as the loop bench starts), phase error 0.
   One pair of dry runs to just past the divider's release (`start`) gives the divider's
   natural phase for the transfer and limit runs; then those two side by side, one
   process each:
   - `transfer`: 256 cycles to settle, then 16,384 cycles with white jitter on the
     reference, 1.0 ps rms an edge (Gaussian, seed 11). This amplitude is about the
     noiseless loop's own jitter (1.30 ps rms at tt), so the jitter at the detector is
     about a quarter above the loop's own; a bang-bang loop's gain falls as that jitter
     rises, and its bandwidth with it.
   - `limit`, with no excitation: 256 cycles to settle, then 1024 cycles. Then the two
     self-agreement runs, one after the other, each with its own dry runs.
3. The ring's phase noise at the same tap, band and fine code, from the phase noise
   bench's runs (*Ring phase noise*, Method), its own output kept in
   `ring/phase_noise.out`. Its transistor decks simulate the DCO's fine units merged, by
   ring node and line level, as the fit's do.
4. The relock runs around the whole logic (*Relock around the whole logic*, below),
   unless `--no-relock`.

### What the bench prints

| Figure | How it is taken |
|---|---|
| `bandwidth_mhz` | −3 dB of the jitter transfer from the reference's edge times to fb's, both less their ideal grid: Welch cross-spectrum over 128-cycle Hann segments with half overlap (1.95 MHz bins), a 3-bin running mean, the last fall through −3 dB |
| `peaking_db` | the largest \|H\| of that estimate |
| `excitation_ps` | the rms of the reference's displacement over the measured cycles |
| `jitter_limit_ps` | fb's displacement in the noiseless run, integrated from 10 kHz to 125 MHz (Hann periodogram; its lowest bin is printed as `lowest_bin_khz`, 244 kHz) |
| `limit_pp_ps` | the same displacement, peak to peak |
| `loop_gain_mhz`, `loop_zero_mhz`, `loop_delay_ns`, `loop_fit_rms` | the linearised type-2 loop fitted to the measured H up to 62.5 MHz (below), and its misfit |
| `bandwidth_fit_mhz` | −3 dB of that fitted loop, a check on `bandwidth_mhz` |
| `jitter_ring_ps`, `jitter_regulator_ps` | the phase noise bench's L(f) for the ring (thermal and flicker) and for the regulator, times \|1 − H\|² of the fitted loop, 10 kHz to 125 MHz |
| `jitter_rms_ps` | the root sum of squares of the three; printed only when the ring's part exists |
| `self_gap_pct`, `self_gap_recovery_pct` | R7: the model against itself from two delta-sigma start states (below), over the whole 120 cycles and up to the first zero crossing of either average |
| `steps`, `wall_s` | all transient steps of the bench, and its wall time |
| `cost:` lines, `deck_KIND_steps`, `deck_KIND_core_s`, `core_s` | the cost by deck kind: each kind's runs, steps, core-seconds and wall time, then the bench's core-seconds. The kinds are fit-tap, fit-ends, fit-dco, fit-divider, fit-detector; noise-start, noise-isf, noise-kvreg, noise-ac, noise-reg (the ring's phase noise); start (the dry runs), transfer, limit, self; relock |

The noise passes through 1 − H, which the measured H cannot give where H is near 1: its
estimate scatters by about 0.15 there, and a scatter of 0.15 on 1 − H at a few MHz
doubled the regulator's share in a first try (5.84 ps, against 2.59 ps from the same
run's H through the fitted loop, at tt). The bench
therefore fits the loop that a bang-bang detector, a proportional and integral filter
and the logic's latency make when linearised,

    H = G / (1 + G),   G(s) = 2π·gain·(s + 2π·zero)·e^(−s·delay) / s²,

to the complex H up to 62.5 MHz, by a grid over gain (1 to 200 MHz), zero (0.3 to 50 %
of gain) and delay (0 to 16 ns), then a finer grid about the best. A misfit over 0.35 rms
is refused. The fitted loop's 1 − H is used for the noise at every frequency.

`relock_ns` and the relock figures come from the relock runs (*Relock around the whole
logic*, below).

Every figure comes from the model, except the `fit_*` figures, which come from the
transistor runs.

## The loop bench's model run

The loop bench compares the model with the transistor loop on the response to the same
starting phase error at tt and ss (R7, D4), and at ff, where the in-lock run stands in,
on the response to a 25 ps reference step in lock (E1). It calls:

```
loop.run_fitted(params, folder, band, fine, fine_frac, tap, phase_start, cycles,
                f_start=None, force_gear=2, ratio=24, step=None, kind=None, start=None)
```

`params` is the fit (`fit.load(path)` or `fit.run(corner, folder)`). The run starts as
the transistor loop does: rst_n at 0.5 ns, the divider released after reference edge 3,
the logic forced into FORCE_GEAR from FINE + FINE_FRAC/64 at BAND, the same RTL by
d_cosim. Two dry runs to just past the release give the divider's natural phase (the
second with the reference already moved, since the logic's code update moves with the
reference edge and moves fb's first judged edge by about 2 ps for 0.3 ns), and the
reference is moved from the first judged edge on so that its fb-to-ref time is
PHASE_START. Give `f_start`, the transistor ring's measured frequency at that code (the
loop bench's `f_start_ghz`), to centre f00 on it; the other parameters stay as fitted.
TAP must be the fit's. `step=(K, S)` moves the reference S later from the Kth cycle after
the first judged one on: at ff the model starts as the in-lock run did (its start code
and the phase at its first judged edge) and takes the step 11 cycles later, at the same
cycle as the transistors, so both have settled into their own limit cycle first. A model
started at the step from the transistor integrator alone began a few ps off (F104).
`kind` names the run's cost by deck (its dry runs count as `start`). `start`, the
`start` another run returned from the same arguments but `cycles`, `jitter`, `step` and
the name, stands in for the dry runs: the model bench's transfer and limit runs share
one pair (`loop.natural_phase`).

It returns, from the first judged cycle on, `fb_to_ref`, `e`, `code`, `gear`, `lock`
and `t_ref`, and `phase_start`, `lock_cycle` (None if lock never rose), `lock_ppm` (the
32 cycles that raised lock, as the transistor bench takes it), `start` (the dry runs'
edge, natural phase, steps and wall time), `steps` and `wall_s` (the dry runs' only when
the run made them).

`measure.step_gap_pct(a, b, phase_start)` is the figure: the largest gap between the two
runs' 16-cycle moving averages of fb-to-ref, in % of the starting phase error. Windows
with a missing edge in either run are skipped; it refuses a start of 0 and runs shorter
than 16 cycles.

The self-agreement runs use this path. Both start from the same band, at the same
frequency (f_start) and the same 26 ps phase error. The second has its fine fraction
moved by 32/64, with f00 centred so that its frequency is the same, so only the
delta-sigma's accumulator pattern differs.

## Results

The model's figures are from the model; the `fit_*` figures are from transistor runs.
The logic was compiled from the committed `rtl/` (commit 41941c2, copied aside with
`git show`), because the working tree's `rtl/lartic_fac.sv` did not compile in Icarus at
the time ("This assignment requires an explicit cast", line 169).

Commands (run one after another, at most two ngspice processes each):

| Corner | Command |
|---|---|
| tt, fit | `python3 benches/model.py --corner tt_0p70_25c` (stopped after the fit, at the logic's compile) |
| tt, model | `python3 benches/model.py --corner tt_0p70_25c --fit <the fit above> --rtl <rtl of 41941c2>` |
| ss, fit and model | `python3 benches/model.py --corner ss_0p665_125c --rtl <rtl of 41941c2>` |
| ff, fit and model | `python3 benches/model.py --corner ff_0p735_m40c --rtl <rtl of 41941c2>` |

### Fit

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c |
|---|---|---|---|
| tap (five-tap numbering; the run had the four-tap regulator, whose tap k is tap k + 1) | 1 | 3 | 1 |
| N = 24: f00, vnom | 8.849 GHz, 0.50346 V | 7.650 GHz, 0.52350 V | 11.835 GHz, 0.53195 V |
| N = 24: kv, kv2 | 2.939 /V, −1.75 /V² | 2.304 /V, −1.56 /V² | 2.853 /V, −1.28 /V² |
| N = 24: kb, kf | 0.04321, 1.2532e-3 | 0.03469, 1.0055e-3 | 0.05506, 1.5952e-3 |
| N = 24: kbv, kfv | 0.0311, 8.92e-4 | 0.0205, 5.97e-4 | 0.0550, 1.51e-3 |
| N = 24: residual rms, max | 0.0051 %, 0.0119 % | 0.0050 %, 0.0106 % | 0.0102 %, 0.0303 % |
| N = 12: residual rms, max | 0.0029 %, 0.0073 % | 0.0018 %, 0.0039 % | 0.0058 %, 0.0155 % |
| vreg per vdd | 0.716 | 0.794 | 0.717 |
| t_div2, t_divp | 43.6 ps, 183.3 ps | 57.3 ps, 186.8 ps | 34.7 ps, 181.5 ps |
| flip, decision | −1.625 ps, 31.2 ps | −1.875 ps, 42.1 ps | −1.125 ps, 23.5 ps |
| steps, wall | 132 561, 281 s | 132 559, 261 s | 132 555, 344 s |

The detector's figures agree with the detector bench's (*lartic_bbpd*, results: flip
−1.625, −1.875 and −1.125 ps, decision 31.25, 42.09 and 23.55 ps).

### Model

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c | Limit |
|---|---|---|---|---|
| start: band, fine | 9, 68.5625 | 6, 66.4844 | 16, 57.3281 | |
| excitation_ps (rms) | 1.005 | 1.006 | 1.006 | |
| bandwidth_mhz | 23.84 | 18.57 | 20.01 | ≤ 25 |
| peaking_db | 2.42 | 1.66 | 2.39 | |
| fitted loop: gain, zero, delay, misfit | 8.13 MHz, 1.41 MHz, 10.4 ns, 0.157 | 7.76 MHz, 1.48 MHz, 10.1 ns, 0.148 | 8.51 MHz, 0.68 MHz, 10.7 ns, 0.179 | |
| bandwidth_fit_mhz | 19.29 | 18.02 | 20.35 | |
| jitter_limit_ps (limit_pp_ps) | 1.301 (4.96) | 1.164 (4.39) | 1.195 (4.75) | |
| jitter_ring_ps | 1.231 | 1.505 | 0.882 | |
| jitter_regulator_ps | 2.892 | 2.490 | 2.976 | |
| jitter_rms_ps | 3.402 | 3.133 | 3.326 | ≤ 5 (stretch 4) |
| self_gap_pct (whole 120 cycles) | 43.36 | 3.14 | 47.27 | R7: ≤ 5 |
| self_gap_recovery_pct (to the first crossing) | 6.91 (32 cycles) | 1.52 (32) | 9.86 (33) | |
| steps (all), wall_s | 6.46 M, 1374 s (fit not rerun) | 6.53 M, 1486 s | 6.62 M, 1544 s | about 15 min |

At tt the ring's phase noise runs took 140 226 steps and 518 s, the transfer run 4.29 M
model steps and 854 s, beside the noiseless run (1.67 M steps, 244 s) and the
self-agreement runs; with the fit (281 s) the bench is about 1650 s at tt. At ss it took
1486 s with the fit: phase noise 140 222 steps and 556 s, transfer 4.25 M steps and
666 s. The machine was shared with other work throughout.

The fitted loop's bandwidth is lower than the measured one (19.3 against 23.8 MHz at
tt): the continuous loop with one delay does not follow the sampled loop's H closely
near its crossing. The row takes the measured figure; the fitted loop serves only the
noise, where its 1 − H matters most well below the crossing.

Not run: the other temperature ends, N = 12 in the model, a second excitation
amplitude.

### The bench's cost

The Results above predate the divided output (and F71). The model bench at tt before and
after the divided output (`signoff sim signoff/lartic.toml model --corner tt_0p70_25c`,
runs of 2026-12-22; the run before at a heavier machine load):

| Run | Steps before | Steps after | Core-seconds after |
|---|---|---|---|
| transfer (16,640 cycles) | 1,209,080 | 380,414 | 58 |
| limit (1,280 cycles) | 94,240 | 29,786 | 4 |
| relock, cold and warm | 1,934,606 | 1,128,241 | 141 |
| the whole bench | 3,530,102 | 1,814,739 | 740 (1,806 before) |

In the run after, the fit took 294 core-seconds (above), the ring's phase noise 234
(noise-isf 224), the dry runs and the self-agreement runs 1. The transfer and limit runs
share one pair of dry runs (436 steps).

The old and the new model on the same fit at the same machine load:

| Run | Old model (core-s) | New model (core-s) |
|---|---|---|
| transfer | 200 | 81 |
| limit | 12 | 5.4 |
| relock | 200 | 215 |

The transfer and limit runs now take about 23 steps a reference cycle (about 74 before,
F114). Relock's steps fell by two fifths, but its core-seconds a reference cycle did not.

## Open items

- **R7's self-agreement fails at tt and ff.** From a 26 ps start the two delta-sigma start states
  follow each other closely at first (averages within 0.5 ps over the first 28 cycles),
  but the undershoot that follows (the slew gear is on from cycle 17) reaches −20.4 ps
  in one run and −27.5 ps in the other, and the averages part by up to 11.3 ps (43.4 % of
  the start) at cycle 46. Up to the averages' first zero crossing (cycle 32) the gap is
  6.9 %. At ff the gap is 47.3 % (9.9 % to the first crossing); at ss the whole run
  stays within 3.14 %. The gap comes from the loop logic's
  slew gear, which the model runs unchanged; the measure and the model were not changed
  for it.
- **The bench's time at ss and ff.** Before the step rules of F71 and the divided
  output it took 1486 s at ss and 1544 s at ff with the fit, on a shared machine. At tt
  it now takes 467 s of wall and 740 core-seconds (*The bench's cost*, above); ss and ff
  have not been run since.
- **The bandwidth is close to its limit at tt.** 23.84 MHz against 25 MHz with 1.0 ps
  rms of excitation; a bang-bang loop's bandwidth rises as the jitter it sees falls, so
  a quieter ring would raise it.
- The fit covers the codes near N = 12 and N = 24 only; ratios between take the nearer
  fit.

## Failures met on the model

| Symptom | Cause | Fix, and the run that shows it |
|---|---|---|
| The logic's outputs never moved (*Lartic design failures*, F16, F18) | `ivlng` maps a vector MSB first and passes nothing through a port wider than 32 bits | the instance lists `[din31 .. din0] [dout175 .. dout0]`; `rtl/lartic_cosim.sv` cuts dout into ports of ≤ 32 bits |
| div_rst released 1 ns after the ref edge (F17) | d_cosim's default output delay is 1 ns | `delay=20p` on the d_cosim model |
| Reference edges seen 5 ps late (F24) | the adc bridge sees a crossing only at a time point | a PWL corner just past mid-swing on each ramp |
| A second d_cosim instance failed (F25) | one `ivlng` a deck; Verilator beside it crashed ngspice | divider and detector as XSPICE primitives; the divider later moved into the DCO model (F114) |
| The first tt fit was refused: 0.20 % residual against 0.045 % | f is not linear in vreg, and the banks' shares move with the supply (the lines sit at vdd) | kv2, kbv and kfv in the equation: 0.012 % (`python3 benches/model.py --corner tt_0p70_25c`) |
| The model started 1.85 ps off the asked phase error (−17.90 for −19.75 ps) | the logic's code update moves with the shifted reference edge, and moves fb's first judged edge with it | a second dry run with the reference moved: −19.750 ps |
| The first bandwidth estimate was 19.4 MHz, with \|H\| back above −3 dB at 20.5 and 22.5 MHz | 1 MHz bins of a 4352-cycle run scatter by ±3 dB, since the loop's own jitter (1.27 ps) is as large as the excitation | 128-cycle segments, a 3-bin mean and the last fall: 23.65 MHz, and 24.1 to 24.9 MHz on either three quarters of the same run |
| The regulator's share came out 5.84 ps at tt | 1 − H from the measured H scatters by about 0.15 where H is near 1 | 1 − H of the loop fitted to H: 2.59 ps from the same run |
| Reference edges past 10 µs would sit on a 1 ps grid | the PWL's times were written with 7 significant digits | 10 digits |
| About 74 steps a reference cycle in lock (F114) | the DCO took a step at every half cycle so that the XSPICE divider could count it | the DCO model outputs the divided edge, counting from the divider's release by the divider's rule: limit run 29,786 steps against 94,240 (run of 2026-12-22 at tt) |
| With the divided output, the logic flagged a slip every other cycle (F115) | d_cosim takes an input edge only at the end of the step that holds it, and steps now ran up to 1 ns | a step lands just past fb's arrival at the logic, approached in halves so that no step is rejected |
| The steps doubled at the reference's time point (F116) | fb arrives just after the point 1 fs past each reference rise (F72), and each step cut there was rejected | the point moves to 5 ps after the rise |
| The phase misplaced by up to 0.13 cycles across a band ramp (F117) | the bridge's 32-LSB band ramp ends on no time point | steps capped at 1 ps while band is between whole codes |
| An edge counted just before the release rose up to 3.5 ps late (F118) | the release could land anywhere in the step across the reset's fall | the reset reaches half level 2 ps before it falls; the divided phase runs 3.5 ps late, taken off fb's digital delay (`test_dco_lines_count_from_the_release`) |

## Relock around the whole logic (model/ctrl_loop.py)

This run closes the model loop around the whole logic, `rtl/lartic_ctrl.sv`, from reset.
The sequencer chooses the tap, the band search fills the table for all seven ratios, and
then a small bus master writes RATIO every 320 reference cycles, through all 42 ordered
ratio steps. You get `relock_ns`, the worst relock over every step and both paths.

### Design

| Part | What it is |
|---|---|
| `model/lartic_model_ctrl.sv` | the d_cosim top: `lartic_ctrl` and a bus master that plays a list of register writes (`bus_writes.hex`, read by `$readmemh`) at given reference cycles, and reads STATUS on every idle cycle. Ports: `din[7:0]` = {q[3:0], rst_n, fb, early, ref}; `dout1[63:32]`, `dout0[31:0]` (at most 32 bits a port, for Icarus's shim) |
| DCO | `model/lartic_dco.va` by `loop.dco_lines`, band, the binary delta-sigma code (`code_o`) and M (`m_o`) summed into volts from dac_bridges |
| Regulator | ideal: vreg of the tap that `vtrim_o[2:0]` selects (0..4), from the fit's power-up run at the corner; with `reg_en_o` low, or at a code the regulator never takes (5..7), the DCO runs at a tenth of f00, since its equation has no stopped ring. A run in which the logic drives 5..7 fails. `vtrim_o` is `dout0[24:22]`, then `reg_en_o`, `bypass_o`, `mon_en_o`, `mon_clr_o` at bits 25 to 28 |
| Feedback divider | the DCO model's fb output (*The divided output*, above): ÷2, then ÷M from `m_o` (M = 6..12, high floor(M/2) of M, the first counted DCO edge after the release raises fb), cleared by `div_rst_o` |
| Detector | `model/loop.py`'s ideal detector, 100 ps decision delay |
| Monitor front end | XSPICE `d_jkff` ÷2 with J = K = `mon_en_o`, then a 4-bit ripple counter of `d_tff`s, each bit clocked by the one before falling; both cleared by `mon_clr_o`; q[3:0] go into the logic. The DCO's own output takes a step at each edge only while `mon_en_o` or `mon_clr_o` is high (its `mon` input) |
| `model/ctrl_loop.py` | writes the write list and the deck, runs ngspice, reads the VCD and measures each step |
| `tests/model/test_ctrl_loop.py` | known and wrong data for the relock measure, the schedule, the DCO figures and the wrapper's ports; the deck's fitted delays and its DCO and monitor lines |

The bus master reads one 48-bit entry at a time, {op[3:0], cycle[23:0], addr[3:0],
data[15:0]}. Op 1 writes data to addr when the cycle count reaches cycle. Op 2 waits
until STATUS reports the search done, then restarts the count. Op 0 raises `done` at its
cycle, and the run ends there.

The two model choices that differ from the chip are these. The wrapper sets
`REG_WAIT` = 16 cycles in place of 10,000, because the ideal regulator has no reference
filter to settle; the settling state then lasts as long as the band step's three windows
(about 830 cycles), which the chip counts inside its wait. That spares about 37 us of
simulated time a run. The DCO's `tres` is 0.1 ps, as
in the rest of the model.

### DCO figures from the fit

The model bench's fit at the corner holds two DCO sets, near N = 24 and near N = 12. The
relock run needs one set for every ratio, so `ctrl_loop.dco_from_fit` builds it: f00 and
kb so that 1/f, linear in band, passes through both sets' f at their middle band and fine
64; kf the mean of the two sets' period per fine unit; kv and kv2 from band 0, fine 0 at
the five taps of the fit's power-up run; vreg per tap from that run. The fit's divider
delays go into fb's delay after the DCO model, its flip and decision time into the
detector. The one set stays within 0.008 % (tt), 0.009 % (ss) and 0.022 % (ff) of both
fit sets at their codes (`relock_dco_dev_pct`). A fit that lacks a set, or whose power-up
run would make the model choose another tap, is refused.

### How relock is measured

Each run chains its steps after one band search. The cold run leaves CTRL.warm at 0,
locks at N = 24, then makes the 42 steps along one Euler tour of the ratios. The warm
run sets CTRL.warm, visits every ratio once (cold steps, as no ratio has a kept code yet),
then makes the 42 steps, each to a ratio with a kept code.

A step's relock time runs from the reference edge at which lartic_ctrl takes the RATIO
write to the first cycle from which lock stays asserted, and the frequency error of fb
over the 32-cycle window ending at each cycle stays within 500 ppm, up to the next write.
Lock must hold for at least 32 cycles before that write. A step that never meets this
is printed as "never relocked within 288 cycles", and then `relock_ns` is not printed.
Neither is it when the run ends with STATUS.bad_write set or a band failed, or when `m_o`
shows a write was refused.

### Running it

The model bench runs relock after its other runs. To run it alone, fit first:

```
make model CORNER=tt_0p70_25c
make relock CORNER=tt_0p70_25c
python3 model/ctrl_loop.py --corner tt_0p70_25c --analyse --label tt_0p70_25c
python3 -m pytest -q tests/model/test_ctrl_loop.py
```

`make relock` runs the cold and the warm run side by side from the fit in
`build/run/model/dev/<corner>/fit.json`. You get `relock_cold_ns`, `relock_warm_ns`,
their medians and `relock_ns`, with the step that gave each, its gear entries and the lag
of fb at the divider's release. Every step's time is in `relock_steps.csv`. `--analyse`
reads a finished run back without simulating.

### Results

From the model bench with the CI run's fits (`python3 benches/model.py --corner C --fit
FIT --no-ring`, 2026-12-21); the CI figures are in the README.

| Figure | tt, 0.70 V, 25 C | ss, 0.665 V, 125 C | ff, 0.735 V, -40 C |
|---|---|---|---|
| relock_ns (limit 1000) | 596.0 | 592.0 | 608.0 |
| worst cold step | 580.0, 18 → 20 | 572.0, 14 → 20 | 604.0, 12 → 14 |
| worst warm step | 596.0, 16 → 18 | 592.0, 24 → 16 | 608.0, 24 → 20 |
| relock steps, wall time | 1,910,666; 396 s | 2,019,775; 176 s | 1,981,264; 269 s |

Every step relocked, in 117 to 152 cycles; no band failed and no write was refused. At
the divider's release fb lags ref by one DCO period of the new ratio, because the logic
releases the divider 20 ps after the reference edge and the ÷2 misses that DCO edge; the
upper acquisition step (Kp 32 units) takes it in about 7 cycles. The warm path is no faster
than the cold one: the ladder's steps, not the start, set the time (about 24, 20, 21 and 21
cycles, then about 36 to lock). An earlier run gave 1,048 ns at tt; its compiled logic
predated the ladder (F80).

### Cost

A cold run is about 17,300 reference cycles (69 us) and a warm run about 19,000 (76 us).
The DCO model steps on fb's edges and, while the monitor counts, on its own output's
(*Time steps*, above). At tt the cold run took 574,078 steps and the warm run 624,526,
about 31 a reference cycle, and both side by side 127 core-seconds (run of 2026-12-23,
`signoff sim signoff/lartic.toml model --corner tt_0p70_25c`; the search ends 4,105
cycles after reset). The band step's windows before the tap add about 830 cycles and
32,000 steps a run, 3 % of the bench's steps. Before the DCO output the
divided edge, at about three steps a DCO cycle (F71), they took 925,336 and 1,009,270
(the run before the change, the same day). On the same fit at the same machine load the
old model took 200 core-seconds for the two runs and the new one 215: the steps fell,
the core-seconds did not. The worst step moves with sub-picosecond numerical detail (F74):
with the typed-in DCO figures of the dco bench, a 0.22 ps shift of the logic's
clock-to-out moved it from 217 to 258 cycles.

Not run in the model: vdd or temperature moved since the search (R6). The logic bench's
`relock_after_move` case runs such moves, across the whole supply and temperature range,
around the model's equations.
