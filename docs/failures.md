# Lartic design failures

One entry a design failure met on the way: symptom, cause, fix, and the run that shows the
fix. Entries name the block; open ones say so.

## lartic_reg (regulator)

**F1. Power with en low was 740 uW (tt).** Cause: the pull-up on the pass device's gate fed
the follower (its gate near 0), which fed the vreg pull-down. Fix: the reference filter is
shorted while en is low (bypb = NOR(byp, enb)) and the follower's gate is pulled to vdd.
Run: `python3 benches/reg.py dc` gives 0.3 uW at tt with en low.

**F2. vreg 19 mV high at ss tap 0, tap steps bent, with a 384-fin pass device.** Cause: the
gate node sat near 0.43 V, leaving the follower 70 mV, out of saturation. Fix: pass device
cut to 192 fins. Run: `python3 benches/reg.py dc`: ss tap 0 at +1.7 mV.

**F3. A longer follower and replica (L = 80 nm) gave 28 mV more error and 4 dB less PSRR.**
Cause: the follower left saturation. Fix: L kept at 20 nm. Run: exploratory decks of the
regulator's first cut (not kept).

**F4. The settling transient aborted with "timestep too small"** (1 ns step against a 20 ps
en edge). Fix: 1 ps step, 100 ps en edge. Run: `python3 benches/reg.py settle` at ss.

**F5 (open in the first cut). At ff, -40 C, en rising aborts with "timestep too small"** at
the node driven by en's inverter, for rise times of 0.1..2 ns, with gear integration, with
rshunt, with 8-fin inverters. The loop and dco benches start with en high from the operating
point, so they do not meet it. Second attempt under way.

**F6 (open). PSRR at 100 MHz at ss is 12.5 dB against 33 dB** (first cut). Cause: with under
0.1 V across it, the pass device's output conductance is about its gm, and the single FVF loop
gives about 4x gain where about 45x at 100 MHz is needed. Run: `python3 benches/reg.py psrr`
(AC 12.51 dB; transient with 20 mV on vdd 12.45 dB). Second attempt under way.

## lartic_dco and lartic_buf

**F7. f(band 0) was 29 GHz instead of about 8 GHz.** Cause: the capacitance of the
capacitor-connected FinFETs was estimated at the wrong scale (about 0.042 fF a fin). Fix: a
floor of 360 + 360 fins a ring node. Run: `python3 benches/dco.py --corner tt_0p70_25c
--temp 125` (power-up f 7.7..10.5 GHz).

**F8. The first sweep gave a fine span of about 0 and overlap_min of -2.3e7.** Cause: in the
bench, a text replace of "1.0" by the supply parameter also hit PWL times such as 1.05e-08,
which scrambled the band and fine sources. Fix: PWL levels written as symbols, times to 9
digits. Run: the same tt run.

**F9. "Timestep too small" on the band MSB's source at 42.9 ns.** Cause: 5 ps code edges
switching the 64-fin band MSB switch and its 80 fF. Fix: 20 ps code edges (EDGE in
benches/dco.py). Run: the same tt run reached its stop time.

**F10. "Too few edges" in the ss end-point run, and in the loop bench's trim.** Cause: the
period guess for a point (1/6 GHz, then 1.15/6 GHz in the trim) was too short for the slower
codes, so the dwell held fewer periods than measured. Fix: 1/4 GHz guesses in the dco
bench's end points; 1.5/6 GHz in the trim (benches/transistor_loop.py). Runs: the ss 125 C
end-point decks; `python3 benches/transistor_loop.py --trim-only` (tap 0, band 7, fine 55 at
tt).

## Dividers (lartic_div2, lartic_divp, lartic_ripple4)

**F11. divp would not start at tt: "Transient op failed, timestep too small (node rstb)".**
Cause: the ring's dynamic nodes float while clk is low, so the starting DC solution is
ill-conditioned at 25 C (little leakage). Fix: a 1-fin asynchronous set of each ring node to
its all-zero level, gated by rst (it also makes reset work without a clock). Run: `python3
benches/divider.py --corner tt_0p70_25c --only chain`.

**F12. Ripple counter runs aborted with "Timestep too small" at about 0.87 ns.** Cause: with a
50 ps maximum step, BSIM-CMG fails at a clock edge. Fix: 5 ps maximum step. Run: `python3
benches/ripple.py --corner ss_0p665_125c`.

**F13. divp frequency sweeps aborted at the 5 GHz step (2 ps maximum step).** Fix: 1 ps
maximum step in the sweeps. Run: `python3 benches/divider.py --corner ss_0p665_125c --only
fmax`.

**F14. A bench reported "transient stopped short" at 4.29874E-08 of 4.29875E-08 s.** Cause:
ngspice echoes the end time to 6 digits. Fix: stop times on a 10 ps grid in the divider
bench, and benches/spice.py now allows 2e-5 relative for the echo's rounding. Run: the tt
and ss chain runs above.

**F15 (open). out/outb skew 10.9 ps at tt, 14.5 ps at ss against <= 3 ps (design review R8).**
Cause: one side of the output latch is pulled down directly, the other rises only as the
latch regenerates through a 1-fin pmos. Run: `python3 benches/divider.py --corner
tt_0p70_25c --only chain`. Second pass under way.

## Loop logic (rtl/)

**F16. A 176-bit d_cosim output port hung ngspice; no output above bit 31 reached the deck.**
Cause: Icarus's d_cosim shim carries at most 32 bits a Verilog port. Fix: lartic_cosim has six
output ports of at most 32 bits; the deck still lists dout[175:0] as one vector. Run: `make
-f model/cosim_smoke/Makefile` (cosim smoke: PASS).

**F17. Logic outputs arrived 1 ns after the reference edge.** Cause: d_cosim's `delay`, and
the bridges' delays, default to 1 ns. Fix: 1 ps on d_cosim and both bridges (20 ps in the
model deck). Run: the smoke deck prints code_delay_ps = 3.

**F18. Buses came out bit-reversed.** Cause: d_cosim's node lists are MSB first. Fix: decks
list din23..din0 and dout175..dout0. Run: the smoke deck's band 37 and m 12.

**F19. The slew gear re-entered itself in tracking: 50.2 ps pp, 375 of 1500 locked cycles in
slew.** Cause: with two cycles of latency the slew gear stays on a cycle past the zero
crossing and its Kp x16 overshoots by 16 tracking Kp; the next run reaches 16 signs again.
Fix: slew gear Kp x4 and Ki x32 (damping Kp/sqrt(Ki) nearly kept), no slew within 32 cycles of
entering tracking, and exit only once the integrator stops drifting, restarting from the
limit cycle's centre. Run: `make -f tests/rtl/rtl.mk test`: steady_no_slew_gear 0 of 1500,
step_lock_holds PASS; the swing is now 7.99 ps pp (still over 6: signoff/pending).

**F20. The 25 ps step lost lock with slew Kp x4 and exit at the next sign change.** Cause: Ki
x16 left about 600 LSB of extra integrator, more than tracking's Kp (128 LSB) can hold. Fix:
exit only when the integrator stops drifting. Run: the same, step_lock_holds PASS.

**F21. Supply ramps lost lock (runs of 240..400).** Cause: Ki x16 is only 1.5x the steepest
supply slope (0.94 %/us). Fix: Ki x32. Run: the same, the four R6 cases PASS; a rebuild with
Ki x16 (-GSLEW_KI_SH=4) loses all four.

**F22. Starts with fb up to 2 ns off slipped a cycle in settle and relocked from acquisition.**
Cause: pulling the start phase in with the integrator running wound it up by about 10 units,
and the settle test passed mid-transient. Fix: a proportional-only phase pull-in. Run: the
same; the worst trimmed start went from no lock to 350 cycles (still over 180: pending).

**F23. The testbench's noise kick made false cycle slips.** Cause: the kick moved the fb phase
back across an edge, making an extra fb edge. Fix: the kick is clamped inside the current half
cycle. Run: `TB_TRACE=1 build/rtl/loop/tb_loop | grep -c slip=1` gives 0.

## Behavioural model (model/)

**F24. Reference edges reached the logic up to 5 ps late.** Cause: a 10 ps ramp fell inside
one 50 ps step. Fix: a PWL corner just past mid-swing on each ramp. Run: `python3
model/loop.py --ratio 24` (reference period 4000 +- 0.09 ps).

**F25. A second Icarus instance for the divider failed ("This VVP simulation has already
run"); Icarus and Verilator together crashed ngspice (exit 139).** Fix: the model's divider and
detector are XSPICE primitives; one d_cosim instance a deck. Run: `python3 model/loop.py
--ratio 24`.

## Transistor loop (benches/transistor_loop.py)

**F26. The whole-loop deck's operating point failed (nan on every node, "Transient op
failed").** Cause: the detector and divider feed d_cosim through bridges, and its outputs
move while ngspice steps gmin and the sources; with div_rst low a TSPC divider has no
operating point. The analog part alone, with the logic's outputs as sources at their reset
values, converges. Fix: two passes: that analog circuit's op is written as .ic lines
(wrnodev) and the loop starts from them with uic. Run: `python3 benches/transistor_loop.py
--band 7 --fine 55 --tap 0 --cycles 3` reached its stop time.

**F27. A dco-bench deck ran without the BSIM-CMG models ("Unknown model type
bsimcmg_va").** Cause: two runs in one folder: one rewrote .spiceinit while the other's
ngspice read it. Fix: benches/spice.py writes .spiceinit only when it differs, by an atomic
rename. Run: the trim above.
