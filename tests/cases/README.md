# Test inputs written by the project

| File | What it holds | Made by |
|---|---|---|
| `loop_tt_cycles.csv` | one row a reference cycle of the transistor loop at tt: fb-to-ref time, the detector's sign, code, gear and lock | generated: the loop bench's `cycles.csv`, copied unchanged from `python3 benches/transistor_loop.py --corner tt_0p70_25c` (run tt5 of 2026-12-20: lock at cycle 61, starting phase -19.7 ps; the bench then aimed at 22 ps) |

The lock detector's replay test (`make -f tests/rtl/rtl.mk test`, check replay_tt_lock)
feeds the sign column into `lartic_lockdet` and expects lock to rise.
