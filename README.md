# Lartic

Lartic is a per-tile clock generator IP for a many-tile accelerator on ASAP7: a bang-bang
digital PLL that multiplies a 250 MHz reference by an even ratio N = 12..24 (3.0..6.0 GHz)
into a 20 fF clock root, with an on-chip frequency monitor so that each tile can prove its
own clock. It is a pre-layout design on the kit's predictive models.

**Status: first cut.** Every block exists as transistors and the loop closes on them with
the RTL; much of the specification is still open, and `signoff/pending` lists every open
row, part and case with its best figure. Only `SIGNOFF PASS` is a sign-off.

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
| `docs/` | `review.md` (design-review table), `failures.md`, `blocks/` (one note a block, with its measured figures and the commands), `plots/` |

## Results

RESULTS_PLACEHOLDER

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
