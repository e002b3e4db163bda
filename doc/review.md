# Lartic design review table

The faults found in the plan (the design review of the architecture, R1..R11), the cases of
the second review of the plan (S1..S4, found by reading the plan and the specification), and
the project's own findings (P1..), each with the test or run that closes it and its status
now. A status says what was run; "open" means the closing run has not been made, or was made
and did not pass. Figures name the command that made them; block notes in `doc/blocks/`
hold the full tables.

## The design review of the architecture

| # | Finding (short) | Test or run that closes it | Status now |
|---|---|---|---|
| R1 | Range misses 3.0 GHz at ff and 6.0 GHz at ss | dco bench end points (band 0 fine 0, band 63 fine 128) at the six corner-temperature points with the tap the sequencer chooses; speed factors and the bank ratio in `doc/blocks/dco.md` | closed: the dco bench at the six corner-temperature points with the real regulator (`signoff sim signoff/lartic.toml dco`): f(band 0, fine 0) >= 6.75 GHz and f(band 63, fine 128) <= 2.64 GHz with the tap the sequencer chooses (R1's 6.3 and 2.85 met); speed factors at equal tap ss/tt 0.84, ff/tt 1.19; bank ratio f(0,0)/f(63,128) 3.2..4.7 (doc/blocks/dco.md) |
| R2 | Fine reach too short at 3 GHz for the band search and the +-1 % monitor test | dco bench prints the fine span at 3 and 6 GHz and the unit at 6 GHz; monitor bench prints its applied offsets as measured %; logic bench puts band edges one count either side of a target | partly closed: fine span at 3 GHz >= 4.44 % (needs 3.7), band step over fine span 0.277..0.309 (needs <= 1/3), fine unit at 6 GHz 0.081..0.0925 % (the 0.09 % budget is missed at ss 125 C: budget:dco_fine_unit) (`signoff sim signoff/lartic.toml dco`); the monitor and logic benches are not built (open) |
| R3 | Loop-filter output wraps at the ends of the fine range | Verilator: I at the top, largest Kp, e = +1 for 100 cycles, code never drops; the same at the bottom; DSM output never outside 0..128 (`make -f tests/rtl/rtl.mk test`) | closed: all pass |
| R4 | Tracking Ki below the integrator's LSB | Verilator: tracking gear, e = +-1 for 256 cycles moves I by exactly 256 Ki (`make -f tests/rtl/rtl.mk test`) | closed: I moved exactly +-1024 LSB; a gain the width cannot hold is refused only once the register block exists (open, with lartic_regs) |
| R5 | A ratio write is not a clean mode change | logic bench: RATIO written in every sequencer state and monitor cycle, all 42 ratio pairs | open: the register block, sequencer and monitor logic are not built (signoff/pending) |
| R6 | Supply and temperature drift after the search | model bench with vdd stepped +-35 mV and ramped; relock with vdd or temperature away from the search's | open: the slew gear is built and holds lock through four supply moves at N = 24 in the Verilator phase-domain loop (ramp_up_5us, ramp_down_5us, step_up/down_filtered_5us: all pass); the band hop and the model bench are not built |
| R7 | Model agreement cannot be measured truthfully | model against itself from two delta-sigma start states (gap <= 5 %); loop bench's step_gap_pct | open: loss of lock is on a slip or 64 equal signs (built); the same RTL runs in the model and the transistor loop by d_cosim (built); the gap measure is not built |
| R8 | Detector samples fb's level; divider duty unspecified | divider bench: duty at each M; detector bench: ref phase swept over a feedback period at N = 12, 14, 24 | closed for the divider: duty floor(M/2)/M within 0.05 % at every M at tt, ss, ff and out/outb skew <= 2.04 ps after the second pass (`python3 benches/divider.py --only chain`); closed for N = 12 and 24: the detector is right on 100 % of the circle outside +-5 ps of the edges (`python3 benches/bbpd.py --only r8`); open for odd M: at N = 14 the 43 % duty leaves a wrong arc at fb leading by 1.72..2.0 ns, 93.2 % right (budget:odd_ratio_detector) |
| R9 | Lock detector cannot pass in the loop's own limit cycle | noiseless loop, target fraction swept in 1/64 steps at N = 12 and 24: lock within 40 cycles, never lost over 4000; the loop bench prints its longest run and sign changes | open: lock from the settle test with no slip is built; in the Verilator loop lock is never lost over 4000 cycles at any of 64 fractions at N = 12 and 24, but most lock after 180 cycles (worst 310), not within 40 (`make -f tests/rtl/rtl.mk test`); the transistor loop (CI run of 2026-12-20) does not assert lock in 240 cycles at tt or ss: at tt tracking from cycle 153, slew gear 186..219, longest run 37, 3 sign changes in the last 32 cycles; at ss tracking from 120, slew 153..235, longest run 44 |
| R10 | 20 dB PSRR gives 16..22 ps pp; no headroom at ss | regulator AC PSRR run at ss (>= 33 dB at 100 MHz, at the trough); >= 0.1 V across the pass device; the supply bench | PSRR closed: 33.70 dB at 100 MHz at ss, at the trough, with the real DCO and buffer (transient, 20 mV on vdd; `python3 benches/reg.py psrr`), after four recorded attempts (doc/blocks/reg.md, F6); headroom open: 0.097 V against 0.1 V (budget:reg_headroom); the supply bench is not built |
| R11 | The transistor runs do not fit CI's time | every bench prints its steps and wall time; a timed slice of the whole netlist gives ms a step | measured, open: the whole netlist runs at about 11 ms a time step on one thread (259 k steps in 2,853 s for 200 cycles at tt: `python3 benches/transistor_loop.py --band 9 --fine 69 --tap 0 --cycles 200`); the dco bench takes 0.10..0.23 M steps and 4..9 min a corner-temperature; the loop bench about 0.35 M steps and 50..60 min a corner for 240 cycles, over its 25 min budget (budget:loop_bench_time); every bench prints steps and wall_s |

## The second review of the plan (read from the plan and the specification; nothing was simulated by that review)

| # | Case (short) | Test or run that closes it | Status now |
|---|---|---|---|
| S1 | The tap fixed at power-up leaves too little range when the supply later moves | dco bench chooses the tap at the power-up points (0.665 and 0.735 V, -40 and 125 C) and checks both ends at the operating point; the tap threshold raised by the worst later fall | closed: the tap threshold is F_thr = 7.6 GHz (the worst later fall of f(band 0, fine 0) at a fixed tap is 0.814..0.841); the dco bench chooses the tap at the four power-up points and checks both ends at the operating point; all six points meet 6.0 and 3.0 GHz with margin (f_high >= 6.75, f_low <= 2.64; `signoff sim signoff/lartic.toml dco`) |
| S2 | The slew gear raises Ki without Kp, so the loop swings wider until it loses lock | Verilator phase-domain loop: 25 ps reference step in tracking, lock held and integrator settled within 500 cycles; the same with the Kp multiplier removed must fail (a deliberate test-bug patch, also a signoff fault); model: lock held 500 cycles after the step | closed: slew gear Kp x4 with Ki x32 (Kp x16 re-entered the slew gear itself: failure F19); step_lock_holds and step_integrator_settles pass; the planted copy fails them (`signoff run --only faults`); `python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400`: lock held 500 cycles after the step |
| S3 | Taps judged and bands searched before the filtered reference has settled | regulator transient at ss with passives +20 %: the reference-filter bypass (`byp`) held through tap changes, vreg settled before counting, no step at the handover | fixed in the regulator: byp shorts the reference filter's resistor; at ss with passives +20 % vreg settles within 1 mV 0.53 us after en and 0.31 us after a tap change with byp high, and the byp handover steps vreg by 0.022 mV (`python3 benches/reg.py case3`); the sequencer's rule (byp high until the tap is final, 0.6 us after each tap change) is listed with lartic_seq, which is not built |
| S4 | The monitor counter's hold time set at the slow process; leakage worst at fast and hot | ripple bench hold at ff, 0.735 V, 125 C as well as ss 125 C; the monitor bench at that point | fixed in the counter: static keepers; the stopped count holds for the whole 60 ns window at ss 125 C and at ff 0.735 V 125 C, and is lost in 1.02 and 0.63 ns without the keepers (`python3 benches/ripple.py`, with and without them); the monitor bench's point at ff 0.735 V 125 C is listed (bench_monitor), not built |

## The project's own findings

| # | Finding | Run that shows it | Status now |
|---|---|---|---|
| P1 | Icarus's d_cosim shim carries at most 32 bits a Verilog port, lists vectors MSB first, and allows one Icarus instance a deck | `make -f model/cosim_smoke/Makefile` | closed: lartic_cosim has six output ports; decks list MSB first; one d_cosim a deck |
| P2 | The whole-loop deck has no operating point with the logic's bridges in it | `python3 benches/transistor_loop.py --band 7 --fine 55 --tap 0 --cycles 3` | closed: two-pass start (op of the analog part with the logic's reset values, then uic) |
| P3 | The real regulator compresses the taps under the DCO load (0.498..0.552 V against 0.479..0.559 V ideal at tt, 0.665 V, 125 C) | `python3 benches/dco.py --corner tt_0p70_25c --temp 125` (power-up table) | closed: after the DCO's and the regulator's second passes the dco bench with the real regulator meets the range rows at every point (taps 0.474..0.617 V: `python3 benches/reg.py dc`) |
| P4 | The delta-sigma's one-unit dither alone is 3.6 ps pp at N = 24, over half of the 6 ps limit-cycle budget | `make -f tests/rtl/rtl.mk test` (steady_swing_budget 7.99 ps pp) | open: a finer fine unit or a faster dither clock is an architecture decision (signoff/pending) |
| P5 | Lock within the 180-cycle relock budget is out of reach with three 32-cycle settle windows | `make -f tests/rtl/rtl.mk test` (trimmed_start_lock_n24: median 223 cycles) | open (signoff/pending) |
| P6 | The regulator's en rising at ff, -40 C aborted with "timestep too small" | `python3 benches/reg.py settle` | closed: `python3 benches/reg.py en` completes for en rise times of 20 ps..2 ns at ff -40 C (F5) |
| P7 | The whole-loop bench's start left the regulator's reference filter 2 mV off its running value, and the drift it made stopped the first transistor loops from locking | vreg and the filter nodes of the first two closed-loop runs | closed in the bench: byp held high through the pull-in, as the sequencer leaves it (F40) |
| P8 | ngspice's default sparse solver spent most of a run refactoring once the regulator had its cascoded loop | `rusage` of a dco-bench deck at ss (F39) | closed: KLU for every transient deck of the dco and loop benches |
