* lartic_divp: TSPC programmable divider, M = 6..12, floor(M/2)/M duty, out/outb from one latch.
*
* Ports:
*   vdd vss      tile supply and ground
*   clk          input, lartic_div2's q: 1.5..3.0 GHz, full swing
*   rst          1 = reset: the ring's nodes are set to the all-zero state at once (weak
*                asynchronous set) and, if clk runs, zeros shift in (D1 forced 0), so the
*                state is known with or without a clock. In the top clk is low during rst
*                (div2 is reset too), so out = 0, outb = 1 are driven through the reset.
*   m0..m3       ratio M, binary, LSB first, 6..12; changed only while rst is high
*   out outb     M-periodic output, high for floor(M/2) of the M input periods, and its
*                complement: the two nodes of one latch, both written on each edge (R8)
*
* How it works:
*  - A twisted-ring (Johnson) counter of six TSPC flip-flops F1..F6. With k = ceil(M/2),
*    the feedback is D1 = !Qk for even M (2k states) and D1 = !(Qk | Qk-1) for odd M (one
*    state skipped, 2k-1 states). Q1 is then high for floor(M/2) of M periods. (With a tap
*    set E, Q1 is high for min(E) periods and the period is min(E) + max(E), so E is forced.)
*  - A TSPC stage inverts (s3 = !D sampled), so the ring passes s3 nodes directly:
*    Q1 = !s3_1, Q2 = s3_2, Q3 = !s3_3, Q4 = s3_4, Q5 = !s3_5, Q6 = s3_6.
*  - Tap selection and feedback in one static complex gate, y = D1, using the raw m bits
*    plus two static literals (t3 = !m3, nor12 = !(m1 | m2)) and the taps themselves; the
*    legal codes 6..12 leave 13..15 free, so the enables reduce to
*      Q3: !m3      Q4: !m3.m0 + m3.!m1.!m2      Q5: m3.(m0 + m1)      Q6: m3.(m2 + m1.m0)
*    The !m3 and m3 groups have separate feet (no sneak path between them); the p network
*    is the exact series-parallel dual. This replaces a decoder of four tap lines and an
*    AOI (58 devices with the Q3, Q5 inverters in the first cut) with 38.
*  - rst enters F1's first stage: n1 = NAND(D1, rstb), i.e. D1 is forced 0 while rst is high.
*  - Output latch: lo (= out) and lob (= outb) are each written by a C2MOS inverter while
*    clk is low, lo from q1b = !Q1 and lob from q1 = Q1, so on every edge one node is
*    pulled up and the other pulled down at the same time; a weak cross-coupled pair
*    holds them while clk is high. The pull-up stacks start at clk's fall, the pull-down
*    stacks one inverter later (ckb); the p:n fins are set so the two crossings of
*    vdd/2 coincide (skew), and the same holds for both edges by symmetry.
* Timing: out changes at the falling edge of clk that follows the rising edge at which
* Q1 changes. After rst falls, the first rising clk edge that sees rst low (edge 0)
* loads Q1 = 1; out rises at the falling clk edge half a period after edge 0 (plus the
* C2MOS delay), i.e. about 0.5 input period after edge 0, for every M.
*
* Sized for: every M at 3.0 GHz input at ss 0.665 V 125 C (bench margin to 6 GHz), out/outb
* skew <= 3 ps at tt, ss, ff, 0.5 fF load (the detector's gates) on each of out and outb.
* Flavour: lvt throughout. 120 devices (first cut 140: the decoder and AOI became one
* complex gate, the output latch is written on both sides with no output buffers).
* Simulation: at ff -40 C the operating point needs `.option rshunt=1e10` (nodes between
* two off devices are singular there; the first cut too).
* Measured: doc/blocks/dividers.md (benches/divider.py).

* lartic_divp_tspc: one plain TSPC stage of lartic_divp's ring (used only there):
* s3 = !d at the rising edge of clk. Positive-edge Yuan-Svensson 9T.
.subckt lartic_divp_tspc vdd vss clk d s3
Np1 a1 d vdd vdd pmos_lvt l=20n nfin=2             $ stage 1 p-latch, 2-stack p: charges n1
Np2 n1 clk a1 vdd pmos_lvt l=20n nfin=2            $  within half an input period
Nn1 n1 d vss vss nmos_lvt l=20n nfin=1             $  n side only discharges n1: 1 fin
Np3 n2 clk vdd vdd pmos_lvt l=20n nfin=1           $ stage 2 precharge: half a period to charge
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=2             $ stage 2 evaluate: sets the edge's speed
Nn3 a2 clk vss vss nmos_lvt l=20n nfin=2
Np4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2            $ stage 3 n-latch: drives the next stage,
Nn4 s3 n2 a3 vss nmos_lvt l=20n nfin=2             $  a tap or the q1 inverter
Nn5 a3 clk vss vss nmos_lvt l=20n nfin=2
Cw1 a1 0 {cwire}
Cw2 n1 0 {cwire}
Cw3 n2 0 {cwire}
Cw4 a2 0 {cwire}
Cw5 a3 0 {cwire}
.ends lartic_divp_tspc

.subckt lartic_divp vdd vss clk rst m0 m1 m2 m3 out outb

* ---- static literals (1 fin: they switch only while rst is high) ----
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=1        $ rstb: for the asynchronous pmos sets
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=1
Nt3p t3 m3 vdd vdd pmos_lvt l=20n nfin=1           $ t3 = !m3 (M = 6, 7)
Nt3n t3 m3 vss vss nmos_lvt l=20n nfin=1
Nnrp1 nra m1 vdd vdd pmos_lvt l=20n nfin=1         $ nor12 = !(m1 | m2) (M = 8, 9 with m3)
Nnrp2 nor12 m2 nra vdd pmos_lvt l=20n nfin=1
Nnrn1 nor12 m1 vss vss nmos_lvt l=20n nfin=1
Nnrn2 nor12 m2 vss vss nmos_lvt l=20n nfin=1

* ---- odd taps restored to Q polarity ----
Nq3p q3 s33 vdd vdd pmos_lvt l=20n nfin=1          $ Q3 = !s3_3: 1 fin, light load on the ring
Nq3n q3 s33 vss vss nmos_lvt l=20n nfin=1
Nq5p q5 s35 vdd vdd pmos_lvt l=20n nfin=1          $ Q5 = !s3_5
Nq5n q5 s35 vss vss nmos_lvt l=20n nfin=1

* ---- feedback y = D1: one static complex gate, y = !(enabled taps) ----
* n network (y low): !m3 foot: Q3 + m0.Q4;  m3 foot: nor12.Q4 + (m0 + m1).Q5 + (m2 + m1.m0).Q6.
* p network (y high): its exact series-parallel dual, so no static current and no ratio.
* n 1 fin: a full input period is available (333 ps at 3 GHz); p 2 fins: up to 6 in series
* (M = 8 with Q6 low), still well inside the period at ss.
Nya1 y q3 ya1 vss nmos_lvt l=20n nfin=1            $ !m3 group
Nya2 y s34 ya2 vss nmos_lvt l=20n nfin=1
Nya3 ya2 m0 ya1 vss nmos_lvt l=20n nfin=1
Nya4 ya1 t3 vss vss nmos_lvt l=20n nfin=1          $  foot !m3
Nyb1 y s34 yb1 vss nmos_lvt l=20n nfin=1           $ m3 group: Q4 (M = 8, 9)
Nyb2 yb1 nor12 yb0 vss nmos_lvt l=20n nfin=1
Nyb3 y q5 yb2 vss nmos_lvt l=20n nfin=1            $  Q5 (M = 9, 10, 11)
Nyb4 yb2 m0 yb0 vss nmos_lvt l=20n nfin=1
Nyb5 yb2 m1 yb0 vss nmos_lvt l=20n nfin=1
Nyb6 y s36 yb3 vss nmos_lvt l=20n nfin=1           $  Q6 (M = 11, 12)
Nyb7 yb3 m2 yb0 vss nmos_lvt l=20n nfin=1
Nyb8 yb3 m1 yb4 vss nmos_lvt l=20n nfin=1
Nyb9 yb4 m0 yb0 vss nmos_lvt l=20n nfin=1
Nyb10 yb0 m3 vss vss nmos_lvt l=20n nfin=1         $  foot m3
* dual of the !m3 group, from vdd to pa: t3 || (Q3 - (m0 || Q4))
Npa1 pa t3 vdd vdd pmos_lvt l=20n nfin=2
Npa2 pa1 q3 vdd vdd pmos_lvt l=20n nfin=2
Npa3 pa m0 pa1 vdd pmos_lvt l=20n nfin=2
Npa4 pa s34 pa1 vdd pmos_lvt l=20n nfin=2
* dual of the m3 group, from pa to y: m3 || ((nor12 || Q4) - ((m0 - m1) || Q5) - ((m2 - (m1 || m0)) || Q6))
Npb1 y m3 pa vdd pmos_lvt l=20n nfin=2
Npb2 pb1 nor12 pa vdd pmos_lvt l=20n nfin=2
Npb3 pb1 s34 pa vdd pmos_lvt l=20n nfin=2
Npb4 pb3 m0 pb1 vdd pmos_lvt l=20n nfin=2
Npb5 pb2 m1 pb3 vdd pmos_lvt l=20n nfin=2
Npb6 pb2 q5 pb1 vdd pmos_lvt l=20n nfin=2
Npb7 pb4 m2 pb2 vdd pmos_lvt l=20n nfin=2
Npb8 y m1 pb4 vdd pmos_lvt l=20n nfin=2
Npb9 y m0 pb4 vdd pmos_lvt l=20n nfin=2
Npb10 y s36 pb2 vdd pmos_lvt l=20n nfin=2

* ---- ring F1..F6 ----
* F1: TSPC flip-flop whose first stage is n1 = NAND(y, rstb): D1 forced 0 while rst is high
Nf1p1 n11 y f1a vdd pmos_lvt l=20n nfin=2          $ NAND pull-up (parallel), then the clock
Nf1p2 n11 rstb f1a vdd pmos_lvt l=20n nfin=2       $  pmos: 2 fins charge n1 in half a period
Nf1p3 f1a clk vdd vdd pmos_lvt l=20n nfin=2
Nf1n1 n11 y f1b vss nmos_lvt l=20n nfin=2          $ 2-stack nmos, 2 fins
Nf1n2 f1b rstb vss vss nmos_lvt l=20n nfin=2
Nf1p4 n21 clk vdd vdd pmos_lvt l=20n nfin=1        $ stage 2: precharge
Nf1n3 n21 n11 f1c vss nmos_lvt l=20n nfin=2        $ stage 2: evaluate
Nf1n4 f1c clk vss vss nmos_lvt l=20n nfin=2
Nf1p5 s31 n21 vdd vdd pmos_lvt l=20n nfin=2        $ stage 3: s3_1 drives F2 and the q1 inverter
Nf1n5 s31 n21 f1d vss nmos_lvt l=20n nfin=2
Nf1n6 f1d clk vss vss nmos_lvt l=20n nfin=2
Xf2 vdd vss clk s31 s32 lartic_divp_tspc
Xf3 vdd vss clk s32 s33 lartic_divp_tspc
Xf4 vdd vss clk s33 s34 lartic_divp_tspc
Xf5 vdd vss clk s34 s35 lartic_divp_tspc
Xf6 vdd vss clk s35 s36 lartic_divp_tspc
* asynchronous part of the reset: each s3 node is set to its all-zero-state level (s3_1, 3, 5
* high; s3_2, 4, 6 low). 1 fin: stage 3 (2 fins) overrides it while zeros shift in, and it
* defines the nodes that float while clk is low, so the state (and a DC operating point)
* is known with rst high even without a clock.
Nar1 s31 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar2 s32 rst vss vss nmos_lvt l=20n nfin=1
Nar3 s33 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar4 s34 rst vss vss nmos_lvt l=20n nfin=1
Nar5 s35 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar6 s36 rst vss vss nmos_lvt l=20n nfin=1

* ---- output latch: both nodes written while clk is low ----
Nckp ckb clk vdd vdd pmos_lvt l=20n nfin=1         $ ckb: gates the two pull-down stacks
Nckn ckb clk vss vss nmos_lvt l=20n nfin=1
Nq1p q1 s31 vdd vdd pmos_lvt l=20n nfin=1          $ q1 = Q1, 3 gate delays after clk rises,
Nq1n q1 s31 vss vss nmos_lvt l=20n nfin=1          $  q1b 4: both change after ckb has
Nqbp q1b q1 vdd vdd pmos_lvt l=20n nfin=1          $  fallen (1), so no write while clk is
Nqbn q1b q1 vss vss nmos_lvt l=20n nfin=1          $  high; settled long before clk falls
Nwp1 wp1 q1b vdd vdd pmos_lvt l=20n nfin=3         $ lo (out) = !q1b: C2MOS, data at the rail,
Nwp2 out clk wp1 vdd pmos_lvt l=20n nfin=3         $  clock at the output. p 3 fins starting
Nwn2 out ckb wn1 vss nmos_lvt l=20n nfin=2         $  at clk's fall against n 2 fins starting
Nwn1 wn1 q1b vss vss nmos_lvt l=20n nfin=2         $  an inverter later: crossings coincide
Nvp1 vp1 q1 vdd vdd pmos_lvt l=20n nfin=3          $ lob (outb) = !q1: the same C2MOS, the
Nvp2 outb clk vp1 vdd pmos_lvt l=20n nfin=3        $  same sizes, the same load
Nvn2 outb ckb vn1 vss nmos_lvt l=20n nfin=2
Nvn1 vn1 q1 vss vss nmos_lvt l=20n nfin=2
Nlp1 out outb vdd vdd pmos_lvt l=20n nfin=1        $ cross-coupled pair: holds out/outb while
Nln1 out outb vss vss nmos_lvt l=20n nfin=1        $  clk is high; 1 fin so the C2MOS writes
Nlp2 outb out vdd vdd pmos_lvt l=20n nfin=1        $  overpower it, and its regeneration pulls
Nln2 outb out vss vss nmos_lvt l=20n nfin=1        $  the two crossings together

* wiring load, every local net
Cw1 rstb 0 {cwire}
Cw2 t3 0 {cwire}
Cw3 nor12 0 {cwire}
Cw4 nra 0 {cwire}
Cw5 q3 0 {cwire}
Cw6 q5 0 {cwire}
Cw7 y 0 {cwire}
Cw8 ya1 0 {cwire}
Cw9 ya2 0 {cwire}
Cw10 yb0 0 {cwire}
Cw11 yb1 0 {cwire}
Cw12 yb2 0 {cwire}
Cw13 yb3 0 {cwire}
Cw14 yb4 0 {cwire}
Cw30 pa 0 {cwire}
Cw31 pa1 0 {cwire}
Cw32 pb1 0 {cwire}
Cw33 pb2 0 {cwire}
Cw34 pb3 0 {cwire}
Cw35 pb4 0 {cwire}
Cw36 n11 0 {cwire}
Cw37 n21 0 {cwire}
Cw38 f1a 0 {cwire}
Cw39 f1b 0 {cwire}
Cw40 f1c 0 {cwire}
Cw41 f1d 0 {cwire}
Cw15 s31 0 {cwire}
Cw16 s32 0 {cwire}
Cw17 s33 0 {cwire}
Cw18 s34 0 {cwire}
Cw19 s35 0 {cwire}
Cw20 s36 0 {cwire}
Cw21 ckb 0 {cwire}
Cw22 q1 0 {cwire}
Cw23 q1b 0 {cwire}
Cw24 wp1 0 {cwire}
Cw25 wn1 0 {cwire}
Cw26 vp1 0 {cwire}
Cw27 vn1 0 {cwire}
Cw28 out 0 {cwire}
Cw29 outb 0 {cwire}
.ends lartic_divp
