* lartic_bbpd: bang-bang phase detector. A StrongARM comparator clocked by ref samples
* the feedback level (d = divider out, db = outb, full swing, edges ~15..30 ps) through
* one inverter each (which centres its decision on the fb edge); two inverters restore
* its outputs and a NOR set-reset latch holds the decision through the reset phase, so
* the logic samples `early` with one flop on the next ref edge.
*   early = 1 when fb rose before ref (d high at ref's rising edge).
* Sized for (architecture, detector row): decision <= 150 ps after ref rises at every
* corner; offset <= 2 ps referred to the fb edge, 3 sigma of 15 mV threshold mismatch
* on every device; power <= 0.2 mW at 250 MHz. Measured: doc/blocks/bbpd.md, made by
* `python3 benches/bbpd.py --corner NAME`.
*
* Phases: ref low: xp, xn, p, n precharged to vdd, tail off, the NOR latch holds.
*         ref high: tail on, the input pair discharges p / n, the cross-coupled pair
*         regenerates; xn falls when d is high (early), xp falls when db is high (late).
* Mismatch: every device takes a threshold offset `delvtrand` from a parameter that
* defaults to 0 (the product); benches draw them from fixed seeds.
*
* Ports: vdd vss  tile supply
*        ref      250 MHz reference, full swing (clock)
*        d db     feedback level, divider out / outb, full swing
*        early    decision, held from just after ref rises to the next ref rise
.subckt lartic_bbpd vdd vss ref d db early
+ dvh1=0 dvh2=0 dvb1n=0 dvb1p=0 dvb2n=0 dvb2p=0 dvt=0 dvin1=0 dvin2=0 dvln1=0 dvln2=0 dvlp1=0 dvlp2=0 dvr1=0 dvr2=0 dvr3=0 dvr4=0
+ dvi1n=0 dvi1p=0 dvi2n=0 dvi2p=0 dvs1=0 dvs2=0 dvs3=0 dvs4=0 dvq1=0 dvq2=0 dvq3=0 dvq4=0

* ---- input inverters, sides swapped: the pair sees fb one gate delay late ----
* Without them the decision flips with fb about 5 ps late (the StrongARM samples a few
* ps after ref's mid-swing, as its pair keeps integrating the moving fb). One inverter
* on each of d and db delays fb by about as much and tracks it over corners: the flip
* is within 2 ps of the fb edge at every corner (doc/blocks/bbpd.md). They also
* sharpen the edge at the pair and keep the pair's kickback off the divider.
Nb1n di   db  vss  vss nmos_lvt  l=20n nfin=1 delvtrand={dvb1n} $ di = not db, drives the d side of the pair; 1 lvt fin into the pair's 8:
Nb1p di   db  vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvb1p} $ 1 fin, not 2: 0.5 ps more delay, the flip nearer the fb edge
Nb2n dbi  d   vss  vss nmos_lvt  l=20n nfin=1 delvtrand={dvb2n} $ dbi = not d, mirror
Nb2p dbi  d   vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvb2p}

* ---- StrongARM ----
Nt   tail ref vss  vss nmos_lvt  l=20n nfin=6 delvtrand={dvt}   $ tail: full-swing ref, wide so the pair limits; its Vth moves the sampling instant (15 mV / ref slew)
Nin1 p    di  tail vss nmos_slvt l=20n nfin=8 delvtrand={dvin1} $ input pair: slvt so it conducts well at the fb crossing (vdd/2); wide so its gain refers the latch's mismatch down
Nin2 n    dbi tail vss nmos_slvt l=20n nfin=8 delvtrand={dvin2} $ input pair, db side (the divider sees only 2 inverter gates, 1 fin each)
Nln1 xn   xp  p    vss nmos_lvt  l=20n nfin=2 delvtrand={dvln1} $ latch nmos, d side: small against the pair (its offset divides by the pair's gain)
Nln2 xp   xn  n    vss nmos_lvt  l=20n nfin=2 delvtrand={dvln2} $ latch nmos, db side
Nlp1 xn   xp  vdd  vdd pmos_lvt  l=20n nfin=2 delvtrand={dvlp1} $ latch pmos: regeneration to full swing, holds the decision statically
Nlp2 xp   xn  vdd  vdd pmos_lvt  l=20n nfin=2 delvtrand={dvlp2} $ latch pmos
* hold: without it a late decision left xp at ~0.27 V (db falls after the decision and
* turns Nin2 off), and the rising d then overturned it 100..450 ps later near the flip.
Nh1  n    rn  tail vss nmos_lvt  l=20n nfin=1 delvtrand={dvh1}  $ once xp has fallen (rn high) pulls n, so xp, to the tail; 1 fin: only holds
Nh2  p    sn  tail vss nmos_lvt  l=20n nfin=1 delvtrand={dvh2}  $ mirror; gated by sn / rn, off while the pair integrates: no gain or offset lost
Nr1  xn   ref vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvr1}  $ output precharge: 1 fin restores xn well inside 2 ns of reset
Nr2  xp   ref vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvr2}  $ output precharge
Nr3  p    ref vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvr3}  $ pair-drain precharge: no memory of the last decision on p
Nr4  n    ref vdd  vdd pmos_lvt  l=20n nfin=1 delvtrand={dvr4}  $ pair-drain precharge

* ---- output inverters: the same state-independent load on xn and xp ----
Ni1n sn   xn  vss  vss nmos_lvt  l=20n nfin=1 delvtrand={dvi1n} $ minimum: light load on xn, drives one NOR input
Ni1p sn   xn  vdd  vdd pmos_lvt  l=20n nfin=2 delvtrand={dvi1p} $ 2 fins: sn rises (the set edge) as fast as it falls
Ni2n rn   xp  vss  vss nmos_lvt  l=20n nfin=1 delvtrand={dvi2n} $ mirror of the sn inverter
Ni2p rn   xp  vdd  vdd pmos_lvt  l=20n nfin=2 delvtrand={dvi2p}

* ---- NOR set-reset latch: sn sets early, rn resets it; both low in reset: hold ----
* early = NOR(rn, eb), eb = NOR(sn, early). The input's pmos is in each series stack,
* so a set or reset never fights the feedback leg.
Ns1  eb    sn  vss  vss nmos_lvt  l=20n nfin=2 delvtrand={dvs1} $ sn pulls eb down: 2 fins, the first half of the set edge
Nq1  eb    early vss vss nmos_lvt l=20n nfin=1 delvtrand={dvq1} $ feedback leg: only holds the state
Ns2  sa    sn  vdd  vdd pmos_lvt  l=20n nfin=3 delvtrand={dvs2} $ series pmos pair, 3 fins each: rises with the nmos' 2
Nq2  eb    early sa vdd pmos_lvt  l=20n nfin=3 delvtrand={dvq2}
Ns3  early rn  vss  vss nmos_lvt  l=20n nfin=2 delvtrand={dvs3} $ rn pulls early down, mirror of the sn side
Nq3  early eb  vss  vss nmos_lvt  l=20n nfin=1 delvtrand={dvq3}
Ns4  sb    rn  vdd  vdd pmos_lvt  l=20n nfin=3 delvtrand={dvs4} $ series pmos: drives early (one flop of the logic) up
Nq4  early eb  sb   vdd pmos_lvt  l=20n nfin=3 delvtrand={dvq4}

* wiring load, every local net
Cw1 tail  0 {cwire}
Cw12 di   0 {cwire}
Cw13 dbi  0 {cwire}
Cw2 p     0 {cwire}
Cw3 n     0 {cwire}
Cw4 xn    0 {cwire}
Cw5 xp    0 {cwire}
Cw6 sn    0 {cwire}
Cw7 rn    0 {cwire}
Cw8 sa    0 {cwire}
Cw9 sb    0 {cwire}
Cw10 eb   0 {cwire}
Cw11 early 0 {cwire}
.ends lartic_bbpd
