# Test inputs written by the project

| File | What it holds | Made by |
|---|---|---|
| `loop_tt_cycles.csv` | one row a reference cycle of the transistor loop at tt: fb-to-ref time, the detector's sign, code, gear and lock | generated: the loop bench's `cycles.csv`, copied unchanged from `python3 benches/transistor_loop.py --corner tt_0p70_25c` (run tt5 of 2026-12-20: lock at cycle 61, starting phase -19.7 ps; the bench then aimed at 22 ps). Its fb-to-ref times are the logic's sampled edges, on the 3.3 ps step grid, as the bench then wrote them; the bench now writes the interpolated crossings. The replay reads only the sign column |
| `loop_fit_tt.json` | the typical corner's subset fit of the loop bench (N = 24, tap 1 = 0.72 of vdd in the five-tap numbering, vreg held: kv 0), for the loop bench's and the model deck's tests | typed in from the model bench's tt fit of the CI run of commit 9cb5b10, rounded |

The lock detector's replay test (`make -f tests/rtl/rtl.mk test`, check replay_tt_lock)
feeds the sign column into `lartic_lockdet` and expects lock to rise.
