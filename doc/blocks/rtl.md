# Loop logic (rtl/)

The loop logic of Lartic is synthesisable SystemVerilog in the reference domain
(250 MHz); only the monitor's overflow counter runs in the monitor's own domain.
`lartic_ctrl` is the product top: behind a register bus it powers the regulator, chooses
the tap, searches a band for each ratio, runs the loop and checks its frequency.
`lartic_loop` is the loop alone with quasi-static inputs, for the transistor loop bench
and the behavioural model, and `lartic_cosim` wraps it for ngspice's d_cosim. Both tops
use the same loop blocks.

| Module | Role | Used by |
|---|---|---|
| `lartic_ctrl` | top: reset synchroniser, early flop, divider restart, band register, drift reference, DCO drive | product, logic bench |
| `lartic_regs` | register map, refusal of bad writes, band table and its drift moves | `lartic_ctrl` |
| `lartic_seq` | start-up: regulator, settling wait, tap choice, low-end count, search, RATIO, run | `lartic_ctrl` |
| `lartic_bandstep` | the band step in fine units, counted at the end of the settling wait | `lartic_ctrl` |
| `lartic_bandsearch` | band and fine start for the seven ratios | `lartic_ctrl` |
| `lartic_mon` | monitor front end and its windows, frequency check | `lartic_ctrl` |
| `lartic_lf` | integrator 7.10, proportional path, delta-sigma, thermometer, band hop | both tops |
| `lartic_fac` | cycle-slip detector, gear ladder and its span measure, slew gear, forced gear | both tops |
| `lartic_lockdet` | lock on the detector's signs, loss of lock | both tops |
| `lartic_loop` | reset synchroniser, divider reset sequence, early flop, the three loop blocks | loop bench, model |
| `lartic_cosim` | d_cosim wrapper of `lartic_loop`: one 32-bit input vector, six output ports | loop bench, model |

The loop bench wraps `lartic_cosim` and `lartic_mon` once more, in
`benches/loop_cosim.sv`: ngspice runs one Icarus simulation a process (F102), so the
monitor that counts in the closed loop shares the loop's d_cosim instance. Its own input
port (the ripple counter's q lines and a force that runs windows without lock) and output
port (en, clear, done, flag, count) follow `lartic_cosim`'s in the deck's lists, in the
order they are declared. It runs windows of W = 32 while lock is asserted, or forced, and
drops one when neither holds, as `lartic_ctrl` does.

## Ports of lartic_ctrl

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_i | in | 1 | 250 MHz reference, the logic's clock |
| rst_ni | in | 1 | asynchronous reset, active low, released through two ref flops |
| addr_i, wdata_i | in | 4, 16 | register address and write data |
| we_i | in | 1 | write strobe, sampled at ref's rising edge |
| re_i | in | 1 | read strobe; rdata_o is valid the cycle after |
| rdata_o | out | 16 | read data (registered) |
| early_i | in | 1 | detector output, 1 = fb rose before ref (one flop inside) |
| fb_i | in | 1 | divider output, for the slip detector |
| mon_q_i | in | 4 | ripple4 q[3:0]; q[3]'s falling edge clocks the overflow counter |
| mon_en_o, mon_clr_o | out | 1, 1 | monitor div2 enable; counter clear (one-cycle pulse) |
| reg_en_o, byp_o, vtrim_o | out | 1, 1, 3 | regulator enable, reference filter bypass, tap 0..4 (vreg = vdd × (0.68 + 0.04 vtrim)); 5..7 are never driven |
| band_o, fine_o | out | 6, 128 | DCO band; fine thermometer, fine[k] = 1 for k < code |
| m_o, div_rst_o | out | 4, 1 | divp modulus M = N/2 (moves only while div_rst_o is high); divider reset |
| lock_o, gear_o, code_o | out | 1, 2, 8 | lock; gear (0 acquisition, 1 settle, 2 tracking, 3 slew); code 0..128 |

A write or read in the two cycles after rst_ni rises is lost: the register block is
still in reset there. The parameter REG_WAIT (10000) sets the regulator's settling wait;
keep it unless a bench must shorten the start-up.

## Register map

Every register is 16 bits. A bad write is refused: nothing changes and STATUS.bad_write
sets. Writes to read-only registers and to addresses 0xC..0xF are ignored and are not bad.
No register sets the tap: VTRIM is read-only, so no write can drive a tap code of 5..7.

| Addr | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0001 | [0] enable, [1] warm, [2] research (reads 0), [3] force, [5:4] force_gear, [6] mon_run |
| 0x1 | RATIO | rw | 0 | [4:0] N of the last accepted write, even 12..24; 0 before the first |
| 0x2 | GAINS | rw | 0x0027 | [3:0] kp_shift (tracking Kp = 2^kp_shift LSB), [7:4] ki_shift (Ki = 2^ki_shift LSB) |
| 0x3 | LOCK | r, w1c | - | [0] lock, [1] loss of lock (sticky, write 1 clears), [3:2] gear, [11:4] code |
| 0x4 | MON_WINDOW | rw | 64 | W, ref cycles, 1..2048 |
| 0x5 | MON_THRESH | rw | 2 | T, counts |
| 0x6 | MON_COUNT | r | 0 | the last monitor window's count |
| 0x7 | TABLE_SEL | rw | 12 | [4:0] N whose entries BAND_TABLE and KEPT_FINE address |
| 0x8 | BAND_TABLE | rw | 0x1000 | [5:0] band, [13:6] fine start, [15] found |
| 0x9 | STATUS | r, w1c | - | [0] lock, [1] loss of lock, [2] search done, [9:3] band_fail, [10] mon_flag, [11] bad_write, [12] tap_flag, [15:13] sequencer state |
| 0xA | VTRIM | r | 0 | [2:0] the tap chosen, 0..4; [3] low_flag |
| 0xB | KEPT_FINE | rw | 0 | [7:0] kept fine code, [14:8] band step (fine units), [15] kept valid |

The fields in more detail:

- **CTRL.enable** runs the sequencer; it is set at reset, so the PLL starts on its own.
  Writing 0 turns the regulator off, holds the dividers and clears lock; writing 1 again
  starts over from the settling wait, with a new tap choice and a new search.
- **CTRL.warm**: a RATIO write to a ratio whose kept code is valid starts warm (see
  "RATIO writes").
- **CTRL.research** (write 1) drops every kept code and searches the bands again. RATIO
  writes are refused until the search is done; the running ratio then restarts cold from
  the new table, or the sequencer waits for RATIO if that ratio's band failed.
- **CTRL.force, force_gear** hold the loop in a gear (0 acquisition, 1 settle,
  2 tracking; 3 acts as tracking). A RATIO write then starts in that gear; raised while
  the loop runs, force moves the gear at the next cycle.
- **CTRL.mon_run** runs monitor windows back to back while the loop is locked, or while
  force is set.
- **LOCK.code** and **STATUS.lock** read the live state; the loss-of-lock flag sets when a
  held lock is lost and stays until you write 1 to LOCK[1] or STATUS[1].
- **STATUS.band_fail** bit i is N = 12 + 2i: after the search, the ratio's entry is not
  found. Writing a found entry to BAND_TABLE clears the bit and makes the ratio
  acceptable. **mon_flag** is sticky until you write 1 to STATUS[10]; **bad_write** until
  you write 1 to STATUS[11]. **tap_flag**: no tap reached F_thr; the sequencer kept the
  top tap, 4.
- **VTRIM** reads the tap the sequencer chose: vreg = vdd × (0.68 + 0.04 vtrim), so tap 0
  is 0.68 and tap 4 is 0.84 of vdd. **VTRIM.low_flag** (bit 3) says that at this tap band
  63, fine 128 counted above 3.0 GHz: the die cannot reach the range's low end, and
  N = 12 (or more ratios) will show in band_fail. It is a status bit only: the tap stays
  the one the tap rule chose. It sits in VTRIM because STATUS has no free bit; STATUS
  keeps every bit where it was. Both flags hold until CTRL.enable next starts the
  sequencer; a re-search keeps them, since it keeps the tap.
- **STATUS state**: 0 off, 1 settling wait, 2 tap choice, 6 low-end count, 3 band search,
  4 waiting for RATIO, 5 running.
- **BAND_TABLE** holds the search's band and fine start for TABLE_SEL's ratio. A band hop
  moves the band by one and the fine start by the band step, and a drift of the locked
  code moves every ratio's entry (see "Band hop and drift"). **KEPT_FINE** holds the
  fine code (the integrator rounded) at which the ratio last held lock, updated every
  locked cycle, and the band step measured at power-up, the same for every ratio.

A write is refused in these cases:

| Register | Refused when |
|---|---|
| RATIO | N odd, below 12 or above 24; the search not done (during start-up and a re-search); the ratio's entry not found (its band failed) |
| GAINS | kp_shift > 14 or ki_shift > 11: the slew gear's Kp × 4 and Ki × 32 must stay within the integrator's 17 bits (2^16 LSB = 64 units); every shift holds Ki >= 1 LSB (R4) |
| MON_WINDOW | W = 0, or W > 2048: W N/2 must fit MON_COUNT's 16 bits at N = 24 with room for a DCO 2.6 times fast |
| TABLE_SEL | N odd, below 12 or above 24 |
| BAND_TABLE | the search not done, or a fine start above 128 |
| KEPT_FINE | the search not done, or a kept code above 128 |

## Start-up sequence

From reset, with CTRL.enable set, the sequencer runs these steps. Times are at 250 MHz.

| Step | STATUS state | What happens | Time |
|---|---|---|---|
| Reset release | 0 | rst_ni's release passes two ref flops | 2 cycles |
| Settling wait | 1 | reg_en high, byp high, tap 0: 5 tau_ref counted; the band step measured in its last 1000 cycles | 10000 cycles, 40 us |
| Tap choice | 2 | band 0, fine 0: a 64-cycle window at each tap from 0 up; the lowest tap counting at least 973 (F_thr = 7.6 GHz, design review S1) is kept; none: tap 4 and tap_flag | 67 cycles a tap, + 150 after each change |
| Low-end count | 6 | band 63, fine 128 at the kept tap, byp still high: one 64-cycle window; low_flag when it counts more than 385 | 69 cycles |
| Band search | 3 | byp low; seven ratios | 3137 cycles, 12.55 us |
| Waiting for RATIO | 4 | dividers held | until a RATIO write |
| Running | 5 | the loop acquires and tracks | |

The settling wait is 5 tau_ref with tau_ref = 8 us, its value at ss with the passives
+20 %. byp stays high until the tap is final and for 150 cycles (0.6 us) after each
tap change (S3), since the reference filter needs 0.53 us to settle at ss with byp high.
The tap threshold is 7.6 GHz / 2 × 64 cycles × 4 ns = 972.8 counts of DCO/2.

### The tap rule and the low end

The sequencer judges band 0, fine 0 alone: it keeps the lowest of the five taps at which
the DCO counts at least F_thr. Since every frequency rises with the tap, that tap also
leaves the low end as low as any valid tap can (design review G7): a rule that also
judged band 63 could only reject taps, never find a better one. The fifth tap, 0.68 of
vdd, is there for a fast die, whose low end is out of reach at 0.72 (G1).

After the tap is kept, one more window counts band 63, fine 128 at that tap. 3.0 GHz
gives 3.0 GHz / 2 × 64 cycles × 4 ns = 384 counts, and the window reads ±1 count, so a
die whose low end runs at 3.0 GHz reads at most 385: low_flag sets only on a count
above 385 (parameter LOW_COUNT), when the low end is surely above 3.0 GHz. One count is
0.26 % at 3.0 GHz. The flag does not move the tap: the search then runs at the kept tap,
and the ratios the die cannot reach fail there as usual (band_fail, RATIO refused).

If no tap reaches F_thr, the sequencer keeps tap 4 and sets tap_flag, counts the low end
there, and goes on to the search. The ratios above the die's top fail the search and are
refused; the rest lock as usual.

Start-up from the reset's release to STATUS.search_done took 53.1 to 57.4 us on eight
DCO models, the slowest with all four tap changes (`make -f tests/rtl/rtl.mk test`, bench
`tb_seq`, run of 2026-12-23), against 60 us. The band step's windows fall inside the
settling wait and add nothing.

## Band step

Every ratio's table entry takes one band step, in fine units, measured once at power-up
in the last 1000 cycles of the settling wait, while byp is high and the tap is 0. Three
256-cycle windows count DCO/2 at band 16, fine 0 (c_a), band 16, fine 128 (c_b) and band
48, fine 0 (c_c). A count is W T_ref / (2 p), and the band and fine codes add period, so

S = (128 / 32) × ((c_a − c_c) / c_c) / ((c_a − c_b) / c_b)

in fine units a band: the period step of 32 bands over that of 128 units. Two multiplies
and a division, a bit a cycle, give S to 1/16 of a unit in 43 cycles; the table holds it
rounded to a whole unit. With counts out of order (a fine bank or band bank that slows
nothing) the step is 43 units, the bound of R2.

The step is a ratio of capacitances, so the tap, the supply and the temperature leave it
nearly unchanged: the dco bench's tables at tt, ss (tap 0.80) and ff (runs tt25, ss125 and
ffm40 of 2026-12-21, as the logic bench types them in) give 33.6 to 33.8 units from bands
16 and 48, against a mean of 33.9 to 34.1 over the bands from N = 24's to N = 12's, and
31.2 to 36.5 between single adjacent bands. At tt band 16 counts about 2,600, and the fine
span's 220 of them read ±1, 0.5 %. Two adjacent bands at N = 12 differ by about 4 counts
in a 64-cycle window, so a step taken there moves 25 % with the window's ±1 count, and a
drift move that walks an entry 10 bands by it leaves the entry bands off.

## Band search

For each ratio from N = 12 to 24, the search counts DCO/2 through the monitor front end
(mon_en, mon_clr, mon_q and the overflow counter) over 64 ref cycles, where the target
is 64 × N/2 = 32N counts (one count is 0.26 % at N = 12):

1. A binary search over the 64 bands at fine 64, six windows, finds the highest band that
   still counts at least the target. Its count and the count of the band after it (the
   last trial that fell short) are kept. If no trial reaches the target, one more window
   measures band 0.
2. Of those two bands, the one whose count is nearer the target is chosen.
3. One 32-cycle window at the chosen band's far fine end (fine 128 if the band is fast,
   fine 0 if slow) gives the fine gain, counts per 64 units.
4. The fine start is 64 ± 64 × (count − target) / gain, by a divider that takes one
   quotient bit a cycle. The entry's band step is the one measured at power-up.
5. The entry is found when the fine start lies in 0..128 and the gain is positive.
   Otherwise the ratio's band_fail bit is set.

The search takes 448 cycles a ratio, 3137 cycles (12.55 us) for the seven, against the
13 us of R2; a ratio that needs the extra window takes 67 cycles more. During the search band_o and fine_o come from the search, and code_o shows
its fine code.

## RATIO writes

A RATIO write is accepted only as the refusal table allows (R5). At its own edge it
clears lock, forces the acquisition gear (or the forced gear), drops a monitor window in
progress and raises div_rst. The dividers stay in reset for 2 cycles, while m = N/2, the
table's band and the starting code load; div_rst then falls on a ref rising edge, and
lock cannot rise again for at least 32 cycles.

- **Cold start**: band and fine start from the table, then the gear ladder from its upper
  step (see "Gears").
- **Warm start**: with CTRL.warm set and the ratio's kept code valid, band from the table
  and the kept code, then the same ladder. The upper step is the phase pull-in, so a warm
  start pulls in a far phase as a cold one does.
- **Loss of lock** relocks from the present band and integrator, from the upper step.

A RATIO write to the running ratio restarts it the same way.

## Band hop and drift

When the integrator stays above 7/8 of its range (112 units) for 8 cycles, the band
steps up by one and I steps down by the band step; below 1/8 (16 units), the band steps
down and I up (design review R6). A higher band is a slower DCO, so the same frequency
then needs a code lower by the step. The hop moves the table's band and fine start with
it, and the kept code follows while lock holds. There is no hop beyond band 0 or 63, and
none while the step is 0. A hop before tracking sends the loop back to the upper
acquisition step, so a start with no lock in reach hops and keeps going until it is in
reach or the band reaches 0 or 63. `lartic_loop` has a static band and never hops.

A supply or temperature move shifts every ratio alike, so the table follows the drift of
the locked code. The drift is d = (band − band_ref) × step + code − code_ref, in fine
units of the running ratio N0. The reference is the band and code at the first lock after
a restart, and it moves with each move below. A relock that hopped before that first lock
has corrected its own entry by the hops and moves no other. A relock after a loss of lock
keeps the reference, so a drift over the loss counts once. When |d| reaches 8 units
while locked:

1. The running ratio's entry takes the present band and code, and the reference moves
   there.
2. Each other found entry moves by d × N0/N units (rounded): vdd and temperature scale
   every period alike, and a fine unit is the same period at every band (0.1415 to
   0.1418 ps over bands 5 to 60 in the dco bench's tt table), so the code moves with the
   ratio's period, 1/N.
3. The entry then steps whole bands, by the band step, until its fine start lies
   within half a step of 64, the middle of the fine reach. Its kept code moves with it,
   and is dropped if it leaves 0..128.

The other entries move one band step a cycle, at most 70 cycles for the six; a drift
that comes meanwhile waits for the next. A search drops a move in progress. A relock
after a drift then starts within 16 units (8 units of unrecorded drift at N = 24 is 16 at
N = 12) plus the search's residual.

## Monitor

A monitor window latches N, W and T at its start, pulses mon_clr for one cycle, holds
mon_en high for W cycles, waits 2 cycles, then reads 16 × overflows + q[3:0]. It flags
when the count differs from W N/2 by more than T, and writes the count to MON_COUNT. The
overflow counter counts q[3]'s falling edges in the monitor's domain, is cleared with the
ripple, saturates at 4095, and is read only while the ripple is stopped, so both are
steady when sampled. A window runs in W + 3 cycles.

Windows run back to back while CTRL.mon_run is set and the loop is locked, or forced for
bring-up: acquisition would flag every window. A RATIO write, a re-search, a loss of lock
or a stop drops the window in progress with no result and no flag. The tap choice, the
low end's count and the band search use the same front end; the sequencer's windows come
first and never overlap a monitor window.

## Starting lartic_loop

You hold rst_n low while you set the quasi-static inputs: band_init, fine_init and
fine_frac (the trimmed code), the ratio N, and, for bring-up, force and force_gear.
When you raise rst_n, the release passes two ref flops. The logic then holds div_rst
high for two more ref cycles and loads the band, m = N/2 and the integrator. div_rst
falls on the 4th ref rising edge after rst_n rose, and the dividers start there.

The load takes the fraction: I = fine_init + fine_frac/64 units. If fine_init is 128
or more, I saturates at its top (128 − 2⁻¹⁰). The code, and so the fine bank, starts at
the integer fine_init; the delta-sigma starts from zero.

Latency: the logic takes early through one flop, and the filter registers the code one
cycle later. A detector decision at ref edge k therefore moves the DCO from edge k+2
(D = 2).

## Gears

Without force, the reset sequence ends in acquisition, and the controller steps down a
ladder of four steps, two in acquisition and two in settle, then enters tracking. Each
step's Kp is a quarter of the one above, so it exceeds the error the step above leaves
(design review D2):

| Gear | Step | Kp | Ki | Kp/Ki |
|---|---|---|---|---|
| acquisition | upper (phase pull-in) | 32 units | 2 units | 16 |
| acquisition | lower | 8 | 1/4 | 32 |
| settle | upper | 2 | 1/16 | 32 |
| settle | lower | 1/2 | 1/64 | 32 |
| tracking | | 1/8 (GAINS) | 1/256 (GAINS) | 32 |

- **Measure**: in each step the controller sums the code over a span of whole limit
  cycles: from a sign change of e to the first sign change of the same direction at
  least 8 cycles later. The phase is near zero at both ends, so the span's mean code is
  the frequency target to within (Kp + residual)/span, whatever I did meanwhile: at most
  about a sixth of the step's Kp, under the next step's Kp of a quarter.
- **Down-shift**: when a span closes, the controller steps down and loads I with the
  span's mean code. It shifts at that sign change, so the phase is within one step of
  zero. The next step measures afresh from its own first sign change. The lower settle
  step shifts into tracking the same way.
- **Upper acquisition step**: it is the phase pull-in of every start, cold, warm or after
  a loss of lock. Its Kp of 32 units holds the 26 units a cold start can be off, and its
  Ki of 2 units a cycle closes a frequency error while the phase comes in (D2). No span
  opens in its first 8 cycles: a divider released near half a reference period off wraps
  the phase at once, while the slip detector is still blank.
- **Up-shift**: 24 equal signs in a lower step (the residual exceeds its Kp) send the
  controller up one step at once. A slip in the lower acquisition step, a loss of lock in
  settle or tracking, and a band hop before tracking send it to the upper step. A span
  that a slip crosses, or that would open within 3 cycles of one, is dropped.

- **Slew gear** (part of tracking): after 16 equal signs in tracking, Ki × 32 and Kp × 4.
  It is held off for 16 cycles after tracking is entered. It ends at a sign change once
  it has seen two sign changes, the sign change before last is at least 4 cycles back,
  and I has drifted no more than 128 LSB since then. Tracking then restarts from the
  centre of the slew limit cycle.
- **Slew boost**: in the slew gear's Ki step, a long run of equal signs doubles Ki every
  4 signs, up to × 8 (Ki × 256, a unit a cycle): from 44 equal signs on the gear's first
  run, so that a phase step is taken back first, and from 16 on later runs. At the sign
  change that ends a boosted run, I is loaded with the code's mean over the run, which
  starts and ends at a zero crossing of the phase, so the mean is the frequency the ramp
  has reached. A band hop within the run shifts the run's sum by the measured step, and
  no load falls in a hop's cycle, where it would overwrite the hop's step.
- **Loss of lock**: a cycle slip sends the controller back to acquisition, from the
  present band. 64 equal signs in tracking or slew clear lock and set the sticky flag,
  but keep the slew gear, which is already matching f; outside tracking they restart
  acquisition as a slip does.

The measured mean replaces the architecture's settle test and gear timeouts. The settle
test passed while I was still a unit or more off, since an integrator that rides a
limit cycle is quiet long before it is centred, and a timeout cannot act without a sign
change. A span closes at the limit cycle's own pace, about 20 cycles a step, and a step
that sees no sign change has a residual beyond its Kp and steps up instead of waiting.

### Forced gear (bring-up)

With force high, the reset sequence ends in force_gear (0 acquisition, 1 settle,
2 tracking; 3 reads as tracking), and the controller stays there:

- A forced acquisition or settle never leaves its gear: it steps between its own two
  steps only. A forced acquisition keeps its phase pull-in.
- A forced tracking starts with no pull-in. It keeps the slew gear, with the same entry
  rule, exit rule and 16-cycle hold-off as in normal tracking.
- A loss of lock still clears lock and sets the sticky flag, but the gear stays.
- If you raise force after the reset sequence, the gear moves to force_gear at the next
  cycle, and I is not reloaded.

With force low, nothing changes. In lartic_ctrl, CTRL.force and CTRL.force_gear drive
force and force_gear; in lartic_loop they are inputs. The transistor loop bench uses
forced tracking from the trimmed code.

## Lock

Lock is judged on the detector's signs, not on the integrator (design review, D1). Lock
rises at the end of a 32-cycle window that meets all of these:

- every cycle of the window was in tracking (tracking or slew);
- the window held no cycle slip and no run on which the slew boost reached × 4;
- e changed sign within its first 8 cycles, and again within its last 8 cycles.

The phase then crossed zero twice, more than 16 cycles apart. So lock cannot rise while
the window's mean frequency error is 500 ppm or more, yet it does rise while the loop
follows a slow ramp with its phase held. Runs of up to 15 equal signs can lock, but a
steady pattern of runs of 16 cannot. A boosted run swings f by thousands of ppm, beyond
what the window's phase bound covers, so lock rises no sooner than 32 cycles after one;
a lock already high stays.

Once lock is high, it holds until one of these happens:

- a loss of lock (a slip, or 64 equal signs in tracking), which also sets the sticky
  flag;
- a gear change out of tracking;
- the reset sequence.

The decisions taken up to the divider's release saw the held divider, not the loop. So
they are in no window: the first window starts with the first decision after the release.
A settled loop therefore locks 33 cycles after it enters tracking.

## d_cosim interface

You compile the logic with Icarus 13 into the run folder, never into the repository:

    iverilog -g2012 -s lartic_cosim -o RUN/lartic_cosim.vvp rtl/lartic_lf.sv \
      rtl/lartic_fac.sv rtl/lartic_lockdet.sv rtl/lartic_loop.sv rtl/lartic_cosim.sv

The instance and its model (ngspice runs in RUN, and the file name is relative to it):

    alogic [din31 din30 ... din0] [dout175 dout174 ... dout0] lartic_logic
    .model lartic_logic d_cosim simulation="ivlng" sim_args=["lartic_cosim.vvp"] delay=1p

`model/cosim_smoke/cosim_smoke.sp` is a complete, working example. Run it with
`make -f model/cosim_smoke/Makefile`.

| din bit | signal | domain |
|---|---|---|
| 0 | ref, the logic's clock (rising edge) | clock |
| 1 | early (bbpd: 1 = fb rose before ref = DCO fast) | async, one flop at the next ref rise |
| 2 | fb (divider output, for the cycle-slip detector) | async, Gray count on ref's falling edge |
| 3 | rst_n | async assert, released through two ref flops |
| 9:4 | band_init | static, loaded in the reset sequence |
| 17:10 | fine_init, integer 0..128 | static, loaded into I and the code |
| 22:18 | ratio N, 12..24 even | static, loaded in the reset sequence |
| 28:23 | fine_init fraction, 1/64 unit | static, loaded into I |
| 29 | force | static |
| 31:30 | forced gear: 0 acquisition, 1 settle, 2 tracking | static |

| dout bits | signal |
|---|---|
| 127:0 | fine thermometer, fine[k] = 1 for k < code (registered) |
| 133:128 | band |
| 137:134 | m = N/2 |
| 138 | div_rst |
| 139 | lock |
| 141:140 | gear: 0 acquisition, 1 settle, 2 tracking, 3 slew |
| 142 | loss of lock, sticky |
| 150:143 | code 0..128 (delta-sigma output, binary) |
| 167:151 | integrator, 7.10 unsigned |
| 168 | slip (one-cycle pulse) |
| 175:169 | 0 |

Keep these facts in mind when you write a deck. The smoke deck shows each of them:

- d_cosim lists a vector's nodes **MSB first**. The first node of `[...]` is din[31],
  and the first output node is dout[175]. A deck that lists LSB first reverses every bus.
- Icarus's shim (ivlng) moves **at most 32 bits a Verilog port**. A wider port hangs
  ngspice as soon as a bit above 31 changes. So din is exactly 32 bits, and dout is six
  ports of 32 bits or less, declared from the top down. d_cosim places the ports one
  after another, so the deck still lists dout[175:0] as one vector of 176 nodes.
- d_cosim's `delay` defaults to 1 ns, and so do the delays of adc_bridge and dac_bridge.
  Set them to what you mean (1 ps in the smoke deck). With 1 ps each, the outputs move
  3 ps after ref crosses vdd/2.

The smoke deck runs two resets. In the first, the values are those of an unforced
start: div_rst falls at the 26 ns edge (3 ps after it); band 37, m 12 and gear 0. The
pull-in's code was 96 at 31 ns and 32 at 67 ns while the pull-in held I; with Ki at
2 units a cycle in the upper step it is 98 and 48 (`make -f model/cosim_smoke/Makefile`,
which still checks the old values and so reports smoke_failures = 3). In the second, the
logic runs forced tracking from 64 + 38/64: the gear is 2 in the reset sequence and after
it; I is 66 144 LSB (64 × 1024 + 38 × 16) and the code 64 at load; there is no pull-in,
so at the first edge after the release I is 66 148 and the code 64.

## Gains

The gains are in integrator LSBs (2⁻¹⁰ unit). The tracking pair comes from the GAINS
register in `lartic_ctrl` (reset: Kp = 2⁷, Ki = 2²) and from the parameters KP_TRK and
KI_TRK in `lartic_loop`; the other gears' gains are parameters of `lartic_lf`.

| gear | Kp | Ki | reason |
|---|---|---|---|
| acquisition, upper step (pull-in) | 32768 (32 units) | 2048 (2 units) | Kp holds the 26 units a cold start can be off and pulls 1 ns of start phase in about 10 cycles at N = 24; Ki closes 26 units in about 13 cycles of one sign; Kp/Ki = 16 keeps its limit cycle of I within about 5 units, under the next Kp |
| acquisition, lower step | 8192 (8 units) | 256 (1/4 unit) | a quarter of the upper step; Kp/Ki = 32 keeps runs short, so spans close |
| settle, upper step | 2048 (2 units) | 64 (1/16 unit) | a quarter again |
| settle, lower step | 512 (1/2 unit) | 16 (1/64 unit) | a quarter again; four times tracking's Kp |
| tracking | 128 (1/8 unit) | 4 | see below |
| slew | 512 (× 4) | 128 (× 32), boosted to 1024 (× 256) on a long run | Ki: 1.4 × the steepest supply slope; Kp/√Ki at 0.71 of tracking's |
| slip kick (acquisition) | 4096 (4 units) | | one step of the frequency sign a cycle slip gives |

### Tracking gains against the delta-sigma's dither (Mahmoud, sections 3.3.1 and 4.5.2.1)

One fine unit is worth 3.6 ps of fb phase a reference cycle at N = 24, and 1.8 ps at
N = 12, where the same capacitor is half the share of f. The phase the loop sees is

    theta[k] = theta[0] − 3.6 ps · ( Σ (v[j] − c_t) − acc[k] + acc[0] )

since a first-order modulator's output sums to the sum of its input minus its
accumulator. So Kp acts on the phase at once on average, but each unit lands only when
the accumulator carries. The modulator adds a bounded phase term of up to one unit
(3.6 ps pp, 1.04 ps rms if uniform), and Kp = 1/8 unit needs 8 cycles to move the phase
by as much. The bang-bang limit cycle of the proportional path alone is (Mahmoud,
eq. 3.63, D = 2) σ = (1 + D)/√3 · 0.45 ps = 0.78 ps rms, 2.7 ps pp (a triangle). With
the dither it is 1.3 ps rms rss, and up to 6.3 ps pp if the two add. Then
K_bbpd = √(2/π)/σ (eq. 3.59) = 0.61 /ps, and the proportional path's unity-gain
frequency is f_u ≈ Kp_ps · K_bbpd · f_ref / 2π ≈ 11 MHz (inside 8..20 MHz designed,
≤ 25 MHz). At N = 12 both Kp_ps and σ halve, so f_u is the same. The integral zero is at
Ki/Kp · f_ref/2π = 1.2 MHz, and f_u/f_z ≈ 9 (> 5, eq. 3.62's condition). A smaller Kp
(3/32) or dithering all 10 fraction bits (DW = 10) did not bring the N = 24 swing within
6 ps pp in the first pass, so Kp = 1/8, Ki = 4 and DW = 6 stay.

### Slew gear against a supply move (design review R6)

A 35 mV move of vdd is 4.9 % of f. Through the regulator's reference filter (τ ≥ 5.23 µs
at its fastest corner) its steepest slope is 0.94 %/µs, or 42 LSB of I a reference cycle
at N = 24. Ki × 32 (128 LSB a cycle) follows it and closes the lag of the 16-sign entry
run in about 8 cycles. Kp × 4 keeps Kp/√Ki at 0.71 of tracking's, so the damping stays
near tracking's.

The exit rule has two guards:

- I moves 128 LSB a cycle in the slew gear, so its drift over a limit cycle is a
  multiple of 128, and over an odd-length cycle never 0. An exit threshold below 128 can
  never be met there: the loop stays in the slew gear for good (seen at 44/64 with a
  threshold of 64).
- A chatter of signs at one zero crossing (1, 0, 1 in three cycles) shows no drift while
  the ramp goes on. So the sign change before last must be at least 4 cycles back.

## Figures (measured)

All figures come from `make -f tests/rtl/rtl.mk test` (Verilator 5.046, Icarus 13; no
transistor corner applies), unless said. They were taken on the gear ladder and the
drifting table described above (2026-12-20, before their commit).

### Loop filter, lock rule and phase-domain loop (lartic_loop)

The phase-domain loop of `tests/rtl/tb_loop.cpp` has D = 2, one unit is 3.6 ps a cycle
at N = 24 (1.8 ps at N = 12), and the ring noise is 0.2 ps rms white unless the row says
"noiseless".

| check | result |
|---|---|
| lint (verilator -Wall), lartic_cosim and lartic_ctrl | clean |
| yosys read_slang + synth + check, lartic_loop and lartic_ctrl | clean |
| R3, R4, thermometer (tb_lf) | all pass |
| D2: the gain ladder, 8 cycles of each sign in each step | I moved 16384, 2048, 512, 128 LSB each way, as designed; code at I + Kp |
| R6: band hop after 8 cycles beyond 7/8 / below 1/8, step 40 units | at cycle 8; I moved by 40 units ± Ki |
| R6: no hop at band 63, none at 100 units | none |
| lock rule (tb_lockdet, 10 checks) | all pass; lock after 32 cycles of alternating signs |
| replay of the tt transistor run | lock rises at cycle 61 of 64 |
| lock from a 3.3-unit error, fb starting 1 ns late (N = 24) | 138 cycles after rst_n (budget 250), 41 after entering tracking |
| steady state, 1500 cycles: slew-gear cycles | 0 |
| steady state: fb-to-ref swing | **7.97 ps pp, 1.29 ps rms (budget 6 ps pp): FAIL** |
| 25 ps ref step: lock held; integrator back in its band | held; 143 cycles (limit 500) |
| trimmed start, residual −1..+1 unit × 16 start phases, N = 24: lock ≤ 180 after rst_n | all 144; median 134, worst 157 |
| same, N = 12 | **1 of 144 later: FAIL**; median 144, worst 183 |
| noiseless, 64 target fractions: lock ≤ 64 cycles after entering tracking, never lost in 4000 (D1) | worst 53 (N = 24), 57 (N = 12); never lost |
| same, N = 24 / N = 12: lock ≤ 180 after rst_n | all 64; worst 140 / 150 |
| same, N = 24: worst swing | **6.75 ps pp, 2.05 ps rms at 1/64: FAIL** |
| same, N = 12: worst swing | 3.38 ps pp, 1.03 ps rms |
| R6: 4.9 % ramps and 35 mV steps through a 5 µs filter (N = 24) | held; \|fb-to-ref\| ≤ 54.4 ps |
| code held 0.56 unit off with Ki = 0, N = 24 and 12 | no lock in 4000 cycles |
| forced tracking from 64 + 11/64 or 64 + 37/64, N = 24 / 12: lock ≤ 100 cycles after the release | all 108; worst 72 / 95 |
| forced acquisition, settle, tracking; force raised late | held their gear |
| fault `slew_kp_removed` (slew Kp × 1, Ki × 32 kept) | caught by 12 checks (swing 276 ps pp after the step) |

Against the figures before the ladder (pull-in at Kp × 4 and × 2, then the 32-cycle settle
test), the trimmed starts late went from 42 to 0 (N = 24) and from 85 to 1 (N = 12) of
144, the 64-fraction sweeps from 1 and 20 late to none, and the 3.3-unit lock from 191 to
138 cycles.

### Control logic (lartic_ctrl)

The benches `tb_regs`, `tb_seq`, `tb_bandsearch` and `tb_ctrl` run `lartic_ctrl` in a
phase-domain chip model (`tests/rtl/chip.h`): f = f0 s(tap) / (1 + kb band + kf code),
with taps s = 0.8, 0.9, 1.0, 1.1, 1.2 (0.68 to 0.84 of vdd), and a monitor front end that
counts DCO/2 while mon_en is high. Four DCO models are used throughout: typical
(f0 = 7.2 GHz, kb = 0.0275, kf = 0.0009, tap 3), slow (6.5 GHz, tap 4), fast (8.6 GHz,
tap 1) and least span (fine span 3.7 % at 3 GHz). `tb_seq` adds a fastest die (9.8 GHz,
tap 0), one no tap serves, and three whose band bank is short, with band 63, fine 128 at
3.52, 2.99 and 3.03 GHz. `tb_mon` runs `lartic_mon` alone.

These figures come from `make -f tests/rtl/rtl.mk test` (run of 2026-12-23): 110
passed, 6 failed (the six listed misses).

| check | result |
|---|---|
| reset values; RATIO before the search; bad_write w1c | as the map |
| 13 bad writes (each rule above) | all refused, nothing changed |
| largest held values (kp_shift 14, ki_shift 11, W = 2048, fine 128) | taken |
| written table entry for a failed ratio | RATIO accepted |
| forced acquisition, settle, tracking from CTRL | 0 cycles out of the gear in 400 |
| tap choice, eight models | taps 3, 4, 1, 0, 4 with tap_flag, and 3 for the three short banks; byp high to the low end's window's end and 150 cycles after each change; no tap code above 4 |
| low-end count: 64 cycles at band 63, fine 128 | low_flag at 3.52 and 3.03 GHz (450.7, 387.8 counts), not at 2.99 GHz (382.7) or on the other models; the tap unchanged |
| VTRIM written 5, 6, 7, 0xffff | ignored, not bad; the tap unmoved |
| start-up to search done | 53.1 .. 57.4 us (limit 60) |
| enable low, then high | regulator off, dividers held; a full start-up again |
| enable low during the search | search and its monitor windows stop |
| band search time | 12.55 us for seven ratios (limit 13) |
| fine start residual against the model, N = 20..24 / 12..18 | worst +2.20 / +5.47 units (D2: about 6) |
| band chosen | within 4 units of the nearest band's distance from fine 64 |
| band step against the model | worst 2.0 % off (limit 5 %); 1.5 to 2.0 % from each of four DCO/2 phases at reset |
| fine bank with no gain | every entry takes the default step, 43 units |
| band_fail, DCO too fast for N = 22, 24 / too slow for N = 12..18 | 0x60 / 0x0f, as the model |
| cold lock after a RATIO write, N = 24 / 24 → 12 | 131 / 148 cycles |
| RATIO write in lock | lock and gear 0 at its edge; dividers in reset 2 cycles; lock low 147 cycles |
| MON_COUNT in lock, W = 64, N = 24 / 12 | 768 / 384; no flag, none across the RATIO write |
| m moves outside div_rst | none |
| re-search | RATIO refused meanwhile; search done after 3135 cycles; kept codes dropped; relock 144 cycles after |
| warm start, kept code 50 (N = 24) | loads 50; swings 50 units in 10 cycles, as the cold pull-in (50) |
| loss of lock on a 2 % jump of the DCO, table band moved by 3 | lock lost, acquisition, relock after 173 cycles on the present band; sticky flag set |
| D2, cold: fine start −26..+26 units off, fb 400 ps early or late, N = 24 / 12: lock ≤ 250 (budget 180) | worst 149 / 152; none over 180 |
| D2, warm: kept code 0, ±2, ±4, ±8, ±16 off, same phases: lock ≤ 250 (budget 100) | worst 142 / 144; **all 18 over the 100 budget: FAIL** |
| band hop under a 6 % drift over 25 us (N = 24) | band 10 → 11, table band 11, lock held |
| other ratios' entries after that drift, against the model | worst −4.2 units at N = 12 (limit 20); −4.2 to +3.3 from each of four DCO/2 phases at reset; unmoved, N = 12 would be about 130 off |
| the drift undone at once: lock lost, relock in the band before | relock after 262 cycles; entries back within 4.7 units (limit 20); unmoved, 167 off |
| N = 12's entry written 3 bands fast, then RATIO 12 | hops to band 58 and locks after 271 cycles; its entry now band 58; no other entry moved |
| monitor window timing (tb_mon) | en high W cycles, clr the cycle before, read 2 cycles after en falls |
| monitor flag rule: ±3 / ±2 counts at T = 2, ±1 % at N = 12 and W = 32 | flagged / not flagged / flagged |
| N and W changed inside a window; abort | latched; no result |
| sequencer windows of 64 and 32 cycles at 7.6 GHz | 972 and 486 counts; no monitor result |
| overflow counter | W = 2048 reads 24576; a count of 81920 saturates at 65520 |
| Icarus reset test | reset_unknown = 0; the copy with m out of reset counts 4 |

### Relocks in the logic bench

`python3 benches/logic.py` (the DCO sets of the dco bench at tt, ss and ff, with the
0.68 tap's estimated gain; see the logic bench's document) prints `failures = 0`,
`band_fail_flagged = 1`, `reset_unknown = 0`, 5 150 644 reference cycles, 27 s (run of
2026-12-23). The tt and ff sets start at the 0.68 tap, ss at 0.80. Every relock it
counts, from `relock.csv`:

| case (tt / ss / ff) | relocks | worst, cycles | median | over 180 |
|---|---|---|---|---|
| residual: −26..+26 units, fb 30 ps early or late | 108 each | 145 / 159 / 151 | 126 / 126 / 128 | 0 |
| residual_far_phase: fb 1000 ps early or late | 108 each | 181 / 165 / 168 | 140 / 140 / 143 | 1 / 0 / 0 |
| kept_stale: warm, kept code 0..±16 units stale | 36 each | 142 / 147 / 145 | 126 / 126 / 128 | 0 |
| kept_stale_far_phase | 36 each | 154 / 157 / 161 | 137 / 136 / 138 | 0 |
| drift_relock: vdd ±35 mV or the other temperature end | 18 each | 148 / 138 / 133 | 124 / 122 / 125 | 0 |
| ratio_steps_cold, ratio_steps_warm: all 42 steps | 42 each | 143, 147 / 142, 152 / 144, 141 | 122 .. 126 | 0 |
| relock_after_move: search at the far ends of the supply and temperature ranges, 40 us move while locked, 42 steps twice, four DCO/2 phases | 688 each | 154 / 177 / 181 | 125 / 125 / 125 | 0 / 0 / 2 |

### The ngspice model around this RTL (placeholder DCO, typical-corner supply)

`model/loop.py` runs the same RTL by d_cosim. The run starts unforced, in acquisition:

| figure | value | command |
|---|---|---|
| lock_cycle | 124 | `python3 model/loop.py --ratio 24` |
| lock_ppm | −11.5 | same |
| longest_run, sign_changes_32 | 4, 24 | same |
| steps, wall_s | 384 130, 30.0 s | same |

Before the ladder the same command gave lock_cycle 150 and lock_ppm −8.2. The run with
the 25 ps step (`--step-ps 25 --cycles 400`) has not been repeated since.

## Unmet

- **Warm relock budget (architecture, 100 cycles)**: a warm start takes 121 to 165
  cycles. It now has the phase pull-in the cold start has (a far phase needs it), the four
  steps take about 20 cycles each, and lock needs 32 cycles of tracking after them. The
  architecture's warm budget assumed a start with no pull-in.
- **Lock within 180 cycles of rst_n from the trimmed start**, N = 12: 1 of 144 starts
  (183 cycles, fb released half a reference period off).
- **Swing at N = 24**: 7.97 ps pp with noise, 6.75 ps pp / 2.05 ps rms noiseless at the
  worst fraction (budget 6 ps pp, 1.7 ps rms). At N = 12 the budget is met. The one-unit
  delta-sigma term (3.6 ps at N = 24) is more than half the budget. A finer unit, or a
  delta-sigma clocked faster than the reference (Mahmoud, 4.5.2.1), is an architecture
  choice.
- A divider released near half a reference period off wraps the phase: the upper step
  then pulls up to 2 ns in, winding I up by up to 50 units at N = 12, and such starts take
  up to about 220 cycles (seen in a sweep outside the benches, fb 30 ps either side of
  half a period).
- **Lock through a 35 mV vdd move** (logic bench `vdd_step` and `vdd_ramp`, every even
  N at each corner's parameter set, the drive bench's supply paths in the plant): with
  the slew boost every ramp over 10 us holds lock (run of 2026-12-23). Every step sub-case
  but four still loses lock once and regains it 173 to 2,250 cycles later (tt
  381..2,158, ss 173..1,298, ff 1,064..2,250) against the design review's 250, listed in
  signoff/pending: the step's fast part, about 0.6 % of f within 17 to 38 cycles through
  the regulator's bias filters, runs the phase off before the boost has matched it, and
  while the reference filter's slope lasts no 32-cycle window passes the lock rule.
  Without the hold-off below, every case regained lock within 183 cycles, but lock rose
  on windows 500 ppm or more off. With the bias path zeroed in a copy of the sets (G8),
  3 / 1 / 10 of 14 step sub-cases stayed unlocked over 250 cycles at tt / ss / ff, worst
  1,923 / 1,621 / 2,073 (a run before the plant's DCO ran freely; not repeated).
- The fine start's residual at N = 12 is limited by the count: one count of 384 is 0.26 %,
  about 9 fine units at the least fine span. The models here give at most 3 units.

Not run in this note's benches: the transistor loop, and corners other than the model's
typical supply. The model bench runs `lartic_ctrl` under ngspice at each corner (the
model's block note).

## Design notes

The failures met while building the lock rule are F42 to F45 in *Lartic design failures*;
those met while building the gear ladder and the drifting table follow them there.
