==========================
Lartic design review table
==========================

This table lists every fault found in Lartic's design. It covers the design review of
the architecture (R1 to R11), the second review of the plan (S1 to S4), the review of
the first cut (D1 to D6), the review of lock, logic and model (E1 to E9), the review of
supply, monitor and loop in lock (G1 to G12) and the project's own findings (P1 to P29). Each row gives the
failing case, its severity, the fix or the reason for none, the test or run that covers
it, and its status now. Use it to see what a run has shown and what is still open.

You read the columns as follows:

- **Severity** is high when a binding row fails, or cannot be measured, as the design
  stood. It is medium when a block budget of the architecture is missed, or a row is at
  risk without a case that fails it. It is low when only a bench or the simulator
  failed. The design review of the architecture rated all eleven of its faults serious,
  so they are marked high.
- **Status** says what was run. "Closed" means the run was made and passed. "Open" means
  the run has not been made, or was made and did not pass. Every figure names the command
  or run that made it.
- F numbers are entries of *Lartic design failures*. The block notes hold the full tables
  behind the figures.

The design review of the architecture
=====================================

The specification, the locked limits and the plan were read side by side, with no
simulation. Each fix below is now part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **R1** Range misses 3.0 GHz at ff and 6.0 GHz at ss.
     - The plan's tt span is 2.4 to 7.6 GHz. At ff the bank shrinks 20 % and vreg rises
       5 % with vdd, so band 63 at fine max lands near 3.1 to 3.7 GHz. At ss band 0 at
       fine 0 lands near 5.2 to 6.4 GHz, and the cold end may be slower still.
     - high
     - A 2-bit tap on the regulator's reference divider (vtrim), chosen at power-up. With
       the chosen tap, f(band 0, fine 0) >= 6.3 GHz and f(band 63, fine max) <= 2.85 GHz
       at all six corner-temperature points.
     - The dco bench's end points (band 0 fine 0, band 63 fine 128) at the six
       corner-temperature points, with the tap the sequencer chooses. Speed factors and
       the bank ratio are in the DCO's block note.
     - Closed. The dco bench at the six points with the real regulator, with the nmos bank
       (CI run of commit c9831a5): f(band 0, fine 0) >= 7.02 GHz and f(band 63, fine 128)
       <= 2.69 GHz with the chosen tap, so 6.3 and 2.85 GHz are met (6.75 and 2.64 GHz with
       the earlier pmos bank).
       Speed factors at equal tap: ss/tt 0.84, ff/tt 1.19. Bank ratio f(0, 0)/f(63, 128):
       3.2 to 4.7.
   * - **R2** Fine reach too short at 3 GHz for the band search and the ±1 % monitor
       test.
     - A fixed fine capacitance is half the share of f at 3 GHz. With 64 units the span is
       2.2 % (tt) and about 1.5 % (ff). Counting fb edges over 128 cycles (0.78 % a count)
       leaves ties between bands, and the locked code can sit where a ±1 % offset is out
       of reach, so monitor_flag fails although the monitor is right.
     - high
     - 128 fine units; span >= 3.7 % at 3.0 GHz everywhere; band LSB <= a third of the
       span. The band search counts DCO/2 through the monitor front end over 64 cycles
       (±0.26 %), about 12.5 us for 7 ratios.
     - The dco bench prints the fine span at 3 and 6 GHz and the unit at 6 GHz. The
       monitor bench prints its applied offsets as measured %. The logic bench puts band
       edges one count either side of a target.
     - Partly closed (the dco bench with the nmos bank, CI run of commit c9831a5): fine
       span at 3 GHz >= 4.74 % (needs 3.7); band step over fine span 0.25 to 0.32 over
       every band (needs <= 1/3); fine unit at 6 GHz 0.075 to 0.087 % (budget 0.09, met;
       0.0925 % with the pmos bank). The monitor bench (CI run of commit bfd3568)
       applies offsets measured on the tap of +1.019..+1.076 % and -1.005..-1.072 % at
       every corner and ratio, each within reach of the locked code (fine 51..74), and
       flags all twelve; closed.
   * - **R3** Loop-filter output wraps at the ends of the fine range.
     - N = 24, I = 52, acquisition Kp = 16 units, e = +1: 52 + 16 = 68 wraps to 4 in 6
       bits, and the DCO runs 3 % fast when asked to slow. The delta-sigma carry at 63
       does the same.
     - high
     - Code and delta-sigma output saturate to 0..128 (129 levels for 128 units).
     - Verilator: I at the top, largest Kp, e = +1 for 100 cycles, the code never drops;
       the same at the bottom; delta-sigma output never outside 0..128
       (``make -f tests/rtl/rtl.mk test``).
     - Closed: all pass.
   * - **R4** Tracking Ki below the integrator's LSB.
     - Ki = 1/256 unit in a 6.4 integrator shifts to 0, leaving a proportional-only loop
       in which a 1 mV drift loses lock in 64 ns. With an arithmetic shift it steps only
       downward.
     - high
     - Integrator 7.10. A gain the width cannot hold is refused as a bad write. The model
       takes its widths from the RTL.
     - Verilator: tracking gear, e = ±1 for 256 cycles moves I by exactly 256 Ki
       (``make -f tests/rtl/rtl.mk test``).
     - Closed: I moved exactly ±1024 LSB. The register block refuses a gain the width
       cannot hold, with bad_write set and nothing changed (``python3 benches/logic.py``,
       the bad-write cases; ``make -f tests/rtl/rtl.mk test``, tb_regs).
   * - **R5** A ratio write is not a clean mode change.
     - 22 → 24 in tracking with a 0.1 % band error: the phase drifts 3.7 ps a cycle, e
       keeps its sign about 550 cycles before the gear changes, and relock takes 2.2 us.
       A RATIO written before the search ends is accepted against an unset band_fail. A
       ratio change inside a monitor window raises a false sticky flag.
     - high
     - A RATIO write clears lock, forces the acquisition gear at once, aborts the monitor
       window, resets the dividers for 2 cycles and releases them on a ref edge. It is
       refused before the search is done.
     - The logic bench writes RATIO in every sequencer state and monitor cycle, all 42
       ratio pairs.
     - Closed in the logic. ``python3 benches/logic.py`` writes RATIO in every sequencer
       state (refused before the search is done, taken cleanly in acquisition, settle and
       tracking) and at 40 points of a monitor window (no flag, counts right), and steps
       all 42 ratio pairs cold and warm: worst 153 cycles; failures = 0. The model's
       relock_ns is listed with the model bench.
   * - **R6** Supply and temperature drift after the search.
     - vreg follows vdd, so a slow 10 mV move shifts f by about 1.4 %, beyond the tracking
       integrator's slew (0.07 %/us) and the fine reach. A 35 mV move makes every stored
       band stale by 2 to 3 bands, so relock from the table fails.
     - high
     - tau_ref >= 5 us; a slew gear in tracking (lock kept); a band hop when I nears
       either end, with the table updated; loss of lock relocks from the current band.
     - The model bench with vdd stepped ±35 mV and ramped; relock with vdd or temperature
       away from the search's.
     - Open. The slew gear holds lock through four supply moves at N = 24 in the
       Verilator phase-domain loop (ramp_up_5us, ramp_down_5us, step_up/down_filtered_5us:
       all pass). The band hop and the table's drift move are built: in ``python3
       benches/logic.py`` every ratio relocks within 144 cycles after vdd ±35 mV or the
       other temperature end, and the vdd step and ramp cases end locked under 500 ppm
       with a band hop; but at N = 12 a 35 mV step loses lock about 70 cycles after it, at
       tt and ff, and regains it about 2,400 cycles later (the 64-equal-sign rule fires
       before the slew gear has caught the slope). With the slew gear's boost (E2, commit
       10575fa) every ramp case at every even N and corner holds lock, and every step case
       still loses it once, for 135 to 2,237 cycles; relock after vdd ±35 mV or the other
       temperature end takes at most 135 cycles. The model bench's supply steps are not
       built.
   * - **R7** Model agreement cannot be measured truthfully.
     - The delta-sigma pattern and limit cycle differ between runs by up to about 5 ps, so
       a step must be about 30 ps. Loss of lock on 16 equal signs fires for any step above
       about 6 ps, regears the two runs a cycle apart, and the gap nears 100 %.
     - high
     - Loss of lock only on a slip or 64 equal signs; a reference step of about 25 ps in
       tracking; the gap taken on a 16-cycle moving average of the fb-to-ref time; the
       same RTL in both runs by d_cosim.
     - The model against itself from two delta-sigma start states (gap <= 5 %); the loop
       bench's step_gap_pct.
     - Open. Loss of lock on a slip or 64 equal signs is built, and the same RTL runs in
       the model and the transistor loop by d_cosim. The model bench runs the model
       against itself from two delta-sigma start states: 43.4 % at tt, 3.1 % at ss,
       47.3 % at ff before the slew gear's two steps (P15); after them 6.13 %, 5.81 % and
       6.57 % against 5 % (CI run of commit 40690c1). With a 2 ps start, where the slew
       gear hardly acts, the gap is already 4.56 % (tt) and 8.87 % (ss): the tracking limit
       cycle and the two start states differ by up to 2.3 ps in 16-cycle means. The loop
       bench prints step_gap_pct, the model fed the transistor loop's vreg (P17): 8.0 %
       at tt and 6.4 % at ss against 20 % (CI run of commit 40690c1); at ff no transistor step response exists
       while the two runs stand in (lartic:spec:model_agreement).
   * - **R8** The detector samples fb's level, and the divider's duty was unspecified.
     - A reloading ÷M gives a pulse one input period wide (8 % at N = 24), so the
       StrongARM says late for most of the phase circle and acquisition pushes the wrong
       way.
     - high
     - divp's out is high for floor(M/2) of M input periods; out and outb come from one
       latch.
     - Divider bench: duty at each M. Detector bench: ref phase swept over a feedback
       period at N = 12, 14 and 24.
     - Closed for the divider: duty floor(M/2)/M within 0.05 % at every M at tt, ss and
       ff, and out/outb skew <= 2.04 ps after the second pass
       (``python3 benches/divider.py --only chain``). Closed for N = 12 and 24: the
       detector is right on 100 % of the circle outside ±5 ps of the edges
       (``python3 benches/bbpd.py --only r8``). Open for odd M: at N = 14 the 43 % duty
       leaves a wrong arc at fb leading by 1.72 to 2.0 ns, 93.2 % right
       (budget:odd_ratio_detector).
   * - **R9** The lock detector cannot pass in the loop's own limit cycle.
     - With 2 cycles of latency the noiseless loop gives runs of 5 equal signs (6.4
       changes in 32 cycles, against 8 required), longer with the delta-sigma. Lock never
       asserts, so lock_ppm and monitor_err print nothing and relock_ns is unbounded.
     - high
     - Lock from the settle test (integrator quiet over 32 cycles, no slip); limit cycle
       and delta-sigma dither budgeted at 6 ps pp. D1 has since replaced this lock rule.
     - Noiseless loop, target fraction swept in 1/64 steps at N = 12 and 24: lock within
       40 cycles, never lost over 4000. The loop bench prints its longest run and sign
       changes.
     - Open. Lock from the settle test with no slip is built. In the Verilator loop lock
       is never lost over 4000 cycles at any of 64 fractions at N = 12 and 24, but most
       fractions lock after 180 cycles (worst 310), not within 40
       (``make -f tests/rtl/rtl.mk test``). The transistor loop in the CI run of
       2026-12-20 does not assert lock in 240 cycles at tt or ss. At tt it tracks from
       cycle 153, is in the slew gear from 186 to 219, and has a longest run of 37 and 3
       sign changes in the last 32 cycles. At ss it tracks from cycle 120, is in the slew
       gear from 153 to 235, and has a longest run of 44.
   * - **R10** 20 dB PSRR gives 16 to 22 ps pp, with no headroom at ss.
     - 2 mV left on vreg moves f by 0.5 to 0.7 %, a TIE of 8 to 11 ps peak at 100 MHz.
       vreg at 0.57 V against a 0.645 V trough leaves the pass device in triode.
     - high
     - PSRR >= 33 dB at 100 MHz at ss, at the trough; >= 0.1 V across the pass device
       there; jitter_pp_ps defined as TIE pp at the root with the mean period removed
       over >= 4 settled ripple cycles.
     - A regulator PSRR run at ss (>= 33 dB at 100 MHz, at the trough); >= 0.1 V across
       the pass device; the supply bench.
     - PSRR closed: 33.70 dB at 100 MHz at ss, at the trough, with the real DCO and
       buffer (transient, 20 mV on vdd; ``python3 benches/reg.py psrr``), after four
       recorded attempts (F6). Headroom open: 0.097 V against 0.1 V
       (budget:reg_headroom). The supply bench is not built.
   * - **R11** The transistor runs do not fit CI's time.
     - A loop run of about 1.8 to 5 M steps at 0.83 ps on several hundred BSIM-CMG
       devices is 0.5 to 1.5 h a corner, before the monitor and dco runs. The plan had no
       step budget.
     - high
     - A step budget a bench, from the ms a step of a first timed deck of the whole
       netlist. The loop bench starts from the trimmed code and shares one 64-cycle window
       for lock, monitor and spur, then the step. The dco bench steps band codes by PWL in
       one transient.
     - Every bench prints its steps and wall time; a timed slice of the whole netlist
       gives the ms a step.
     - Measured, open. The whole netlist runs at about 11 ms a time step on one thread:
       259 k steps in 2,853 s for 200 cycles at tt
       (``python3 benches/transistor_loop.py --band 9 --fine 69 --tap 0 --cycles 200``).
       The dco bench takes 0.10 to 0.23 M steps and 4 to 9 min a corner-temperature. The
       loop bench takes about 0.35 M steps and 50 to 60 min a corner for 240 cycles, over
       its 25 min budget (budget:loop_bench_time). Every bench prints steps and wall_s.
       Since then: the dco bench takes 0.38 of its steps (F75), the model loop about a
       twentieth (P16), and at ff the specification's two runs stand in for the whole
       loop (D4). The loop bench at tt is still over 25 min (1,873 s); ``.ci/run`` took
       2,531 s in the CI run of commit 40690c1, within 45 min. With the merged decks
       (G3), the CI run of commit cbcbdc9 took 63 min and 19,940 core-seconds, the loop
       bench 2,519 s at tt: still open.

The second review of the plan
=============================

A second reading of the plan against the specification; nothing was simulated by that
review.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **S1** The tap is fixed at power-up.
     - The tap chosen at power-up leaves too little range when the supply later moves.
     - high
     - Raise the tap threshold by the worst later fall of f(band 0, fine 0) at a fixed
       tap: F_thr = 7.6 GHz.
     - The dco bench chooses the tap at the power-up points (0.665 and 0.735 V, -40 and
       125 C) and checks both ends at the operating point.
     - Closed. The dco bench chooses the tap at the four power-up points and checks both
       ends at the operating point; all six points meet 6.0 and 3.0 GHz with margin
       (f_high >= 7.02, f_low <= 2.69; CI run of commit c9831a5). With the nmos bank the
       worst later fall of f(band 0, fine 0) at a fixed tap is 0.805, so F_thr = 7.6 GHz is
       under the 7.83 GHz the worst-case rule asks (budget:f_thr_rule).
   * - **S2** The slew gear raises Ki without Kp.
     - The loop swings wider in the slew gear until it loses lock.
     - high
     - Slew gear Kp x4 with Ki x32. Kp x16 re-entered the slew gear itself (F19).
     - Verilator phase-domain loop: 25 ps reference step in tracking, lock held and
       integrator settled within 500 cycles; the same with the Kp multiplier removed must
       fail (a planted test bug, also a signoff fault). Model: lock held 500 cycles after
       the step.
     - Closed. step_lock_holds and step_integrator_settles pass. Since the slew gear
       works in two steps (Kp first, then Ki, P15), a copy without the Kp multiplier still
       holds lock after the 25 ps step, but its slew limit cycle grows to 333..665 ps pp
       over the target fractions and the 5 us supply ramps lose lock: the planted copy
       fails ramp_up_5us and ten other checks (``signoff run --only faults``).
       ``python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400``: lock held 500
       cycles after the step.
   * - **S3** Taps are judged and bands searched before the filtered reference has
       settled.
     - The tap and band codes are taken on a vreg that is still moving.
     - high
     - byp shorts the reference filter's resistor. The sequencer holds byp high until the
       tap is final, and for 0.6 us after each tap change.
     - Regulator transient at ss with passives +20 %: byp held through tap changes, vreg
       settled before counting, no step at the handover.
     - Fixed in the regulator. At ss with passives +20 % vreg settles within 1 mV 0.53 us
       after en and 0.31 us after a tap change with byp high; the byp handover steps vreg
       by 0.022 mV (``python3 benches/reg.py case3``). Closed in the sequencer: byp is high
       from reset until 219 cycles (0.88 us) after the last tap change, and the tap is the
       lowest whose band 0, fine 0 count reaches 7.6 GHz (``make -f tests/rtl/rtl.mk
       test``: seq_tap_typical, _slow, _fast, _none_reaches).
   * - **S4** The monitor counter's hold time was set at the slow process, while leakage
       is worst at fast and hot.
     - A stopped count is lost at ff, 0.735 V, 125 C before it is read.
     - high
     - Static keepers in the counter.
     - The ripple bench's hold at ff, 0.735 V, 125 C as well as at ss 125 C; the monitor
       bench at that point.
     - Fixed in the counter. The stopped count holds for the whole 60 ns window at ss
       125 C and at ff 0.735 V 125 C, and is lost in 1.02 and 0.63 ns without the keepers
       (``python3 benches/ripple.py``, with and without them). The monitor bench's window
       at ff 0.735 V 125 C, N = 12 (run f12 of 2026-12-21, outside signoff: trimmed again
       at 125 C to band 48, fine 75, 2.99985 GHz) reads 384, no flag; closed. Under
       signoff that run stopped in its 125 C trim in the CI run of commit bfd3568 (F101,
       fixed in 99f2e6e).

The review of the first cut
===========================

The first cut's netlists, benches, logic and CI run were read, with the tt loop's
waveforms. One measurement was made (the bank lines' supply path, D3). All six are open;
where the first cut's CI run of 2026-12-20 measured the case, the status gives the figure.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **D1** Lock never asserts on a loop that has settled.
     - The tt transistor loop holds fb-to-ref within about ±10 ps and the code at 72 ± 1
       from cycle ~100 to 240, yet lock never rises. The settle test is defeated by a ramp
       of a fraction of an LSB a cycle (vreg still settling through the 8 us reference
       filter), and each slew-gear excursion restarts the 32-cycle windows. A run-length
       rule does not help: the settled tt loop ran 16 equal signs 33 cycles into
       tracking. Replayed on the tt run's signs, the fix's rule first holds at cycle 213:
       from cycle 151 the loop followed a ramp faster than tracking's Ki (the reference
       filter drifting about 0.25 mV/us) with 37 equal signs, because the slew gear is
       held off for 32 cycles after tracking begins.
     - high
     - Judge lock on the detector's signs in tracking: no slip, and a sign change of e
       within the first 8 and within the last 8 cycles of a 32-cycle window. The window's
       mean frequency error is then bounded by the limit-cycle swing over 64 ns (about
       300 ppm for ±10 ps). The slew gear must take a ramp first, and the bench must not
       make one (D4).
     - The tt run's early sequence replayed into the lock detector raises lock; a
       Verilator loop held 0.56 unit off with Ki = 0 never raises it; lock within 64
       cycles of entering tracking in a settled loop (replacing R9's 40 cycles); the
       transistor loop asserts lock at tt.
     - Closed at tt, ss and ff. The lock rule is built (lartic_lockdet). In
       ``make -f tests/rtl/rtl.mk test`` the tt transistor run's signs replayed into the
       detector raise lock at cycle 61, as the run did (replay_tt_lock); the Verilator loop
       held 0.56 unit off with Ki = 0 never locks at N = 12 or 24; over 64 target
       fractions at N = 12 and 24, lock comes within 60 cycles of entering tracking and is
       never lost in 4000. The transistor loop locks at tt (cycle 61, run tt5) and ss
       (cycle 49, run ss5) from a 19.7 ps start; in the CI run of 2026-12-20 it locks at tt
       at cycle 45 (103.9 ppm) and at ss at cycle 46 (56.7 ppm), from -23.0 and -26.4 ps;
       in the CI run of commit 9cb5b10 at cycle 45 at tt (103.9 ppm), 46 at ss (46.4 ppm)
       and 45 at ff (109.4 ppm).
   * - **D2** Gear shifts stall when the residual exceeds the gear's Kp.
     - A cold relock at N = 24 from fine 64, with 22 units left by the band search and the
       pull-in at Kp x2 (16 units), keeps e at +1, slips at about cycle 98, and needs
       about 303 cycles (1.21 us; about 1.6 us at N = 12). A warm start in the settle gear
       from a kept code 5 units stale (3 mV of vdd, or about 14 C) sees its first sign
       change at cycle 256. A gear timeout does not help, since the down-shift waits for a
       sign change.
     - high
     - A cold relock starts from the fine code interpolated from the band search's count
       (residual within 6 units). Ki runs during the pull-in. A warm start enters
       acquisition without the pull-in. relock_ns is the worse of the cold and warm paths.
     - The logic bench at N = 12 and 24 with the starting residual from -26 to +26 units
       and both starting phase signs, and kept codes 0, ±2, ±4, ±8 and ±16 units off:
       relock <= 250 cycles (budget 180).
     - Closed in the logic; the model's relock_ns is listed with the model bench.
       Acquisition is now a ladder of four gain steps (Kp 32, 8, 2 and 1/2 unit), each a
       quarter of the one above, stepping down at a sign change once a whole limit cycle
       has been averaged, and loading I with that cycle's mean code; every entry into
       acquisition, warm or cold, starts with the phase pull-in; a drift of 8 units from
       the lock code moves every ratio's table entry (F55, F56). ``python3
       benches/logic.py``: failures = 0 at the tt, ss and ff parameter sets; cold relock
       from -26..+26 units worst 150 cycles (170 with fb 1000 ps off), warm from kept
       codes up to 16 units stale worst 139 (170), relock after vdd ±35 mV or the other
       temperature end worst 144. ``make -f tests/rtl/rtl.mk test``: cold 150 / 156, warm
       143 / 147 cycles at N = 24 / 12; the warm budget of 100 cycles is missed
       (rtl:warm_relock_budget_n24, _n12).
   * - **D3** The bank control lines carry the supply ripple past the regulator.
     - Measured at tt, 6.0 GHz (tap 0, band 9, fine 69, vreg ideal at 0.5035 V): the
       lines' high level moves f by -0.355 % per 10 mV (vreg: +3.21 % per 10 mV). 20 mV at
       100 MHz on the lines alone gives 23.3 ps pp TIE, and 24.1 ps pp through one 2-fin
       kit inverter a line on the rippled vdd, against the 10 ps row. The band lines carry
       80 % of it.
     - high
     - The capacitors' "on" level comes from a quiet rail: line drivers on vreg,
       capacitors whose "on" level is vss, or a filtered rail with at least 30 dB at
       100 MHz. R1 and R2 are then rerun.
     - The supply bench drives every line through kit inverters on the rippled vdd, and
       once more on a quiet copy, and prints both TIE figures.
     - Closed. The capacitors are nmos switched on at vss, which is quiet (F87); R1 and R2
       were rerun at the seven dco bench points with the resized bank (CI run of commit
       c9831a5: f(0, 0) >= 7.02 GHz, f(63, 128) <= 2.69 GHz, span at 3 GHz >= 4.74 %,
       band step 0.28 to 0.30 of the span at 6 GHz; F91). The supply bench, every line
       through kit inverters, same run: 1.47 / 3.20 / 0.81 ps pp at tt / ss / ff, the
       drivers alone 0.61 / 0.73 / 0.58 ps. With the drivers on a quiet copy, 2.03 ps at tt
       against 1.50 ps on the rippled ones (run dev_tt of commit 5b38c12, before the bank's
       last resize; the quiet copy is not run in CI, where the drivers' own run stands
       for it). The duty at the root rose with the nmos bank (F90, budget:buf_duty).
   * - **D4** The transistor loop bench does not fit CI.
     - 240 cycles took 55 min a corner (11 ms a step, about 1,250 steps a cycle). A warm
       start in the settle gear plus the lock test and a figure window is about 101
       cycles, 24 min before the trim, and one failed window passes 30 min.
     - high
     - Start in tracking from the trimmed code (a forced-gear field of the register block,
       for bring-up) with a starting phase error of at least 20 ps, and take every figure
       from the lock window: about 68 cycles, 16 min. The model agreement uses the
       response to that phase error, the model started the same way. Where a corner still
       needs over 30 min, the specification's two runs stand in there.
     - The loop bench prints cycles, steps and wall time: <= 25 min a corner with its
       trim.
     - Open. The loop bench starts in tracking (forced gear) from the trimmed code with the
       running ring's voltages, aims the starting phase error at 26 ps (printed), takes
       its figures from the lock window and ends one or two cycles after lock; it prints
       steps, wall time and ms a step for each stage. It then fits the model from its own
       runs and runs it from the same start (step_gap_pct, about 1 to 1.3 min). At ff,
       where the whole loop took 2,499 s in CI, the specification's two runs stand in:
       ten cycles in lock on transistors (24 counts in 10 of 10 cycles, correction sign
       right in 10 of 10, power and spur) and the model's settling run (lock_ppm), 1,115 s
       in all in the CI run of commit 40690c1; tt took 1,873 s and ss 1,593 s there, over
       25 min (budget:loop_bench_time). The
       idle monitor front end costs 15 to 23 % of a step, d_cosim 0 to 3 %.
   * - **D5** The ring's phase noise at 0.3 mW is not known.
     - A hand estimate for a 3-stage ring at 0.3 mW gives about -84 dBc/Hz at 1 MHz from
       6 GHz, about 1 ps rms after a 5 MHz loop before flicker. A ring at minimum length
       can raise that several times.
     - medium
     - The ISF from 20 to 50 charge kicks in one transient, and .noise at the cycle's
       bias points, at tt and ss, before the model's jitter figure. The ring is resized if
       its share passes 2.5 ps.
     - Phase noise by source at 1, 10 and 100 MHz, plotted.
     - Closed: the ring needs no resize. ``python3 benches/phase_noise.py`` (30 kicks a
       node in one transient, .noise at 36 instants of the cycle) gives the ring
       -85.8 dBc/Hz (thermal) and -86.6 dBc/Hz (flicker) at 1 MHz at tt; its share after a
       10 MHz loop is 0.87 ps at tt, 1.04 at ss and 0.66 at ff, and 1.23, 1.51 and 0.88 ps
       through the model's fitted loop (``python3 benches/model.py``). The regulator's
       share is larger (P12). Plot: ``doc/plots/phase_noise_tt.png``.
   * - **D6** The ff loop stops numerically.
     - The loop bench at ff, -40 C stops at 102 ns with "timestep too small" (F41).
     - high
     - A 2 ps maximum step at ff (F41).
     - The loop bench completes at ff.
     - Closed. The detector's input pair collapses at a reference edge at ff, -40 C, and
       Newton failed at every step size once a 3.3 ps step had crossed it; the detector
       alone stops the same way, and four circuit changes did not help (F41). The loop
       bench takes 2 ps steps at ff (1.65 times the steps): the whole ff loop locks at
       cycle 45, 109.4 ppm, 0.925 mW, spur -66.4 dBc (label h5_ff2, 2,129 s); in the CI run
       of commit 9cb5b10 at cycle 45, 109.4 ppm, spur -66.5 dBc, 2,499 s.

The review of lock, logic and model
===================================

Three landings after the first cut were read with a clean-clone CI run of commit 08e579e
(13 of 21 rows met), and three runs no bench makes were added: the supply path split by
source at tt and ss, the transistor loop at N = 12 at ss, and the kit against its own
publications.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **E1** Model agreement cannot be measured at ff.
     - At ff the two runs stand in for the whole loop, so no transistor response to a
       phase step exists and step_gap_pct is not printed there.
     - high
     - The in-lock run at ff goes on with a 25 ps reference step; the model starts from the
       same in-lock state with the same step.
     - step_gap_pct printed at all three corners.
     - Closed by the loop bench (CI run of commit 387644a, the same figures): at ff the
       in-lock run goes on 42 cycles past its ten
       judged ones, with the reference 25 ps later from edge 18, inside the monitor's
       window; the model starts as the in-lock run did (its start code, the phase at the
       first judged edge, its vreg held at the fit's) with the same step 11 cycles later,
       and is compared over the 42 cycles from the step on the 16-cycle mean (a model
       started at the step from the integrator alone began a few ps off: 27.7 %, F104).
       Runs t33, s33 and f2b of 2026-12-21 (``python3 benches/transistor_loop.py``):
       step_gap_pct 2.2 / 7.2 / 7.0 % at tt / ss / ff.
   * - **E2** Lock is lost for microseconds after a supply move.
     - A 35 mV vdd step at N = 12 at the tt and ff parameter sets loses lock and regains it
       2,200 to 2,550 cycles later; the logic bench's cases judge only the end state.
     - high
     - The slew gear catches the slope before loss of lock fires, and an acquisition that
       starts during a ramp still reaches lock.
     - Every vdd step and ramp case of the logic bench holds lock or regains it within 250
       cycles, with the cycles unlocked printed.
     - Open, attempt 1 of 3. The logic bench runs every even N at each corner's parameter
       set, prints each sub-case's longest stretch unlocked, and fails one over 250
       cycles. The slew gear now doubles Ki every 4 equal signs of a long run (up to x8),
       loads I with the run's mean code at the crossing that ends it, and a long run in
       tracking drops lock but keeps the slew gear; lock rises no sooner than 32 cycles
       after a run boosted x4. All 42 ramp sub-cases hold lock (0 cycles unlocked, up to
       2,379 before); 40 of the 42 step sub-cases lose lock once and regain it 135 to
       2,237 cycles later (tt 581..2,077, ss 135..1,154, ff 1,076..2,237;
       ``python3 benches/logic.py``, commit 10575fa), listed as logic:vdd_step_* in
       signoff/pending. The step's fast part, about 0.6 % of f within 17 to 38 cycles
       through the regulator's bias filters (P19), drops lock, and no 32-cycle window
       passes the lock rule until the reference filter's slope decays. Without the
       lock-rise hold-off every case regained lock within 183 cycles, but lock rose on
       windows 500 ppm or more off. Next: a slope term that carries the ramp, or the
       bias path of P19 taken out in the regulator.
   * - **E3** Nothing on transistors is seen in steady lock at tt and ss.
     - The loop bench ends one or two cycles after lock asserts; the monitor row needs 32
       cycles with lock asserted.
     - high
     - After lock the loop bench runs one 32-cycle window with lock asserted, in which the
       monitor counts; the spur, swing and frequency error come from it.
     - The loop bench at three corners.
     - Closed by the loop bench (CI run of commit 387644a, the same figures): lartic_mon
       runs beside the loop's logic (one Icarus
       wrapper, F102) on the transistor front end; at tt and ss its window starts once
       lock is asserted and the run ends where it ends; at ff it runs in the in-lock run
       from the judged edges on, the gear forced. Runs t33, s33 and f2b of 2026-12-21: the
       monitor reads 384 (16 N) at every corner; in the window at tt / ss the spur is
       -80.0 / -80.8 dBc, the swing 4.21 / 3.59 ps pp, the frequency error -14.9 / +1.6
       ppm; at ff 5.02 ps pp and +98.8 ppm over the ten judged cycles before the step.
   * - **E4** Loop timing read on the time-step grid.
     - fb-to-ref came from the logic's sampled edges, on a grid of about 3.3 ps: the ss
       start read -26.3 ps sampled against -23.6 ps interpolated, and lock_ppm took one of a
       few values.
     - medium
     - Every time figure of the loop bench comes from the interpolated crossings of fb and
       ref; the sampled start is printed once beside it.
     - The loop bench's start phase, per-cycle record and lock_ppm; tests of the crossing
       measure (a ring 120 ppm fast reads 120.0 ppm from the crossings and 125.8 ppm from
       its sampled edges).
     - Closed: tt loop with the new bank (``python3 benches/transistor_loop.py --corner
       tt_0p70_25c --label e4``, measured again with the committed code): start -25.90 ps
       from the crossings against -28.70 ps sampled, lock at cycle 49, lock_ppm 88.0
       (93.4 sampled). At ff the lock figure is the model's, whose edges are not on a
       step grid.
   * - **E5** The monitor front end counts far above the 3 GHz it was sized and benched
       for.
     - Band 0 reaches 11.85 GHz at ff -40 C, so div2 toggles at up to 11.85 GHz and
       ripple4's bit 0 at up to 5.9 GHz, while its bench bursts at 3 GHz alone.
     - high
     - The front end counts right up to the DCO's top frequency at every corner.
     - The ripple bench's bursts at 5.9 and 3.8 GHz; the monitor bench's count at band 0,
       fine 0 against the measured frequency.
     - Closed. With the chosen tap band 0 reaches 12.27 GHz at ff -40 C (bit 0 at 6.14
       GHz). ripple4 counts every case right in bursts at 6.5 GHz (ff -40 C) and 4.5 GHz
       (ss 125 C), and at 8 and 10 GHz, 5.5 and 6.5 GHz (``python3 benches/ripple.py
       --rate``, runs of 2026-12-21 in doc/blocks/dividers.md); div2 divides to 14 GHz at ff
       -40 C (``benches/divider.py --only fmax``). The monitor bench's 16-cycle sequencer
       window at band 0, fine 0 reads within 0.5 of the tap's measured frequency: 12.27 GHz
       at ff (0.27), 9.17 GHz at tt (-0.40) and 7.95 GHz at ss (0.50), CI run of commit
       99f2e6e.
   * - **E6** The stopped counter's held count rests on a leakage contest that mismatch can
       invert.
     - ripple4's n1 holds low only because a 1-fin lvt device leaks more than the 2-fin
       rvt above it, about 30 mV against a pair sigma of about 21 mV.
     - high
     - Hold n1 statically, as s3 and n2 are.
     - The ripple bench's hold over fixed delvtrand seeds at 15 mV in every stopped state
       at ff 0.735 V 125 C and ss 125 C.
     - Closed. Each bit's n1 and n2 are held by weak keepers from their own inverters while
       the clock is high (a keeper gated by s3 raced the first edge and bit 0 never
       toggled; the dividers' block note). Over seeds 1 to 10 in all 32 stopped states for
       25 ns, at ff 0.735 V 125 C and ss 125 C: 0 count errors of 320, every held node
       within 0.39 mV of its rail (``python3 benches/ripple.py --seeds 10``). The netlist
       before lost no count in those seeds, but its floating n1 rose to 375 mV in 100 ns
       (seed 7, ff 125 C), held only by the contest.
   * - **E7** The quiet drive and the plant.
     - Line drivers on vreg would charge up to about 0.2 pF of line from vreg's 3 pF at a
       band hop: a dip of about 30 mV and a 10 % drop of f, which the logic bench's plant
       does not have.
     - high
     - The capacitors switch on at vss (F87), so a band hop draws on no quiet rail: lines
       going on discharge into vss, lines going off charge from the tile supply, where an
       off capacitor does not feel it.
     - Open loop on transistors: f(t) through a band hop 15 -> 16 and through a 35 mV vdd
       step, against the plant.
     - Closed for the drive, with its paths in the plant. The drive bench (``make drive``;
       runs final and final_hops of 2026-12-21): a band hop 15 -> 16 or back, at four points
       of the ring's cycle, runs the ring fast for about 1 ns and lands the clock 6.5 to
       16.9 ps early (worst -14.8 / -13.5 / -16.9 ps up at tt / ss / ff); vreg dips 2.1 mV at
       most. A 35 mV supply step moves f at once by 0.010 to 0.019 of its fraction per volt,
       through the regulator's bias filters by 0.095 to 0.185 per volt (68 to 156 ns), and
       the rest through the reference filter (P19). The logic bench's plant carries all
       three and the hop's kick (``benches/logic/dco_sets.h``, member fast); the model has
       no supply input and its relock runs hold the supply, so it is unchanged. With these
       paths the logic bench still fails no case, but more supply cases lose lock for a
       while (E2, R6).
   * - **E8** CI time.
     - The loop bench after E3 and E1, the supply and monitor benches, a circuit fault and
       the flow add about 14,000 core-seconds to the 16,100 of the CI run of 08e579e; on a
       2-core machine CI would pass 120 minutes.
     - high
     - A core-second budget a bench, printed by each bench and tabled in the README; the
       dco bench at a corner's own point measures only duty.
     - Each bench's core_s in the CI log against its budget.
     - Closed for what is built. Every bench prints core_s last, and ``make check`` ends
       with the cost table (``benches/cost.py``). CI run of commit 387644a, with E3's window
       and E1's step: dco 3,486 (the tt own point 836 with 32 mismatch seeds), supply
       4,733, loop 6,273 (over its 5,500), model 5,757, monitor 8,454 in six runs, logic 31;
       28,734 in all. At ff the step falls inside the monitor's window. Open: the spec group
       took 4,144 s, over the architecture's 45 min (R11), and on a 2-core machine the work
       would take about 4 h.
   * - **E9** The bare devices are faster than the kit's own extracted cells.
     - The model card has no fringe capacitance: a bare rvt FO4 chain gives 8.45 ps a
       stage, the kit's extracted INVx1 16.9 ps; range_high has 12.5 % of margin at ss.
     - medium
     - In the layout step, one sensitivity run with each device's missing fringe estimated
       from the kit's extracted cells.
     - Those figures in the wire-load file.
     - Open (wireload).

The review of supply, monitor and loop in lock
==============================================

Three landings (the quiet bank drive and supply bench, the monitor's front end and bench,
the closed loop in lock) were read with a clean-clone CI run of commit 3c4b4aa (SIGNOFF
OPEN, 18 of 21 rows met, 16,011 core-seconds), and three runs no bench makes were added:
the dco bench's seeds at ff -40 C and ss 125 C, the whole transistor loop at N = 12 at tt,
and the loop's deck under simulator options and a merged fine bank. A fresh reviewer then
read the revised plan (G5 to G9).

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **G1** Range over mismatch is thin at both ends.
     - 32 seeds at 15 mV a device, the tap by the bench's rule from the nominal die: at ff
       -40 C f_low reaches 2.998 GHz in the worst seed (mean + 3 sigma 3.10 GHz); at ss
       125 C f_high falls to 6.19 GHz (mean - 3 sigma 5.70 GHz); at tt -40 C mean + 3
       sigma 3.08 GHz. Every power-up point at ff takes tap 0.
     - high
     - A tap below 0.72 with the present rule kept; each seed at the tap its own rule
       picks.
     - A make target running 32 seeds at tt -40 C, ff -40 C and ss 125 C; a short fixed
       set in CI (G6).
     - Open (G1 in signoff/pending). Built in commit 2e015b0: the fifth tap (G7) and
       ``make seeds`` (each seed's tap from its own power-up at both points, judged at
       its own and at its worst tap). Not yet run on 32 seeds. Smoke run of 2 seeds at ss
       125 C (seeds_smoke, 2026-12-22): f_high 6.536 GHz for the nominal die at its worst
       tap and 6.422 GHz for seed 1, against 7.025 GHz with four taps (F123).
   * - **G2** The model's supply gain is taken at band 0 and used at every band.
     - The whole transistor loop at N = 12 at tt gapped 24.4 % from its model (kv 2.94 /V
       from band 0, fine 0); with vreg held, 11.0 %.
     - high
     - The loop bench's subset fit measures kv at the trimmed band and code, from a
       supply-gain run there on taps 0..3, and prints it beside band 0's; the model uses
       it.
     - The loop bench (model_fit_kv, model_fit_kv_band0); the N = 12 tt loop run once
       outside CI.
     - Closed. At N = 24, tt: kv 2.15 /V at band 11, fine 57 against 2.94 at band 0,
       step_gap_pct 5.8 % (the loop bench at tt of 2026-12-22, build/signoff in the
       developers' tree). At N = 12, tt (`transistor_loop.py --ratio 12`, run n12 of
       2026-12-22, outside CI): kv 1.40 /V at band 49 against 2.94, step_gap_pct 7.8 %
       against 24.4 %, lock at cycle 55 with 92.3 ppm, monitor 192.
   * - **G3** CI's cost leaves no room for what is still to come.
     - The CI run of commit 387644a used 28,734 core-seconds and 73 min; device evaluation
       is 93 % of a transistor deck's CPU; the 128 fine units are identical.
     - high
     - Every transistor deck but the mismatch seeds' simulates the fine units merged,
       derived at run time from the netlist signoff hands the bench (DCO block note, "How
       the benches simulate the fine bank"); the supply bench's one-path runs leave CI
       (`make supply-split`); the monitor's tap trim no longer measures the offset codes
       twice; the behavioural DCO outputs the divided edge (F114). Each bench prints its
       cost by deck.
     - One corner's run of each bench before and after on one machine; `.ci/run` on a
       clean clone within 45 min on 8 cores.
     - Open, attempt 2 (budget:ci_cost, R11 in signoff/pending). The CI run of commit
       cbcbdc9 passed in 63 min against 45, 19,940 core-seconds (dco 1,732, supply 529,
       model 2,290, loop 6,097, monitor 9,246). One corner (tt) of each bench before and
       after on this machine (runs of 2026-12-22): 7,930 against 11,890 core-seconds, 0.67,
       the before runs at a higher load. Merged against drawn at the same load: dco decks
       0.27 to 0.32, supply ripple 0.44, monitor tap 0.62, loop deck 0.83, in-lock 0.81;
       periods within 56 ppm (dco ends, the size of the noise), within 5.4 ppm elsewhere,
       the supply TIE equal to 1e-7 ps, the phase-noise figures equal to the printed digit.
       Every row, corner, ratio and seed kept. The monitor's front-end windows and seeds
       (87 % of that bench) hold no DCO and are left. Attempt 2: the front-end window deck
       at a 10 or 16 ps largest step (156 and 117 time points a nanosecond against 239) stopped at
       the first counted edge (F120); the cap stays. The landing's CI of commit cc3ce87
       passed in 2,694 s. Attempt 3 (runs of 2026-12-22, README): one corner (tt) of each
       bench as CI runs it there, before and after run in pairs at once on one machine:
       5,133 against 8,004 core-seconds, 0.64 against 0.60: missed after three attempts,
       open until the whole specification stands; the loop bench's fit now runs beside
       its transistor decks (about 40 s of wall time at tt).
   * - **G4** Lock is still lost after a supply step (E2, attempt 1 of 3).
     - 40 of 42 step sub-cases of the logic bench lose lock for 135 to 2,237 cycles; the
       step's fast part comes through the regulator's bias filters in about 100 ns (P19).
     - high
     - A bias that does not follow vdd, or one path for both sinks.
     - The drive bench's step with no fast part; the logic bench's step sub-cases.
     - Open (G4, E2, P19 in signoff/pending). Commit 2e015b0 filters M1's sink bias
       through R_bf C_bf = R_f C_f. The drive bench on the regulator's working version
       (that netlist less the follower's filter, not yet committed; runs final3 of
       2026-12-22): kv_bias -0.0004 /V at tt and -0.0002 /V at ss against 0.160 and 0.179,
       f 100 ns after +35 mV 0.139 % at tt against 0.443 %; ff not run. The logic bench's
       plant still carries the old fast path.
   * - **G5** The merge alone cannot meet a 12,000 core-second split, and the split invites
       shortening.
     - The loop took 6,273 core-seconds in the CI run of 387644a against 3,300 planned;
       the model's behavioural runs and the monitor's counting windows hold no fine bank.
     - medium
     - Budgets set from the merged cost by deck; no figure's own run shortened; the bar
       relative (60 % of before on one machine); the behavioural DCO's steps its own
       lever.
     - benches/cost.py's budgets; the cost by deck in the README.
     - Open with G3. benches/cost.py's budgets come from the merged cost by deck; the
       loop's and the monitor's exceed the architecture's 4,400 and 5,000. No figure's
       own run was shortened. The behavioural DCO now outputs the divided edge (F114):
       transfer 0.41 and limit 0.45 of the old model's core-seconds on one fit at one load,
       relock unchanged.
   * - **G6** The budget leaves out what comes next.
     - G1's seeds at three more points, the faults group and the flow are outside the
       budget; on 2 cores CI is already near its 120 min.
     - medium
     - A short fixed set of seeds in CI, the 32-seed runs a make target; the layout fault
       aimed at the first flow stage that catches it; the 2-core risk stated.
     - The dco bench within its budget with the seeds (the regulator's issue).
     - Open (G6 in signoff/pending). The seeds' make target and CI's short fixed set
       (seeds 26, 26 and 16 at tt -40 C, ff -40 C and ss 125 C, provisional: from the
       four-tap run ttseeds) are built; the CI run of commit 2e015b0 stopped at seed 16's
       power-up deck at ss (an operating point that a nodeset made singular; the deck
       runs again without it, commit 0dfcc16).
   * - **G7** A tap rule judging both ends can only reject taps.
     - f_low rises with the tap; with F_thr at its worst-case rule a nominal ss die at
       0.665 V -40 C has no valid tap if the low end is also judged.
     - high
     - A fifth tap below 0.72, the rule kept, the low end's count a status bit.
     - The logic bench's die with no valid tap; the seeds' make target.
     - Open (G7 in signoff/pending). Built in commit 2e015b0: a tap at 0.68 of vdd, vtrim
       three bits through the regulator, register map, sequencer, plant, model and
       benches; low_flag (VTRIM[3]) a status bit only. The logic bench's new cases pass
       (a die with no valid tap, a fast die at the new tap, two dies whose low end is out
       of reach; ``python3 benches/logic.py``); start-up 57.67 us worst against 60
       (tb_seq). The tt and ff dies now take the 0.68 tap; the 0.68 tap's gain in the
       plant is an estimate (plant_tap_estimates).
   * - **G8** The filtered supply step alone is steeper than any move shown to hold lock.
     - With the plant's bias path zeroed, 4 of 14 step sub-cases stay unlocked over 250
       cycles at tt, 1 of 14 at ss, 13 of 14 at ff (logic bench of commit 3c4b4aa).
     - high
     - Extend the slew gear's reach against the filtered step, or raise tau_ref's
       minimum, or both.
     - The logic bench's step sub-cases with the new plant.
     - Open (G8 in signoff/pending).
   * - **G9** G2 would close unmeasured, and "within noise" is undefined.
     - CI runs N = 24 only; a time step alone moved the ss gap from 7.2 to 22.0 % (P23).
     - medium
     - Each figure's noise set first from two runs that differ only numerically; the
       N = 12 tt loop run once outside CI.
     - The reference pair (base and noise) at tt for every bench, and the after-run.
     - Closed for tt; open at ff (P25). Noise at tt, from the reference pair (runs of
       2026-12-22): step_gap_pct 3.4 points, lock_ppm 4.1 ppm, lock cycle 1, swing 0.05 ps,
       spur 0.9 dB; the model's bandwidth 6.0 MHz, relock up to 228 ns, limit swing about
       1 ps with sub-0.01 % moves of f00; dco figures 0.01 %. After the change no dco,
       supply or monitor figure moved from before; the loop's step_gap_pct moved 3.7 points
       with kv now taken at the band (5.9 % in CI). N = 12 at tt: 7.8 % (run n12).
   * - **G10** A band hop leaves the loop cycling between its gears.
     - The loop bench at tt started past the hop threshold with the hop wired: 126 ppm
       left, the gears cycling every 33 cycles, 21.0 ps pp in lock.
     - high
     - The band step carried to a fraction of a unit; the hop's residual kept out of the
       slew boost; the hop cases judging the swing; one transistor run that hops.
     - The logic bench's hop cases at every corner; one transistor loop run.
     - Open (G10 in signoff/pending; the loop-after-a-disturbance issue).
   * - **G11** The logic does not close timing at 250 MHz on the kit's slow corner.
     - The stock ORFS flow on lartic_ctrl: -6,072 ps setup at slow, -655 ps at fast; a
       274-cell path through 32-bit int arithmetic into the thermometer.
     - high
     - Widths sized to their ranges, the thermometer decoded a cycle later; mon_q_i[3]
       through a flop.
     - The flow bench at slow and fast with the 5 % derate.
     - Open (G11, bench_flow in signoff/pending).
   * - **G12** The flow would cost CI more than all the savings.
     - 8,951 core-seconds, 79 % in detailed routing.
     - medium
     - A smaller logic, a floorplan that routes in few iterations, the flow within 3,000
       core-seconds.
     - The flow bench's core-seconds in the cost table.
     - Open (G12, bench_flow in signoff/pending).

The project's own findings
==========================

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - **P1** Icarus's d_cosim shim carries at most 32 bits a Verilog port, lists vectors
       MSB first, and allows one Icarus instance a deck.
     - A 176-bit output port hung ngspice; buses came out bit-reversed; a second Icarus
       instance failed (F16, F18, F25).
     - low
     - lartic_cosim has six output ports; decks list MSB first; one d_cosim a deck.
     - ``make -f model/cosim_smoke/Makefile``
     - Closed.
   * - **P2** The whole-loop deck has no operating point with the logic's bridges in it.
     - The operating point failed with nan on every node (F26).
     - low
     - A two-pass start: the operating point of the analog part with the logic's reset
       values, then uic.
     - ``python3 benches/transistor_loop.py --band 7 --fine 55 --tap 0 --cycles 3``
     - Closed.
   * - **P3** The real regulator compresses the taps under the DCO load.
     - 0.498 to 0.552 V against 0.479 to 0.559 V ideal, at tt, 0.665 V, 125 C.
     - medium
     - Second passes of the DCO and the regulator.
     - ``python3 benches/dco.py --corner tt_0p70_25c --temp 125`` (power-up table)
     - Closed. After the DCO's and the regulator's second passes the dco bench with the
       real regulator meets the range rows at every point (taps 0.474 to 0.617 V:
       ``python3 benches/reg.py dc``).
   * - **P4** The delta-sigma's one-unit dither alone is 3.6 ps pp at N = 24, over half of
       the 6 ps limit-cycle budget.
     - steady_swing_budget is 7.99 ps pp against 6 ps pp.
     - medium
     - None yet: a finer fine unit or a faster dither clock changes the architecture.
     - ``make -f tests/rtl/rtl.mk test`` (steady_swing_budget 7.99 ps pp)
     - Open (signoff/pending).
   * - **P5** Lock within the 180-cycle relock budget is out of reach with three 32-cycle
       settle windows.
     - trimmed_start_lock_n24: median 223 cycles.
     - medium
     - None in the first cut. The plan now takes lock from D1's rule and bounds relock by
       the gear timeouts (D1, D2).
     - ``make -f tests/rtl/rtl.mk test`` (trimmed_start_lock_n24: median 223 cycles)
     - Open at N = 12 only: with the gain ladder (D2) trimmed starts lock within 157 cycles
       of rst_n at N = 24; at N = 12 one of 144 takes 183 (rtl:trimmed_start_lock_n12).
   * - **P6** The regulator's en rising at ff, -40 C aborted with "timestep too small".
     - en rising aborted at the node driven by en's inverter, for rise times of 0.1 to
       2 ns (F5).
     - low
     - The bench bounds the maximum step at 5 ps in en-edge runs (F5).
     - ``python3 benches/reg.py settle``
     - Closed: ``python3 benches/reg.py en`` completes for en rise times of 20 ps to 2 ns
       at ff, -40 C (F5).
   * - **P7** The whole-loop bench's start left the regulator's reference filter 2 mV off
       its running value, and the drift it made stopped the first transistor loops from
       locking.
     - The first two tt runs never asserted lock in 200 cycles (F40).
     - low
     - The bench holds byp high through the pull-in, as the sequencer leaves it (F40).
     - vreg and the filter nodes of the first two closed-loop runs.
     - Closed in the bench.
   * - **P8** ngspice's default sparse solver spent most of a run refactoring once the
       regulator had its cascoded loop.
     - DCO decks ran 7x slower at ss: 82 s against 11 s for 5,070 steps, with 13.3 s of
       18.3 s spent factoring (F39).
     - low
     - KLU for every transient deck of the dco and loop benches.
     - ``rusage`` of a dco-bench deck at ss (F39)
     - Closed: the same end-point deck at ss, tap 3, takes 12.8 s with KLU (F39).
   * - **P9** A closed loop started under uic from a running ring's node voltages sat
       1.7 to 2.3 mV high on vreg for microseconds.
     - The first forced-tracking start at tt ran 0.75 % fast for 80 cycles and never
       crossed zero phase (F46).
     - high
     - The closed loop starts from ngspice's operating point with every node held at the
       start run's values, so the device charges agree with the voltages (F46).
     - The start deck rerun with and without uic (vreg 505.6 against 503.33 mV).
     - Closed: vreg stays within 0.02 mV of the start run's level; the loop locks at tt
       and ss (runs tt5, ss5).
   * - **P10** The divider's natural starting phase is set by the ring's phase at its
       release, which a separate start run does not reproduce.
     - A reference shift taken from the start run gave -92 and -102 ps starts at tt and
       ss, and the slew gear then rang for 60 to 120 cycles (runs tt4, ss4; F47).
     - high
     - A dry run of the closed-loop deck itself to just past the release gives the natural
       phase; the reference is moved from the first judged edge on (F47).
     - The loop bench prints phase_natural_ps, reference_shift_ps and phase_start_ps.
     - Closed: the starts came within 2.3 ps of the aim at tt and ss (runs tt5, ss5); the
       bench now aims at 26 ps so that the start is at least 20 ps.
   * - **P11** The slew gear's exit and hold-off did not suit the new lock rule.
     - Supply ramps lost lock, one target fraction stayed in the slew gear for good, and
       25 of 64 fractions locked later than 64 cycles after entering tracking (F43 to
       F45); a decision that saw the held divider faked a sign change (F42).
     - medium
     - An exit needs the sign change before last at least 4 cycles back; exit drift
       threshold 128 LSB; hold-off 16 cycles; the decisions up to the release are in no
       lock window.
     - ``make -f tests/rtl/rtl.mk test``
     - Closed: ramp and sweep checks pass (worst 60 cycles after entering tracking).
   * - **P12** The regulator's filter resistors, not the ring, set the random jitter.
     - After a 10 MHz loop the regulator gives 3.29 ps rms at tt (ss 2.83, ff 3.19)
       against the ring's 0.87; through the model's fitted loop 2.89 ps against 1.23, so
       the ring and regulator give 3.14 ps against the 2.5 ps the architecture gave the
       ring (F58). The jitter row (5 ps) and its stretch (4 ps) are met: 3.40 ps at tt.
     - medium
     - Lower the sink's gate-filter resistor (Rbf, 54 to 66 % of the variance) with a
       larger capacitor, and weigh the reference filter's (Rf, 23 to 41 %), within the
       12 pF of ideal capacitors.
     - ``python3 benches/phase_noise.py --corner tt_0p70_25c``; ``python3
       benches/model.py`` (jitter by source).
     - Open (budget:ring_regulator_jitter).
   * - **P13** Relock from stored codes in the model around the whole logic misses 1 us at
       tt.
     - All 42 ratio steps, cold and warm, from a search at reset: 1,048 ns at tt (warm,
       14 -> 12), 872 ns cold; 580 ns at ss (F70).
     - high
     - None was needed in the logic: the tt run had been compiled before the ladder of
       gain steps (its logic still held Kp 8 and 16 units), while the ss run had the
       ladder (F80). The model now takes its DCO, dividers and detector from the fit at
       the corner and runs in the model bench (F71).
     - The model bench: ``relock_ns``, the worse of the cold and warm paths over all 42
       steps.
     - Closed: 584 ns at tt, 576 ns at ss, 604 ns at ff in the CI run of commit 40690c1
       (model bench); every step relocked.
   * - **P14** The sequencer's settling wait is 3.4 tau_ref at ss, not 5.
     - The wait counts 10,000 cycles (40 us), taken as 5 tau_ref with tau_ref = 8 us; the
       reference filter's tau at ss with passives +20 % is 11.76 us (8.17 at tt, 5.23 at
       ff), so 5 tau is 58.8 us there, against the 60 us start-up limit.
     - low
     - None yet. byp is high through the wait and shorts the filter, so vreg settles within
       0.53 us at ss (S3) and the count waits on nothing that byp has not settled; either the
       wait shrinks to the byp settling with its reason, or it grows to 5 tau at ss within
       the start-up limit.
     - ``make -f tests/rtl/rtl.mk test`` (tb_seq: start-up 53.1 to 56.5 us); ``python3
       benches/reg.py settle``.
     - Open (budget:seq_settle_wait).
   * - **P15** A 25 ps phase step in tracking rang for over 100 cycles.
     - 16 equal signs brought the slew gear (Kp x4 and Ki x32 at once); the phase crossed
       zero with about one unit of excess in I, swung to -20..-27 ps and rang at ±10 ps
       for over 100 cycles, differently from one delta-sigma start state to the other
       (the model against itself gapped 43 % at tt, R7).
     - high
     - The slew gear in two steps: Kp alone first; Ki x32 only after 6 more equal signs.
       A crossing within 12 cycles of Ki rising restores I to its value before the run (a
       phase step); a later one sets I to the mean of I now and before (a frequency step
       on a linear ramp crosses at twice the step) (F79).
     - ``make -f tests/rtl/rtl.mk test`` (step_recovers, slew_gear_gains); the model
       bench's self_gap_pct.
     - Open: back inside the steady swing 34 cycles after the step (was 116), but the
       overshoot is 9.55 ps below the swing against 7.5 ps (rtl:step_recovers); self gap
       6.13 % at tt, 5.81 % at ss, 6.57 % at ff against 5 % (R7); lock is lost mid-run in
       7 of the logic bench's 24 vdd cases, 5 before (R6).
   * - **P16** The model loop cost 54 to 62 steps a DCO cycle.
     - Relock over 42 steps took about 35 min a corner with two processes, too long for
       CI; the model bench's transfer run took 765 s.
     - medium
     - The DCO's step lands just past each edge; the logic's inputs are digital nets;
       a time point 1 fs after each reference rise (F71, F72, F73).
     - Old and new decks from the same start: N = 24, all 304 cycles' codes equal and
       fb-to-ref within 0.108 ps.
     - Closed: 2.9 steps a cycle at N = 24, 3.0 at N = 12; relock about 200 to 400 s a
       corner.
   * - **P17** The model lagged the transistor loop from the first cycle.
     - step_gap_pct read 24.5 % at tt and ss: the model held vreg at the start run's
       level while the transistor regulator's vreg sat about 16.5 uV higher once the
       reference filter was released (about 40 to 47 ppm).
     - medium
     - The model's vreg input follows the transistor loop's own vreg; kv at the corner
       from the power-up run's four taps (F81).
     - The loop bench's step_gap_pct.
     - Closed at tt and ss: 8.0 % and 6.4 % in the CI run of commit 40690c1 (13.5 % and
       16.0 % on the earlier transistor runs, before the slew gear's two steps); ff has
       no transistor step response while the two runs stand in (lartic:spec:model_agreement).
   * - **P18** The loop bench's reference has no source impedance.
     - The reference reaches the detector's clock input straight from an ideal PWL source
       (with 10 to 90 % edges), where benches are to feed clocks through a real source
       impedance.
     - medium
     - Buffer the reference through kit inverters on the tile supply in the transistor
       decks; the aim of the starting phase and the model's reference take the buffer's
       delay.
     - The loop bench at tt and ss, and its in-lock run at ff.
     - Open (ref_source_impedance in signoff/pending).
   * - **P19** The regulator's bias filters pass a supply step to vreg within 100 ns.
     - A 35 mV step on the tile supply moves f through the regulator's bias filters by 0.16
       of its fraction per volt at tt (0.56 % for 35 mV) with a 105 ns time constant (drive
       bench), eight times the early slope of the reference filter's path; the FVF's sink takes its bias through a 100 ns filter while
       the replica's sink takes it unfiltered. With it in the plant, the logic bench's
       supply steps lose lock for up to 2,168 cycles (vdd_ramp_tt, N = 12), where they held
       it before.
     - medium
     - Open: give the FVF's sink and the replica's sink the same bias path, so that a bias
       move cancels in vreg, or slow the bias filters to the reference filter's time
       constant; then rerun the drive bench and the logic bench.
     - ``make drive``; ``python3 benches/logic.py`` with the cycles unlocked printed (E2).
     - Open (R6, E2).
   * - **P20** The ring runs off its trimmed frequency when the lines come from kit
       inverters.
     - The supply bench trims with the dco bench's decks, whose lines are ideal sources,
       and then drives every line through the kit inverters: at the trimmed code the ring
       ran at 6.025 / 6.069 / 5.984 GHz at tt / ss / ff (CI run of commit c9831a5), 0.4,
       1.1 and -0.3 % from 6.0 GHz, about 5, 12 and 3 fine units, with vreg within 0.3 mV
       of the trim's at ss. The likely cause, not yet run apart: a line carries its
       capacitors' channel charge every ring cycle, so a driver's resistance lets the line
       move with the ring.
     - medium
     - Open: measure f with the drivers in the trim, and size the band drivers (or
       decouple the lines at the DCO) so that the drivers' impedance moves f by less than
       a fine unit; the loop and the model then see the same DCO as the chip.
     - The supply bench's f against 6.0 GHz; the dco bench once with the drivers.
     - Open (line_drive_impedance in signoff/pending). The supply row's TIE is a fraction
       of the period's change, so 1 % off 6.0 GHz moves it by about 1 %.
   * - **P21** Threshold mismatch moves the range by up to 12 %, mostly through the
       regulator.
     - The dco bench's seeds at tt 25 C (32 seeds, 15 mV sigma on every device, run
       ttseeds of 2026-12-21): f_low up to 2.779 GHz (seed 26, +12.0 % on 2.482 GHz),
       f_high down to 8.058 GHz, overlap down to 0.632. vreg spreads by 26 mV sigma
       (5.2 %) and f_high follows it (correlation 0.93). At ff -40 C, where f_low is 2.688
       GHz without offsets and every power-up point picks tap 0, the same ratio would put
       f_low near 3.01 GHz, over the 3.0 GHz of range_low (an estimate, not run). The
       specification gives every device the same 15 mV, the 1,024-fin pass device too.
     - medium
     - Open: run the seeds at ff -40 C; if f_low passes 2.85 GHz there, give the tap a
       step below tap 0, or trim vreg's offset from the band search's count.
     - The dco bench's seeds at the corner's own point.
     - Open (mismatch_range in signoff/pending).
   * - **P22** The monitor bench's coupled run would not fit CI.
     - Regulator, DCO, buffer and front end in one transient, the logic by d_cosim: 3,586
       core-seconds for the three windows at tt, N = 24 (F96).
     - low
     - The DCO runs on transistors long enough to measure the tap at each code with both
       dividers running (F97); the front end and the logic count a pulse train of that
       shape. The copy leaves out the period's +-0.1 % movement over 2 ns spans with the
       counter's pattern; over a window the mean counts.
     - The coupled run (dev1) against the bench's windows at tt, N = 24.
     - Closed: coupled 768 / 776 / 759 at fine 57 / 44 / 71 (-0.044 / +0.992 / -1.135 %);
       the bench counts the same codes within one count of the frequencies it measures
       (count_err_max at most 0.89 in every run of the CI run of commit bfd3568).
   * - **P23** The transistor loop's response moves with the largest time step.
     - At ss the loop run at a 5 ps largest step locked at cycle 44 against 47 at 3.3 ps,
       and its response to the starting phase error left the model's by 22.0 % against
       7.2 % (runs s5 and s33 of 2026-12-21; F103). The detector resolves a few ps, so the
       step may move its decisions near zero phase.
     - medium
     - Open: run the loop at tt once at 2.5 ps (outside CI) and take the step's share of
       the gap from the two runs; if it moves the gap by more than a few %, the CI step
       goes down with it.
     - The loop bench at 3.3 and 2.5 ps at tt.
     - Open (P23 in signoff/pending). At tt, 2.5 ps against 3.3 ps (run t25 of 2026-12-21
       against the CI run of commit 387644a): start -23.1 against -25.2 ps, lock at cycle
       46 against 48, lock_ppm 53.1 against 85.7, the model's gap 8.7 against 2.2 %, the
       monitor 384 in both, spur -73.2 against -80.0 dBc, in-lock swing 4.00 against 4.21
       ps pp. Every row holds at both steps, but the lock and agreement figures move by
       more than a few %, so they carry that much of the step; a 2.5 ps CI step would
       cost about 1.3 times the loop bench's steps (140,353 against 109,825 at tt).
   * - **P24** The monitor's +1 % offset reads +0.998 % at ff.
     - At ff, N = 12 and 24, the +1 % code read off the trim's curve, corrected through a
       measurement at the locked code, measures +0.998 % on the tap (CI run of commit
       cbcbdc9).
     - low
     - Step the offset code until the tap measures at least 1 %, or correct the curve at
       both ends.
     - The monitor bench at ff.
     - Open (P24 in signoff/pending); every offset is flagged.
   * - **P25** The ff model gap doubled with the model's changes.
     - step_gap_pct at ff 14.1 % (CI run of commit cbcbdc9) against 7.0 % (CI run of
       commit 387644a), beyond the tt noise of 3.4 points.
     - medium
     - Run the ff in-lock comparison with the old and the new DCO model on one fit, and
       with kv at band 0 and at the band, to find which change moved it.
     - The loop bench at ff.
     - Open (P25 in signoff/pending); the row holds (20 %).
   * - **P26** Relock misses 1 us after a supply and temperature move.
     - relock_after_move: 9 / 2 of 688 writes miss at ss / ff.
     - high
     - Step measured at power-up; drift reference at the first lock.
     - relock_after_move at every corner.
     - Closed: 0 of 2,064 miss (2026-12-23).
   * - **P27** Supply-induced jitter at fast silicon, 0.735 V, 125 C.
     - 6.86 ps pp against the corners' worst 3.4.
     - low
     - None yet; documents state it.
     - Supply bench at that point.
     - Open: over the 6 ps stretch target.
   * - **P28** Fine unit over budget with five taps.
     - 0.0906 % of f at 6 GHz, ss 125 C, tap 3, against 0.09 %.
     - medium
     - None yet.
     - dco bench at ss 125 C.
     - Open (budget:fine_unit).
   * - **P29** Ideal resistance over the area proxy.
     - 20.77 MOhm against 5; R_bf is 16.34 MOhm.
     - medium
     - None yet.
     - The netlists' passives summed.
     - Open (budget:passives).
