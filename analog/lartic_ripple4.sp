* lartic_ripple4: 4-bit TSPC ripple counter

* one bit: s3 toggles at each rising edge of ck; q = !s3
.subckt lartic_ripple4_bit vdd vss ck clr s3 q

* stage 1: n1 = !s3 while ck low
Np1 a1 s3 vdd vdd pmos_lvt l=20n nfin=2            $ 2-stack charges n1 in half a period
Np2 n1 ck a1 vdd pmos_rvt l=20n nfin=2             $  rvt: less leakage
Nn1 n1 s3 vss vss nmos_lvt l=20n nfin=1            $ only discharges n1: 1 fin

* hold n1 low while ck is high: keeper from its own inverter, so nothing races it
Ni1p n1b n1 vdd vdd pmos_lvt l=20n nfin=1          $ light load: n1b follows n1 at once
Ni1n n1b n1 vss vss nmos_lvt l=20n nfin=1
Nk1 n1 n1b h1 vss nmos_rvt l=40n nfin=1            $ weak: rvt, 2x length
Nk1c h1 ck vss vss nmos_lvt l=20n nfin=1           $ at the bottom: no charge sharing onto n1

* stage 2: n2 precharged while ck low, !n1 while ck high
Np3 n2 ck vdd vdd pmos_rvt l=20n nfin=1            $ half a period to charge; rvt: less leakage
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=2             $ evaluate: sets the edge's speed
Nn3 a2 ck vss vss nmos_lvt l=20n nfin=2

* hold n2 while ck is high: keeper from its own inverter, not from the slower s3
Ni2p n2b n2 vdd vdd pmos_lvt l=20n nfin=1          $ light load: n2b follows n2 at once
Ni2n n2b n2 vss vss nmos_lvt l=20n nfin=1
Nkh n2 n2b vdd vdd pmos_rvt l=40n nfin=1           $ weak (rvt, 2x length): loses to N2 and N3
Nkl n2 n2b a2 vss nmos_rvt l=40n nfin=1            $ through N3: off while the precharge runs

* stage 3: s3 = !n2 while ck high
Np4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2            $ drives s3 and the next bit's clock
Nn4 s3 n2 a3 vss nmos_lvt l=20n nfin=2
Nn5 a3 ck vss vss nmos_lvt l=20n nfin=2

* clear: n2 low, so P4 sets s3 high in either clock phase
Ncl n2 clr vss vss nmos_lvt l=20n nfin=2           $ overrides the 1-fin precharge

* output and s3 keeper
Nqp q s3 vdd vdd pmos_lvt l=20n nfin=1             $ q = !s3: the port and the keeper's input
Nqn q s3 vss vss nmos_lvt l=20n nfin=1
Nkp s3 q vdd vdd pmos_rvt l=40n nfin=1             $ weak (2x length, rvt): stage 3 and
Nkn s3 q vss vss nmos_rvt l=40n nfin=1             $  the clear override it

Cw1 a1 0 {cwire}
Cw2 n1 0 {cwire}
Cw3 n2 0 {cwire}
Cw4 a2 0 {cwire}
Cw5 a3 0 {cwire}
Cw6 h1 0 {cwire}
Cw7 n1b 0 {cwire}
Cw8 n2b 0 {cwire}
.ends lartic_ripple4_bit

.subckt lartic_ripple4 vdd vss clk clr q0 q1 q2 q3

* each bit's s3 clocks the next: it counts up on q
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
