# Lartic behavioural loop model

The loop of the Lartic PLL as behavioural blocks in one ngspice deck, around the same RTL
that the transistor loop runs (design review R7): the seed of the model bench.

```
 ref (PWL, 250 MHz) ─┬─► detector: D flip-flop, D = fb, clock = ref ─► early ─┐
                     │                                                        ▼
                     └──────────────────────────────────────► logic: rtl/lartic_cosim.sv
                                                              (d_cosim, Icarus)
 fb ◄─ ÷M Johnson ◄─ ÷2 ◄─ adc_bridge ◄─ lartic_dco.va ◄─ band[5:0], code[7:0]
                                        (OpenVAF)           (dac_bridges, summed to volts)
```

| File | What it is |
|---|---|
| `lartic_dco.va` | The DCO as its equation: f = f0(vreg)(1 + fm)/(1 + kb·band + kf·fine), phase = ∫f dt, out a smooth square of sin(2π·phase); time step bounded near each edge |
| `loop.py` | Writes the deck to `build/run/model/<label>/` and runs it; `logic_lines()` returns the d_cosim instance and its bridges alone, for the transistor loop to reuse |
| `measure.py` | Reads the VCD of the digital nets (ngspice `eprvcd`) and computes the figures |
| `plot_lock.py` | Plots a run's per-cycle CSV |

Commands:

```
python3 model/loop.py --ratio 24                 # lock from the trimmed start, 300 ref cycles
python3 model/loop.py --ratio 24 --step-ps 25 --cycles 400   # then a 25 ps ref step, 500 more
python3 model/plot_lock.py build/run/model/n24/cycles.csv doc/plots/lock_transient_model.png
python3 -m pytest -q tests/model
```

Tools: ngspice 45 with XSPICE and d_cosim (Icarus shim `ivlng`), OpenVAF, Icarus Verilog
13, Python 3.11 with numpy and matplotlib. The `.osdi` and the `.vvp` are built into the
run folder on each run, never kept in the repository.

## DCO figures: PLACEHOLDERS

Until the transistor fit exists, the DCO's parameters are placeholders at the typical
corner, stated in `loop.py` (`PLACEHOLDER_TT`) and as the `.va` defaults:

| Parameter | Value | Meaning |
|---|---|---|
| f00 | 7.0 GHz | f at band 0, fine 0, vreg = vnom |
| vnom | 0.56 V | vreg at tap vtrim = 2 of a 0.70 V supply (0.80 · vdd) |
| kv | 1.75 /V | fractional f per volt of vreg (design review R6: 1.4 % for 10 mV of vdd) |
| kf | 1.05e-3 /unit | one fine unit is 0.09 % of f at 6.0 GHz (kf / (1 + 1/6)) |
| kb | 0.0448 /LSB | one band LSB is a third of the fine span (128 · kf / 3) |

With these, 6.0 GHz sits at band 2, fine 73.4; the trimmed start is band 2, fine 73
(0.4 units of residual error). The placeholder band bank reaches 1.8 GHz at band 63,
fine 128: wider than the transistor DCO will be; the fit replaces all five per corner.
Only `vdd` follows `--corner`; the DCO parameters do not, yet.

## How the blocks are ideal, and the delays set

- DCO: the phase is an unwrapped `idt` state (OpenVAF is continuous-time only, so no
  `idtmod`, `cross` or `timer`); `$bound_step` shrinks each step to 0.9 of the time left
  to the next half-cycle edge, down to `tres` = 0.1 ps, so the `adc_bridge` crossing
  into XSPICE lands within 0.1 ps of the true edge. About 50 steps a DCO cycle.
- Phase-noise input `fm` (fractional frequency, white FM): a seeded PWL of Gaussian
  samples held 0.5 ns each (`--fm-sigma`, `--seed`); off (0 V) by default.
- Divider: `d_tff` ÷2 then a Johnson counter ÷M (M = N/2; for odd M one state dropped by
  a NOR), out high floor(M/2) of M periods of DCO/2, cleared by `div_rst`. Clock-to-out
  2 ps a flop (1 ps clock delay plus 1 ps output delay: XSPICE's least), 1 ps reset.
- Detector: `d_dff` sampling fb's level at ref's rising edge; decision delay 100 ps
  (`--t-dec-ps`), inside the StrongARM's 150 ps budget.
- Reference: a PWL whose ramps carry a corner just past mid-swing, so the bridge sees
  each edge within 0.09 ps (a plain ramp gave 5 ps of jitter: doc/blocks/model.md).
- Logic: d_cosim `delay` = 20 ps clock-to-out (its default is 1 ns), output bridges
  10 ps rise and fall at vdd; input bridges 1 ps at vdd/2.

## d_cosim with Icarus on this machine

- `ivlng` lists a vector port MSB first: the instance reads `[din23 .. din0]` and
  `[dout175 .. dout0]`.
- It moves at most 32 bits a port: a 33-bit output port stays 0, and the 176-bit `dout`
  hung ngspice; `rtl/lartic_cosim.sv` now cuts `dout` into ports of at most 32 bits.
- Only one `ivlng` instance can run in a deck ("This VVP simulation has already run and
  can not be reused"), and a Verilator (`vlnggen`) instance beside it crashed ngspice
  (exit 139): so the ideal divider and detector are XSPICE primitives, not Verilog.
