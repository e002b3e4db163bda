# Lartic behavioural loop model

The loop of the Lartic PLL as behavioural blocks in one ngspice deck, around the RTL that
the transistor loop runs, fitted at each corner from transistor runs. The user guide,
with the equations, the runs the fit takes and the figures, is *Behavioural loop model*
(`doc/blocks/model.md`).

| File | What it is |
|---|---|
| `lartic_dco.va` | The DCO as its equation, f(band, fine, vreg); phase = ∫f dt; out a smooth square of the phase |
| `fit.py` | The fit's transistor runs at a corner and the least-squares fit: DCO, divider delays, detector flip and decision time, written as `fit.json` |
| `loop.py` | Writes and runs the model deck (`simulate`); `run_fitted` starts it as the transistor loop starts; `logic_lines()` gives the logic instance and its bridges alone, which the transistor loop reuses |
| `measure.py` | VCD reader, lock figures, step gap (R7), jitter transfer, bandwidth, integrated jitter |
| `plot_lock.py` | Plots a run's per-cycle CSV |

Commands:

```
python3 benches/model.py --corner tt_0p70_25c     # fit, then the model bench's figures
python3 model/fit.py --corner tt_0p70_25c          # the fit alone
python3 model/loop.py --ratio 24 --fit build/run/model/dev/tt_0p70_25c/fit.json
python3 model/loop.py --ratio 24                   # typical-corner placeholders, no fit
python3 -m pytest -q tests/model
```

Tools: ngspice 45 with XSPICE and d_cosim (Icarus shim `ivlng`), OpenVAF, Icarus Verilog
13, Python 3.11 with numpy and matplotlib. The `.osdi` and the `.vvp` are built into the
run folder on each run, never kept in the repository.

Without `--fit`, `loop.py` uses placeholders at the typical corner (`PLACEHOLDER_TT`,
also the `.va` defaults: f00 7.0 GHz, vnom 0.56 V, kv 1.75 /V, kb 0.0448, kf 1.05e-3),
with vreg from an ideal tap, vdd·(0.72 + 0.04·vtrim).

## d_cosim with Icarus on this machine

- `ivlng` lists a vector port MSB first: the instance reads `[din31 .. din0]` and
  `[dout175 .. dout0]`.
- It moves at most 32 bits a port: a 33-bit output port stays 0, and the 176-bit `dout`
  hung ngspice; `rtl/lartic_cosim.sv` cuts `dout` into ports of at most 32 bits.
- Only one `ivlng` instance can run in a deck ("This VVP simulation has already run and
  can not be reused"), and a Verilator (`vlnggen`) instance beside it crashed ngspice
  (exit 139): so the divider and detector are XSPICE primitives, not Verilog.
- The whole of `rtl/` is compiled with `-s lartic_cosim`, so any file there that Icarus
  refuses stops the model: `--rtl DIR` on the bench takes the sources from DIR.
