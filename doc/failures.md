# Lartic design failures

This list keeps one entry for each design failure met while building Lartic. Each entry
gives the symptom, its cause, the fix and the run that shows the fix. Entries are grouped
by block and numbered in the order they were met. An entry that is still open says so. A
failure closed in a later pass keeps its number and is listed again where it was closed.
You run every command from the project's root.

## lartic_reg (regulator)

**F1. Power with en low was 740 uW (tt).** Cause: the pull-up on the pass device's gate
fed the follower, whose gate was near 0, and the follower fed the vreg pull-down. Fix: the
reference filter is shorted while en is low (bypb = NOR(byp, enb)), and the follower's
gate is pulled to vdd. Run: `python3 benches/reg.py dc` gives 0.3 uW at tt with en low.

**F2. vreg was 19 mV high at ss on tap 0, and the tap steps were bent, with a 384-fin pass
device.** Cause: the gate node sat near 0.43 V, which left the follower 70 mV and out of
saturation. Fix: the pass device was cut to 192 fins. Run: `python3 benches/reg.py dc`
gives +1.7 mV at ss on tap 0.

**F3. A longer follower and replica (L = 80 nm) gave 28 mV more error and 4 dB less
PSRR.** Cause: the follower left saturation. Fix: L stays at 20 nm. Run: exploratory decks
of the regulator's first cut (not kept).

**F4. The settling transient aborted with "timestep too small".** Cause: a 1 ns step
against a 20 ps en edge. Fix: a 1 ps step and a 100 ps en edge. Run:
`python3 benches/reg.py settle` at ss.

**F5 (open in the first cut). At ff, -40 C, en rising aborts with "timestep too small".**
It stops at the node driven by en's inverter, for rise times of 0.1 to 2 ns, and also with
gear integration, with rshunt and with 8-fin inverters. The loop and dco benches start
with en high from the operating point, so they do not meet it. A second attempt followed
(closed below).

**F6 (open in the first cut). PSRR at 100 MHz at ss is 12.5 dB against 33 dB.** Cause:
with under 0.1 V across it, the pass device's output conductance is about its gm, and the
single FVF loop gives about 4x gain where about 45x is needed at 100 MHz. Run:
`python3 benches/reg.py psrr` (AC 12.51 dB; transient with 20 mV on vdd 12.45 dB). A
second attempt followed (closed below).

## lartic_dco and lartic_buf

**F7. f(band 0) was 29 GHz instead of about 8 GHz.** Cause: the capacitance of the
capacitor-connected FinFETs was estimated at the wrong scale (about 0.042 fF a fin). Fix:
a floor of 360 + 360 fins a ring node. Run:
`python3 benches/dco.py --corner tt_0p70_25c --temp 125` (power-up f 7.7 to 10.5 GHz).

**F8. The first sweep gave a fine span of about 0 and an overlap_min of -2.3e7.** Cause: in
the bench, a text replace of "1.0" by the supply parameter also hit PWL times such as
1.05e-08, which scrambled the band and fine sources. Fix: PWL levels are written as
symbols, and times to 9 digits. Run: the same tt run.

**F9. "Timestep too small" on the band MSB's source at 42.9 ns.** Cause: 5 ps code edges
switched the 64-fin band MSB switch and its 80 fF. Fix: 20 ps code edges (EDGE in
benches/dco.py). Run: the same tt run reached its stop time.

**F10. "Too few edges" in the ss end-point run and in the loop bench's trim.** Cause: the
period guess for a point (1/6 GHz, then 1.15/6 GHz in the trim) was too short for the
slower codes, so the dwell held fewer periods than were measured. Fix: 1/4 GHz guesses in
the dco bench's end points and 1.5/6 GHz in the trim (benches/transistor_loop.py). Runs:
the ss 125 C end-point decks, and `python3 benches/transistor_loop.py --trim-only` (tap 0,
band 7, fine 55 at tt).

## Dividers (lartic_div2, lartic_divp, lartic_ripple4)

**F11. divp would not start at tt: "Transient op failed, timestep too small (node
rstb)".** Cause: the ring's dynamic nodes float while clk is low, so the starting DC
solution is ill-conditioned at 25 C, where there is little leakage. Fix: a 1-fin
asynchronous set of each ring node to its all-zero level, gated by rst; it also makes the
reset work without a clock. Run:
`python3 benches/divider.py --corner tt_0p70_25c --only chain`.

**F12. Ripple counter runs aborted with "Timestep too small" at about 0.87 ns.** Cause:
with a 50 ps maximum step, BSIM-CMG fails at a clock edge. Fix: a 5 ps maximum step. Run:
`python3 benches/ripple.py --corner ss_0p665_125c`.

**F13. divp frequency sweeps aborted at the 5 GHz step (2 ps maximum step).** Fix: a 1 ps
maximum step in the sweeps. Run:
`python3 benches/divider.py --corner ss_0p665_125c --only fmax`.

**F14. A bench reported "transient stopped short" at 4.29874E-08 of 4.29875E-08 s.** Cause:
ngspice echoes the end time to 6 digits. Fix: stop times on a 10 ps grid in the divider
bench, and benches/spice.py allows 2e-5 relative for the echo's rounding. Run: the tt and
ss chain runs above.

**F15 (open in the first cut). out/outb skew was 10.9 ps at tt and 14.5 ps at ss, against
<= 3 ps (design review R8).** Cause: one side of the output latch is pulled down directly,
while the other rises only as the latch regenerates through a 1-fin pmos. Run:
`python3 benches/divider.py --corner tt_0p70_25c --only chain`. A second pass followed
(closed below).

## Loop logic (rtl/)

**F16. A 176-bit d_cosim output port hung ngspice, and no output above bit 31 reached the
deck.** Cause: Icarus's d_cosim shim carries at most 32 bits a Verilog port. Fix:
lartic_cosim has six output ports of at most 32 bits; the deck still lists dout[175:0] as
one vector. Run: `make -f model/cosim_smoke/Makefile` (cosim smoke: PASS).

**F17. Logic outputs arrived 1 ns after the reference edge.** Cause: d_cosim's `delay` and
the bridges' delays default to 1 ns. Fix: 1 ps on d_cosim and on both bridges (20 ps in
the model deck). Run: the smoke deck prints code_delay_ps = 3.

**F18. Buses came out bit-reversed.** Cause: d_cosim's node lists are MSB first. Fix: the
decks list din23..din0 and dout175..dout0. Run: the smoke deck's band 37 and m 12.

**F19. The slew gear re-entered itself in tracking: 50.2 ps pp, with 375 of 1500 locked
cycles in slew.** Cause: with two cycles of latency the slew gear stays on a cycle past the
zero crossing, and its Kp x16 overshoots by 16 tracking Kp, so the next run reaches 16
signs again. Fix: slew gear Kp x4 and Ki x32 (damping Kp/sqrt(Ki) nearly kept), no slew
within 32 cycles of entering tracking, and exit only once the integrator stops drifting,
restarting from the limit cycle's centre. Run: `make -f tests/rtl/rtl.mk test` gives
steady_no_slew_gear 0 of 1500 and step_lock_holds PASS. The swing is now 7.99 ps pp, still
over 6 (signoff/pending).

**F20. The 25 ps step lost lock with slew Kp x4 and exit at the next sign change.** Cause:
Ki x16 left about 600 LSB of extra integrator, more than tracking's Kp (128 LSB) can hold.
Fix: exit only when the integrator stops drifting. Run: the same; step_lock_holds PASS.

**F21. Supply ramps lost lock (runs of 240 to 400).** Cause: Ki x16 is only 1.5x the
steepest supply slope (0.94 %/us). Fix: Ki x32. Run: the same; the four R6 cases PASS, and
a rebuild with Ki x16 (-GSLEW_KI_SH=4) loses all four.

**F22. Starts with fb up to 2 ns off slipped a cycle in settle and relocked from
acquisition.** Cause: pulling the start phase in with the integrator running wound it up
by about 10 units, and the settle test passed mid-transient. Fix: a proportional-only
phase pull-in. Run: the same; the worst trimmed start went from no lock to 350 cycles,
still over 180 (signoff/pending).

**F23. The testbench's noise kick made false cycle slips.** Cause: the kick moved the fb
phase back across an edge, which made an extra fb edge. Fix: the kick is clamped inside
the current half cycle. Run: `TB_TRACE=1 build/rtl/loop/tb_loop | grep -c slip=1` gives 0.

## Behavioural model (model/)

**F24. Reference edges reached the logic up to 5 ps late.** Cause: a 10 ps ramp fell
inside one 50 ps step. Fix: a PWL corner just past mid-swing on each ramp. Run:
`python3 model/loop.py --ratio 24` (reference period 4000 ± 0.09 ps).

**F25. A second Icarus instance for the divider failed ("This VVP simulation has already
run"), and Icarus and Verilator together crashed ngspice (exit 139).** Fix: the model's
divider and detector are XSPICE primitives, with one d_cosim instance a deck. Run:
`python3 model/loop.py --ratio 24`.

## Transistor loop (benches/transistor_loop.py)

**F26. The whole-loop deck's operating point failed ("Transient op failed", nan on every
node).** Cause: the detector and divider feed d_cosim through bridges, whose outputs move
while ngspice steps gmin and the sources, and with div_rst low a TSPC divider has no
operating point. The analog part alone, with the logic's outputs as sources at their
reset values, converges. Fix: two passes. That analog circuit's operating point is
written as .ic lines (wrnodev), and the loop starts from them with uic. Run:
`python3 benches/transistor_loop.py --band 7 --fine 55 --tap 0 --cycles 3` reached its
stop time.

**F27. A dco-bench deck ran without the BSIM-CMG models ("Unknown model type
bsimcmg_va").** Cause: two runs shared one folder, and one rewrote .spiceinit while the
other's ngspice read it. Fix: benches/spice.py writes .spiceinit only when it differs, by
an atomic rename. Run: the trim above.

## lartic_bbpd (detector)

**F28. "Timestep too small" on the reference source at its ramp corners ("trouble with
node vref#branch"), whatever the tolerance or solver.** Cause: an ideal source drove ref
straight onto the tail and precharge gates, and the BSIM-CMG model (OSDI) failed to
converge at the ramp's corner. Fix: the bench drives ref through 200 Ohm, a clock
buffer's output resistance, and reruns a deck at another maximum step if ngspice still
stops. Run: `python3 benches/bbpd.py --only meta` completes at all three corners.

**F29. The decision flipped with fb 5.4 ps late at tt (4.4 at ff, 6.6 at ss), outside
R8's ±5 ps.** Cause: the input pair keeps integrating the moving fb after ref rises, so the
comparator samples late. Fix: one inverter on each of d and db, sides swapped, which delays
fb by about as much and tracks over corners. Run: `--only meta` gives a flip at -1.1 to
-1.9 ps.

**F30. Near the flip, decisions took 100 to 470 ps at ss, some late and then flipping
early.** Cause: after a late decision db fell and turned its input device off, which left
one internal node (xp) stuck near 0.27 V, and the rising d then overturned the latch. Fix:
hold devices that pull the losing side down once the output inverter has tripped. Run:
`--only meta` gives meta_decision_ps 54 to 84.

**F31. The first mismatch run gave a 3-sigma offset of 2.71 ps (limit 2), and a nominal
flip 2.5 ps off the single-copy run.** Cause: the 26 copies shared one ref resistor, which
slowed the ref edge at every tail, and the hold devices (then gated by xn / xp) were on
during integration (0.30 ps per 15 mV). Fix: a ref and fb driver a copy, hold devices
switched by the output inverters, and 1-fin input inverters, applied together, so their
shares were not separated. Run: `python3 benches/bbpd.py --only seeds` gives 1.723 ps over
25 seeds at tt.

## Dividers, second pass

**F15 closed. out/outb skew 10.9 ps (tt), 14.5 ps (ss).** Fix: both latch nodes are
written at once by clocked inverters (p 3 : n 2 fins), and the outputs are taken straight
from the nodes. Run: `python3 benches/divider.py --corner C --only chain` gives a skew of
1.75 / 2.04 / 1.51 ps at tt / ss / ff.

**F32. A cheaper, pseudo-nMOS feedback gate broke the divider ring at M = 12.** With a
1-fin, 2x-length pmos load, y sat at 0.22 to 0.38 V behind a 3-stack, and out made one
edge (tt chain run with that candidate). Cause: on this kit a pmos fin is about as strong
as an nmos fin; even two rvt loads in series leave 0.15 V behind a 2-fin 4-stack at ff
-40 C (DC decks build/run/dividers2/r_*.sp). Fix: a static complex gate whose pull-up is
the dual of its pull-down. Run: the tt chain, every ratio exact.

**F33. divp's operating point failed at ff, -40 C (nan on the nodes).** Cause: nodes
between two off devices are numerically singular at -40 C. Fix: `.option rshunt=1e10`
(70 pA a node) in the divider decks and the loop's decks. Run:
`python3 benches/divider.py --corner ff_0p735_m40c --only chain`.

**F34. ripple4 without its keepers loses its count within 1 ns** (0.63 ns at ff, 0.735 V,
125 C; 1.02 ns at ss, 125 C). Fix: the keepers stay (second review, S4). Run:
`python3 benches/ripple.py --cells build/run/dividers2/nokeep` at both points, kept as the
record.

## lartic_dco, second pass

**F35. The fine unit at 6 GHz passed at some points and failed at others, and f_low at ff
-40 C was 2.94 GHz (R1 asks <= 2.85).** Cause: ideal band capacitors, scaling with
cap_scale, against a MOS fine bank, so the band-to-fine ratio moved from 0.21 to 0.32 over
the corners. Fix: MOS capacitors in both banks. Run:
`python3 benches/dco.py --corner C --temp T --ideal-reg` at the six points gives a band
step over fine span of 0.277 to 0.309 and f_low <= 2.64 GHz everywhere.

**F36. With MOS band capacitors at l = 20n, f(band 0) was only 5.67 GHz at ss 125 C.**
Cause: the off-state overlap and fringe capacitance is about 0.65 of the on-off step. Fix:
l = 40n capacitors, so no floor devices are needed any more. Run: exploratory decks, then
the six runs above (f_high >= 6.84 GHz).

**F37. The band step was 0.33 to 0.36 of the fine span at the 7 -> 8 carry, against 0.27
elsewhere.** Cause: bits 0 to 2 were each placed whole on one ring node, and the nodes do
not weigh alike. Fix: every bit is split across the three nodes. Run:
`python3 benches/dco.py --corner ss_0p665_125c --temp 125 --ideal-reg`.

## lartic_reg, second pass

**F6 closed. PSRR 12.5 dB at 100 MHz at ss.** Four attempts were made; the regulator's
block note lists them (section "Attempts at PSRR"):
- a follower level shift and a weak-inversion pass device: 14.7 dB AC;
- bias copies RC-filtered, since the bias current had followed vdd: 23.6 dB;
- cascodes at the sense node: 38.1 dB AC, but the loop oscillated at 1.69 GHz and the
  transient gave 13.8 dB, so the AC figure was taken on an unstable loop;
- 100 fF with 2 kOhm from the sense node to vdd (100 fF alone still rang after a load
  step at tt and ff).

Run: `python3 benches/reg.py psrr` gives 33.70 dB at ss with the real DCO and buffer
(transient, 20 mV at 100 MHz on vdd).

**F5 closed. en rising at ff, -40 C aborted ("timestep too small").** Cause, from the
evidence: a numerical fault at one transient point after a run of doubling steps. A DC
sweep of en converges everywhere, and any change to the matrix moves the fault. Fix: the
bench bounds the maximum step at 5 ps in en-edge runs and uses 10 ps / 2 ns steps in the
settle runs. Run: `python3 benches/reg.py en` completes for en rise times of 20 ps to 2 ns.

**F38. Start-up figures were distorted by the load model.** Cause: the resistor-to-0.28 V
DCO load pushed current into vreg below 0.28 V, which a ring does not do. Fix: a power-law
load I = 0.56 mA (v/0.5586)^2.2, the DCO's measured current and slope at ss. Run:
`python3 benches/reg.py dc` gives vreg 0.12 mV with en low at tt.

## Simulation speed

**F39. With the second regulator, DCO decks ran 7x slower at ss (82 s against 11 s for
5,070 steps).** Cause: ngspice's default sparse solver spent most of the run refactoring
(factor time 13.3 s of 18.3 s for 1,029 time points; device load 3.3 s). Fix: KLU for
every transient deck of the dco and loop benches (benches/spice.py), but not for .noise.
Run: the same end-point deck at ss, tap 3, takes 12.8 s with KLU.

## Transistor loop, first closed-loop runs

**F40. The first two transistor loop runs at tt never asserted lock in 200 cycles.** In
tracking the phase ran off at about 0.6 ps a cycle, and the slew gear took over. Cause:
the loop starts from an operating point at which the ring sits at its metastable point.
The regulator's replica level there is 2 mV from its value with the ring running, and the
reference filter (tau_ref 8 us) then drifted vreg by 0.5 mV over the 800 ns run. That is a
frequency ramp of about 0.004 fine units a cycle, the tracking integrator's own rate. The
runs were `python3 benches/transistor_loop.py --band 7 --fine 55 --tap 0 --cycles 200` on
the first cut and `--band 9 --fine 69 --tap 0 --cycles 200` on the second; vreg and the
filter nodes were read from their decks. In the tile the sequencer runs the ring with byp
high for tens of microseconds before the loop closes. Fix: the bench holds byp high for
the first 40 ns (the pull-in), as the sequencer leaves it. vreg then settles within about
40 ns and stays within 7 uV over the next 10 cycles (`--cycles 12`). A first fix, .ic lines
for the filter nodes at their running values, did not hold: under uic the filter node
started 1 mV away from its .ic value. The closed-loop result with the fix is the CI run's
loop bench (Lartic README, section "Results").

**F41 (closed, see below). The loop bench at ff, -40 C stops with "Timestep too small" (cause
unrecorded).** With the default reltol (1e-3) it stopped at 22.4 ns, as the logic released
the divider. Gear integration, a 3 ps maximum step and gmin = 1e-11 each still stopped at
22.4 to 30.2 ns; reltol = 2e-3 ran through an 8-cycle deck (34 ns). In the whole 240-cycle
run (the CI run's loop bench at ff), reltol = 2e-3 then stopped at 102 ns. From that deck,
rshunt = 1e9 stopped at 102 ns, reltol = 5e-3 at 26 ns and gear at 78 ns, while a 2 ps
maximum step ran through 130 ns, the end of that deck; it was not tried over a whole run.
The decks are in the run folder of
`python3 benches/transistor_loop.py --corner ff_0p735_m40c`. Not fixed: the loop's figures
at ff are not measured (signoff/pending). The loop decks keep reltol = 2e-3.
The bench started from the running ring (F46, F47) stops the same way at the divider's
release: at 14.4 ns in its dry run in the CI run of 2026-12-20, and at 18.4 ns in run ff4.
A trial with `.option chgtol=1e-18` (the default charge tolerance, 1e-14 C, is larger than
the charge of a 0.15 fF node) ran the ff closed loop past the release to 82 ns, but at about
34 s of wall time a simulated ns, about five times tt's; it was stopped there, before lock,
and is not in the bench (run ffE of 2026-12-20, in a copy of the project).

## Loop logic, lock on the detector's signs

**F42. A loop held 0.56 unit off with Ki = 0 at N = 12 raised lock 32 cycles after its
release.** Cause: the decision at the release edge saw the held divider (e = late), so the
window's first 8 cycles showed a sign change that the loop never made. Fix: the two
decisions up to the release edge are in no window. Run: `make -f tests/rtl/rtl.mk test`,
offset_no_integrator_n12_no_lock passes.

**F43. With the new lock rule, the 4.9 % supply ramps lost lock (longest run 299).** Cause:
the slew gear ended on a chatter of signs (1, 0, 1 in three cycles) at one zero crossing,
where I shows no drift while the ramp goes on; tracking's Ki could not follow, and the
hold-off kept the slew gear out for 32 cycles. Fix: the sign change before last must be at
least 4 cycles back. Run: the same, ramp_up_5us and ramp_down_5us pass.

**F44. With a 16-cycle hold-off, target fraction 44/64 at N = 24 stayed in the slew gear
for good (19.8 ps pp).** Cause: the exit drift threshold (64 LSB) was below one slew Ki
step (128 LSB), and an odd-length limit cycle drifts 128 at least. Fix: a threshold of
128 LSB. Run: the same, r9_sweep_n24_swing back to 6.75 ps pp.

**F45. 25 of 64 target fractions at N = 24 locked later than 64 cycles after entering
tracking (worst 74).** Cause: I entered tracking up to 0.2 unit off, more than Kp, and the
slew gear, which corrects that, was held off for 32 cycles. Fix: a 16-cycle hold-off.
Run: the same, r9_sweep_n24_lock and r9_sweep_n12_lock pass (worst 60).


## Transistor loop, started in tracking

**F46. The first forced-tracking start at tt ran 0.75 % fast for 80 cycles and never
crossed zero phase (longest run 79).** The closed loop started under uic from the node
voltages that ended the start run. Cause: under uic the devices' charges disagreed with
those voltages, and the first steps kicked every slow node of the regulator: vset
+1.74 mV, vsh +0.68 mV, the bias filters +0.5 and +0.96 mV. vreg then sat 1.7 to 2.3 mV
high for microseconds, with byp high or low (the bypass switch is only weakly on at
vsh = 0.23 V). Fix: the closed loop starts without uic, from ngspice's operating point
with every node held at the start run's values, so the charges agree. vreg then stays
within 0.02 mV of the start run's 503.34 mV. Runs: `python3 benches/transistor_loop.py
--band 9 --code 68.53 --slope=-5.4e6 --tap 0 --label tt1` (before; vreg 505.7 mV), and
the same start deck rerun with and without uic (503.33 mV without).

**F47. The divider's first edge after its release comes 0.4 ns into the cycle, so the
natural starting phase is about -380 ps, not a few tens of ps.** A loop in tracking needs
hundreds of cycles to pull that in at 0.45 ps a cycle. Fix: the start run measures the
phase of fb against the first judged reference edge, corrected for the frequency the loop
will start at, and the closed loop moves the reference from that edge on so that the
starting error is about 23 ps, in the natural direction. Run: the loop bench prints
phase_natural_ps, reference_shift_ps and phase_start_ps.


## The whole logic (lartic_ctrl and its blocks)

**F48. A RATIO write changed lock and gear one cycle late.** Cause: the loop's start came
only from the registered divider reset. Fix: the write's own pulse also starts the loop.
Run: `make -f tests/rtl/rtl.mk test`, ratio_write_mode_change.

**F49. The monitor flagged after every RATIO write.** Cause: its windows ran during
acquisition, where the frequency is still moving. Fix: windows run only in lock or in a
forced gear, and a loss of lock drops the window in progress. Run: the same,
mon_no_flag_on_ratio_write.

**F50. After a re-search at N = 24 the sequencer waited for RATIO instead of relocking.**
Cause: the search's finish pulse came on the same edge as the table write for N = 24, the
last ratio. Fix: the finish pulse is one cycle later. Found by reading the code; the same
bench's research_drops_kept covers it.

**F51. Enable taken low during the search left the search running monitor windows with the
regulator off.** Fix: the sequencer stops the search. Run: the same, seq_enable_low_in_search.

**F52. Ki at its full rate through the phase pull-in made trimmed starts worse** (85 and
115 of 144 over 180 cycles at N = 24 and 12). Fix: Ki shifted down with the pull-in level
(KI_ACQ >> pull). Run: the same, trimmed_start_lock_n24 and _n12.

**F53. The logic bench hung at odd M.** Cause: each fb edge time was rounded to a 1e-9 grid
of the divider's phase, which could land just short of the edge at floor(M/2)/M, so the
same edge was found at every step. Fix: the bench steps exactly onto the computed edge and
counts a phase within 1e-9 of an edge as past it. Run: `python3 benches/logic.py` at
N = 14, 18 and 22.

**F54. The logic bench read a frequency error near -2,000,000 ppm between cycles.** Cause:
it read the history slot of the next cycle, which still held an edge 64 cycles old. Fix:
it reads the newest stored edge. Run: the same, every relock case.

**F55. Cold relock from 26 units off took 405 cycles at N = 24 and 430 at N = 12, and warm
relock 623 and 634** (limit 250, D2). Cause: acquisition shifted down on a settle test that
passed while I was still over a unit off (an integrator riding a limit cycle is quiet before
it is centred); the settle gear (Kp 1 unit, Ki 1/32) then could not hold the phase and
closed the gap at 1/32 unit a cycle while the phase drifted up to 0.9 ns. The warm path had
no pull-in. Attempts: a ladder with a 16-sign balance test, step timeouts and I loaded at
the midpoint of the last two sign changes (worse: some starts never locked in 1,000 cycles;
with Ki large the limit cycle swings I by about 5 units); the mean code over a span (worst
330); each step opening its own span after a slip blank, with an up-shift after 24 equal
signs (worst 199 to 226). Fix: a ladder of four gain steps, each Kp a quarter of the one
above (32, 8, 2, 1/2 unit), a step down at a sign change once a whole limit cycle has been
averaged, I loaded with that cycle's mean code, no span in the upper step's first 8 cycles
or across a slip, and the pull-in on every entry. Runs: `make -f tests/rtl/rtl.mk test`
(cold 150 / 156, warm 143 / 147 cycles) and `python3 benches/logic.py` (failures = 0).

**F56. After a drift, every other ratio started 2 to 4 bands off** (R6's failing case; the
logic bench's drift_relock cases: 445 to 1,381 cycles, some never). Cause: a band hop moved
only the present ratio's table entry. Fix: while locked, a drift of 8 units from the lock
code moves every entry by the drift times N0/N, then by whole bands until its fine start is
near 64 (a fine unit is 0.1415 to 0.1418 ps at every band of the tt table, so the scaling
holds); a relock after a loss of lock no longer counts the drift twice. Runs: the same,
drift_moves_table, drift_back_moves_table, drift_relock_* (worst 144 cycles).

**F57. Icarus and Yosys refused code that Verilator took.** An enum assigned from a
ternary needs a cast, and a signal used in an always_comb before its declaration fails.
Fix: if statements, declarations moved up. Run: the reset test and `make -f
tests/rtl/rtl.mk test` (lint, synth).

## Phase noise (ISF and .noise)

**F58. The regulator, not the ring, set the random jitter.** The phase-noise bench gave
3.29 ps rms from the regulator after a 10 MHz first-order loop at tt (ss 2.83, ff 3.19),
against 0.87 ps from the ring. Cause: the thermal noise of the sink's gate-filter resistor
(Rbf, 200 kOhm with 0.5 pF: 54..66 % of the variance, below 1.6 MHz) and of the reference
filter's resistor (Rf, 3.8 MOhm with 2.15 pF: 23..41 %, below 19.5 kHz) reaches vreg, and
vreg moves f by 19.3 GHz/V. Run: `python3 benches/phase_noise.py --corner tt_0p70_25c`. Open. Attempt 1 (in a copy of the project, not adopted yet): Rbf
removed and 3.6 pF straight on the sink's diode, the sink devices at 100 nm, Rf 1.776 MOhm
with Cf 4.6 pF (tau_ref unchanged) and a 32-fin bypass switch gave 1.54 ps at tt and 1.30 ps
at ss, PSRR 34.2 dB at 100 MHz at ss, tap changes settled in 534 and 461 ns; but vreg then
took 1.33 us to settle after en, the PSRR at 10 MHz fell from 36.6 to 32.9 dB, the headroom
at the ss trough fell 0.7 mV, and the ff settle run stopped with "timestep too small" at
the enable's node.

**F59. The bias-point noise deck reported 9e6 A²/Hz in the buffer's first stage.** Cause:
with its input held at one instant of the cycle the buffer's feedback stage sat at a
singular point. Fix: the buffer is left out of that deck (its noise does not reach the held
ring nodes) and the bench refuses any device above 1e-19 A²/Hz. Run: the same.

**F60. The first regulator .noise run had a negative load resistor.** Cause: the ring's
current was read with the wrong sign. Fix: its magnitude is used. Run: the same.

## Transistor loop at ff, and its cost

**F41, closed. The ff -40 C loop stopped with "Timestep too small" at 14.39 ns, as fb first
rose 0.39 ns after the divider's release.** Cause: in the detector, with ref high, the input
pair's drain fell 0.44 V within one 3.3 ps step, and the next step failed Newton at every
size down to 4e-24 s (itl4 = 100 too); every step before it was 3.3 ps, because the default
chgtol never shortens a step. The detector alone at ff -40 C, fb edges anywhere in the
cycle, three seeds, stops at its first reference edge; it runs 242 ns with a 2 ps maximum
step or with chgtol 1e-18 (2 to 2.5 times the steps of the whole loop), and still stops with
chgtol 1e-16 or 1e-17, gear, vntol, gmin, reltol 1e-4 or itl4, and with four circuit changes
(input pair lvt, inverters of 2 fins, tail of 3 fins, 1 fF on the tail). Fix: a 2 ps maximum
step at ff (1.65 times the steps); tt and ss keep 3.3 ps. Run: `python3
benches/transistor_loop.py --corner ff_0p735_m40c` (label h5_ff2): lock at cycle 45,
109.4 ppm, 2,129 s with its trim.

**F61. An option set between stop and resume does not act.** Changing chgtol or reltol at a
pause left the step count unchanged (305 steps, against 1,382 with the option in the deck);
`alter` of a source between stop and resume does act. The loop bench now moves the
reference's remaining edges at a pause 1.5 ns after the release, in place of a separate dry
run.

**F62. The in-lock start put fb 106 ps off the predicted phase, and one cycle counted 25.**
Cause: restarting from the held operating point shifted the divider's phase; the clock root
ran at double rate for about 0.8 ns. Fix: the in-lock run measures fb's phase itself and
aligns the reference to it. Runs: labels h5_ffin1, h5_ffin4.

**F63. The logic's reset broke the running divider in the in-lock run (fb period 1.01 ns).**
Cause: during reset the logic drives band 0, m 0 and code 0 onto a divider that is already
running. Fix: band, m and div_rst are held by sources in the in-lock run. Run: h5_ffin3.

**F64. A correction sign was judged one cycle early (9 of 10 right).** A decision at cycle k
moves the integrator from cycle k+1 to k+2 (two cycles of latency). Fix: the bench compares
each decision with that step. Run: h5_ffin5, 10 of 10.

## Model (fit, bandwidth, jitter, relock)

**F65. The first tt fit missed by 0.20 % against 0.045 %.** Cause: f is curved in vreg,
and the banks' shares move with the supply (their lines sit at vdd). Fix: a square term in
vreg and vreg terms on the band and fine weights; the largest residual is now 0.012 %.
Run: `python3 benches/model.py --corner tt_0p70_25c`.

**F66. The model started at -17.90 ps when -19.75 ps was asked.** Cause: the logic's code
update moves with the shifted reference edge, and with it fb's first judged edge. Fix: a
second dry run with the reference already moved. Run: the same, through run_fitted.

**F67. The jitter transfer's -3 dB point read 19.4 MHz with |H| back above -3 dB at 20.5
and 22.5 MHz.** Cause: the loop's own jitter is as large as the 1 ps excitation, so 1 MHz
bins scatter. Fix: 128-cycle segments, a 3-bin running mean and the last -3 dB fall: 23.7
to 23.8 MHz. Run: the same.

**F68. The regulator's share read 5.84 ps at tt.** Cause: 1 - H taken from the measured H
scatters by about 0.15 where H is near 1. Fix: 1 - H of a type-2 loop fitted to the
measured transfer: 2.59 ps on the same run. Run: the same.

**F69. The model loop around the whole logic grew to 1.2 GB after 10 us.** Cause: ngspice
kept every analog vector. Fix: only the needed vector is saved (61 MB, and about 15 %
faster). Run: `python3 model/ctrl_loop.py --corner tt_0p70_25c`.

**F70. Relock from stored codes took up to 1,048 ns at tt in the model around the whole
logic, against 1,000 ns** (warm path, 14 -> 12; cold worst 872 ns, 24 -> 14; ss 580 ns).
Cause: after the divider's release fb lags ref by 170 to 341 ps, since fb's first edge
comes on the first DCO/2 edge after the release; the pull-in spends 35 to 103 cycles on it
and the settle steps 65 to 165 more. Closed by F80: that run's logic predated the ladder of
gain steps. Run: the same.

## Model loop cost, and the dco bench's cost

**F71. The model loop took 54 to 62 ngspice steps a DCO cycle.** Cause: ngspice reads the
DCO's `$bound_step` at a step's end and rejects the step when the bound there is below 0.9
of it; the retry runs at the small bound and grows back by doubling, about 25 time points
a half cycle. Fix: the bound is the time to the next edge plus `tres` (0.1 ps), with a
1 ns maximum step: 2.9 steps a cycle at N = 24 and 3.0 at N = 12. The model bench's limit
run fell from 1,646,000 to 92,112 steps, and relock over all 42 steps from about 1,530 s
to about 200 s a run. Run: `python3 model/ctrl_loop.py --corner tt_0p70_25c --jobs 2`.

**F72. With digital inputs to the logic, ngspice stopped with "XSPICE time is behind
vtime" and an Icarus time reversal at reference edges** (139 messages in 200 cycles).
Cause: a step ran over 20 ps past the logic's input edge, `d_cosim` cut it, and the DCO's
bound then rejected the retried step, which ended before the Icarus time. Fix: a dummy PWL
time point 1 fs after each rise of the logic's reference. Run: `tests/model/test_loop_deck.py`.

**F73. The model's `d_fb` lagged the divider's fb by 1.9 to 6.0 ps, varying with the
step.** Cause: fb went through a 1 ps dac ramp into an adc, and the adc reports the first
time point past the crossing. This put noise into the limit jitter, the transfer, the
self-agreement and the start phase. Fix: fb stays digital, 1.5 ps after the divider's
edge; the limit jitter reads 1.124 ps where it read 1.301 ps. Run: the model bench at tt
with CI's fit.

**F74. The model's relock figure moved with numerical detail.** With the old deck the cold
run's worst step fell from 218 to 140 cycles when `tres` alone went from 0.1 to 0.05 ps;
with the new deck the worst is 217 cycles (median 126) and a 0.22 ps shift of the logic's
clock-to-out moves it to 258. Cause: a step whose gear changes fall on a sign decision near
zero phase takes a whole extra limit cycle. Fix: none in the deck; the relock row keeps
margin for it (see the review table, relock).

**F75. The dco bench's sweep spent 110 to 146 steps a period on the slow bands.** Cause:
98.5 % of its steps sat at the 3 ps maximum step, sized for the clock root's fast edges,
and each code was held about 7.5 periods. Fix: periods timed on the ring node, band groups
with a step of a 45th of the group's fastest period, 4 periods a point (2 measured): 0.38 of
the steps over the nine points, every figure within 0.2 % of CI's. Run: `python3
benches/dco.py --corner C --temp T` at tt 25 C, ss 125 C and ff -40 C.

**F76. The buffer's power read 0.2 to 9 % low.** Cause: the average dropped the time steps
cut by the window, and the window starts and ends on the root's rising edge, where the
buffer's current peaks. Fix: the power is integrated over exactly the measured periods.
Run: `tests/bench/test_dco.py`.

**F77. An ff -40 C sweep group stopped at 55 fs ("Timestep too small").** Cause: a group
that started at band 39, fine 128 needed source stepping for its operating point. Fix:
every group starts at band 0, fine 0 and steps to its first code at 0.4 ns. Run: the dco
bench at ff -40 C and 125 C.

## Loop bench, the model beside the transistors

**F78. The model-to-transistor gap read 23.8 or 20.4 % on the same trace at tt.** Cause:
the adc bridge reports fb at the first time point past its crossing, up to one 3.3 ps step
late. Fix: the loop deck writes v(fb) and v(ref), and the gap and its start are timed on
their crossings.

**F79. A 25 ps phase step in tracking rang at ±10 ps for over 100 cycles.** Cause: the
slew gear raised Kp x4 and Ki x32 together, so at the zero crossing I held about a unit of
excess and the phase swung past -20 ps. Fix: Kp alone first, Ki after 6 more equal signs;
a crossing within 12 cycles of Ki rising restores I to its value at the start of the run,
a later one takes the mean of I now and then. On the way: Ki held back 16 cycles lost lock
on the 5 us ramps (run 68 against 64); Kp x8 let a loop with no integrator hold a 500 ppm
offset and lock (D1); the ramp-matched I after a phase step left I 0.4 unit high and rang
(model gap 28 %); I taken when Ki rose was 88 LSB high, since tracking Ki had moved it for
22 cycles; a band hop in the slew gear made the stored I a band step off (10 vdd losses of
lock). Run: `make -f tests/rtl/rtl.mk test` (step_recovers: 34 cycles, was 116).

**F80. The relock figure of 1,048 ns at tt came from logic older than the gain ladder.**
Cause: the tt run's compiled logic (`lartic_model_ctrl.vvp`) predated the commit of the
ladder and still held Kp 8 and 16 units; the ss run had the ladder. Fix: the model bench
compiles the logic in its own folder on every run, and the relock now runs there. Run:
`python3 model/ctrl_loop.py --analyse` on the saved runs, and the same runs again with the
ladder: 592 ns at tt, 572 ns at ss.

**F81. The model lagged the transistor loop by about 0.26 ps a cycle from the first
cycle (step_gap_pct 24.5 % at tt and ss).** Cause: once the reference filter is released,
the transistor regulator's vreg sits about 16.5 uV above its level in the start run, where
the ring's frequency is measured; the model held vreg and its loop fit had no kv. Fix: the
model's vreg follows the transistor loop's own vreg, with kv from the power-up run's four
taps: 13.5 % at tt, 16.0 % at ss. Run: `python3 benches/transistor_loop.py --corner C
--label d_tt --measure-only`.

**F82. `--measure-only` counted the loop bench's trim twice.** Cause: steps.txt was kept
while the trim ran again and appended to it. Fix: only the start, loop, lock-start and
in-lock records are kept before the trim reruns.

**F83. The jitter transfer's -3 dB point read 26.78 MHz at ff against 25 MHz** (CI run of
commit 67d3649; the loop fitted to the same H gave 21.46 MHz). Cause: over 3,072 cycles
(47 Welch segments) |H| lay between -2.8 and -3.1 dB from 23 to 27 MHz, so the last -3 dB
fall moved by several MHz from run to run. Fix: 16,384 cycles (255 segments): 21.69 MHz
at ff with the same fit (fit 21.39 MHz). Run: `python3 benches/model.py --corner
ff_0p735_m40c --fit FIT --no-ring --no-relock`.

**F84. Ending the pull-in at fb's first crossing, I reloaded to the start code, was tried
for relock and not adopted.** It cut the Verilator loop's median relock from 120..127 to
107..111 cycles, but cold starts 26 units off took 209 and 193 cycles against the 180
budget and warm starts 16 units stale 174 against 143/147, since Ki had wound I up during
the pull-in. The logic already met the relock row, so it stays as it was. Run: the RTL
bench with the patch on a copy (`make -f tests/rtl/rtl.mk test`).

**F85. The relock model could not read the model bench's older power-up runs** ("not
seven columns in every row"). Cause: the dco bench now writes the ring node as a seventh
column. Fix: the relock model reads only time, root and vreg. Run:
`tests/model/test_ctrl_loop.py`.

**F86. The model bench with `--fit` and `--no-relock` stopped for a missing power-up run.**
Cause: it looked for the fit's own runs before knowing that relock was left out. Fix: it
looks for them only when relock runs. Run: `python3 benches/model.py --corner
ff_0p735_m40c --fit FIT --no-ring --no-relock`.

## Quiet bank drive and the supply bench

**F87. 20 mV at 100 MHz on the tile supply gave 21.5 ps pp at the root at tt and 12.4 ps
at ss, against 10 ps** (design review D3). Cause: the band and fine capacitors were pmos
gate capacitors switched on with their line at vdd, so the line's level, the tile supply
itself, set how far each channel inverted: -0.355 % of f per 10 mV of the lines, 23.2 ps
pp from the lines alone at tt. Fix: the capacitors are nmos_slvt switched on with the line
at vss, which is quiet; the off level, vdd, leaves only overlap capacitance, which does not
move with it. An nmos on at vss inverts only over the ring node's upper swing, so at the
same fins and l = 40n its step was 0.48 of the pmos's (tt 25 C: f(63, 128) 3.71 against
2.28 GHz). Doubling the fins kept the step but doubled the off load (f(0, 0) at ff -40 C
11.76 -> 6.40 GHz); doubling the length to 80n kept both (f(0, 0) unchanged, f(63, 128)
2.38 GHz at tt, 2.58 GHz at ff -40 C, end points with an ideal vreg). Run: the supply bench,
`python3 benches/supply.py --corner C`: 1.50 / 3.65 / 0.83 ps pp at tt / ss / ff, the
lines alone 0.60 / 0.72 / 0.60 ps.

**F88. The supply bench's first TIE read a sine's peak-to-peak 12 % high** (its own test:
4.46 ps for a 2 ps peak modulation). Cause: the mean period came from a least-squares line
through the edges, which tilts with a sine over whole ripple cycles. Fix: the mean period
is the first edge to the last over whole ripple cycles; the vreg ripple's amplitude is
read with the window's mean removed first (a DC level leaked 4 % into it). Run:
`python3 -m pytest -q tests/bench/test_supply.py`.

**F89. With the nmos bank every tt deck of the dco bench stopped at power-up.** At 0.665 V
-40 C the transient stopped at 16 fs ("Timestep too small"); with a shunt added, 0.735 V
-40 C on tap 1 found no operating point (gmin, source stepping and the transient's own op
all failed). Cause: the bank's off devices have source, drain and body on one line, which
leaves the ring nodes with no DC path but the ring's own devices at a near-metastable
point. Fix: every dco bench deck (and so the loop bench's trim and the model's fit, which
use them) carries `.option rshunt=1e10`, as the loop's decks already did, and a `.nodeset`
of vreg and the three ring nodes near the ring's metastable point. Run: `python3
benches/dco.py --corner tt_0p70_25c --temp -40` (and at 25 and 125 C) complete.

**F90. The duty error at the clock root rose to 6.81 % at ff -40 C with the nmos bank,
against 5 % (stretch row; 1.0 to 1.4 % with the pmos bank).** Cause: an nmos capacitor on at
vss turns on only where the ring node is above its threshold, so the node dwells high, the
more so at low temperature and high band; the buffer's self-biased stage pulls its input's
mean to its trip point, a loop gain near 2, and corrects only part of it. Moving fins off
`out` (17:32:17 fins a node) took 0.4 points off and cost range. Open: the duty needs a
duty-cycle correction in the buffer or a symmetric bank (budget:buf_duty). Run: the dco
bench at each corner's own point: 4.92 / 2.78 / 6.81 % at tt / ss / ff.

**F91. With l = 80n the fine unit was 0.0903 % at 6 GHz at ss 125 C, against 0.09 %;
at l = 76n the band search's cold start landed 6.5 units from the target at ff, against
6.** Cause: the unit is the fine capacitor's share of f, and the band search's count is
good to 0.26 % of f at N = 12, which smaller units turn into more units. Fix: fine units at
l = 78n and the band LSB at 22 fins a node: unit 0.075 to 0.087 %, span at 3 GHz 4.74 to
5.71 %, cold start within 4.9 units. Runs: the dco bench at the seven points (runs a3 of
2026-12-21) and `python3 benches/logic.py` with their tables.

**F92. The dco bench's fine unit was the whole span's mean slope, not the steeper half's.**
Cause: the fine-64 points were placed on bands predicted from the end points, up to 5
bands from the one that holds 6 GHz, so the figure fell back to the mean. Fix: fine 64 on
the band that holds 6 GHz. Run: `python3 -m pytest -q tests/bench/test_dco.py` and the dco
bench's runs a3.

**F93. The model's fit and the drive bench met the same singular operating points as F89.**
The fit's sweep at 0.665 V stopped at 1.9 fs, singular at a band device's drain, and the
same deck passed at 0.66499999 V; the drive bench's hop-down runs at band 16, fine 79
found no operating point at tt, and at ff every hop down stopped at 2.2 fs. Fix: the fit
builds its decks with the dco bench's deck, which now shunts every node (F89); the drive
bench shunts every node too, and starts each hop at the end code and hops there at 2 ns
first. Runs: `python3 benches/model.py --corner tt_0p70_25c` (fit residual 0.027 % at
N = 24 against 0.045 %), `make drive` (run final_hops).

**F94. A supply step reaches vreg through the regulator's bias filters within 100 ns.**
Symptom: with the drive bench's paths in its plant, the logic bench's supply cases lose
lock for up to 2,168 cycles (vdd_ramp_tt at N = 12 -35 mV; 0 before) although every case
still ends locked. Cause: the FVF's sink takes its bias through a 100 ns filter, the
replica's sink takes it unfiltered, so a 35 mV step moves f by 0.56 % at tt with a 105 ns
time constant (0.16 of its fraction per volt), eight times the early slope through the 8 us
reference filter. Open (design review table, P19; R6, E2). Runs: `make drive`, `python3
benches/logic.py`.

**F58, closed. The ring and the regulator's share of the jitter, 3.34 ps rms at tt
against 2.5 ps.** With the nmos bank and its model fitted again, the ring and the regulator
after the loop give 2.48 / 2.36 / 1.77 ps rms at tt / ss / ff (ring 1.27 / 1.48 / 0.96,
regulator 2.13 / 1.84 / 1.49). The regulator is unchanged; which of the bank's moves (its
gain from vreg, the loop's bandwidth, 16.6 MHz at tt against 19.3) took the share down was
not run apart. Run: the model bench in the CI run of commit c9831a5.

**F95. The dco bench made an empty default run folder when it was given `--folder`.**
Cause: it made the default folder before it read the option. Fix: the default is made only
where no folder is given. Shown by the dco bench's runs a3 of 2026-12-21, each given
`--folder`.

**F96. The monitor bench's coupled run cost an hour a window set.** Symptom: regulator,
DCO, buffer and the monitor front end in one transient with the logic took 226,167 steps
and 3,586 core-seconds for three 64-cycle windows at tt, N = 24 (run dev1 of 2026-12-21),
about 16 s a reference cycle. Cause: the DCO's devices at every step of 812 ns. Fix: the
DCO runs on transistors only long enough to measure the tap at each code (both dividers
running, as in a window), and the front end and the logic count a pulse train of that
shape. A first copy as one long PWL cost 7.5 ms a step against 4.2 ms as pulses (ngspice
searches a PWL's points at each step).

**F97. The tap measured with the monitor stopped ran 0.14 % fast.** Symptom: at tt, N = 24,
fine 57, the tap deck gave 6.00563 GHz over 2 ns with the front end stopped and the
feedback div2 held, against 5.99733 GHz over the 256 ns window of the coupled run (run
dev1), which also showed the period moving by +-0.1 % over 2 ns spans. Cause: the running
dividers load the tap, and the counter's pattern repeats every 32 periods. Fix: the tap
deck runs both div2s (the feedback one into a divp-sized load, the monitor counting) and
measures over 64 periods; the trimmed codes are measured first and the locked and +-1 %
codes corrected from them.

**F98. At ff -40 C the front end's transient stopped with the time step too small.**
Symptom: with a 5 ps largest step both ff runs stopped, at 36 ns (N = 24) and 368 ns
(N = 12), singular at the counter's first clock node. A 3 ps step ran past the point (and
2 ps), Gear integration stopped at the same place. Fix: 3 ps at ff, and a run stopped so
is rerun at 0.77 and 0.59 of its step, as the detector's bench does.

**F99. ripple4's first static keepers raced the first edge, and bit 0 never toggled.**
Symptom: with n2's pull-down gated by s3 and n1's by n2, count_errors was 30 of 32 at ff
-40 C, 6.5 GHz. Cause: at the first edge after the clear the pull-down drew n2 from 0.74 V
to 0.50 V in 5 ps while the loaded s3 had only fallen to 0.55 V, so P4 turned back on.
Fix: each keeper is driven by its own node's inverter (n1b, n2b), so it only holds the
level the node already has. Runs: `python3 benches/ripple.py --corner ff_0p735_m40c --rate
6.5` and `--corner ss_0p665_125c --rate 4.5`, 0 errors of 32 (dividers' block note).

**F100. One mismatch draw left the monitor front end with no operating point.** Symptom:
at tt with seed 4 the transient's operating point failed (singular at a held TSPC node of
ripple4's bit 3; gmin and source stepping failed, and with rshunt 1e9 too), where the
nominal front end and seeds 1 to 3 found one; four seeds in one deck failed the same way.
Fix: one front end a deck, and a deck whose operating point fails starts from zero node
voltages (uic) with the counter and div2 held clear until the first reference edge. Run:
seed 4's window so reads 768, no flag (tt, N = 24, 2026-12-21).

**F101. Under signoff the monitor bench's 125 C trim at ff ran at -40 C.** Symptom: in the
CI run of commit bfd3568 the ff, N = 12 run stopped: "trim: no band of [47, 48, 49] holds
3.000 GHz at tap 0"; outside signoff the same run (f12) trimmed to band 48. Cause: the
benches' header added a `.temp` line only when the temperature asked differed from the
corner dict's, and the bench had moved that dict to 125 C, so the trim's band deck kept the
included signoff header's -40 C while its end points ran at 125 C. Fix: under signoff any
temperature given follows the header as a `.temp` line (commit 99f2e6e, a pytest case).

**F102. Two Icarus logics in one ngspice run crashed it.** Symptom: with lartic_mon added
to the loop decks as a second d_cosim instance beside lartic_cosim, every loop run at
every corner ended with ngspice exit -11 at the first time step, the log saying "This VVP
simulation has already run and can not be reused". Cause: ngspice's Icarus shim runs one
VVP simulation a process. Fix: one wrapper holds both (`benches/loop_cosim.sv`: lartic_mon
beside lartic_cosim, its inputs and outputs in ports of their own after lartic_cosim's,
which d_cosim lists in the order declared); a digital-only deck of 280 ns showed the
window: clear, 32 cycles of en, the count of the held q lines read at done.

**F103. A larger step to pay for the window in lock stopped the loop or moved its
response.** Symptom: to offset the 36 cycles of the monitor's window, the loop bench ran
with a 5 ps largest step (3 ps at ff). At tt the closed loop stopped at 18.5 ns, the time
step too small at the monitor's div2 (its gated clock node singular); at ff the in-lock
run stopped at 11.7 ns in the feedback divider (F41's place); at ss it ran through, locked
at cycle 44 and read 384, but its response to the starting phase error moved: the model's
gap rose to 22.0 % from 7.2 % at 3.3 ps (runs t5, f3, s5 of 2026-12-21). Fix: the steps
stay 3.3 ps at tt and ss and 2 ps at ff; the window's cost is in the cost table. That the
response moves with the step is a finding of its own (design review table, P23).

**F104. The model started at the reference step disagreed with the transistors by
27.7 %.** Symptom: at ff the model, started at the step's edge from the transistor
integrator's value and the phase there, drifted up 2.4 ps in its first cycle while the
transistors came down; its 16-cycle mean stayed 4 to 6 ps above theirs (run f2b of
2026-12-21). Cause: the model's start protocol releases its logic a few cycles before the
first judged edge at the divider's natural phase, so its integrator and delta-sigma had
moved before the step, where the transistors had sat in lock. Fix: the model starts as
the in-lock run did (its start code, the phase at the first judged edge) and takes the
same step 11 cycles later: 7.0 % on the same transistor run.

**F105. The planted slew fault no longer failed the check its entry named.** Symptom: in
the CI run of commit 387644a the faults group failed: the copy without the slew gear's
Kp multiplier still failed 12 checks of the loop logic's bench (forced starts, the r9
sweeps, the forced 1 ns step; swing 55.10 ps pp at N = 12), but passed ramp_up_5us,
whose line the entry asked for. Cause: the slew boost (commit 10575fa) raises Ki on a
long run, which carries the 5 us ramps without Kp x4. Fix: the entry names
r9_sweep_n12_swing, which the product passes (3.38 ps pp) and the copy fails; the fault
and the patch are unchanged.

**F106. A slew load in a band hop's cycle overwrote the hop's step.** Symptom: in a
logic bench ramp (tt, N = 16, +35 mV) the code fell 8 units where the hop should have
moved it about 35, f went 16,400 ppm off and lock was lost. Cause: the slew gear's I load
at a crossing fell in the same cycle as a band hop and replaced the hop's shifted I.
Fix: no load in a hop's cycle (lartic_fac); the ramp cases then held lock (commit
10575fa).

**F107. With the boost from 34 equal signs a 1 ns reference step no longer lost lock.**
Symptom: the RTL bench's forced_tracking_holds failed, 0 cycles unlocked after a 1 ns
reference step, which must read as a loss. Cause: a boosted slew gear took the step back
inside the 64-sign loss run. Fix: on the slew gear's first run the boost waits for 44
equal signs (38 and 40 already lose lock); the case passes with 130 cycles unlocked.

**F108. A boost from 8 equal signs on later runs held one fraction in a boosted limit
cycle.** Symptom: r9_sweep_n24_swing rose to 19.80 ps pp (6.75 listed). Cause: a slew
limit cycle with runs of 8 or more boosted itself again each run. Fix: later runs boost
from 16 equal signs; the swing is back at 6.75 ps pp.

**F109. Fast relocks during boosted swings raised lock on windows 500 ppm or more off.**
Symptom: in the logic bench's vdd cases lock rose 4, 5 and 2 times (tt, ss, ff) on a
32-cycle window whose mean frequency was 500 ppm or more off, while every case regained
lock within 183 cycles. Cause: a boosted run swings f by thousands of ppm, beyond what the
lock window's phase bound covers. Fix: no lock rise within 32 cycles of a run boosted x4
(a held lock stays); 0 such rises since, but this is what leaves the step cases unlocked
for 135 to 2,237 cycles (E2, listed).

**F110. A settle-gear boost for acquisition during a ramp slowed normal relocks.**
Symptom: trimmed_start_lock_n12 went to 48 of 144 starts late (with boosts at 4 and 2
signs) and 4 of 144 with the lower step alone. Cause: the boost raised the settle gear's
Ki on ordinary pull-ins, not only on ramps. Fix: removed; acquisition during a ramp is not
achieved yet (E2).

**F111. The reference runs for the cost comparison stopped at signoff's time-outs.**
Symptom: the noise run's dco own point and supply bench stopped at 45 minutes, and both
monitor runs at 60 minutes, with "had not finished". Cause: ten benches ran at once, so
about 30 ngspice runs shared 8 cores. Fix: the reference runs were made again with
`patience = 3` in their own trees, a few at a time; cost is compared only between runs
made at the same load (F112). Runs: /work/runs base and noise trees of 2026-12-22.

**F112. Core-seconds read at different loads differ by a quarter for the same deck.**
Symptom: the dco bench's 32 mismatch seeds, decks equal to the byte, took 672
core-seconds at a load of about 30 and 542 at about 20. Cause: a loaded machine shares
its caches and cores' pipelines, so one run's CPU time grows with the others. Fix: each
merged deck kind is compared with the unmerged deck at the same time and load
(`LARTIC_MERGE=off`); totals from runs at other loads are given as measured, with the
load beside them.

**F113. A merged tap deck stopped where the drawn deck runs through.** Symptom: at tt,
N = 12, the monitor's merged tap deck (fine 56, 30, 83) stopped at 1.2225 ns with the
time step too small at its 5 ps step; the old rerun at 3.85 ps read the tap 331 to 362 ppm
fast (`locked_offset_pct` +0.038 against +0.002, its noise 0.021). Cause: the 3 GHz tap's
frequency moves with the largest step, and a merged deck can meet a Newton failure the
drawn deck does not; merged and drawn agree within 5.4 ppm at one step. Fix: a merged tap
deck that stops is rerun as drawn at its own step before any smaller step. Run: the
monitor bench at tt (after-run of 2026-12-22): `reruns = 1`, figures equal to the
reference run's.

**F114. The behavioural loop took about 74 steps a reference cycle in lock.** Symptom:
the model bench's limit run took 94,240 steps for 1,280 cycles. Cause: the Verilog-A DCO
took a step at every half cycle so that the XSPICE divider could count it. Fix: the DCO
model outputs the divided edge itself, counting from the divider's release by the
divider's rule (m bits and reset bridged in). Run: the model bench at tt (after-run of
2026-12-22): limit 29,786 steps, transfer 380,414 against 1,209,080.

**F115. With the divided output, the logic flagged a slip every other cycle.** Cause:
d_cosim takes an input edge only at the end of the step that holds it, and steps were now
up to 1 ns. Fix: a step lands just past fb's arrival at the logic, approached in halves so
that no step is rejected.

**F116. The divided model's steps doubled at the reference's time point.** Symptom:
62,792 steps in the limit run. Cause: fb arrives just after the time point placed 1 fs
after each reference rise (F72), and each step cut there was rejected and restarted from
about 1 ps. Fix: the time point moves to 5 ps after the reference edge: 30,891 steps.

**F117. A long step across a band ramp misplaced the model's phase by up to 0.13
cycles.** Cause: the bridge's 32-LSB band ramp ends on no time point. Fix: steps are capped
at 1 ps while the band is between whole codes; during the band search the new model is
0.5 to 0.8 ps from a fine-step reference, the old one 2 to 5 ps.

**F118. An edge counted just before the model saw the divider's release rose up to
3.5 ps late.** Cause: the release could land anywhere in the step across the reset's fall.
Fix: the reset reaches half level 2 ps before it falls, so the model steps finely through
the release, and the divided phase runs 3.5 ps late with that much taken off fb's digital
delay. Test: `test_dco_lines_count_from_the_release`.

**F119. The fit's merged cells could not be written.** Symptom: FileNotFoundError in the
model bench's first merged run. Cause: the cells were written before the fit's folder
existed. Fix: the fit's runs make their folder first, and `spice.cells` makes the folder
it writes the merged cells in.

**F120. The monitor's front-end deck stopped at a larger time step.** Symptom: with the
largest step at 10 or 16 ps in place of 5 ps (tt, N = 12, 100 ns of the window deck), the
run stopped at 14.23 ns, the first tap edge after the window's enable, with "time step
too small" at the div2's node x; the same under gear, itl4 = 100 and minbreak = 10 fs.
Cause: not found; the step cut to 1e-23 s is not a Newton limit (itl4 moved nothing).
Fix: none yet: the front end keeps its 5 ps cap (3 ps at ff), and the window decks keep
their cost (59 % of the monitor bench in the CI run of commit cbcbdc9).


**F121. The model's DCO fit was refused at the 0.68 tap.** Symptom: the model bench at tt
stopped with "fit: residual 0.0457 % of f, over 0.045 %" once the tt die took the new
tap (vreg 0.476 V). Cause: the fine bank's share moves with the band: over bands 7 to 11
the residual at fine 0 ran from -0.046 % to +0.018 % and at fine 128 the other way, which a
fit with no band-times-fine term cannot follow. Fix: the DCO model and its fit gain kbf,
the fine share a band step (lartic_dco.va, model/fit.py); the same points fit within
0.0209 % (N = 24) and 0.0056 % (N = 12), and the model bench at tt runs through (runs
smoke and model2 of 2026-12-22).

**F122. The band search's step and the table's drift move flip with the monitor's phase.**
Symptom: after the five-tap start-up, `search_band_step` read 36 % (limit 25 %) and
`drift_moves_table` +43.7 units (limit 20) in the RTL bench, which both passed before.
Cause: at N = 12 the band step is 64 x a count difference of about 4 over a gain of about
8.5 counts, so the window's +-1 count alone moves it about 25 %, and the DCO/2 phase at
each window's start decides which way; the extra tap and low-end windows moved the chip
model's phases. Started at four phases, 2 of 4 fail with four taps and 2 or 3 of 4 with
five. Fix: none yet (listed as rtl:search_band_step and rtl:drift_moves_table); the step
needs more counts at the low ratios.

**F123. f_high at ss 125 C fell with the fifth tap.** Symptom: the nominal ss die's
f(band 0, fine 0) at 0.665 V 125 C fell from 7.025 to 6.536 GHz, seed 1 to 6.422 GHz
(`make seeds SEEDS=2 SEED_AT=ss_125c`, run seeds_smoke of 2026-12-22). Cause: a die that
powers up at 0.735 V -40 C still counts 7.97 GHz at the 0.68 tap, above F_thr = 7.6 GHz,
which is 3 % under its worst-case rule (7.83 GHz). Fix: open (budget:f_thr_rule); the row's
6.0 GHz and the architecture's 6.3 GHz still hold in these runs.

**F124. A range seed's power-up deck failed its operating point.** Symptom: the CI run of
commit 2e015b0 stopped the dco bench at ss 125 C: seed 16's deck at 0.735 V -40 C, tap 0,
"timestep too small" after a singular matrix at the DCO's bank devices. Cause: the ring's
nodeset; the same deck without it runs (and with rshunt 1 GOhm). Fix: a seed's power-up
deck that fails runs once more without its nodeset (commit 0dfcc16; it fired for that
seed in the CI run of commit 0dfcc16, which passed).

**F125. A self-biased bias for the regulator would not start reliably.** Symptom: a
constant-gm (beta-multiplier) bias in weak inversion failed gmin stepping at 19 of 54
operating points, started 50 to 100 ns late, ranged 2.2 to 5.6 uA over the corners and
still moved 0.1 % for 35 mV. Cause: its positive-feedback loop with cascodes, loaded by
the filter capacitors at start-up. Fix: dropped; M1's sink takes the divider-derived bias
through R_bf C_bf = R_f C_f instead, so its move and the replica's cancel (regulator
helper's runs in build/R/p1 of 2026-12-22).

**F126. The matched sink filter at 2.15 pF slowed the regulator's start.** Symptom: en to
within 1 mV with byp took over 595 ns at ss (case3). Cause: the 4 uA bias slews 2.6 pF
for about 250 ns. Fix: 0.5 pF with 16.34 MOhm (the same product) and a 200 kOhm path that
byp closes: 525 ns (`python3 benches/reg.py case3`).

**F127. The PMOS-only byp switch was weak at the new low tap.** Symptom: en to 1 mV in 550
ns. Cause: vset sits near 0.25 V at ss on the 0.68 tap. Fix: an NMOS beside it: 525 ns.

**F128. The regulator bench's PSRR deck ran the wrong DCO codes.** Symptom: the DCO ran at
2.35 and 3.58 GHz where band 0 and 32 were meant. Cause: it tied the band and fine lines to
0 V, which since the lines' polarity changed switches the banks on. Fix: lines at vdd
(off): 33.75 dB at 8.11 GHz for the four-tap regulator, 33.48 dB for that of commit
2e015b0.

## Relock after a supply and temperature move

**F122 (closed). The band search's step and the table's drift move flip with the
monitor's phase.** Fix: the band step is measured once, in the settling wait, from three
256-cycle windows at bands 16 and 48 (`lartic_bandstep`), and every entry takes it. Run:
`make -f tests/rtl/rtl.mk test` (2026-12-23): `search_band_step` 2.0 % (limit now 5 %),
`drift_moves_table` -4.2 units, each passing from all four DCO/2 phases at reset.

**F129. Relock from stored codes missed 1 us after a move across the supply and
temperature ranges.** Symptom: the logic bench's `relock_after_move` (search at 0.735 V
125 C, the move to the ss corner's point while locked) missed 9 of 688 writes at ss and
2 of 688 at ff, worst with no lock held 1 us after 12 -> 14; the same bench with the
plant's free DCO/2 phase raised lock once on a 699 ppm window in `vdd_step_tt`. Cause: the
band step from two adjacent bands at N = 12 (about 4 counts) was up to 25 % off, so a
drift move walked that entry bands off; a relock that then hopped took the entry's own
error as a drift and moved every other entry by it; a hop with that step left 3,500 ppm
inside a lock window. Fix: the step measured at power-up (F122), and the drift reference
taken at the first lock after a restart, so a hopped relock corrects its own entry alone.
Run: `python3 benches/logic.py` (2026-12-23): 0 of 2,064 writes miss, worst 181 cycles;
no lock rise on a window 500 ppm off.
