# lartic_reg: cascoded flipped-voltage-follower regulator

The regulator supplies the ring DCO from the tile supply. Its output vreg follows a tapped,
RC-filtered divider of vdd, so you choose its level with a 2-bit tap and it rejects
supply ripple above the filter's corner. The netlist is `analog/lartic_reg.sp`; the bench
is `benches/reg.py` (parts `dc psrr case3 settle en`). This is the second version; the
first cut, a plain FVF, is described under "Attempts at PSRR".

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | tile supply and ground |
| en | in | enable; low turns the regulator off and pulls vreg to vss |
| byp | in | high shorts the reference filter's resistor (start-up and tap changes) |
| vtrim0, vtrim1 | in | tap: vreg = vdd x (0.72 + 0.04 vtrim) nominal |
| vreg | out | regulated DCO supply |

## Design

- **Reference** (unchanged from the first cut). A 24 kOhm divider of vdd behind an en
  header switch gives taps at 0.72, 0.76, 0.80 and 0.84 of vdd. A two-level PMOS mux
  selects one. A level shift by the source-gate drop of M3, a replica of the sensing
  device M1, follows, then the filter R_f = 3.8 MOhm, C_f = 2.15 pF onto vset. byp shorts
  R_f. The replica is now rvt with 16 fins at 4 uA, the same 0.25 uA a fin as M1, with its
  body on its source as M1's.
- **FVF core.** M1 (pmos_rvt, 256 fins, gate vset, source vreg) senses vreg, and the sink
  at x fixes its current at 64 uA. Both sides of x are cascoded by a device on the same
  gate: M1c (pmos_slvt, 256 fins) on M1's gate, so M1's Vsd is the rvt-slvt threshold
  difference, and N1d (nmos_slvt) on the gate of the sink N1s (nmos_lvt, l = 40 nm). x
  drives the pass gate g through a PMOS source follower Mf (slvt, 32 fins, 64 uA). x sits
  a Vsg below g, so M1 and the sink keep their headroom while the pass device Mp
  (pmos_lvt, 1024 fins) runs in weak inversion at ss (about 0.55 uA a fin), where gm/gds
  is about 7 at 0.1 V across it.
- **Compensation.** Ccx = 100 fF from x to vdd through Rz = 2 kOhm makes x the dominant
  pole. Because the capacitor goes to vdd, x and so g also follow a ripple on vdd, which
  acts as a feed-forward path. Rz's zero gives phase margin at tt and ff.
- **Bias.** 4 uA from the divider top through R_b. The copies that set the sink current
  and the follower's current pass through RC filters (200 kOhm, 0.5 pF; the sink's to vss,
  the follower's to vdd). Without them a ripple on vdd moves M1's current, and so vreg, in
  a way that no loop removes.
- **en low.** The divider, the bias, the follower and the pass device are off. pd, x, g, y
  and z are pulled to a rail, so none is left to leakage, and vreg is pulled to vss.
- **Output.** Cout = 3 pF (scaled), as before.

### Sizes

The netlist gives the reason beside each device. In brief:

| Device | Size | Why |
|---|---|---|
| Mp | 1024 lvt fins | weak inversion at ss (gds/gm ~ 0.14 at Vsd = 0.1 V) and 1.6 mA at ff. 768 and 2048 fins were within 0.6 dB (AC); slvt at 1024 fins was 6 dB worse. |
| M1 | 0.25 uA a fin | weak inversion gives M1 its highest gm/I and r_x. In AC runs 1 uA a fin gave 33.5 dB, 0.5 uA 36.9 dB and 0.25 uA 38.1 dB. These were taken before compensation, on the unstable loop, and serve only as a trend. |
| Ccx, Rz | 100 fF, 2 kOhm | 50 fF alone oscillates at ss (1.7 GHz). 100 fF alone leaves a sustained oscillation at tt and ff after a 0.3 mA load step. 100 fF with 5 kOhm still has a limit cycle at ff. 300 fF with 3 kOhm is well damped but costs 6 dB. 100 fF with 2 kOhm decays below 0.01 mV within 4.5 ns of a 0.3 mA step at all three corners (decks in `build/run/lartic_reg2/step/`, `stepvar.py`). |

The passives total 20.67 MOhm (R_bf 16.34 M, R_f 3.8 M, divider 23.9 k, R_b 100 k, R_bs
and R_pf of 200 k each, Rz 2 k) and 6.25 pF (C_f 2.15, Cout 3, C_bf and C_pf of 0.5 each,
Ccx 0.1), all scaled by res_scale and cap_scale. R_bf alone is over the architecture's
5 MOhm for the whole PLL, the area proxy of its ideal passives (signoff/pending,
budget:passives).

## Operation

You start the regulator by raising en with byp high on the tap you want. Keep byp high
for at least 0.6 us after en and after each tap change: at ss with passives +20 % vreg
settles within 1 mV 532 ns after en and 0.32 us after a tap change (case3 below). This
is past the first cut's 0.5 us rule. Then lower byp; the handover moves vreg by 0.022 mV.

With byp low the reference filter's tau_ref is 5.23 to 11.76 us over the corners, and
from en vreg settles within e^-5 in 4.41 to 4.64 tau_ref (settle below).

The reference itself follows vdd at DC by design.

## Results

The load in `dc`, `psrr` (AC part), `case3`, `settle` and `en` is the ring DCO modelled as
I = 0.56 mA x (vreg/0.5586 V)^2.2. This gives 0.56 mA and dI/dV = 2.2 mS at 0.5586 V, the
DCO's measured current and slope at ss, top tap, band 0 (ideal vreg at 0.5586 and
0.5686 V: 0.539 and 0.561 mA; band 32: 0.567 and 0.590 mA; decks
`build/run/lartic_reg2/load/l_*.sp`). `case3` adds a zero-mean ±0.4 mA 6 GHz square
current. The `psrr` transients use the real `lartic_dco` and `lartic_buf`.

### DC (`python3 benches/reg.py dc`, every corner)

| tap | tt vreg (err) | ss vreg (err) | ff vreg (err) |
|---|---|---|---|
| 0 | 0.5035 V (-0.5 mV) | 0.4742 V (-4.6 mV) | 0.5321 V (+2.9 mV) |
| 1 | 0.5303 V (-1.7 mV) | 0.4987 V (-6.7 mV) | 0.5604 V (+1.8 mV) |
| 2 | 0.5570 V (-3.0 mV) | 0.5235 V (-8.5 mV) | 0.5887 V (+0.7 mV) |
| 3 | 0.5837 V (-4.3 mV) | 0.5483 V (-10.3 mV) | 0.6170 V (-0.4 mV) |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| reg_power_mw, own power, worst tap, load current subtracted | 0.107 | 0.080 | **0.150** | <= 0.3 |
| vreg with en low | 0.12 mV | 6.2 mV (the pass device's leakage against the 8-fin pull-down) | 0.002 mV | |
| power with en low | 0.55 uW | 9.9 uW | 0.03 uW | |

DC headroom at the ss trough, top tap (vdd 0.645 V against the 0.665 V reference):
0.0967 V.

### PSRR (`python3 benches/reg.py psrr`, ss, 125 C, top tap)

The top tap is the headroom's worst case; the DCO bench's power-up rule chose it at ss
with the DCO of the first run below. The DCO file was changing under its own work, so each
run names the ring frequency it measured.

- Transient: a 20 mV peak 100 MHz sine on vdd around 0.665 V, so the trough is 0.645 V,
  with the real DCO and buffer on vreg. The 100 MHz part of vreg is taken by a DFT over 6
  settled ripple cycles. Final run (analog/lartic_dco.sp of 08:28, 41 k steps, 709 and
  943 s):

  | DCO code | Ring f | PSRR | Ripple on vreg |
  |---|---|---|---|
  | band 0, fine 0 | 8.10 GHz | **33.70 dB** | 0.413 mV |
  | band 32, fine 0 | 3.87 GHz | **33.70 dB** | 0.413 mV |

  **psrr_db_100mhz = 33.70 dB** (limit >= 33), a margin of 0.7 dB. An earlier run on the
  DCO then in analog/ (band 0 at 7.34 GHz, band 32 at 2.44 GHz) gave 33.70 and 33.57 dB.
- **headroom_v = 0.0970 V**: the least value of vdd - vreg over the settled window, both
  averaged over 0.5 ns. Limit >= 0.1 V: **unmet** (see "Open items").
- AC with the load model (vdd 0.665 V): 33.8 dB at 100 MHz, 36.6 dB at 10 MHz, 21.8 dB at
  1 MHz. At 1 MHz the bias filter (1.6 MHz) no longer attenuates.

### Start-up sequence (`python3 benches/reg.py case3`, ss, passives +20 %)

The sequence is en at 0 with byp = 1 on tap 0, then tap 3 at 0.6 us, tap 1 at 1.2 us, byp
falling at 1.8 us, and ripple from 2.1 us.

| Figure | Value |
|---|---|
| within 1 mV after en | **532 ns** |
| within 1 mV after tap 0 -> 3 | 321 ns |
| within 1 mV after tap 3 -> 1 | 309 ns |
| byp handover, largest move of vreg | 0.022 mV |
| ripple with byp = 0, on vset / on vreg | 35 uV / 0.415 mV (the power-law and square-current load) |

### Settling (`python3 benches/reg.py settle`)

en at 0 with byp = 0, tap 3, 8 tau_ref, every corner; tstep 10 ps, maxstep 2 ns.

| corner | tau_ref | within e^-5 | in tau | within 1 mV |
|---|---|---|---|---|
| tt | 8.17 us | 37.4 us | **4.58** | 47.7 us |
| ss | 11.76 us | 51.8 us | **4.41** | 66.2 us |
| ff | 5.23 us | 24.2 us | **4.64** | 31.0 us |

### en at ff, -40 C (`python3 benches/reg.py en`)

en rises with byp = 1, tap 0, over 0.6 us, maxstep 5 ps. vreg is 0.5346 V after en rise
times of 20 ps, 100 ps and 500 ps, and 0.5347 V after 2 ns. All four runs complete; the
first cut aborted here.

`case3` and `en` were run as
`LARTIC_REG=build/run/lartic_reg2/lartic_reg.sp python3 benches/reg.py case3|en`, on the
scratch copy before it was installed; it is identical to `analog/lartic_reg.sp` (diff
empty). `dc` and `settle` were rerun on the installed file and gave the same figures.

### Stability with the real DCO at tt and ff

The PSRR bench runs ss only. Decks in `build/run/lartic_reg2/dcochk/chk_<corner>_t<tap>.sp`
(band 0, fine 0, 12 ns, each run by `ngspice -b`) gave a steady vreg with the ring running:

| corner, tap | f | vreg | pp over 4..12 ns |
|---|---|---|---|
| tt, tap 0 | 8.10 GHz | 0.5035 V | 0.37 mV |
| tt, tap 3 | 9.40 GHz | 0.5836 V | 0.38 mV |
| ff, tap 0 | 10.14 GHz | 0.5320 V | 0.55 mV |
| ff, tap 3 | 11.57 GHz | 0.6169 V | 0.52 mV |

The steps and wall time of every run are in `build/run/lartic_reg/dev/<corner>/steps.txt`.
The two PSRR transients took 41 k steps each: 260 to 380 s on a quiet machine, and up to
943 s on a loaded one.

## Attempts at PSRR

R10 asks for >= 33 dB at 100 MHz at ss, at the trough, with the DCO load.

| # | What was tried | Figure reached |
|---|---|---|
| 0 | First cut: plain FVF, slvt pass device of 192 fins, 1 mA resistor load | 12.5 dB AC, 12.45 dB transient |
| 1 | FVF with a PMOS source-follower level shift, pass device in weak inversion (lvt, 1536 fins), 8 pF Cout | 14.7 dB AC: the bias current followed vdd through R_b, moving M1's current and vreg |
| 1b | as 1, with the sink and follower biases RC-filtered | 23.6 dB AC, limited by gm1·r_x ~ 17 (flat from 1 MHz to 100 MHz). Doubling M1's current, L = 40/80 nm for M1, Cout 4 to 10 pF and feed-forward Cff 20 to 50 fF all stayed within ±1 dB |
| 2 | as 1b, with cascodes on both sides of x (M1c, N1d on shared gates) and M1 at 0.25 uA a fin | 38.1 dB AC, but the transient showed a 1.69 GHz oscillation of 59 mV pp and a "PSRR" of 13.8 dB: the AC figure was of an unstable loop |
| 3 | as 2, with Ccx 100 fF + Rz 2 kOhm from x to vdd (this version) | **33.70 dB** transient with the real DCO at band 0 and band 32 (earlier DCO version: 33.57 dB at band 32) |

Attempts 1 and 2 are in `build/run/lartic_reg2/a1/` (`ac.sp`, `sweep.py`, `sweepb.py`).
The large-signal and stability checks are in `build/run/lartic_reg2/step/`
(`sin_lin*.sp`, `var.py`, `stepvar.py`). Attempt 3 is `python3 benches/reg.py psrr`.

## Simulating en at ff, -40 C

In the first cut, ngspice stopped with "timestep too small", naming x1.enb, when en
crossed about 0.30 V or 0.60 V at ff, -40 C. It happened at a time point reached after a
run of doubling steps (4.096e-11, 8.192e-11, 2.048e-10 s). The stop is deterministic for a
given deck and did not change with gear or trap integration, itl4 = 200, gmin, rshunt,
reltol or vntol. A DC sweep of en from 0 to 0.735 V in 0.5 mV steps converges everywhere.
Any change to the matrix moves the stop away: removing any one device, or adding one
unconnected resistor, in the first cut; so does a different tstop or tstep, or a maxstep
of 5 ps or less. It is a numerical fault of the transient at that point, not a fault of
the circuit.

Separately, with a maxstep of 2 to 20 ns, the same message appears at tt and ff about
80 ns after en, when the pass device turns on within 2 ns as the filtered bias arrives.

The bench therefore bounds maxstep at 5 ps in en-edge runs, and the long settle runs take
tstep 10 ps with maxstep 2 ns (`python3 benches/reg.py en` and `settle`, above). If your
bench raises en at ff, -40 C, do the same.

## Open items

- **Headroom at the ss trough: 0.0970 V (transient), 0.0967 V (DC), against >= 0.1 V**
  (budget:reg_headroom). The cause is the top tap fraction: 0.84 x 0.665 = 0.5586 V
  against a trough of 0.645 V leaves 0.086 V nominally, and the regulator's -10 mV DC
  error at ss brings it to 0.097 V. A top tap of <= 0.8195 of vdd meets 0.1 V with no DC
  error; 0.81 would give 0.106 V nominally, for margin. The tap fractions were not moved,
  since the DCO's tap plan (0.72 + 0.04 x vtrim) and the ss power-up (7.6 GHz at band 0
  on the top tap) depend on them. The choice is open.
- The PSRR margin is 0.6 to 0.7 dB, at ss only. The transient with the DCO was run at ss,
  the row's corner, only. Mismatch seeds (15 mV delvtrand) were not run; a seed loop over
  M1/M3, the sink and the follower is the next step, since the replica's offset moves vreg
  and the cascodes' Vsd.
- The DC error at ss is -4.6 to -10.3 mV and grows with the tap (the tap step is 24.7 mV
  at ss against 26.6 mV).

## Design failures

The failures met on the regulator are F1 to F6 and F38 in *Lartic design failures*. F6
(PSRR) closed with attempt 3 above, and F5 (en at ff, -40 C) with the bench settings
above.
