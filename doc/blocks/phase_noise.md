# Ring phase noise: the ISF and .noise estimate (design review D5)

This page gives the ring DCO's phase noise at 6.0 GHz by source, and the jitter that the
ring and its regulator leave after the loop. The specification's jitter row asks for
this figure as an estimate from the impulse sensitivity function (ISF) and `.noise`. The
formulation is Hajimiri and Lee's, from "A General Theory of Phase Noise in Electrical
Oscillators". The bench is `benches/phase_noise.py`. The equations are in
`model/ring_noise.py`, which the model bench calls at every corner. Their tests are in
`tests/model/test_ring_noise.py`.

The ring's own share after a 10 MHz loop is 0.87 ps rms at tt, 1.04 ps at ss and
0.66 ps at ff, against 2.5 ps. The regulator's noise is larger: 3.29, 2.83 and 3.19 ps.
Two filter resistors in the regulator cause most of it (see Open items).

## Method

The bench runs the regulator, DCO and buffer on transistors at the trimmed code for
N = 24. The tap, band and fine code come from the loop bench's trim in the CI run of
2026-12-20: tt tap 0, band 9, fine 68; ss tap 2, band 6, fine 66; ff tap 0, band 16,
fine 57.

| Step | Run | What it gives |
|---|---|---|
| Start | 3 ns from the operating point, started by a kick | period, vreg, the ring's mean current I, and each node's swing charge q_max = I T / 3 |
| Kicks | two 52 ns transients side by side: `quiet`, and `kicked` (otherwise the same deck) | the lasting phase shift of 30 kicks on each of the three ring nodes, 90 in one transient |
| Bias points | `.noise` with the ring held at 36 instants of one cycle | each device's white and flicker noise current into each node at each instant |
| Regulator | `.noise` of `lartic_reg`, loaded by a noiseless resistor that draws the ring's mean current | the noise on vreg |
| vreg gain | an ideal vreg stepped by 10 mV in one transient | Kvreg, the ring's frequency against vreg |

**Kicks.** Each kick is a current pulse with 1 ps rise and 1 ps flat top, carrying 0.3 %
of q_max (90 aC at tt). One node's kicks are 10 + 1/30 cycles apart, so successive kicks
on a node step by 1/30 of the cycle. The three nodes take turns, 3.34 cycles apart. A
kick's shift is the change in the mean lead of the kicked run over the quiet run. The
lead is averaged over every mid-swing crossing of the three nodes, both edges, from 1.5
cycles after the kick up to the next kick. The kick's phase is read from the quiet run,
with phase 0 at the rising mid-swing crossing of the DCO's `out` node. The bench writes
g(x) = shift / charge (rad/C) and Gamma(x) = g(x) q_max to `isf.csv`. The lead's scatter
inside a window is the measure's floor: 0.016 mrad at tt, against kick shifts of up to
4.4 mrad.

**Holding a bias point.** The bench takes the node voltages and vreg at 36 evenly spread
instants, averaged over the quiet run's last 8 cycles (`bias_points.txt`). A `.noise`
deck holds each ring node at its voltage at that instant with an ideal source. A
noiseless current-controlled voltage source reads that source's current out as volts
(1 V an ampere). vreg is held too. Each device then sits at the terminal voltages it
had at that instant in the transient. Because the source shorts the node, each device's
noise current flows into it. The deck uses the default sparse solver, since KLU breaks
`.noise`. From each device's contributions, the white part is the device's total less
its flicker at 10 MHz. The flicker part is taken at 0.1 MHz, and its slope between 0.1
and 10 MHz gives the exponent (1.000).

Holding the bias point this way leaves out the following:
- The nodes' displacement currents and any charge-dependent noise. The kit's model is
  quasi-static (nqsmod = 0) and has no induced gate noise.
- How each device's noise is correlated from one instant to the next. White noise is
  taken as cyclostationary, with the held bias's PSD at each instant. Flicker is one slow
  process per device, whose amplitude follows the bias (Hajimiri and Lee's modulated
  stationary source).
- The buffer. It is left out of the deck: held at instant 4 of 36 at tt, its first
  stage's noise model gave 9e6 A²/Hz, and its noise does not reach the held nodes. The
  bench refuses any device above 1e-19 A²/Hz.
- The regulator's noise, which comes from its own deck. That deck does not show the
  ring's switching current or its dynamic load.
- Noise on the band and fine lines, which are ideal sources here.

**What the kit's BSIM-CMG gives.** The ASAP7 model cards have empty noise sections, so
every noise parameter is BSIM-CMG's default. ngspice lists these sources for each
device: channel thermal noise (`id`), flicker noise (`1overf`), shot noise of the gate
tunnelling currents (`igs`, `igd`, with igcmod = 1), and the thermal noise of the source
and drain resistances (`rs`, `rd`). Flicker runs as 1/f exactly (exponent 1.000). The
kit's resistors are noisy, and `noisy=0` makes one noiseless.

**Combining.** The ISF is interpolated periodically onto the 36 instants, for each node.
With g(x) the ISF in rad/C and S(x) a source's one-sided PSD at phase x:

| Source | L(f) | Where in `ring_noise.py` |
|---|---|---|
| ring thermal (white) | sum over nodes of mean_x[g² S] / (2 (2 pi f)²) | `phase_noise_dbc(isf, psd, f)` |
| ring flicker | sum over devices of mean_x[g sqrt(S(f))]² / (2 (2 pi f)²) | `phase_noise_dbc(..., flicker_exponent=1)` |
| regulator | Kvreg² S_vreg(f) / (2 f²) | `supply_phase_noise_dbc` |
| jitter | sqrt(integral of 2 L(f) \|H(f)\|² df) / (2 pi f0) | `jitter_rms_ps(freqs, L, transfer, f_lo, f_hi, carrier_hz=...)` |

Flicker sees only the mean of g weighted by the device's noise amplitude, because its
power lies far below the cycle's harmonics. Each device is therefore a source of its own,
and an n device cannot cancel a p device on the same node. The loop's error transfer to
the DCO's phase is H(f) = j f / (f_c + j f), a first-order high-pass. f_c is 10 MHz,
inside the designed tracking bandwidth of 8 to 20 MHz. The integral runs from 10 kHz to
125 MHz. The bench also prints the jitter at f_c = 8 MHz, the low end of that bandwidth.

## Running the bench

```
python3 benches/phase_noise.py --corner tt_0p70_25c
python3 benches/phase_noise.py --corner ss_0p665_125c
python3 benches/phase_noise.py --corner ff_0p735_m40c
python3 benches/phase_noise.py --plot tt_0p70_25c ss_0p665_125c     # doc/plots/phase_noise_tt.png
python3 -m pytest -q tests/model/test_ring_noise.py
```

The bench runs at one corner (`--corner`, or `SIGNOFF_CORNER` under signoff). It prints
each run's steps, its progress every 10 ns of the kick runs, and the wall time. The
figures come out as `name = value` lines. It writes its decks and data to
`build/run/phase_noise/dev/<corner>/` (`$SIGNOFF_DIR` under signoff). You can rerun any
deck by hand with `ngspice -b`. `--tap --band --fine` set the code at a corner the table
does not hold. `--measure-only` reads the finished transients again and reruns only the
`.noise` decks.

Cost, with two ngspice runs at once on a shared machine:

| Corner | Transient steps (start, quiet, kicked, vreg gain) | Wall |
|---|---|---|
| tt_0p70_25c | 140,226 (3,770 + 66,215 + 66,215 + 4,026) | 381 s |
| ss_0p665_125c | 140,222 (3,770 + 66,213 + 66,213 + 4,026) | 464 s |
| ff_0p735_m40c | 140,776 | 372 s |

The two `.noise` decks take about 12 s together.

## Results

Made by `python3 benches/phase_noise.py --corner NAME` at each corner. The tt and ss
`.noise` decks were rerun by `--measure-only`.

| Figure | tt_0p70_25c | ss_0p665_125c | ff_0p735_m40c |
|---|---|---|---|
| f (GHz) | 6.0082 | 6.0080 | 6.0069 |
| vreg (V) | 0.5035 | 0.5235 | 0.5319 |
| ring current (mA) | 0.539 | 0.468 | 0.813 |
| q_max, a node (fC) | 29.9 | 26.0 | 45.1 |
| kick charge (aC), floor (mrad) | 89.7, 0.016 | 78.0, 0.026 | 135.4, 0.009 |
| Gamma rms, nodes n1, n2, out | 0.978, 0.979, 0.980 | 1.064, 1.065, 1.066 | 0.947, 0.950, 0.949 |
| Gamma dc, nodes n1, n2, out | 0.066, 0.065, 0.073 | 0.083, 0.080, 0.090 | 0.075, 0.073, 0.082 |
| white noise a node, cycle mean (A²/Hz) | 7.4e-23 | 7.2e-23 | 8.7e-23 |
| Kvreg (GHz/V) | 19.28 | 14.71 | 20.06 |
| vreg noise at 1 MHz (nV/√Hz) | 30.4 | 36.4 | 24.8 |

Gamma takes q_max from the ring's current, which includes its crowbar current. Gamma is
therefore somewhat low, but L(f) and the jitter depend only on g.

Two checks at tt show the method holds:

| Check | Run | Result |
|---|---|---|
| Kicks are linear | `--kicks 10 --kick-share 0.0015` and `--kick-share 0.006` (labels `tt_kick_0.0015`, `tt_kick_0.006`), at the same 30 phases | Gamma agrees within 1 % at every phase (rms 0.951 and 0.952), so the 0.3 % kick is well inside the linear range |
| 36 bias points are enough | the tt transients with 72 bias points (label `tt_bias72`) | ring thermal -85.84, flicker -86.57 dBc/Hz at 1 MHz, and 0.871 ps: the same as with 36 |

With only 10 kicks a node, the ring's thermal noise is 0.26 dB lower (-86.10 dBc/Hz at
1 MHz), because the coarse ISF cuts its peaks. 30 kicks a node are used.

Phase noise L(f) in dBc/Hz from 6.0 GHz (`pn_<source>_<f>mhz_dbc`):

| Source | Offset | tt | ss | ff |
|---|---|---|---|---|
| ring thermal | 1 MHz | -85.84 | -83.99 | -88.81 |
| | 10 MHz | -105.84 | -103.99 | -108.81 |
| | 100 MHz | -125.84 | -123.99 | -128.81 |
| ring flicker | 1 MHz | -86.57 | -85.98 | -87.70 |
| | 10 MHz | -116.57 | -115.98 | -117.70 |
| | 100 MHz | -146.57 | -145.98 | -147.70 |
| ring (both) | 1 MHz | -83.18 | -81.86 | -85.21 |
| | 10 MHz | -105.49 | -103.73 | -108.29 |
| | 100 MHz | -125.80 | -123.97 | -128.76 |
| regulator | 1 MHz | -67.64 | -68.45 | -69.09 |
| | 10 MHz | -101.50 | -102.85 | -100.91 |
| | 100 MHz | -127.24 | -125.97 | -129.94 |
| total | 1 MHz | -67.52 | -68.26 | -68.99 |
| | 10 MHz | -100.04 | -100.26 | -100.18 |
| | 100 MHz | -123.45 | -121.84 | -126.30 |
| buffer | | not simulated | | |

The ring's thermal noise agrees with design review D5's hand estimate of about
-84 dBc/Hz at 1 MHz. Flicker equals it near 1 MHz, even at minimum length.

Estimated rms jitter (ps), 10 kHz to 125 MHz, after the first-order loop
(`jitter_<source>_est_ps`):

| Source | f_c | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| ring thermal | 10 MHz | 0.74 | 0.91 | 0.52 | |
| ring flicker | 10 MHz | 0.46 | 0.49 | 0.41 | |
| **ring** | 10 MHz | **0.87** | **1.04** | **0.66** | <= 2.5 |
| ring | 8 MHz | 1.01 | 1.19 | 0.77 | <= 2.5 |
| regulator | 10 MHz | **3.29** | **2.83** | **3.19** | none set |
| ring and regulator | 10 MHz | 3.40 | 3.01 | 3.26 | rss of all <= 3.5, spec 5 |
| ring and regulator | 8 MHz | 4.18 | 3.68 | 4.00 | rss of all <= 3.5, spec 5 |

Filter resistors cause most of the regulator's share (shares of its jitter variance):

| Device | tt | ss | ff | What it is |
|---|---|---|---|---|
| Rbf (200 kOhm, with Cbf 0.5 pF) | 60.8 % | 65.6 % | 53.9 % | the sink's gate filter. Its 4kTR moves M1's current, and so vreg, below 1.6 MHz |
| Rf (3.8 MOhm, with Cf 2.15 pF) | 31.7 % | 23.4 % | 40.8 % | the reference filter. Its noise on vset passes below 19.5 kHz |
| Nb, N1 | 2.4, 2.0 % | 3.2, 3.4 % | 1.7, 1.2 % | the bias diode and the FVF's sensing device |

![Phase noise by source](../plots/phase_noise_tt.png)

`doc/plots/phase_noise_tt.png`: L(f) by source at tt (solid) and ss (dashed). It was made
by `python3 benches/phase_noise.py --plot tt_0p70_25c ss_0p665_125c` from the two runs
above.

## Open items

- **The regulator's noise.** It gives 3.29 ps at tt after a 10 MHz loop. Ring and
  regulator together give 4.18 ps after an 8 MHz loop. The architecture's jitter budget
  has no line for the regulator. Add the budgets of the limit cycle (2.0 ps) and of the
  detector, dividers and buffer (1.0 ps), and the sum of squares at tt is 4.07 ps at
  10 MHz and 4.74 ps at 8 MHz. Both are over the 3.5 ps aim and just under the 5 ps
  limit.
  Two filter resistors set this noise. vreg moves f by 19.3 GHz/V at tt, so 30 nV/√Hz on
  vreg is -67.6 dBc/Hz at 1 MHz. A resistor with its filter capacitor passes 4kTR below
  the corner (kT/C in all), so its share drops only with a lower R and a larger C. For
  example, Rbf = 20 kOhm with Cbf = 5 pF keeps the 1.6 MHz corner and cuts Rbf's noise
  density tenfold. That adds 4.5 pF to the 6.25 pF in use, within the 12 pF total. On
  the tt figures it leaves 2.2 ps for the regulator, of which Rf's part is 1.85 ps. The
  regulator is not changed here: the fix, and the rerun of its PSRR bench that the fix
  needs, belong to the regulator's designer.
- The loop's error transfer here is first order. A loop with an integral path falls
  40 dB a decade below its zero, so the real loop takes more of the reference filter's
  low-frequency part (Rf, below 19.5 kHz) away. The model bench's own transfer replaces
  this one.
- The buffer is not simulated. Its noise is an added white floor, which the ring does
  not integrate. An edge jitter sigma gives a floor of 4 pi² f0 sigma². Even at 1 ps an
  edge, that is -126 dBc/Hz, or 0.20 ps over 10 kHz to 125 MHz. At 100 fs an edge it is
  -146 dBc/Hz and 0.02 ps.
- The bench holds the band and fine lines with ideal sources, so the lines' noise
  (design review D3's path) is not in these figures.
- The trimmed codes are the CI run's. At another code or netlist, f moves from 6.0 GHz
  (6.008 GHz here). L scales with f0² at a fixed offset, so 0.1 % is 0.01 dB.
- The plot shows tt and ss only. The ff run's figures are in the tables.
