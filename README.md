# Lartic

Lartic is a per-tile clock generator IP for a many-tile accelerator on ASAP7: a bang-bang
digital PLL that multiplies a 250 MHz reference by an even ratio N = 12..24 (3.0..6.0 GHz)
into a 20 fF clock root, with an on-chip frequency monitor so that each tile can prove its
own clock. It is a pre-layout design on the kit's predictive models.

The analog blocks are hand-written SPICE on the kit's FinFETs; the logic is
SystemVerilog behind a small register bus, run inside ngspice by d_cosim. The whole loop
runs on transistors at N = 24 and locks at the typical and slow corners; at the fast
corner, where the whole loop takes over 30 min, ten cycles in lock on transistors and the
model's settling run stand in for it. The logic passes its self-checking bench around the
model; the model, fitted at each corner from its own transistor runs, gives relock, the
loop's bandwidth and jitter, and follows the transistor loop within 8 %. The supply and
monitor benches, model agreement at the fast corner and the flow are still open, and
`signoff/pending` lists every open row, part and case with its best figure. Only
`SIGNOFF PASS` is a sign-off.

## Block diagram

```
 ref 250M ───────────────┬──────────────────────────────────────────────────┐
             ┌─────────┐ │ early  ┌──────────── logic (ref domain, rtl/) ───┴─────────┐
 fb, fbb ───►│ bbpd    ├─┼───────►│ seq · bandsearch · fac · lf+ΔΣ · lockdet · mon · regs│
             │StrongARM│ │  fb ──►└─┬vtrim[1:0]─┬band[5:0]─┬fine[127:0]─┬m[3:0],div_rst┘
             └─────────┘ │          │            │          │            │
 vdd 0.7 ─► reg (FVF, tapped RC ref)─vreg─► dco (3-stage ring) ──► buf ──► clk_root (20 fF)
                         │                    band + fine banks     │ tap (full swing, vdd)
                         │                            ┌─────────────┴──────────┐
                         │               div2 → divp ÷M (M = N/2)     div2 (en) → ripple4 → q[3:0]
 fb, fbb ◄───────────────┴───────────────────┘                      (monitor front end)
```

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block: `lartic_reg`, `lartic_dco`, `lartic_buf`, `lartic_div2`, `lartic_divp`, `lartic_bbpd`, `lartic_ripple4`; `lartic_pll.sp` is the top the benches include |
| `rtl/` | the logic: `lartic_ctrl` (top), `lartic_regs` (register map), `lartic_seq` (start-up), `lartic_bandsearch`, `lartic_mon` (frequency monitor), `lartic_lf` (gear-shifted PI filter, delta-sigma, thermometer, band hop), `lartic_fac` (gear ladder, slip detector, slew and forced gears), `lartic_lockdet`; `lartic_loop` and `lartic_cosim`, the loop alone for the transistor loop and the model |
| `model/` | the behavioural loop in ngspice (a Verilog-A DCO, XSPICE dividers and detector, the RTL by d_cosim), its fit (`fit.py`), the ring's phase noise from the ISF (`ring_noise.py`), and the loop around the whole logic (`ctrl_loop.py`) |
| `benches/` | the signoff benches (`dco.py`, `transistor_loop.py`, `model.py`, `logic.py` with the C++ bench in `logic/`), the phase-noise bench (`phase_noise.py`) and block benches (`reg.py`, `divider.py`, `ripple.py`, `bbpd.py`), each writing plain ngspice decks into its run folder |
| `signoff/` | `lartic.toml` (cells and benches), `lartic.limits.toml` (the locked limits, an equal copy), `pending` (what is not met or not built yet) |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `blocks/` (one note a block), `plots/` |

## Results

The figures below are from the CI run of 2026-12-21 on a clean clone of commit 40690c1
(`.ci/run`, that is `make check`: the tests, then `signoff run signoff/lartic.toml`;
verdict SIGNOFF OPEN, every failing item on `signoff/pending`; `.ci/run` took 2,531 s on 8
cores), unless a row names another run. Each limit is the specification's row; "arch."
marks a block budget of the architecture. Each row says whether it comes from the
schematic (transistors), the model or the RTL.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Highest frequency, band 0 fine 0, with the tap the sequencer chooses (range_high) | 6.75 GHz worst | >= 6.0 | ss, 125 C | dco bench, schematic |
| Lowest frequency, band 63 fine 128 (range_low) | 2.64 GHz worst | <= 3.0 | ss, -40 C | dco bench, schematic |
| Least band overlap (band_overlap) | 0.69 | >= 0.25 | ff, 125 C | dco bench, schematic |
| Fine unit at 6 GHz | 0.081..0.0925 % | <= 0.09 (arch.) | ss 125 C worst | dco bench; unmet at ss 125 C |
| Closed loop at N = 24, forced tracking from the trimmed code (lock_typical, lock) | lock at cycle 50 after the release, 21.2 ppm over the window that raised it; start -23.0 ps | <= 500 ppm with lock | tt | loop bench, schematic |
| The same (lock) | cycle 48, 86.3 ppm; start -26.3 ps | <= 500 ppm with lock | ss | loop bench, schematic |
| The same (lock): the two runs that stand in | 102.1 ppm over the model's lock window (model start -26.0 ps) | <= 500 ppm with lock | ff | loop bench: the model's settling run (lock_ppm) and ten cycles on transistors started in lock (24 counts in 10 of 10, correction sign right in 10 of 10) |
| Whole-loop power at 6 GHz (power) | 0.627 mW | <= 30 mW | tt | loop bench, lock window |
| Reference spur at the root (ref_spur) | -75.2 / -71.3 / -56.3 dBc | <= -30 dBc | tt / ss / ff | loop bench, lock window (ff: the ten in-lock cycles) |
| Model against transistors, 16-cycle mean of fb-to-ref from the starting phase error (model_agreement) | 8.0 / 6.4 % | <= 20 % | tt / ss | loop bench, model fed the transistor loop's vreg; ff has no transistor step response (signoff/pending) |
| Loop bench cost, trim and model run included | 1,873 / 1,593 / 1,115 s | <= 25 min (arch.) | tt / ss / ff | loop bench; unmet (signoff/pending) |
| Relock from stored codes, worst of 42 ratio steps, cold and warm (relock) | 584 / 576 / 604 ns | <= 1,000 ns | tt / ss / ff | model bench, model around the whole logic |
| Tracking bandwidth, -3 dB of the jitter transfer (bandwidth) | 19.25 / 17.63 / 21.69 MHz | <= 25 MHz | tt / ss / ff | model bench, 1 ps rms white reference jitter, 16,384 cycles |
| Integrated random jitter at 6 GHz, 10 kHz..125 MHz (jitter) | 3.51 / 3.25 / 3.72 ps rms | <= 5 (stretch 4) | tt / ss / ff | model bench: estimate from the ISF and .noise through the fitted loop |
| Of which ring, regulator, limit cycle and delta-sigma | 1.20, 3.11, 1.07 ps rms | ring <= 2.5 (arch.) | tt | model bench; the regulator's share is over the ring's budget (signoff/pending) |
| Model against itself from two delta-sigma start states | 6.13 / 5.81 / 6.57 % | <= 5 % (design review R7) | tt / ss / ff | model bench; unmet |
| Logic bench failures (logic) | 0 | 0 | parameter sets of tt, ss, ff | logic bench, RTL |
| Ratio whose search must fail, flagged and refused (band_search_fail) | 1 | 1 | | logic bench, RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | Icarus reset test of lartic_ctrl |
| Duty error at the root (duty, stretch) | 1.38 % worst of the row's runs | <= 5 | ss | dco bench |
| Regulator PSRR at 100 MHz | 33.7 dB | >= 33 (arch.) | ss, trough | `python3 benches/reg.py psrr` |
| Detector offset, 3 sigma | 1.72 ps | <= 2 (arch.) | tt, 25 seeds | `python3 benches/bbpd.py --only seeds` |
| Detector decision time | 42 ps worst | <= 150 (arch.) | ss | `python3 benches/bbpd.py --only timing,meta` |
| Divider out/outb skew | 2.04 ps worst | <= 3 (arch.) | ss | `python3 benches/divider.py --only chain` |
| Monitor counter hold, stopped | >= 60 ns | >= 20 (arch.) | ss 125 C, ff 0.735 V 125 C | `python3 benches/ripple.py` |
| Lock within 64 cycles of entering tracking (RTL) | 61 cycles worst | 64 (design review D1) | 64 fractions, N = 12 and 24 | `make -f tests/rtl/rtl.mk test` |
| Recovery from a 25 ps reference step in tracking (RTL) | back in the swing after 34 cycles, overshoot 9.55 ps | 48 cycles, 7.5 ps | N = 24 | `make -f tests/rtl/rtl.mk test`; the overshoot is unmet (signoff/pending) |

The rows not listed (supply jitter, the monitor rows and the flow) have no bench yet;
`signoff/pending` says so row by row. `doc/plots/lock_transient_tt.png` shows a tt loop run
(run tt5 of 2026-12-20, which aimed the start at 22 ps and locked at cycle 61),
`doc/plots/dco_tuning.png` the DCO's tuning curves and `doc/plots/phase_noise_tt.png` the
phase noise by source.

## Commands

```
make loop     # the typical closed loop on transistors at N = 24: trims, locks, prints its figures
make check    # the tests (pytest, Verilator, d_cosim smoke), then signoff over every corner; CI runs this
```

While you design, these run one bench (CORNER=ss_0p665_125c and so on picks the corner):

| Command | What it runs |
|---|---|
| `make dco CORNER=ss_0p665_125c TEMP=-40` | one dco bench point |
| `make logic` | the logic bench and its reset test (about a minute) |
| `make model` | the model bench: fit, jitter transfer, jitter estimate, relock over all 42 ratio steps (about 15 min) |
| `make noise` | the ring's and regulator's phase noise from the ISF and .noise (about 8 min) |
| `make relock` | relock alone, from the fit that `make model` left (about 5 min) |
| `python3 benches/transistor_loop.py --corner C --inlock` | the two runs that stand in for the whole loop (as at ff): ten cycles on transistors started in lock (count, correction sign, power, spur) and the model's settling run |
| `python3 benches/reg.py`, `divider.py`, `ripple.py`, `bbpd.py` | the block benches |

The loop bench prints its progress (simulated time, wall time and the lock level) every
reference cycle, and each stage's steps, wall time and ms a step.

## Tools it needs

- `signoff`, the project's sign-off command, on this machine's PATH: `make check` ends
  with `signoff run signoff/lartic.toml`. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
  `signoff/pending`.
- ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Verilator,
  OpenVAF, Yosys, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models and their OSDI
  build).
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts
  them in `build/venv`).
