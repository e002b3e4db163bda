# Monitor bench: the front end's count and the self-test

The monitor bench shows that each tile can prove its own clock. It runs the regulator, the
DCO and the buffer on transistors, the monitor's front end (its own `lartic_div2` gated by
en, then `lartic_ripple4`) on transistors, and the monitor logic `lartic_mon` by d_cosim.
The bench is `benches/monitor.py`; signoff runs it at every corner and at N = 12 and 24
as bench `monitor` (rows `monitor_flag` and `monitor_quiet`, both 0). The monitor's window
is W = 64 reference cycles and its threshold T = 2 counts.

## What it runs

1. **Trim.** The loop bench's open-loop trim finds the tap (as the sequencer chooses it at
   power-up), the band and the fine code for N x 250 MHz. From the trim's points on that
   band the bench takes the fine codes worth +1 % and -1 %.
2. **The tap, twice.** A transient of the regulator, DCO and buffer holds each code 2 ns
   and then measures it over whole patterns of the counter, with both dividers' div2 on
   the tap and running, as in a window in lock: the feedback div2 into a divp-sized load
   (1.2 fF), the monitor's div2 and counter counting. The bench measures the tap's
   period, its high time, its 10-90 % edges and its levels. The running dividers move f
   by a few fine units from the trim's decks (failure F97), nearly alike at every code of
   a band, so one code measured corrects all three:
   - **Tap trim** (`tap_trim`): the trimmed locked code alone, over 32 periods (one
     pattern of the counter). The trim's curve on that band (the quadratic through fine
     0, 64 and 128), scaled to pass through that measurement, gives the locked code (the
     one nearest N fref) and the +1 % and -1 % codes (each the code nearest the locked one
     that still moves f by 1 %) (`corrected`). Before, the tap trim measured all three
     codes, and the tap deck measured them again.
   - **Tap** (`tap`): one transient measures those three codes over 64 periods each (two
     whole patterns of the counter), and band 0 at N = 24.

   These decks simulate the DCO's fine units merged (*lartic_dco and lartic_buf*, "How
   the benches simulate the fine bank"): the lines that share one waveform share one
   net, 12 fine devices in the tap deck.
3. **The windows.** The front end and the logic count a copy of the tap: one pulse train a
   code, with the shape measured at that code. Three monitor windows run back to back, at
   the locked code, the +1 % code and the -1 % code. The codes change 1 ns after a window
   stops counting, 12 ns before the next one clears.
4. **Band 0 (N = 24).** One sequencer window of 16 cycles at band 0, fine 0 with the chosen
   tap: the count against the tap's measured frequency (design review E5). The sequencer
   counts over 64 cycles; a dropped edge shows in any window, and 16 cycles at up to
   12.3 GHz cost a quarter of the steps.
5. **Mismatch (tt, N = 24).** Four front ends with their own threshold draws (15 mV sigma,
   seeds 1 to 4, `benches/mismatch.py`) count beside the nominal one in a window at the
   locked code. The bench counts each copy from its waveforms (16 for each fall of q3, plus
   q3..q0 at the read) and checks the nominal copy's count against the logic's.
6. **The leakiest point (ff, N = 12).** The trim, the two tap transients and one window at
   the locked code again at ff, 0.735 V, 125 C, where the stopped counter's hold is
   shortest (second review, S4).

The front end's largest step is 5 ps (3 ps at ff -40 C, failure F98); a run that stops with
the time step too small is rerun at 0.77 and then 0.59 of its step. A merged tap deck that
stops so is first rerun as drawn (every unit apart) at its own step, before any smaller
step: the 3 GHz tap's frequency moves with the largest step, and a merged deck can stop
where the drawn one runs through (failure F113). The bench prints each kind that was
rerun (`cost: KIND: ... stopped and rerun`) and the figure `reruns`. A front end whose
operating point fails (seed 4 at tt, failure F100) starts from zero node voltages instead
(uic), with the counter and div2 held clear by the logic's undefined outputs until the
first reference edge; the log says so.

## Figures

| Figure | Meaning |
|---|---|
| `missed_flags` | of the +1 % and -1 % windows, those the monitor did not flag (row monitor_flag) |
| `false_flags` | flags at the locked code: the main window, the seeds and the 125 C point (row monitor_quiet) |
| `locked_offset_pct`, `plus_offset_pct`, `minus_offset_pct` | each window's f from N fref, measured on the tap (%) |
| `locked_count`, `plus_count`, `minus_count` | the logic's reading (W N/2 is 384 at N = 12, 768 at N = 24) |
| `count_err_max` | the largest gap between a reading and the count the measured f gives |
| `band0_f_ghz`, `band0_count`, `band0_count_err` | band 0, fine 0: f, the reading over 16 cycles, its gap |
| `mismatch_seeds`, `seed_false_flags`, `seed_count_err_max` | the seeds' count, flags and worst gap |
| `s4_offset_pct`, `s4_count_err` | the 125 C point's offset and gap |
| `steps`, `wall_s`, `core_s` | cost |
| `cost:` lines, `deck_KIND_steps`, `deck_KIND_core_s` | the cost by deck kind: tap-trim, tap, windows, band0, seeds; hot-tap-trim, hot-tap, hot (the 125 C point); power-up, ends, trim (the trim's runs) |
| `reruns` | the runs that stopped (or found no operating point) and were rerun |

## Running it

```
python3 benches/monitor.py --corner ff_0p735_m40c --ratio 12 [--only main,count,seeds,s4] [--label L]
make monitor CORNER=ss_0p665_125c RATIO=24
signoff sim signoff/lartic.toml monitor --corner tt_0p70_25c
```

`--reuse-trim` takes the trim saved in the run folder, while you design. The decks,
waveforms and VCDs are in `build/run/monitor/<corner>/n<N>`.

## What the bench leaves out

- The copy of the tap has one period a code. On transistors the period moves by about
  +-0.1 % over 2 ns spans with the counter's pattern; over a window the mean is what
  counts, and the copy has it.
- The feedback divider's divp is a 1.2 fF load on div2's q.
- The lines come from ideal sources, as in the dco bench (P20 lists what kit inverters
  move).

## Results

The CI run of commit bfd3568 (`signoff run`, the bench as signoff runs it) gave these
figures, but for ff at N = 12 (below). Every transient reached its stop time. That run had
the four-tap regulator (0.72 to 0.84 of vdd); the taps below are in the five-tap numbering
(vreg = vdd x (0.68 + 0.04 x tap) on the lines vtrim0..2), in which its tap k is tap k + 1.

| Run | Corner, N | Tap, band | Locked, +1 %, -1 % fine | Offsets measured (%) | Readings (W N/2) | Flags | count_err_max | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| tt_0p70_25c_ratio_12 | tt, 12 | 1, 49 | 56, 30, 83 | +0.002, +1.019, -1.027 | 384, 388, 380 (384) | 0, 1, 1 | 0.09 | 1,064 |
| tt_0p70_25c_ratio_24 | tt, 24 | 1, 11 | 57, 44, 71 | +0.022, +1.062, -1.072 | 768, 776, 760 (768) | 0, 1, 1 | 0.40 | 2,478 |
| ss_0p665_125c_ratio_12 | ss, 12 | 3, 43 | 51, 26, 76 | +0.002, +1.036, -1.012 | 384, 388, 381 (384) | 0, 1, 1 | 0.89 | 1,025 |
| ss_0p665_125c_ratio_24 | ss, 24 | 3, 7 | 55, 42, 67 | -0.030, +1.067, -1.020 | 768, 776, 760 (768) | 0, 1, 1 | 0.50 | 1,279 |
| f12 (outside signoff) | ff, 12 | 1, 56 | 62, 35, 89 | -0.006, +1.037, -1.027 | 384, 388, 380 (384) | 0, 1, 1 | 0.06 | 2,058 |
| ff_0p735_m40c_ratio_24 | ff, 24 | 1, 17 | 74, 60, 87 | -0.015, +1.076, -1.005 | 768, 776, 761 (768) | 0, 1, 1 | 0.72 | 1,508 |

- Band 0, fine 0 over 16 cycles with the chosen tap: 12.2727 GHz at ff reads 393 (0.27
  from the count its measured f gives), 9.1689 GHz at tt 293 (-0.40), 7.9532 GHz at ss 255
  (0.50).
- Mismatch at tt, N = 24: seeds 1 to 4 each read 768 at the locked code (768.17 from the
  measured f), no flag.
- The 125 C point at ff, N = 12 (run f12): trimmed again at 125 C to tap 1, band 48, fine
  75, 2.99985 GHz (-0.005 %); it reads 384 (0.02 from the measured f), no flag. In the CI
  run this run stopped in the 125 C trim (failure F101, fixed in commit 99f2e6e), so the ff,
  N = 12 row is from run f12 of 2026-12-21 (`python3 benches/monitor.py --corner
  ff_0p735_m40c --ratio 12 --label f12`, outside signoff, the same code but for the fix). That CI run's own three windows at ff, N = 12 had
  ended before the trim stopped it: read from its VCD with the bench's reader afterwards,
  384, 388, 380 with flags 0, 1, 1 at fine 62, 35, 89 (2.99982, 3.03110, 2.96919 GHz).
- Against the coupled run (dev1 of 2026-12-21: the DCO in the same transient as the front
  end and the logic, the feedback div2 held, 3,586 core-seconds): 768 / 776 / 759 at fine
  57 / 44 / 71 at tt, N = 24, each within 0.38 of the count its own measured f gives.

### Cost by deck

The bench at tt with the tap decks merged and the tap trim at the locked code alone
(`signoff sim signoff/lartic.toml monitor --corner tt_0p70_25c -j 1`, run of 2026-12-22)
gave the same figures as the run before that change at both ratios: fine 56, 30, 83 and
readings 384, 388, 380 at N = 12; fine 57, 44, 71 and readings 768, 776, 760 at N = 24.
Its cost:

| Deck kind | N = 12: steps | N = 12: core-s | N = 24: steps | N = 24: core-s |
|---|---|---|---|---|
| power-up, ends, trim (the trim) | 14,393 | 44 | 9,516 | 15 |
| tap-trim (the locked code, 32 periods) | 3,758 | 43 | 3,996 | 20 |
| tap (three codes, 64 periods each; band 0 at N = 24) | 16,987 | 260 | 19,376 | 119 |
| windows | 195,594 | 562 | 230,844 | 1,157 |
| band0 | | | 27,413 | 142 |
| seeds (four front ends with their own threshold draws) | | | 307,328 | 1,542 |
| the bench (`core_s`) | | 919 | | 2,997 |

At N = 12 the merged tap deck stopped at its 5 ps step and ran through as drawn at the
same step (`reruns` 1, 273 steps lost; failure F113). The front-end decks (windows,
band0, seeds; about 122 devices) hold no DCO, so the merge does not touch them: they
are 87 % of the two runs' core-seconds (95 % at N = 24, 61 % at N = 12).
