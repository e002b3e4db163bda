# lartic_reg: flipped-voltage-follower regulator

`analog/lartic_reg.sp`, ports `vdd vss en byp vtrim0 vtrim1 vreg`. Bench: `benches/reg.py`.

## What was built

- **Reference.** A 24 kOhm divider of vdd behind an en header switch (PMOS, 96 fins) with taps
  at 0.72, 0.76, 0.80, 0.84 of vdd, picked by a two-level PMOS mux (vtrim0, then vtrim1).
  The selected tap is shifted down by one source-gate drop of M3, a replica of the FVF's
  follower M1 at the same 1 uA a fin; a PMOS mirror pushes M3's 4 uA back into the tap so the
  divider sees almost no load. The shifted tap is filtered by R_f = 3.8 MOhm, C_f = 2.15 pF
  onto vset, the follower's gate. The FVF adds the drop back: vreg = vtap - Vsg(M3) + Vsg(M1).
- **byp.** A PMOS switch shorts R_f; vset is then driven by 1/gm(M3) (~10 kOhm).
  `bypb = NOR(byp, enb)`, so R_f is also shorted while en is low.
- **FVF core.** Follower M1 (pmos_slvt, 32 fins, 32 uA from an 8x mirror of the 4 uA bias),
  pass device Mp (pmos_slvt, 192 fins), 3 pF output capacitor.
- **en low.** Divider and bias off (header), vsh and vset pulled to vdd (M1 off), Mp's gate
  to vdd, vreg to vss by an 8-fin NMOS. Measured en-low power 0.3 uW (tt), 5.9 uW (ss).

Sizes, in brief (the reasons are beside each device in the netlist):
- tau_ref = 3.8 MOhm x 2.15 pF = 8.17 us nominal, 5.23 us with R and C both -20 % (>= 5 us),
  11.76 us with both +20 %. The brief's "nominal >= 6.25 us" assumes only one passive at -20 %;
  with both scaled (ff has res_scale = cap_scale = 0.8) the nominal must be >= 7.81 us.
- Mp 192 fins: carries 1 mA at ss with 86 mV across it (Vsg ~ 0.47 V). A larger Mp (384 fins
  was tried) raises the gate node x to ~0.43 V and leaves M1 only 70 mV of Vsd at tap 0, which
  moved vreg 19 mV high (ss) and bent the tap steps; PSRR was no better (11.8 dB).
- M1 at 1 uA a fin, matched by M3; L = 20 nm: L = 80 nm was tried and gave 28 mV more replica
  error and 4 dB less PSRR (M1 out of saturation).
- Passives: 3.924 MOhm (3.8 M + 24 k + 100 k bias) and 5.15 pF (2.15 + 3.0), all scaled by
  res_scale and cap_scale.

## Figures (load: 560 Ohm, i.e. 1 mA at 0.56 V, plus a zero-mean +-0.4 mA 6 GHz square current in transients; analog/lartic_dco.sp does not exist yet, so the real DCO was not run)

`python3 benches/reg.py dc` (every corner, DC operating points):

| tap | tt vreg (err) | ss vreg (err) | ff vreg (err) |
|---|---|---|---|
| 0 | 0.5090 V (+5.0 mV) | 0.4805 V (+1.7 mV) | 0.5360 V (+6.9 mV) |
| 1 | 0.5335 V (+1.5 mV) | 0.5018 V (-3.7 mV) | 0.5626 V (+4.0 mV) |
| 2 | 0.5584 V (-1.6 mV) | 0.5238 V (-8.2 mV) | 0.5894 V (+1.4 mV) |
| 3 | 0.5834 V (-4.6 mV) | 0.5459 V (-12.7 mV) | 0.6163 V (-1.1 mV) |

Error is from vdd*(0.72 + 0.04*vtrim). The tap step is 22 mV at ss (26.6 nominal) and
24.5..26.8 mV at tt and ff: the replica's drop does not track M1's exactly as M1's Vsd changes.
- Own power (worst tap, load current subtracted): 50.8 uW tt, 38.3 uW ss, 70.7 uW ff (<= 300).
- Headroom across the pass device at the ss trough (0.645 V, top tap): **0.0991 V** (limit
  >= 0.1 V). This holds only because vreg is 12.7 mV below nominal there. At the nominal
  0.84 x 0.665 = 0.5586 V the headroom would be 0.086 V: the top tap fraction does not fit R10.
  The reference is filtered (tau >> 10 ns), so it does not follow the trough. A top tap of
  <= 0.82 of vdd would fit.

`python3 benches/reg.py psrr` (ss, top tap):
- AC PSRR at 100 MHz: **12.51 dB** (vdd 0.665 V), 12.29 dB (vdd at the trough, 0.645 V; the
  reference then follows vdd, so this is slightly optimistic); at 10 MHz 12.6 dB.
- Transient check, 20 mV peak 100 MHz on vdd with the 6 GHz load current: 100 MHz part of vreg
  4.77 mV, **12.45 dB**, agreeing with the AC run; vreg minimum 0.536 V.

`python3 benches/reg.py case3` (ss, passives +20 %; en at 0 with byp = 1, tap 0, then tap 3
at 0.5 us, tap 1 at 1.0 us, byp falls at 1.5 us, ripple from 1.8 us; vreg averaged over 1 ns):
- within 1 mV after en: 463 ns (vset starts at vdd); after tap 0 -> 3: 301 ns; after
  tap 3 -> 1: 311 ns.
- byp handover: largest move of vreg 0.018 mV (<= 1 mV).
- Ripple with byp = 0: the 100 MHz part on vset 5.5 uV (the filter works); on vreg 4.79 mV
  (set by the FVF's PSRR, as above).

`python3 benches/reg.py settle` (ss, en at 0 with byp = 0, tap 3, 8 tau_ref run):
- tau_ref 11.76 us; within e^-5 of the final value after 47.9 us = **4.07 tau** (<= 5);
  within 1 mV after 62.4 us. (vreg comes down from near vdd: vset is held at vdd while en is
  low.)

## Unmet and open

- **PSRR at 100 MHz: 12.5 dB against >= 33 dB (R10), at ss, 1 mA.** Cause: with 86..100 mV
  across it the pass device is out of saturation, and its gds (about 26 uS a fin) matches or
  exceeds its gm (about 16 uS a fin). This was checked at L = 20, 40, 80 and 150 nm in
  `build/run/lartic_reg/dev/ivl.py`, and longer L does not help at this Vsd. The ripple enters
  through gds and through gm as Mp's gate sits near ground. The single-stage FVF loop gain
  (gm1 r_x times gm_p over the output conductance) is about 4. Reaching 33 dB needs a loop gain
  near 45 at 100 MHz, so a second gain stage in the loop or feed-forward ripple cancellation
  at x. Neither is built.
- Headroom at the ss trough: 0.0991 V against 0.1 V, and only by the DC error. The tap
  fractions need the lead's and the DCO designer's decision (top tap <= 0.82).
- Tap settling with byp = 1: 0.30..0.46 us at ss, not "a few ns". vset is driven through
  1/gm(M3) and pulled down by only the 4 uA sink. The sequencer must hold byp and wait
  >= 0.5 us after en or after a tap change before it counts a tap.
- DC accuracy: -12.7..+6.9 mV from the nominal fractions; the ss tap step is 22 mV, not 26.6.
- ff settling after en was not run. At ff (-40 C) the transient of en rising aborts with
  "timestep too small" at x1.enb, at any en rise time tried (0.1..2 ns), with gear, and with
  rshunt. This is unresolved, and it will also hit any bench that raises en at ff.
- Not run: the real DCO load (no analog/lartic_dco.sp yet), mismatch seeds.
