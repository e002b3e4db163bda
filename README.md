# Lartic

Lartic is a per-tile clock generator IP for a many-tile accelerator on ASAP7: a bang-bang
digital PLL that multiplies a 250 MHz reference by an even ratio N = 12..24 (3.0..6.0 GHz)
into a 20 fF clock root, with an on-chip frequency monitor so that each tile can prove its
own clock. It is a pre-layout design on the kit's predictive models.

The analog blocks are hand-written SPICE on the kit's FinFETs; the loop logic is
SystemVerilog, run inside ngspice by d_cosim. The whole loop runs on transistors at N = 24
and locks at the typical corner; the slow and fast corners, the model and most of the
logic are still open, and `signoff/pending` lists every open row, part and case with its
best figure. Only `SIGNOFF PASS` is a sign-off.

## Block diagram

```
 ref 250M ───────────────┬──────────────────────────────────────────────────┐
             ┌─────────┐ │ early  ┌──────────── logic (ref domain, rtl/) ───┴─────────┐
 fb, fbb ───►│ bbpd    ├─┼───────►│ loop filter + delta-sigma · gears · lock detect    │
             │StrongARM│ │  fb ──►└─┬vtrim[1:0]─┬band[5:0]─┬fine[127:0]─┬m[3:0],div_rst┘
             └─────────┘ │          │            │          │            │
 vdd 0.7 ─► reg (FVF, tapped RC ref)─vreg─► dco (3-stage ring) ──► buf ──► clk_root (20 fF)
                         │                    band + fine banks     │ tap (full swing, vdd)
                         │                            ┌─────────────┴──────────┐
                         │               div2 → divp ÷M (M = N/2)     div2 (en) → ripple4 → q[3:0]
 fb, fbb ◄───────────────┴───────────────────┘                      (monitor front end)
```

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block: `lartic_reg`, `lartic_dco`, `lartic_buf`, `lartic_div2`, `lartic_divp`, `lartic_bbpd`, `lartic_ripple4`; `lartic_pll.sp` is the top the benches include |
| `rtl/` | the loop logic: `lartic_lf` (gear-shifted PI filter, delta-sigma, thermometer), `lartic_fac` (gears, slip detector, forced gear), `lartic_lockdet`, `lartic_loop`, and `lartic_cosim` (the wrapper d_cosim runs) |
| `model/` | the behavioural loop in ngspice: a Verilog-A DCO, XSPICE divider and detector, the same RTL by d_cosim |
| `benches/` | the signoff benches (`dco.py`, `transistor_loop.py`) and block benches (`reg.py`, `divider.py`, `ripple.py`, `bbpd.py`), each writing plain ngspice decks into its run folder |
| `signoff/` | `lartic.toml` (cells and benches), `lartic.limits.toml` (the locked limits, an equal copy), `pending` (what is not met or not built yet) |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `blocks/` (one note a block), `plots/` |

## Results

The figures below are from the CI run of 2026-12-20 on a clean clone (`make check`, that is
`signoff run signoff/lartic.toml`; verdict SIGNOFF OPEN, every failing item on `signoff/pending`; `make check` took 3,397 s on 8 cores shared with three other simulations), unless a row names a block bench. Each
limit is the specification's row; "arch." marks a block budget of the architecture. Every
figure is from the schematic (transistors), or from the RTL where it says so.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Highest frequency, band 0 fine 0, with the tap the sequencer chooses (range_high) | 6.75 GHz worst | >= 6.0 | ss, 125 C | dco bench |
| Lowest frequency, band 63 fine 128 (range_low) | 2.64 GHz worst | <= 3.0 | ss, -40 C | dco bench |
| Least band overlap (band_overlap) | 0.69 | >= 0.25 | ff, -40 C | dco bench |
| Fine unit at 6 GHz | 0.081..0.0925 % | <= 0.09 (arch.) | ss 125 C worst | dco bench; unmet at ss 125 C |
| Closed loop at N = 24, forced tracking from the trimmed code, -23.0 ps start (lock_typical, lock) | lock at cycle 45 after the release, 103.9 ppm over the window that raised it | <= 500 ppm with lock | tt | loop bench |
| The same (lock) | lock at cycle 46, 56.7 ppm; start -26.4 ps | <= 500 ppm with lock | ss | loop bench |
| The same (lock) | no figure: the run stops numerically at the divider's release (14.4 ns) | <= 500 ppm with lock | ff | loop bench; design review D6, open |
| Whole-loop power at 6 GHz (power) | 0.627 mW | <= 30 mW | tt | loop bench, lock window |
| Reference spur at the root (ref_spur) | -65.8 / -66.0 dBc | <= -30 dBc | tt / ss | loop bench, lock window; ff not measured |
| Loop bench cost | 93.9 k steps, 1,866 s (tt); 96.1 k steps, 1,827 s (ss) | <= 25 min (arch.) | tt, ss | loop bench, trim included; unmet |
| Duty error at the root (duty, stretch) | 1.35 % worst of the row's runs (1.82 % at ss, -40 C) | <= 5 | ss | dco bench |
| Regulator PSRR at 100 MHz | 33.7 dB | >= 33 (arch.) | ss, trough | `python3 benches/reg.py psrr` |
| Detector offset, 3 sigma | 1.72 ps | <= 2 (arch.) | tt, 25 seeds | `python3 benches/bbpd.py --only seeds` |
| Detector decision time | 42 ps worst | <= 150 (arch.) | ss | `python3 benches/bbpd.py --only timing,meta` |
| Divider out/outb skew | 2.04 ps worst | <= 3 (arch.) | ss | `python3 benches/divider.py --only chain` |
| Monitor counter hold, stopped | >= 60 ns | >= 20 (arch.) | ss 125 C, ff 0.735 V 125 C | `python3 benches/ripple.py` |
| Lock within 64 cycles of entering tracking (RTL) | 60 cycles worst | 64 (design review D1) | 64 fractions, N = 12 and 24 | `make -f tests/rtl/rtl.mk test` |

The rows not listed (relock, jitter, bandwidth, supply jitter, the monitor rows, model
agreement, logic and flow) have no bench yet; `signoff/pending` says so row by row.
`doc/plots/lock_transient_tt.png` shows a tt loop run (run tt5 of the same day, which aimed
the start at 22 ps and locked at cycle 61) and `doc/plots/dco_tuning.png` the DCO's tuning curves.

## Commands

```
make loop     # the typical closed loop on transistors at N = 24: trims, locks, prints its figures
make check    # the tests (pytest, Verilator, d_cosim smoke), then signoff over every corner; CI runs this
```

`make dco CORNER=ss_0p665_125c TEMP=-40` runs one dco bench point while you design;
`make model` runs the behavioural loop; the block benches run as `python3 benches/reg.py`,
`python3 benches/divider.py`, `python3 benches/ripple.py` and `python3 benches/bbpd.py`.
The loop bench prints its progress (simulated time, wall time and the lock level) every two
reference cycles.

## Tools it needs

- `signoff`, the project's sign-off command, on this machine's PATH: `make check` ends
  with `signoff run signoff/lartic.toml`. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
  `signoff/pending`.
- ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Verilator,
  OpenVAF, Yosys, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models and their OSDI
  build).
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts
  them in `build/venv`).
