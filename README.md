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

RESULTS_TABLE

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
