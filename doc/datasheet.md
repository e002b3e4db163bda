# Lartic: per-tile bang-bang digital PLL, ASAP7 (first cut)

Lartic is a clock generator for one tile of a many-tile accelerator. It takes a 250 MHz
reference and drives N x 250 MHz (N = 12..24, even: 3.0 to 6.0 GHz) into a 20 fF clock
root, and it carries an on-chip frequency monitor. The design is pre-layout, on the kit's
predictive BSIM-CMG models, with ideal passives of a 20 % spread and 0.15 fF of wiring on
every local net.

This sheet describes the first cut. Every figure names the run that made it, and what was
not run says so. The specification's rows that are not met yet, and the parts that are not
built yet, are listed in `signoff/pending`.

## Parameters

The corners are typical (tt, 0.70 V, 25 C), slow (ss, 0.665 V, 125 C, passives +20 %) and
fast (ff, 0.735 V, -40 C, passives -20 %). "dco bench" means
`signoff sim signoff/lartic.toml dco` with the real regulator, run at each corner at
-40 C, at 125 C and at the corner's own temperature.

| Parameter | Min | Typ | Max | Unit | Conditions, run |
|---|---|---|---|---|---|
| Reference frequency | | 250 | | MHz | |
| Ratio N | 12 | | 24 | | even only |
| Output frequency | 3.0 | | 6.0 | GHz | N x 250 MHz |
| DCO range, highest band, fine 0 (f_high) | 6.75 | 8.85 | 11.85 | GHz | worst over the six corner-temperature points and the taps chosen at the four power-up points; typ at tt 25 C; dco bench |
| DCO range, lowest band, fine 128 (f_low) | 2.24 | 2.28 | 2.64 | GHz | same |
| Band overlap, least over 63 pairs | 0.69 | 0.70 | | of the fine span | dco bench |
| Fine span at 3 GHz | 4.44 | 5.64 | | % of f | dco bench |
| Fine unit at 6 GHz | | 0.085 | 0.0925 | % of f | dco bench; budget 0.09, exceeded at ss 125 C (signoff/pending) |
| DCO gain at 6 GHz | 4.86 | 5.10 | 5.55 | MHz per fine unit | dco bench |
| Band step at 6 GHz | 3.36 | 3.40 | 3.84 | % of f | dco bench |
| Duty error at the clock root (3 and 6 GHz) | | 1.10 | 1.82 | % | dco bench (stretch limit 5) |
| Tap threshold of the start-up sequencer (F_thr) | | 7.6 | | GHz | band 0, fine 0 at power-up; DCO block note, section "Choosing the tap: the threshold F_thr" |
| Regulator output, taps 0..3 | 0.474 | | 0.617 | V | `python3 benches/reg.py dc`; nominal vdd x (0.72 + 0.04 vtrim) |
| Regulator PSRR at 100 MHz | 33.7 | | | dB | ss, top tap, real DCO load, transient with 20 mV on vdd; `python3 benches/reg.py psrr` |
| Regulator headroom at the ss trough (0.645 V), top tap | | 0.097 | | V | same run; budget 0.1 (signoff/pending) |
| Regulator settling after en | 4.41 | 4.58 | 4.64 | tau_ref | ss / tt / ff; `python3 benches/reg.py settle` |
| Detector decision time | 23.6 | 31.3 | 42.1 | ps | ff / tt / ss; `python3 benches/bbpd.py --only timing,meta` |
| Detector decision time at metastability | | 70 | 84 | ps | same, worst in a 0.25 ps sweep |
| Detector offset, 3 sigma (15 mV threshold mismatch) | | | 1.72 | ps | tt, 25 seeds; `python3 benches/bbpd.py --only seeds` |
| Divider out/outb skew | | 1.75 | 2.04 | ps | `python3 benches/divider.py --only chain` at tt, ss, ff |
| Divider duty, M even / odd | | 50.0 / floor(M/2)/M | | % | same |
| Monitor counter hold, stopped | 60 | | | ns | ss 125 C and ff 0.735 V 125 C; `python3 benches/ripple.py` (a lower bound: the whole window) |
| Power at 6.0 GHz, whole loop | | 0.627 | | mW | tt, over the lock window; loop bench, CI run of 2026-12-20 (limit 30); 0.513 mW at ss |
| Reference spur at 6.0 GHz | | -65.8 | -66.0 | dBc | tt / ss, over the lock window, same run; ff not measured (the run stops numerically) |
| Lock, N = 24, forced tracking from the trimmed code, 23..26 ps start | | 45 | 46 | cycles after the divider's release | tt / ss, same run; frequency error over the window that raised lock 103.9 / 56.7 ppm (limit 500); ff not measured (signoff/pending) |

These are not measured yet (signoff/pending): relock time, integrated jitter, bandwidth,
supply-induced jitter, the monitor reading in lock, monitor flags, model agreement, the
logic bench and the flow.

## Plots

| Plot | What it shows | Made by |
|---|---|---|
| `doc/plots/dco_tuning.png` | f against band code at fine 0 and 128, both temperatures | `python3 benches/dco_plot.py --ideal-reg`, from the dco bench's sweeps with an ideal regulator |
| `doc/plots/lock_transient_model.png` | the behavioural loop locking at N = 24 | `model/plot_lock.py`, from `python3 model/loop.py --ratio 24` |
| `doc/plots/lock_transient_tt.png` | the transistor loop at tt locking from a 19.7 ps start in forced tracking (run tt5 of 2026-12-20) | `python3 model/plot_lock.py tests/cases/loop_tt_cycles.csv doc/plots/lock_transient_tt.png --first 4` |

## Register map

The register block (lartic_regs: CTRL, RATIO, GAINS, LOCK, MON_WINDOW, MON_THRESH,
MON_COUNT, BAND_TABLE, STATUS) is not built yet (signoff/pending). In this cut you set
the loop logic's gains as parameters of `rtl/lartic_loop.sv`.

## Pins

These are the pins of lartic_pll, the analog part. The logic is in `rtl/`.

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % | tile supply and ground |
| ref | in | 0 / vdd | 250 MHz reference |
| en | in | 0 / vdd | regulator enable; low pulls vreg to vss |
| byp | in | 0 / vdd | high bypasses the reference filter's resistor (start-up and tap changes) |
| vtrim0, vtrim1 | in | 0 / vdd | regulator tap: vreg = vdd x (0.72 + 0.04 vtrim) |
| band0..band5 | in | 0 / vdd | DCO band, binary; up = lower f |
| fine0..fine127 | in | 0 / vdd | DCO fine code, thermometer; up = lower f |
| m0..m3, div_rst | in | 0 / vdd | feedback ratio M = N/2 (6..12); divider reset (m changes only while high) |
| mon_en, mon_clr | in | 0 / vdd | monitor count enable; clear (asynchronous) |
| early | out | 0 / vdd | detector: 1 when fb rose before ref; held until the next decision |
| fb, fbb | out | 0 / vdd | feedback divider output and complement |
| clk_root | out | 0 / vdd | the tile's clock root (20 fF) |
| vreg | out | 0.47..0.62 V | regulated DCO supply (observation) |
| q0..q3 | out | 0 / vdd | monitor ripple counter |

## Integrating and starting the PLL

You raise en and hold byp high until the tap is final, and for 0.6 us after each tap
change. At ss with byp high the reference settles in 0.53 us (regulator block note,
section "Operation").

The regulator holds the PLL's only ideal passives: 4.326 MOhm and 6.25 pF in its second
version (regulator block note, section "Design"; the first cut's held 3.92 MOhm
and 5.15 pF). They stand in for area, against the project's budget of 12 pF and 5 MOhm
for the whole PLL.

Every figure takes the reference as ideal (jitter-free).
