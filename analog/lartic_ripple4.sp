* lartic_ripple4: 4-bit TSPC ripple up-counter with asynchronous clear and a held state.
*
* Ports:
*   vdd vss      tile supply and ground
*   clk          the monitor's lartic_div2 q (DCO/2, up to 3 GHz), full swing
*   clr          1 = clear: q0..q3 = 0 at once, whatever clk does (asynchronous)
*   q0..q3       count, LSB first; read by the logic 8..12 ns after the clock stops
*
* How it works:
*  - Each bit is a TSPC toggle flip-flop (Yuan-Svensson 9T, D = s3): s3 toggles at each
*    rising edge of its clock. q = !s3; the next bit is clocked by s3 itself (no buffer:
*    bits 1..3 run at 1.5 GHz and below, and bit 0's s3 drives 7 clock fins at 3 GHz), so
*    it toggles when q falls: an up-counter.
*  - clr pulls n2 low: P4 then drives s3 high (q = 0) in either clock phase and N4 is off,
*    so clear never fights stage 3; with clr released the state is the normal s3 = 1 one.
*  - Held state: a stopped counter keeps its count on nodes that the TSPC leaves
*    floating. They are made safe one by one:
*      clock low:  s3 floats (P4, N5 off): full weak keeper (kinv, q -> s3).
*      clock high, s3 = 0: n2 floats high: pmos half keeper (gate s3) holds it up.
*      clock high, s3 = 0: n1 floats low with P2 off above it: P2 is rvt and N1 lvt, so
*                  N1's leakage wins and n1 stays low (no device added).
*      clock high, s3 = 1: n2 floats low: P3 (and the half keeper) rvt, N2 lvt, so N2's
*                  leakage to ground wins and n2 stays low.
*    Measured hold: doc/blocks/dividers.md (benches/ripple.py, ss 125 C and ff 0.735 V 125 C).
*    Without the keepers the count changed 0.63 ns (ff 0.735 V 125 C) and 1.02 ns (ss 125 C)
*    after the clock stopped (benches/ripple.py --cells with the keepers removed): both
*    kinds are needed.
*
* Sized for: 3 GHz at bit 0 at ss 0.665 V 125 C; minimum devices elsewhere (each bit
* runs at half the rate of the one before). 15 devices a bit, 60 in all.

.subckt lartic_ripple4_bit vdd vss ck clr s3 q
* one bit: s3 toggles at each rising edge of ck; q = !s3; s3 clocks the next bit directly
Np1 a1 s3 vdd vdd pmos_lvt l=20n nfin=2            $ stage 1: n1 = !s3 while ck low
Np2 n1 ck a1 vdd pmos_rvt l=20n nfin=2             $  rvt: leaks less than N1 when n1 floats low
Nn1 n1 s3 vss vss nmos_lvt l=20n nfin=1            $  lvt: its leakage holds a floating n1 low
Np3 n2 ck vdd vdd pmos_rvt l=20n nfin=1            $ stage 2 precharge, rvt: N2 out-leaks it
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=2             $ stage 2 evaluate, lvt (see above)
Nn3 a2 ck vss vss nmos_lvt l=20n nfin=2
Nkh n2 s3 vdd vdd pmos_rvt l=40n nfin=1            $ n2 half keeper: weak (2x l), loses to N2/N3
Np4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2            $ stage 3
Nn4 s3 n2 a3 vss nmos_lvt l=20n nfin=2
Nn5 a3 ck vss vss nmos_lvt l=20n nfin=2
Ncl n2 clr vss vss nmos_lvt l=20n nfin=2           $ clear: n2 low, beats the 1-fin precharge
Nqp q s3 vdd vdd pmos_lvt l=20n nfin=1             $ q = !s3: output and keeper driver
Nqn q s3 vss vss nmos_lvt l=20n nfin=1
Nkp s3 q vdd vdd pmos_rvt l=40n nfin=1             $ s3 keeper: weak (2x l, rvt), stage 3
Nkn s3 q vss vss nmos_rvt l=40n nfin=1             $  and clear override it
Cw1 a1 0 {cwire}
Cw2 n1 0 {cwire}
Cw3 n2 0 {cwire}
Cw4 a2 0 {cwire}
Cw5 a3 0 {cwire}
.ends lartic_ripple4_bit

.subckt lartic_ripple4 vdd vss clk clr q0 q1 q2 q3
Xb0 vdd vss clk clr ck1 q0 lartic_ripple4_bit
Xb1 vdd vss ck1 clr ck2 q1 lartic_ripple4_bit
Xb2 vdd vss ck2 clr ck3 q2 lartic_ripple4_bit
Xb3 vdd vss ck3 clr s33 q3 lartic_ripple4_bit
* wiring load, every local net (q0..q3 are ports and carry it too)
Cw1 ck1 0 {cwire}
Cw2 ck2 0 {cwire}
Cw3 ck3 0 {cwire}
Cw4 s33 0 {cwire}
Cw5 q0 0 {cwire}
Cw6 q1 0 {cwire}
Cw7 q2 0 {cwire}
Cw8 q3 0 {cwire}
.ends lartic_ripple4
