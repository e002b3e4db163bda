* lartic_div2: TSPC divide-by-2 with a glitch-free clock enable and a reset.
*
* Ports:
*   vdd vss  tile supply (0.7 V) and ground
*   clk      input clock, full swing to vdd (the buffer's tap, 3..6 GHz; 8 GHz at ss held)
*   en       1 = divide; 0 = hold the state (monitor). Tied high in the feedback path
*   rst      1 = q forced to 0 (asynchronous); the clock is gated off while rst is high
*   q qb     output, clk/2, and its complement (qb = !s3, one inverter before q: not
*            skew-matched, for light loads only; both unused in the top)
*
* How it works:
*  - Clock gate: en and rst are combined (x = NAND(en, not rst), run when x = 0) and held
*    in a C2MOS latch that is transparent only while clk is low, so gclk = clk AND run
*    never loses part of a high pulse once it has begun (no runt edge into the TSPC).
*    When en or rst stops the clock, gclk stops LOW.
*  - TSPC flip-flop (Yuan-Svensson 9T): p-latch n1, precharged n-stage n2, n-latch s3.
*    s3 is !D sampled at the rising edge of gclk; D = s3, so s3 toggles each edge.
*  - With gclk stopped low, s3 is the only dynamic node (n1 and n2 are driven); a weak
*    keeper (kinv, back from qb to s3) makes the held state static for any read window.
*  - rst pulls s3 low directly; with the clock gated off there is no fight.
* First rising edge of q after rst falls: at the first rising edge of clk that sees the
* latch opened (clk low phase after rst falls), plus the clk-to-q delay.
*
* Sized for: toggling to 8 GHz at ss 0.665 V 125 C with 0.15 fF on each net; q drives
* lartic_divp's clock (about 30 gate fins). Measured: doc/blocks/dividers.md.
* Device flavour: lvt throughout (speed at ss; the held state is kept statically).

.subckt lartic_div2 vdd vss clk en rst q qb

* ---- clock gate (ICG) ----
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=1        $ rst inverter: static control, min size
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=1
Nxp1 x en vdd vdd pmos_lvt l=20n nfin=1            $ x = NAND(en, rstb): control, min size
Nxp2 x rstb vdd vdd pmos_lvt l=20n nfin=1
Nxn1 x en xm vss nmos_lvt l=20n nfin=1
Nxn2 xm rstb vss vss nmos_lvt l=20n nfin=1
Nckp ckb clk vdd vdd pmos_lvt l=20n nfin=1         $ clkb only clocks the latch's n side
Nckn ckb clk vss vss nmos_lvt l=20n nfin=1
Nlp1 lp x vdd vdd pmos_lvt l=20n nfin=1            $ C2MOS latch, open while clk low:
Nlp2 run clk lp vdd pmos_lvt l=20n nfin=1          $  run = !x, held while clk high
Nln2 run ckb ln vss nmos_lvt l=20n nfin=1
Nln1 ln x vss vss nmos_lvt l=20n nfin=1
Ngp1 gclkb clk vdd vdd pmos_lvt l=20n nfin=2       $ gclkb = NAND(clk, run): in the clock
Ngp2 gclkb run vdd vdd pmos_lvt l=20n nfin=2       $  path, sized to pass 62 ps pulses at ss
Ngn1 gclkb clk gm vss nmos_lvt l=20n nfin=3        $ 2-stack n: 3 fins to match the p side
Ngn2 gm run vss vss nmos_lvt l=20n nfin=3
Ngip gclk gclkb vdd vdd pmos_lvt l=20n nfin=3      $ gclk drives 4 TSPC clock gates (7 fins)
Ngin gclk gclkb vss vss nmos_lvt l=20n nfin=3

* ---- TSPC flip-flop, D = s3 ----
Np1 a1 s3 vdd vdd pmos_lvt l=20n nfin=2            $ stage 1 p-latch: n1 = !D while gclk low;
Np2 n1 gclk a1 vdd pmos_lvt l=20n nfin=2           $  2-stack p charges n1 in half a period
Nn1 n1 s3 vss vss nmos_lvt l=20n nfin=1            $  n side only discharges n1: 1 fin
Np3 n2 gclk vdd vdd pmos_lvt l=20n nfin=1          $ stage 2 precharge: half a period to charge
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=2             $ stage 2 evaluate: sets the edge's speed
Nn3 a2 gclk vss vss nmos_lvt l=20n nfin=2
Np4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2            $ stage 3 n-latch: drives s3 and its load
Nn4 s3 n2 a3 vss nmos_lvt l=20n nfin=2             $  (D of stage 1, qb inverter, keeper)
Nn5 a3 gclk vss vss nmos_lvt l=20n nfin=2
Nrs s3 rst vss vss nmos_lvt l=20n nfin=2           $ reset: s3 low, the clock being gated off

* ---- keeper and outputs ----
Nqip qb s3 vdd vdd pmos_lvt l=20n nfin=1           $ qb = !s3 (= !q): small, s3 is the critical
Nqin qb s3 vss vss nmos_lvt l=20n nfin=1           $  node; drives keeper, q buffer, qb port
Nkp s3 qb vdd vdd pmos_lvt l=40n nfin=1            $ keeper: 2x length, 1 fin, so stage 3
Nkn s3 qb vss vss nmos_lvt l=40n nfin=1            $  overrides it; holds s3 while stopped
Nqp q qb vdd vdd pmos_lvt l=20n nfin=3             $ q = s3: drives divp's clock tree
Nqn q qb vss vss nmos_lvt l=20n nfin=3

* wiring load, every local net
Cw1 rstb 0 {cwire}
Cw2 x 0 {cwire}
Cw3 xm 0 {cwire}
Cw4 ckb 0 {cwire}
Cw5 lp 0 {cwire}
Cw6 ln 0 {cwire}
Cw7 run 0 {cwire}
Cw8 gclkb 0 {cwire}
Cw9 gm 0 {cwire}
Cw10 gclk 0 {cwire}
Cw11 a1 0 {cwire}
Cw12 n1 0 {cwire}
Cw13 n2 0 {cwire}
Cw14 a2 0 {cwire}
Cw15 s3 0 {cwire}
Cw16 a3 0 {cwire}
Cw18 q 0 {cwire}
Cw19 qb 0 {cwire}
.ends lartic_div2
