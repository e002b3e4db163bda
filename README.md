# Lartic

Lartic is a per-tile clock generator IP for a many-tile accelerator on ASAP7: a bang-bang
digital PLL that multiplies a 250 MHz reference by an even ratio N = 12..24 (3.0..6.0 GHz)
into a 20 fF clock root, with an on-chip frequency monitor so that each tile can prove its
own clock. It is a pre-layout design on the kit's predictive models.

**Status: first cut.** Every block exists as transistors and the loop runs on them with the
RTL, but the transistor loop does not assert lock yet (tt and ss run their 240 cycles through
acquisition, settle and tracking without the lock test passing; ff stops numerically);
`signoff/pending` lists every open row, part and case with its best figure. Only
`SIGNOFF PASS` is a sign-off.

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
| `rtl/` | the loop logic in SystemVerilog: `lartic_lf` (gear-shifted PI filter, 7.10 integrator, delta-sigma, thermometer), `lartic_fac` (gears, cycle-slip detector), `lartic_lockdet`, `lartic_loop`, and `lartic_cosim` (the wrapper ngspice's d_cosim runs) |
| `model/` | the behavioural loop in ngspice: a Verilog-A DCO (OpenVAF), XSPICE divider and detector, the same RTL by d_cosim |
| `benches/` | the signoff command benches (`dco.py`, `transistor_loop.py`) and block benches (`reg.py`, `divider.py`, `ripple.py`, `bbpd.py`), all writing plain ngspice decks into their run folders |
| `signoff/` | `lartic.toml` (cells and benches), `lartic.limits.toml` (the specification's locked limits, an equal copy), `pending` (what is not met or not built yet) |
| `doc/` | `review.md` (design-review table), `failures.md`, `blocks/` (one note a block, with its measured figures and the commands), `plots/` |

## Results

Made by the CI run of 2026-12-20 (`make check`, i.e. `signoff run signoff/lartic.toml`, on a
clean clone; its verdict was SIGNOFF FAIL, on two items this commit moves: the loop bench's
power figure needed `as_printed` and the ff loop's missing spur needed its pending row), and
by the block benches named. Limits are the specification's rows; "arch." marks a block budget
of the architecture.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Highest frequency, band 0 fine 0, tap as the sequencer chooses (range_high) | 6.75 GHz worst | >= 6.0 | ss, 125 C | dco bench |
| Lowest frequency, band 63 fine 128 (range_low) | 2.64 GHz worst | <= 3.0 | ss, -40 C | dco bench |
| Least band overlap (band_overlap) | 0.69 | >= 0.25 | ff, -40 C | dco bench |
| Duty error at the root (duty, stretch) | 1.35 % worst | <= 5 | ss | dco bench |
| Fine unit at 6 GHz | 0.081..0.0925 % | <= 0.09 (arch.) | ss 125 C worst | dco bench; unmet at ss 125 C |
| Closed loop at N = 24 from the trimmed code (lock) | lock not asserted in 240 cycles | <= 500 ppm with lock | tt, ss | loop bench; ff stopped at 102 ns (F41) |
| Whole-loop power at 6 GHz (power) | 0.629 mW | <= 30 mW | tt | loop bench |
| Reference spur at the root (ref_spur) | -71.9 / -70.8 dBc | <= -30 dBc | tt / ss | loop bench (ff not measured) |
| Loop bench cost | 298 k steps, 3,516 s | <= 25 min (arch.) | tt | loop bench |
| Regulator PSRR at 100 MHz | 33.7 dB | >= 33 (arch.) | ss, trough | `python3 benches/reg.py psrr` |
| Detector offset, 3 sigma | 1.72 ps | <= 2 (arch.) | tt, 25 seeds | `python3 benches/bbpd.py --only seeds` |
| Detector decision time | 42 ps worst | <= 150 (arch.) | ss | `python3 benches/bbpd.py --only timing,meta` |
| Divider out/outb skew | 2.04 ps worst | <= 3 (arch.) | ss | `python3 benches/divider.py --only chain` |
| Monitor counter hold, stopped | >= 60 ns | >= 20 (arch.) | ss 125 C, ff 0.735 V 125 C | `python3 benches/ripple.py` |
| Behavioural loop lock (placeholder DCO) | cycle 150, 8 ppm | - | tt supply | `python3 model/loop.py --ratio 24` |

The rows not listed (relock, jitter, bandwidth, supply jitter, monitor, model agreement,
logic, flow) have no bench yet: `signoff/pending` says so row by row.
`doc/plots/lock_transient_tt.png` shows the tt loop run above; `doc/plots/dco_tuning.png` the
DCO's tuning curves.

## Commands

```
make loop     # the typical closed loop on transistors at N = 24: trims, locks, prints its figures
make check    # the tests (pytest, Verilator), then signoff over every corner; CI runs this
```

`make dco CORNER=ss_0p665_125c TEMP=-40` runs one dco bench point while designing;
`make model` runs the behavioural loop; block benches run as `python3 benches/reg.py`,
`python3 benches/divider.py`, `python3 benches/ripple.py`, `python3 benches/bbpd.py`.

## Tools it needs

- `signoff` (the project's sign-off command, on this machine's PATH): `make check` ends with
  `signoff run signoff/lartic.toml`; its last line is the verdict, and only `SIGNOFF PASS`
  is signed off (`SIGNOFF OPEN` means every failing item is on `signoff/pending`).
- ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Verilator,
  OpenVAF, Yosys, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models and their OSDI build).
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts
  them in `build/venv`).
