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
