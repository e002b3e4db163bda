* lartic_divp: TSPC programmable divider, M = 6..12, near-50 % duty, out/outb skew-matched.
*
* Ports:
*   vdd vss      tile supply and ground
*   clk          input, lartic_div2's q: 1.5..3.0 GHz, full swing
*   rst          1 = reset: the ring's nodes are set to the all-zero state at once (weak
*                asynchronous set) and zeros shift in (synchronous), so the state is known
*                with or without a clock; out follows to 0 at the next clk low phase (with
*                the clock stopped, out keeps its last level until the clock runs).
*   m0..m3       ratio M, binary, LSB first, 6..12; changed only while rst is high
*   out outb     M-periodic output, high for floor(M/2) of the M input periods, and its
*                complement, both from one static latch (design review R8)
*
* How it works:
*  - A twisted-ring (Johnson) counter of six TSPC flip-flops F1..F6. With k = ceil(M/2),
*    the feedback is D1 = !Qk for even M (2k states) and D1 = !(Qk | Qk-1) for odd M (one
*    state skipped, 2k-1 states). Q1 is then high for floor(M/2) of M periods.
*    D1 = !(t3.Q3 + t4.Q4 + t5.Q5 + t6.Q6) in one AOI gate; the taps t3..t6 are decoded
*    statically from m:  t3: M in {6,7}  t4: {7,8,9}  t5: {9,10,11}  t6: {11,12}.
*  - A TSPC stage inverts (s3 = !D sampled), so the ring passes s3 nodes directly:
*    Q1 = !s3_1, Q2 = s3_2, Q3 = !s3_3, Q4 = s3_4, Q5 = !s3_5, Q6 = s3_6.
*  - rst enters F1's first stage: n1 = NAND(D1, rstb), i.e. D1 is forced 0 while rst is high.
*  - Output latch: cross-coupled inverters lo / lob, written while clk is LOW (ckb high) by
*    two equal nmos stacks from Q1 and !Q1 (inverters after s3_1), both stable by then. out and outb
*    are buffered from lob and lo by equal low-threshold inverters (strong n, weak p):
*    each switches early on its slowly regenerated rising input and late on its directly
*    pulled falling input, which centres the two output edges (skew).
* Timing: out changes at the falling edge of clk that follows the rising edge at which
* Q1 changes. After rst falls, the first rising clk edge that sees rstb high (edge 0)
* loads Q1 = 1; out rises at the falling clk edge half a period after edge 0 (plus the
* latch and buffer delay), i.e. 0.5 input period after edge 0, for every M.
*
* Sized for: every M at 3.0 GHz input at ss 0.665 V 125 C (bench margin to the highest
* dividing frequency), out/outb skew <= 3 ps, light load (the detector's 8-fin slvt gates).
* Flavour: lvt in the ring and output; static decoder at 1 fin (it never switches in use).

* lartic_divp_tspc: one plain TSPC stage of lartic_divp's ring (used only there):
* s3 = !d at the rising edge of clk. Positive-edge Yuan-Svensson 9T.
.subckt lartic_divp_tspc vdd vss clk d s3
Np1 a1 d vdd vdd pmos_lvt l=20n nfin=2             $ stage 1 p-latch, 2-stack p
Np2 n1 clk a1 vdd pmos_lvt l=20n nfin=2
Nn1 n1 d vss vss nmos_lvt l=20n nfin=1
Np3 n2 clk vdd vdd pmos_lvt l=20n nfin=1           $ stage 2 precharge
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=2             $ stage 2 evaluate
Nn3 a2 clk vss vss nmos_lvt l=20n nfin=2
Np4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2            $ stage 3 n-latch
Nn4 s3 n2 a3 vss nmos_lvt l=20n nfin=2
Nn5 a3 clk vss vss nmos_lvt l=20n nfin=2
Cw1 a1 0 {cwire}
Cw2 n1 0 {cwire}
Cw3 n2 0 {cwire}
Cw4 a2 0 {cwire}
Cw5 a3 0 {cwire}
.ends lartic_divp_tspc

.subckt lartic_divp vdd vss clk rst m0 m1 m2 m3 out outb

* ---- static control: rstb, tap decode (1 fin: switches only while rst is high) ----
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=1
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=1
Nm3p t3 m3 vdd vdd pmos_lvt l=20n nfin=1           $ t3 = !m3 (M = 6, 7)
Nm3n t3 m3 vss vss nmos_lvt l=20n nfin=1
* nor12 = NOR(m1, m2)
Nd1p1 d1a m1 vdd vdd pmos_lvt l=20n nfin=1
Nd1p2 nor12 m2 d1a vdd pmos_lvt l=20n nfin=1
Nd1n1 nor12 m1 vss vss nmos_lvt l=20n nfin=1
Nd1n2 nor12 m2 vss vss nmos_lvt l=20n nfin=1
* ta = NAND(t3, m0) (M = 7);  tb = NAND(m3, nor12) (M = 8, 9);  t4 = NAND(ta, tb)
Nd2p1 ta t3 vdd vdd pmos_lvt l=20n nfin=1
Nd2p2 ta m0 vdd vdd pmos_lvt l=20n nfin=1
Nd2n1 ta t3 d2a vss nmos_lvt l=20n nfin=1
Nd2n2 d2a m0 vss vss nmos_lvt l=20n nfin=1
Nd3p1 tb m3 vdd vdd pmos_lvt l=20n nfin=1
Nd3p2 tb nor12 vdd vdd pmos_lvt l=20n nfin=1
Nd3n1 tb m3 d3a vss nmos_lvt l=20n nfin=1
Nd3n2 d3a nor12 vss vss nmos_lvt l=20n nfin=1
Nd4p1 t4 ta vdd vdd pmos_lvt l=20n nfin=1
Nd4p2 t4 tb vdd vdd pmos_lvt l=20n nfin=1
Nd4n1 t4 ta d4a vss nmos_lvt l=20n nfin=1
Nd4n2 d4a tb vss vss nmos_lvt l=20n nfin=1
* nor01 = NOR(m0, m1);  t5 = NOR(t3, m2, nor01) = m3.!m2.(m0 + m1) (M = 9, 10, 11)
Nd5p1 d5a m0 vdd vdd pmos_lvt l=20n nfin=1
Nd5p2 nor01 m1 d5a vdd pmos_lvt l=20n nfin=1
Nd5n1 nor01 m0 vss vss nmos_lvt l=20n nfin=1
Nd5n2 nor01 m1 vss vss nmos_lvt l=20n nfin=1
Nd6p1 d6a t3 vdd vdd pmos_lvt l=20n nfin=1
Nd6p2 d6b m2 d6a vdd pmos_lvt l=20n nfin=1
Nd6p3 t5 nor01 d6b vdd pmos_lvt l=20n nfin=1
Nd6n1 t5 t3 vss vss nmos_lvt l=20n nfin=1
Nd6n2 t5 m2 vss vss nmos_lvt l=20n nfin=1
Nd6n3 t5 nor01 vss vss nmos_lvt l=20n nfin=1
* a21 = !(m2 + m1.m0);  t6 = NOR(t3, a21) = m3.(m2 + m1.m0) (M = 11, 12)
Nd7p1 d7a m2 vdd vdd pmos_lvt l=20n nfin=1
Nd7p2 a21 m1 d7a vdd pmos_lvt l=20n nfin=1
Nd7p3 a21 m0 d7a vdd pmos_lvt l=20n nfin=1
Nd7n1 a21 m2 vss vss nmos_lvt l=20n nfin=1
Nd7n2 a21 m1 d7b vss nmos_lvt l=20n nfin=1
Nd7n3 d7b m0 vss vss nmos_lvt l=20n nfin=1
Nd8p1 d8a t3 vdd vdd pmos_lvt l=20n nfin=1
Nd8p2 t6 a21 d8a vdd pmos_lvt l=20n nfin=1
Nd8n1 t6 t3 vss vss nmos_lvt l=20n nfin=1
Nd8n2 t6 a21 vss vss nmos_lvt l=20n nfin=1

* ---- feedback: y = D1 = !(t3.Q3 + t4.Q4 + t5.Q5 + t6.Q6); Q3, Q5 restored by inverters ----
Nq3p q3 s33 vdd vdd pmos_lvt l=20n nfin=1          $ Q3 = !s3_3: light load on the ring
Nq3n q3 s33 vss vss nmos_lvt l=20n nfin=1
Nq5p q5 s35 vdd vdd pmos_lvt l=20n nfin=1          $ Q5 = !s3_5
Nq5n q5 s35 vss vss nmos_lvt l=20n nfin=1
Nyp1 ya t3 vdd vdd pmos_lvt l=20n nfin=2           $ p side: four series pairs (4-stack):
Nyp2 ya q3 vdd vdd pmos_lvt l=20n nfin=2           $  2 fins each; a full input period
Nyp3 yb t4 ya vdd pmos_lvt l=20n nfin=2            $  (333 ps at 3 GHz) is available,
Nyp4 yb s34 ya vdd pmos_lvt l=20n nfin=2           $  the AOI needs < 80 ps at ss
Nyp5 yc t5 yb vdd pmos_lvt l=20n nfin=2
Nyp6 yc q5 yb vdd pmos_lvt l=20n nfin=2
Nyp7 y t6 yc vdd pmos_lvt l=20n nfin=2
Nyp8 y s36 yc vdd pmos_lvt l=20n nfin=2
Nyn1 y t3 yn3 vss nmos_lvt l=20n nfin=1            $ n side: four 2-stacks in parallel
Nyn2 yn3 q3 vss vss nmos_lvt l=20n nfin=1
Nyn3 y t4 yn4 vss nmos_lvt l=20n nfin=1
Nyn4 yn4 s34 vss vss nmos_lvt l=20n nfin=1
Nyn5 y t5 yn5 vss nmos_lvt l=20n nfin=1
Nyn6 yn5 q5 vss vss nmos_lvt l=20n nfin=1
Nyn7 y t6 yn6 vss nmos_lvt l=20n nfin=1
Nyn8 yn6 s36 vss vss nmos_lvt l=20n nfin=1

* ---- F1: TSPC flip-flop whose first stage is n1 = NAND(y, rstb) (reset gate) ----
Nf1p1 n11 y f1a vdd pmos_lvt l=20n nfin=2          $ NAND pull-up (parallel), then the clock
Nf1p2 n11 rstb f1a vdd pmos_lvt l=20n nfin=2       $  pmos: 2 fins charge n1 in half a period
Nf1p3 f1a clk vdd vdd pmos_lvt l=20n nfin=2
Nf1n1 n11 y f1b vss nmos_lvt l=20n nfin=2          $ 2-stack nmos, 2 fins
Nf1n2 f1b rstb vss vss nmos_lvt l=20n nfin=2
Nf1p4 n21 clk vdd vdd pmos_lvt l=20n nfin=1        $ stage 2: precharge
Nf1n3 n21 n11 f1c vss nmos_lvt l=20n nfin=2        $ stage 2: evaluate
Nf1n4 f1c clk vss vss nmos_lvt l=20n nfin=2
Nf1p5 s31 n21 vdd vdd pmos_lvt l=20n nfin=2        $ stage 3: s3_1 drives F2, q1 inverter and
Nf1n5 s31 n21 f1d vss nmos_lvt l=20n nfin=2        $  one output-latch stack
Nf1n6 f1d clk vss vss nmos_lvt l=20n nfin=2
Xf2 vdd vss clk s31 s32 lartic_divp_tspc
Xf3 vdd vss clk s32 s33 lartic_divp_tspc
Xf4 vdd vss clk s33 s34 lartic_divp_tspc
Xf5 vdd vss clk s34 s35 lartic_divp_tspc
Xf6 vdd vss clk s35 s36 lartic_divp_tspc
* asynchronous part of the reset: each s3 node is set to its all-zero-state level (s3_1, 3, 5
* high; s3_2, 4, 6 low). 1 fin: stage 3 (2 fins) overrides it while the zeros shift in, and
* it defines the nodes that float while clk is low, so the divider's state (and a DC
* operating point) is known with rst high even without a clock.
Nar1 s31 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar2 s32 rst vss vss nmos_lvt l=20n nfin=1
Nar3 s33 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar4 s34 rst vss vss nmos_lvt l=20n nfin=1
Nar5 s35 rstb vdd vdd pmos_lvt l=20n nfin=1
Nar6 s36 rst vss vss nmos_lvt l=20n nfin=1

* ---- output latch, written while clk is low ----
Nckp ckb clk vdd vdd pmos_lvt l=20n nfin=2         $ ckb gates both write stacks equally
Nckn ckb clk vss vss nmos_lvt l=20n nfin=2
Nq1p q1 s31 vdd vdd pmos_lvt l=20n nfin=1          $ Q1 = !s3_1, settled half a period
Nq1n q1 s31 vss vss nmos_lvt l=20n nfin=1          $  before the write; 3 gate delays
Nq4p q1b q1 vdd vdd pmos_lvt l=20n nfin=1          $  after clk rises, q1b 4: both later
Nq4n q1b q1 vss vss nmos_lvt l=20n nfin=1          $  than ckb falls (1), no early write
Nwa1 lob ckb wa vss nmos_lvt l=20n nfin=3          $ Q1 = 1: pull lob down (out high);
Nwa2 wa q1 vss vss nmos_lvt l=20n nfin=3           $  3 fins overpower the 1-fin latch p
Nwb1 lo ckb wb vss nmos_lvt l=20n nfin=3           $ Q1 = 0: pull lo down (out low);
Nwb2 wb q1b vss vss nmos_lvt l=20n nfin=3          $  the same stack, the same load
Nlp1 lo lob vdd vdd pmos_lvt l=20n nfin=1          $ cross-coupled pair: holds the state
Nln1 lo lob vss vss nmos_lvt l=20n nfin=1          $  statically; weak so writes are fast
Nlp2 lob lo vdd vdd pmos_lvt l=20n nfin=1
Nln2 lob lo vss vss nmos_lvt l=20n nfin=1
Nop out lob vdd vdd pmos_lvt l=20n nfin=2          $ output buffers, equal: low threshold
Non out lob vss vss nmos_lvt l=20n nfin=3          $  (n 3 : p 2) centres the edges
Nobp outb lo vdd vdd pmos_lvt l=20n nfin=2
Nobn outb lo vss vss nmos_lvt l=20n nfin=3

* wiring load, every local net
Cw1 rstb 0 {cwire}
Cw2 t3 0 {cwire}
Cw3 t4 0 {cwire}
Cw4 t5 0 {cwire}
Cw5 t6 0 {cwire}
Cw6 nor12 0 {cwire}
Cw7 nor01 0 {cwire}
Cw8 ta 0 {cwire}
Cw9 tb 0 {cwire}
Cw10 a21 0 {cwire}
Cw11 d1a 0 {cwire}
Cw12 d2a 0 {cwire}
Cw13 d3a 0 {cwire}
Cw14 d4a 0 {cwire}
Cw15 d5a 0 {cwire}
Cw16 d6a 0 {cwire}
Cw17 d6b 0 {cwire}
Cw18 d7a 0 {cwire}
Cw19 d7b 0 {cwire}
Cw20 d8a 0 {cwire}
Cw21 q3 0 {cwire}
Cw22 q5 0 {cwire}
Cw23 ya 0 {cwire}
Cw24 yb 0 {cwire}
Cw25 yc 0 {cwire}
Cw26 y 0 {cwire}
Cw27 yn3 0 {cwire}
Cw28 yn4 0 {cwire}
Cw29 yn5 0 {cwire}
Cw30 yn6 0 {cwire}
Cw31 f1a 0 {cwire}
Cw32 f1b 0 {cwire}
Cw33 n11 0 {cwire}
Cw34 n21 0 {cwire}
Cw35 f1c 0 {cwire}
Cw36 f1d 0 {cwire}
Cw37 s31 0 {cwire}
Cw38 s32 0 {cwire}
Cw39 s33 0 {cwire}
Cw40 s34 0 {cwire}
Cw41 s35 0 {cwire}
Cw42 s36 0 {cwire}
Cw43 ckb 0 {cwire}
Cw44 q1 0 {cwire}
Cw45 wa 0 {cwire}
Cw46 wb 0 {cwire}
Cw47 lo 0 {cwire}
Cw48 lob 0 {cwire}
Cw49 out 0 {cwire}
Cw50 outb 0 {cwire}
Cw51 q1b 0 {cwire}
.ends lartic_divp
