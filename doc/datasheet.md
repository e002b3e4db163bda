# Lartic: per-tile bang-bang digital PLL, ASAP7 (second cut)

Lartic is a clock generator for one tile of a many-tile accelerator. It takes a 250 MHz
reference and drives N x 250 MHz (N = 12..24, even: 3.0 to 6.0 GHz) into a 20 fF clock
root, and it carries an on-chip frequency monitor. The design is pre-layout, on the kit's
predictive BSIM-CMG models, with ideal passives of a 20 % spread and 0.15 fF of wiring on
every local net.

This sheet describes the second cut: the analog blocks of the first cut, with the DCO's
capacitors now switched on with their line at ground (a quiet supply bank drive), the whole logic
behind its register bus, and the model fitted at each corner. Every figure names the run
that made it and says whether it comes from the schematic (transistors), the model or the
RTL; what was not run says so. The specification's rows that are not met yet, and the parts that are not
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
| DCO range, highest band, fine 0 (f_high) | 6.53 | | 11.27 | GHz | worst of the taps chosen at the four power-up points, over the six corner-temperature points: least at ss 125 C, most at ff -40 C; dco bench, CI run of commit 4307d83 |
| DCO range, lowest band, fine 128 (f_low) | 2.28 | | 2.61 | GHz | same; least at tt 125 C, most at ff -40 C |
| Band overlap, least over 63 pairs | 0.687 | | | of the fine span | same run |
| Fine span at 3 GHz | 4.76 | | 5.82 | % of f | same run |
| Fine unit at 6 GHz | 0.078 | | 0.091 | % of f | same run; budget 0.09, missed at ss 125 C (signoff/pending) |
| DCO gain at 6 GHz | 4.67 | | 5.43 | MHz per fine unit | same run |
| Band step at 6 GHz | 3.09 | | 3.61 | % of f | same run |
| Duty error at the clock root (3 and 6 GHz) | | 4.83 | 6.84 | % | tt / ff at the corners' own points, ss 2.78; same run (stretch limit 5, missed at ff -40 C: the nmos bank, F90) |
| Tap threshold of the start-up sequencer (F_thr) | | 7.6 | | GHz | band 0, fine 0 at power-up; DCO block note, section "Choosing the tap: the threshold F_thr" |
| Regulator output, taps 0..4 | | | | V | `python3 benches/reg.py dc`; nominal vdd x (0.68 + 0.04 vtrim); figures of the five-tap regulator in its block note |
| Regulator PSRR at 100 MHz | 33.48 | | | dB | ss, top tap, real DCO load at band 0 and 32, transient with 20 mV on vdd (33.52 from .ac); `python3 benches/reg.py psrr`, run of 2026-12-23 |
| Supply-induced jitter at 6.0 GHz, 20 mV peak at 100 MHz on vdd | 1.11 | 1.94 | 3.36 | ps pp | ff / tt / ss at the three corners' own points, schematic, every band and fine line through kit inverters, TIE at the root over 4 ripple cycles; supply bench, CI run of commit 4307d83 (limit 10, stretch 6). At fast silicon, 0.735 V and 125 C it is higher, 6.86 ps pp: within the limit, over the 6 ps pp stretch target (the same bench at that point, run of 2026-12-23) |
| Of which regulator and ring, buffer, line drivers | | 1.51, 1.10, 0.61 | 2.27, 1.82, 0.73 | ps pp | tt / ss, each path rippled alone (budgets 5 and 3); `make supply-split`, tt run of 2026-12-22, ss in the CI run of commit 387644a |
| Regulator headroom at the ss trough (0.645 V), top tap | | 0.098 | | V | across the pass device, real DCO load at band 0 and 32; `python3 benches/reg.py psrr`, run of 2026-12-23; budget 0.1 (signoff/pending) |
| Regulator settling after en | 3.52 | 3.92 | 4.12 | tau_ref | ss / tt / ff; `python3 benches/reg.py settle`, run of 2026-12-23 |
| Detector decision time | 23.6 | 31.3 | 42.1 | ps | ff / tt / ss; `python3 benches/bbpd.py --only timing,meta` |
| Detector decision time at metastability | | 70 | 84 | ps | same, worst in a 0.25 ps sweep |
| Detector offset, 3 sigma (15 mV threshold mismatch) | | | 1.72 | ps | tt, 25 seeds; `python3 benches/bbpd.py --only seeds` |
| Divider out/outb skew | | 1.75 | 2.04 | ps | `python3 benches/divider.py --only chain` at tt, ss, ff |
| Divider duty, M even / odd | | 50.0 / floor(M/2)/M | | % | same |
| Monitor counter hold, stopped | 25 | | | ns | ss 125 C and ff 0.735 V 125 C, every stopped state, mismatch seeds 1..10 (15 mV): no count changed and every held node stayed within 0.39 mV of its rail for the whole window (a lower bound); `python3 benches/ripple.py --seeds 10`, runs of 2026-12-21 |
| Monitor counter, bit 0's top rate counted right | 6.5 | | | GHz | ff -40 C (4.5 at ss 125 C), against 6.14 and 4.2 GHz needed; 8 and 10 GHz (ff), 5.5 and 6.5 GHz (ss) also counted right; `python3 benches/ripple.py --rate` |
| Monitor offset flagged, W = 64, T = 2 | | +-1.0 | | % of f | every corner, N = 12 and 24: offsets measured on the tap +1.008..+1.046 % and -0.997..-1.041 %, 12 of 12 flagged, no flag at the locked code (6 windows, 4 mismatch seeds at tt, ff 0.735 V 125 C); monitor bench, schematic (the tap on transistors, the front end on transistors counting its copy, lartic_mon by d_cosim), CI run of commit 4307d83 |
| Monitor reading, W = 64 | 384 / 768 | | | counts | N = 12 / 24 at the locked code at every corner; within 0.84 of the count the tap's measured f gives; same run |
| Band 0, fine 0 counted by the monitor front end | 7.94 | 8.42 | 11.27 | GHz | ss / tt / ff with the chosen tap, read over 16 cycles within 0.18 / 0.63 / 0.33 counts of the measured f (design review E5); same run |
| DCO range over mismatch (32 seeds, 15 mV) | | | | | tt 25 C: f_high >= 7.266 GHz, f_low <= 2.708 GHz, overlap >= 0.622; a short fixed set of seeds, each at its own tap: f_high >= 6.161 GHz at ss 125 C, f_low <= 2.940 GHz at ff -40 C and 2.860 GHz at tt -40 C; dco bench, same run; the 32 seeds at those points not run (signoff/pending, G1) |
| Power at 6.0 GHz, whole loop | | 0.573 | | mW | tt, schematic, over the monitor's 32-cycle window in lock; loop bench, CI run of commit 4307d83 (limit 30); 0.515 mW at ss, 0.834 mW at ff (the ten in-lock cycles) |
| Reference spur at 6.0 GHz | | -78.7 | -75.2 | dBc | tt / ss, schematic, over the monitor's window in lock, same run; ff -58.4 over the ten in-lock cycles (a short window, partly leakage) |
| Monitor reading in lock, W = 32 | | 384 | | counts | 16 N at N = 24, 0 off at every corner: tt and ss over a window started once lock is asserted, ff in the in-lock run with the gear forced and a 25 ps reference step inside the window; loop bench, same run (limit 16 N +- 1) |
| Phase swing in lock (fb-to-ref) | | 4.10 | 4.27 | ps pp | tt / ss over the monitor's window, frequency error -6.9 / +10.0 ppm there; ff 2.71 ps pp over the ten judged in-lock cycles; same run |
| Lock, N = 24, forced tracking from the trimmed code, 24 ps start | | 49 | 49 | cycles after the divider's release | tt / ss, schematic, times from the crossings of fb and ref; frequency error over the window that raised lock 74.8 / 89.8 ppm (limit 500); ff: the model's settling run, 91.3 ppm, with ten cycles in lock on transistors (24 counts in 10 of 10, correction sign right in 10 of 10); loop bench, CI run of commit 4307d83 |
| Tracking bandwidth (-3 dB of the jitter transfer) | 19.42 | 20.11 | 20.11 | MHz | model, 1 ps rms white reference jitter, N = 24, 16,384 cycles, ff / tt (ss 19.90); model bench, CI run of commit 4307d83 (limit 25) |
| Integrated random jitter, 10 kHz..125 MHz, 6.0 GHz | 1.97 | 1.97 | 2.47 | ps rms | estimate from the ISF and .noise through the model's fitted loop, plus the noiseless run's limit cycle and delta-sigma; tt / tt / ff (ss 1.99); model bench, same run (limit 5, stretch 4) |
| Of which: ring, regulator, limit cycle | | 1.36, 0.96, 1.05 | | ps rms | tt, same run |
| Ring phase noise at 1 MHz (thermal, flicker) | | -85.8, -86.6 | | dBc/Hz | tt, ISF and .noise; `python3 benches/phase_noise.py` |
| Relock from stored codes, worst of 42 ratio steps | 596 | 596 | 604 | ns | model around the whole logic, fitted at the corner, worst of cold and warm, tt / tt / ss and ff; model bench, CI run of commit 4307d83 (limit 1000) |
| Relock, logic bench | | 152 | 181 | reference cycles | RTL around the model's equations: all 42 ratio steps (152), starts 26 units and 1000 ps off (181), every step after a search at the far ends of the supply and temperature ranges and a move to the corner's point (181); `python3 benches/logic.py`, run of 2026-12-23 |
| Start-up, reset to search done | 53.1 | | 57.4 | us | RTL, eight DCO models; `make -f tests/rtl/rtl.mk test`, run of 2026-12-23 (limit 60) |

The model follows the transistor loop within 6.6 % at tt, 8.2 % at ss and 5.7 % at ff
(16-cycle mean of fb-to-ref: from the starting phase error at tt and ss, from a 25 ps
reference step in lock at ff; limit 20 %; loop bench, CI run of commit 4307d83). A 35 mV
supply ramp over 10 us keeps lock at every ratio and corner in the logic bench; a 35 mV
step loses it for 173 to 2,250 reference cycles (logic bench, run of 2026-12-23;
signoff/pending). The flow is not built yet.

## Plots

| Plot | What it shows | Made by |
|---|---|---|
| `doc/plots/dco_tuning.png` | f against band code at fine 0 and 128, both temperatures | `python3 benches/dco_plot.py`, from the dco bench's sweeps of the nmos bank (runs a3 of 2026-12-21) |
| `doc/plots/supply_tie_tt.png` | TIE at the root for 20 mV at 100 MHz on vdd at tt: the whole path, the regulator, the buffer and the line drivers | `python3 benches/supply_plot.py build/run/supply/dev/dev_tt` (run dev_tt of commit 5b38c12, before the bank's last resize: 1.50 ps pp) |
| `doc/plots/lock_transient_model.png` | the behavioural loop locking at N = 24 | `model/plot_lock.py`, from `python3 model/loop.py --ratio 24` |
| `doc/plots/phase_noise_tt.png` | phase noise by source (ring thermal and flicker, regulator) at tt and ss | `python3 benches/phase_noise.py --plot tt_0p70_25c ss_0p665_125c` |
| `doc/plots/lock_transient_tt.png` | the transistor loop at tt locking from a 19.7 ps start in forced tracking (run tt5 of 2026-12-20) | `python3 model/plot_lock.py tests/cases/loop_tt_cycles.csv doc/plots/lock_transient_tt.png --first 4` |

## Register map

You reach the logic through a synchronous bus in the reference domain (addr[3:0],
wdata[15:0], we, re; rdata is valid the cycle after re). Every register is 16 bits. A bad
write is refused: nothing changes and STATUS.bad_write sets. The loop logic block note
(section "Register map") gives each field in detail.

| Addr | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0001 | [0] enable, [1] warm, [2] research (reads 0), [3] force, [5:4] force_gear, [6] mon_run |
| 0x1 | RATIO | rw | 0 | [4:0] N, even 12..24 |
| 0x2 | GAINS | rw | 0x0027 | [3:0] kp_shift, [7:4] ki_shift: tracking Kp = 2^kp_shift, Ki = 2^ki_shift integrator LSBs |
| 0x3 | LOCK | r, w1c | - | [0] lock, [1] loss of lock (sticky), [3:2] gear, [11:4] code |
| 0x4 | MON_WINDOW | rw | 64 | W, reference cycles, 1..2048 |
| 0x5 | MON_THRESH | rw | 2 | T, counts |
| 0x6 | MON_COUNT | r | 0 | the last window's count |
| 0x7 | TABLE_SEL | rw | 12 | [4:0] N whose entries BAND_TABLE and KEPT_FINE address |
| 0x8 | BAND_TABLE | rw | 0x1000 | [5:0] band, [13:6] fine start, [15] found |
| 0x9 | STATUS | r, w1c | - | [0] lock, [1] loss of lock, [2] search done, [9:3] band_fail, [10] mon_flag, [11] bad_write, [12] tap_flag, [15:13] sequencer state |
| 0xA | VTRIM | r | 0 | [2:0] the tap chosen (0..4), [3] low_flag: at that tap band 63, fine 128 counts above 3.0 GHz, so the die cannot reach N = 12 (a status bit; the tap is kept) |
| 0xB | KEPT_FINE | rw | 0 | [7:0] kept fine code, [14:8] band step, [15] kept valid |

A write is refused when: RATIO is odd, out of 12..24, written before the search is done,
or names a ratio whose band failed; GAINS has kp_shift > 14 or ki_shift > 11; MON_WINDOW
is 0 or above 2048; TABLE_SEL is odd or out of range; BAND_TABLE or KEPT_FINE is written
before the search is done or with a code above 128.

## Pins

These are the pins of lartic_pll, the analog part. The logic is in `rtl/`.

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % | tile supply and ground |
| ref | in | 0 / vdd | 250 MHz reference |
| en | in | 0 / vdd | regulator enable; low pulls vreg to vss |
| byp | in | 0 / vdd | high bypasses the reference filter's resistor (start-up and tap changes) |
| vtrim0, vtrim1, vtrim2 | in | 0 / vdd | regulator tap, LSB first: vreg = vdd x (0.68 + 0.04 vtrim), vtrim 0..4 (the logic never drives 5..7, which take the top tap) |
| band0..band5 | in | 0 / vdd | DCO band lines, binary, active low: a line at vss switches its capacitors on (lower f); the logic's inverting line drivers make a code bit of 1 a low line |
| fine0..fine127 | in | 0 / vdd | DCO fine lines, thermometer, active low as the band lines |
| m0..m3, div_rst | in | 0 / vdd | feedback ratio M = N/2 (6..12); divider reset (m changes only while high) |
| mon_en, mon_clr | in | 0 / vdd | monitor count enable; clear (asynchronous) |
| early | out | 0 / vdd | detector: 1 when fb rose before ref; held until the next decision |
| fb, fbb | out | 0 / vdd | feedback divider output and complement |
| clk_root | out | 0 / vdd | the tile's clock root (20 fF) |
| vreg | out | 0.47..0.62 V | regulated DCO supply (observation) |
| q0..q3 | out | 0 / vdd | monitor ripple counter |

## Integrating and starting the PLL

You connect lartic_ctrl (`rtl/`) to lartic_pll pin for pin: its outputs drive en, byp,
vtrim, band, fine, m, div_rst, mon_en and mon_clr, and it takes early, fb and q[3:0].
Clock the logic from the reference. Drive each band and fine line through an inverter on
the tile supply (the supply bench uses the kit's INVx1 for each fine line and INVx1, x1,
x2, x4, x8 and x13 for band bits 0 to 5), so that a code bit of 1 pulls its line to vss.
Keep the lines' low level on the quiet vss: the supply reaches the ring only through the
off lines, where it moves f little.

After reset the sequencer starts on its own (CTRL.enable resets to 1): it raises en with
byp high and waits 40 us, measuring the DCO's band step in fine units over the last 4 us
of the wait. It then chooses the lowest tap at which band 0, fine 0 counts at least
7.6 GHz, keeps byp high for 0.6 us after each tap change, drops byp, and searches a band
and a fine start for each of the seven ratios (12.55 us). STATUS.search_done then sets,
within 60 us of reset. You then write RATIO; the loop locks, and LOCK[0] rises.

To change frequency you write RATIO again. Lock drops at once, the dividers restart on a
reference edge, and the loop relocks from the stored band and fine start (cold) or, with
CTRL.warm set, from the code at which that ratio last held lock. The table follows a
supply or temperature drift while the loop is locked: with the search made at either end
of the supply and temperature ranges and the supply and temperature then moved to any
corner's point while locked, every ratio step still relocks within 181 reference cycles
(724 ns) with lock held through 1 us (logic bench, RTL around the model's equations with
the supply and temperature gains of the dco bench, run of 2026-12-23). STATUS.band_fail
shows a ratio with no band in reach; its RATIO write is refused.

To check the clock, you set MON_WINDOW and MON_THRESH and CTRL.mon_run: each window
counts DCO/2 against W N/2 and sets STATUS.mon_flag when the count is off by more than T.

For bring-up, CTRL.force with force_gear holds the loop in one gear; the transistor loop
bench runs in forced tracking from the trimmed code.

The PLL's ideal passives total 20.77 MOhm and 6.26 pF: the regulator's 20.67 MOhm and
6.25 pF (regulator block note, section "Design"; its bias filter's 16.34 MOhm among
them) and the buffer's 100 kOhm and 8 fF. They stand in for area, against the project's
budget of 12 pF and 5 MOhm for the whole PLL: the resistance is over it
(signoff/pending).

Every figure takes the reference as ideal (jitter-free).
