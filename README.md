# Lartic

Lartic is a per-tile clock generator IP for a many-tile accelerator on ASAP7: a bang-bang
digital PLL that multiplies a 250 MHz reference by an even ratio N = 12..24 (3.0..6.0 GHz)
into a 20 fF clock root, with an on-chip frequency monitor so that each tile can prove its
own clock. It is a pre-layout design on the kit's predictive models.

The analog blocks are hand-written SPICE on the kit's FinFETs; the logic is
SystemVerilog behind a small register bus, run inside ngspice by d_cosim. The whole loop
runs on transistors at N = 24, locks at the typical and slow corners, and then counts a
32-cycle monitor window in lock, which reads 16 N; at the fast corner, where the whole loop
takes over 30 min, cycles in lock on transistors (with that window and a 25 ps reference
step) and the model's settling run stand in for it. The logic passes its self-checking
bench around the model; the model, fitted at each corner from its own transistor runs,
gives relock, the loop's bandwidth and jitter, and follows the transistor loop within
14.1 % at every corner. The DCO's
capacitors switch on with their line at ground, so a ripple on the tile supply reaches the
ring only through the regulator, the buffer and the lines' off level: at the three
corners' own points the supply bench holds supply-induced jitter to 3.36 ps pp against 10.
At fast silicon, 0.735 V and 125 C (a crossing the ranges allow) it is higher, 6.86 ps pp:
within the limit, over the 6 ps pp stretch target. The monitor flags a 1 % offset and
stays quiet at the locked code at every corner. The band table follows a supply and
temperature move across the whole ranges, and every ratio step then relocks within 1 us
in the logic bench. A 35 mV supply step still costs lock for up to 2,250 cycles there (a
supply ramp no longer does), the flow is still open, and `signoff/pending` lists every
open row, part and case with its best figure.
Only `SIGNOFF PASS` is a sign-off.

## Block diagram

```
 ref 250M ───────────────┬──────────────────────────────────────────────────┐
             ┌─────────┐ │ early  ┌──────────── logic (ref domain, rtl/) ───┴─────────┐
 fb, fbb ───►│ bbpd    ├─┼───────►│ seq · bandsearch · fac · lf+ΔΣ · lockdet · mon · regs│
             │StrongARM│ │  fb ──►└─┬vtrim[2:0]─┬band[5:0]─┬fine[127:0]─┬m[3:0],div_rst┘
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
| `rtl/` | the logic: `lartic_ctrl` (top), `lartic_regs` (register map), `lartic_seq` (start-up), `lartic_bandstep` (the band step, measured once at power-up), `lartic_bandsearch`, `lartic_mon` (frequency monitor), `lartic_lf` (gear-shifted PI filter, delta-sigma, thermometer, band hop), `lartic_fac` (gear ladder, slip detector, slew and forced gears), `lartic_lockdet`; `lartic_loop` and `lartic_cosim`, the loop alone for the transistor loop and the model |
| `model/` | the behavioural loop in ngspice (a Verilog-A DCO, XSPICE dividers and detector, the RTL by d_cosim), its fit (`fit.py`), the ring's phase noise from the ISF (`ring_noise.py`), and the loop around the whole logic (`ctrl_loop.py`) |
| `benches/` | the signoff benches (`dco.py`, `supply.py`, `monitor.py` with its d_cosim wrapper `monitor_cosim.sv` and the window reader `monitor_logic.py`, `transistor_loop.py` with `loop_cosim.sv`, the loop's logic and lartic_mon in one d_cosim wrapper, `model.py`, `logic.py` with the C++ bench in `logic/`), the mismatch copies of the cells (`mismatch.py`), the phase-noise bench (`phase_noise.py`), the drive bench (`drive.py`: a band hop and a supply step on transistors) and block benches (`reg.py`, `divider.py`, `ripple.py`, `bbpd.py`), each writing plain ngspice decks into its run folder |
| `signoff/` | `lartic.toml` (cells and benches), `lartic.limits.toml` (the locked limits, an equal copy), `pending` (what is not met or not built yet) |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `blocks/` (one note a block), `plots/` |

## Results

The rows that name the CI run of commit 4307d83 (2026-12-23, a clean clone, `.ci/run` with
an empty HOME, that is `make check`: the tests, then `signoff run signoff/lartic.toml`;
exit 0, SIGNOFF OPEN: 18 of 21 rows met, the three flow rows pending) come from it. Its
transistor figures equal those of the CI run of commit 0dfcc16 to the digit; the model's
relock moved by up to 16 ns, within its noise. The CI run of commit e207e78 gave every
signoff figure again to the digit. Other rows name their runs. Each limit is
the specification's row; "arch." marks a block budget of the architecture. Each row says
whether it comes from the schematic (transistors), the model or the RTL.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Highest frequency, band 0 fine 0, with the tap the sequencer chooses (range_high) | 6.53 GHz worst | >= 6.0 | ss, 125 C | dco bench, schematic, five taps (CI run of commit 4307d83) |
| Lowest frequency, band 63 fine 128 (range_low) | 2.61 GHz worst | <= 3.0 | ff, -40 C | dco bench, schematic (CI run of commit 4307d83) |
| Least band overlap (band_overlap) | 0.687 | >= 0.25 | ff, 125 C | dco bench, schematic (CI run of commit 4307d83) |
| Supply-induced jitter at fast silicon, 0.735 V, 125 C | 6.86 ps pp | <= 10 (stretch 6) | ff process, 0.735 V, 125 C | supply bench at that point, the tap chosen there at power-up (tap 0, band 13, fine 48), schematic; `SIGNOFF_TEMP=125 python3 benches/supply.py --corner ff_0p735_m40c`, run of 2026-12-23, outside CI; over the stretch target (signoff/pending) |
| Fine span at 3 GHz; fine unit at 6 GHz | 4.76..5.82 %; 0.0778..0.0906 % | >= 3.7; <= 0.09 (arch.) | six points | dco bench, schematic (CI run of commit 4307d83); the unit is over its budget at ss 125 C (signoff/pending) |
| Supply-induced jitter, 20 mV peak at 100 MHz on the tile supply (supply_jitter) | 1.94 / 3.36 / 1.11 ps pp | <= 10 (stretch 6) | tt / ss / ff | supply bench, schematic, every line through kit inverters (CI run of commit 4307d83) |
| Of which regulator and ring, buffer, line drivers | 1.51, 1.10, 0.61 / 2.27, 1.82, 0.73 / 1.22, 0.64, 0.58 ps pp | 5, 3 (arch.) | tt / ss / ff | `make supply-split`, one run each with the ripple on that path alone (tt: run of 2026-12-22; ss, ff: the CI run of commit 387644a) |
| Closed loop at N = 24, forced tracking from the trimmed code (lock_typical, lock) | lock at cycle 49 after the release, 74.8 ppm over the window that raised it; start -23.8 ps | <= 500 ppm with lock | tt | loop bench, schematic, tap 0 (0.68), band 8 (CI run of commit 4307d83) |
| The same (lock) | cycle 49, 89.8 ppm; start -24.0 ps | <= 500 ppm with lock | ss | loop bench, schematic (CI run of commit 4307d83) |
| The same (lock): the two runs that stand in | 91.3 ppm over the model's lock window | <= 500 ppm with lock | ff | loop bench: the model's settling run and ten cycles on transistors started in lock (CI run of commit 4307d83) |
| Monitor reading in lock, W = 32, minus 16 N (monitor_lock) | 384 - 384 = 0 at every corner | <= 1 count | tt / ss / ff | loop bench: the monitor's window once lock is asserted (ff: in the in-lock run, the gear forced, with the 25 ps step inside it; CI run of commit 4307d83) |
| In-lock swing and frequency error, fb-to-ref over the monitor's window | 4.10 / 4.27 ps pp, 6.9 / 10.0 ppm; ff 2.71 ps pp, 10.6 ppm over the ten judged cycles | | tt / ss / ff | loop bench (CI run of commit 4307d83) |
| Whole-loop power at 6 GHz (power) | 0.573 mW | <= 30 mW | tt | loop bench, the monitor's window in lock (0.515 mW at ss, 0.834 mW at ff over the ten in-lock cycles; CI run of commit 4307d83) |
| Reference spur at the root (ref_spur) | -78.7 / -75.2 / -58.4 dBc | <= -30 dBc | tt / ss / ff | loop bench (CI run of commit 4307d83) |
| Model against transistors, 16-cycle mean of fb-to-ref (model_agreement) | 6.6 / 8.2 / 5.7 % | <= 20 % | tt / ss / ff | loop bench (CI run of commit 4307d83); kv at the trimmed band and code 2.58 / 1.90 / 1.95 /V against 3.26 / 2.30 / 3.11 at band 0. At N = 12, tt, outside CI (run n12 of 2026-12-22, four taps): 7.8 % |
| Loop bench wall time, trim and model run included | 1,027 / 942 / 1,041 s | <= 25 min (arch.) | tt / ss / ff | loop bench, eight benches' runs at once (CI run of commit 4307d83); 2,425 / 2,192 / 2,452 s in that of 0dfcc16 on another machine (signoff/pending) |
| Relock from stored codes, worst of 42 ratio steps, cold and warm (relock) | 596 / 604 / 604 ns | <= 1,000 ns | tt / ss / ff | model bench, model around the whole logic (CI run of commit 4307d83) |
| Relock after the supply and temperature moved across their ranges since the search, all 42 steps twice from four DCO/2 phases | 0 of 688 writes miss; worst 154 / 177 / 181 cycles | lock held at 1 us (250 cycles), < 500 ppm | tt / ss / ff parameter sets | logic bench `relock_after_move`, RTL, run of 2026-12-23 |
| Tracking bandwidth, -3 dB of the jitter transfer (bandwidth) | 20.11 / 19.90 / 19.42 MHz | <= 25 MHz | tt / ss / ff | model bench, 1 ps rms white reference jitter, 16,384 cycles (CI run of commit 4307d83) |
| Integrated random jitter at 6 GHz, 10 kHz..125 MHz (jitter) | 1.97 / 1.99 / 2.47 ps rms | <= 5 (stretch 4) | tt / ss / ff | model bench: estimate from the ISF and .noise through the fitted loop (CI run of commit 4307d83) |
| Of which ring, regulator, limit cycle and delta-sigma | 1.36, 0.96, 1.05 ps rms | ring and regulator <= 2.5 (arch.) | tt | model bench (CI run of commit 4307d83) |
| Model against itself from two delta-sigma start states | 5.08 / 4.40 / 3.27 % | <= 5 % (design review R7) | tt / ss / ff | model bench (CI run of commit 4307d83); unmet at tt |
| Logic bench failures (logic) | 0, with the 35 mV vdd step cases listed (signoff/pending) | 0 | parameter sets of tt, ss, ff | logic bench, RTL (CI run of commit 4307d83) |
| Cycles unlocked after 35 mV on vdd, every even N | ramps over 10 us: 0; steps: 381..2,158 / 173..1,298 / 1,064..2,250 | <= 250 (design review E2) | tt / ss / ff parameter sets | logic bench, RTL, with the drive bench's supply paths in the plant, run of 2026-12-23; the steps unmet (signoff/pending) |
| Ratio whose search must fail, flagged and refused (band_search_fail) | 1 | 1 | | logic bench, RTL (CI run of commit 4307d83) |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | Icarus reset test of lartic_ctrl (CI run of commit 4307d83) |
| Duty error at the root (duty, stretch) | 4.83 / 2.78 / 6.84 % | <= 5 | tt / ss / ff, own points | dco bench (CI run of commit 4307d83); unmet at ff (F90) |
| Regulator PSRR at 100 MHz | 33.48 dB | >= 33 (arch.) | ss, trough | `python3 benches/reg.py psrr`, run of 2026-12-23 (headroom 0.0983 V against 0.1, signoff/pending) |
| Detector offset, 3 sigma | 1.72 ps | <= 2 (arch.) | tt, 25 seeds | `python3 benches/bbpd.py --only seeds` |
| Detector decision time | 42 ps worst | <= 150 (arch.) | ss | `python3 benches/bbpd.py --only timing,meta` |
| Divider out/outb skew | 2.04 ps worst | <= 3 (arch.) | ss | `python3 benches/divider.py --only chain` |
| Monitor self-test, W = 64, T = 2: fine offsets worth +1 % and -1 % missed (monitor_flag) | 0 of 12; offsets measured on the tap +1.008..+1.046 % and -0.997..-1.041 % (-0.997 % at ff N = 24 and -0.999 % at ss N = 12: the trim's corrected curve, signoff/pending P24) | 0 | tt, ss, ff at N = 12 and 24 | monitor bench: the tap on transistors at each code, then the front end on transistors and lartic_mon by d_cosim counting its copy (CI run of commit 4307d83) |
| Flags at the locked code (monitor_quiet) | 0 of 6 windows, 0 of 4 mismatch seeds (tt, N = 24), 0 at ff 0.735 V 125 C (N = 12) | 0 | every corner and ratio | monitor bench, same run |
| Monitor reading against the frequency measured on the tap | within 0.84 counts | | every monitor run | monitor bench, same run |
| Band 0, fine 0 counted through the front end (16 cycles, design review E5) | 11.27 GHz read within 0.33; 8.42 GHz within 0.63; 7.94 GHz within 0.18 | | ff / tt / ss, N = 24 runs | monitor bench, same run |
| Monitor counter: count at bit 0's top rate; stopped hold over mismatch | 0 errors of 32 at 6.5 GHz (ff -40 C) and 4.5 GHz (ss 125 C); 0 of 320 over seeds 1..10, every held node within 0.39 mV of its rail, for the whole 25 ns | >= 20 ns (arch.) | ff 0.735 V 125 C, ss 125 C | `python3 benches/ripple.py --rate ... --seeds 10` (dividers' block note) |
| DCO range over mismatch, 32 seeds | f_high >= 7.266 GHz, f_low <= 2.708 GHz, overlap >= 0.622 | | tt 25 C | dco bench's seeds at the typical corner's own point (CI run of commit 4307d83); the range seeds' short set at their own taps: f_high 6.161 GHz (ss 125 C, seed 16), f_low 2.940 GHz (ff -40 C) and 2.860 GHz (tt -40 C) |
| Lock within 64 cycles of entering tracking (RTL) | 61 cycles worst | 64 (design review D1) | 64 fractions, N = 12 and 24 | `make -f tests/rtl/rtl.mk test` (CI run of commit 4307d83) |
| Recovery from a 25 ps reference step in tracking (RTL) | back in the swing after 34 cycles, overshoot 9.55 ps | 48 cycles, 7.5 ps | N = 24 | `make -f tests/rtl/rtl.mk test` (same run); the overshoot is unmet (signoff/pending) |
| Band step measured at power-up, against the chip model's | 2.0 % off worst | 5 % (the drift move's need) | four DCO models | `make -f tests/rtl/rtl.mk test` (same run) |

The rows not listed (the flow's) have no bench yet; `signoff/pending` says so row by row. `doc/plots/supply_tie_tt.png` shows the supply bench's TIE at tt (a run
of commit 5b38c12 with the bank before its last resize: 1.50 ps pp),
`doc/plots/lock_transient_tt.png` a tt loop run (run tt5 of 2026-12-20, which aimed the
start at 22 ps and locked at cycle 61), `doc/plots/dco_tuning.png` the DCO's tuning curves
and `doc/plots/phase_noise_tt.png` the phase noise by source (an earlier run with the pmos
bank).

### What CI costs

Each bench, the block benches too, prints its core-seconds (`core_s`) as its last figure,
and its ngspice runs' steps and core-seconds by deck kind (`cost:` lines and
`deck_KIND_core_s`); `make check` ends with `benches/cost.py`, which tables them by bench
against a budget and by deck. Every transistor deck but the mismatch seeds' simulates the
DCO's 128 fine units merged (the DCO's block note says how). The CI run of commit e207e78
(its spec group took 1,377 s on 8 cores, `make check` 1,495 s, the whole `.ci/run` 1,511 s,
25 min, against 45 min asked; the CI run of commit 4307d83 on the same machine took 9,021
core-seconds and 26 min):

| Bench | Runs | Core-seconds | Budget | CI run of 0dfcc16 | Largest decks |
|---|---|---|---|---|---|
| dco | 9 | 769 | 2,000 | 1,720 | sweep 312, seeds 215 (never merged), power-up 131 |
| supply | 3 | 259 | 1,000 | 578 | ripple 219 |
| loop | 3 | 2,371 | 7,000 | 5,168 | loop 1,379 (tt, ss), inlock 741 (ff) |
| model | 3 | 1,171 | 4,000 | 2,424 | noise ISF 397, relock 291, fit's DCO 256 |
| monitor | 6 | 3,800 | 8,500 | 7,715 | windows 2,285, seeds 517, tap 441 |
| logic | 1 | 27 | 120 | 38 | |
| all | 25 | 8,397 | 22,620 | 17,643 | |

The runs of e207e78 and 0dfcc16 ran on different machines of the same kind: their
transistor figures are equal to the digit, and every transistor bench took 0.45 to 0.49 of
the core-seconds, so the machine, not the change, made the difference. The change of commit 4307d83 adds the logic bench's
`relock_after_move` (1.44 million reference cycles, about 5 core-seconds) and, in the
model's relock runs, the band step's windows before the tap (about 32,000 steps a run, 3 %
of the model bench's steps).

The same benches have measured 16,011 and 28,734 core-seconds on two machines of one kind,
so compare a bench's cost on one machine only. One corner (tt) of each bench, run as CI runs it there, before the merge
(commit 3c4b4aa) and after it (commit 877f967), each pair at once on one machine with at
most eight ngspice runs in all (runs of 2026-12-22, `/usr/bin/time` over the bench and its
ngspice runs):

| Bench at tt | Before: steps, core-s | After: steps, core-s | Largest decks after |
|---|---|---|---|
| dco, own point (duty, 32 seeds) | 95,434, 576 | 95,123, 516 | seeds 464 (never merged) |
| dco, -40 C and 125 C range points | 82,323, 414 | 81,717, 159 | |
| supply | 235,292, 1,318 | 58,823, 152 | three of four runs left CI |
| loop (whole loop, N = 24) | 184,286, 1,687 | 179,808, 1,313 | loop deck 1,203 |
| model | 3,530,102, 1,332 | 1,814,739, 605 | noise ISF 218, relock 135, fit's DCO 129 |
| monitor, N = 24 | 594,341, 1,848 | 588,957, 1,682 | seeds 826, windows 625 (no DCO in either) |
| monitor, N = 12 | 222,186, 796 | 216,612, 673 | windows 469 |
| logic | 3,625,861, 33 | 3,625,861, 33 | |
| all | 8,004 | 5,133 (0.64) | |

0.64 misses the 60 % asked (budget:ci_cost, attempt 3 of 3, in `signoff/pending`). The
monitor's front-end decks (windows and seeds, 1,920 core-seconds of the 5,133) hold no DCO
and sit at their 5 ps largest step, which no figure's run may coarsen (F120), and the dco
bench's 32 seeds stay unmerged. An earlier pair of runs at a higher load gave 0.67. Runs
with only a numerical difference (the largest step about 10 % smaller) moved
`step_gap_pct` by 3.4 points, `lock_ppm` by 4.1 ppm and the lock cycle by one at tt; the
model's bandwidth by 6.0 MHz and relock by up to 228 ns (a worst of 90 steps); no dco,
supply or monitor figure moved beyond them. The loop bench's fit took about 40 s of its
1,315 s after the transistor decks (the tt run above); it now runs beside them. On a 2-core machine the
CI run of commit e207e78's core-seconds would take about 75 min, and those of 0dfcc16's
machine about 150, against CI's 120 (the flow and the faults still to come).

## Commands

```
make loop     # the typical closed loop on transistors at N = 24: trims, locks, prints its figures
make check    # the tests (pytest, Verilator, d_cosim smoke), then signoff over every corner; CI runs this
```

While you design, these run one bench (CORNER=ss_0p665_125c and so on picks the corner):

| Command | What it runs |
|---|---|
| `make dco CORNER=ss_0p665_125c TEMP=-40` | one dco bench point |
| `make supply CORNER=ss_0p665_125c` | the supply bench at one corner: trim, then the 20 mV ripple run on the whole path (about 4 min) |
| `make supply-split CORNER=ss_0p665_125c` | the supply jitter's budget split: the ripple on the regulator, the buffer and the line drivers alone (not in CI) |
| `make monitor CORNER=ff_0p735_m40c RATIO=12` | the monitor bench at one corner and ratio: trim, the tap at the locked and +-1 % codes, three 64-cycle windows (about 20 to 35 min on 2 cores) |
| `make drive` | f(t) through a band hop and a 35 mV supply step on transistors, at tt and ss (not in CI) |
| `make logic` | the logic bench and its reset test (about a minute) |
| `make model` | the model bench: fit, jitter transfer, jitter estimate, relock over all 42 ratio steps (about 15 min) |
| `make noise` | the ring's and regulator's phase noise from the ISF and .noise (about 8 min) |
| `make relock` | relock alone, from the fit that `make model` left (about 5 min) |
| `python3 benches/transistor_loop.py --corner C --inlock` | the two runs that stand in for the whole loop (as at ff): ten cycles on transistors started in lock (count, correction sign, power, spur), then the monitor's 32-cycle window with a 25 ps reference step in it, and the model started as those cycles were, with the same step (step_gap_pct); and the model's settling run (lock_ppm) |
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
