* lartic_buf: DCO output buffer. The ring node (swing 0..vreg) enters a small inverter on
*   vreg, is AC-coupled into a self-biased inverter on vdd (level restore and duty
*   correction in one), then a two-stage taper drives the 20 fF clock root on `out`.
*   `tap` is a separate full-swing (vdd) copy for the feedback and monitor dividers.
* Ports: vreg vdd vss in out tap.
* Sized for (architecture, buffer row): duty error at out <= 5 %, <= 1.5 mW, <= 3 ps pp
*   of the supply-jitter share, at 3.0..6.0 GHz into 20 fF.
* Why AC coupling: the ring swings to vreg (0.48..0.62 V) while vdd is 0.665..0.735 V;
*   an inverter on vdd fed 0..vreg keeps its pmos half on and slices the edge off-centre.
*   The self-biased inverter sits at its own trip point, so the slicing level follows
*   the edge's middle at every corner, and its feedback resistor pulls the output's mean
*   to the trip point, which holds the duty near 50 %.
* Measured figures: doc/blocks/dco.md (made by benches/dco.py).
.subckt lartic_buf vreg vdd vss in out tap
* stage 1 on vreg: 4 fins load the ring node by ~0.3 fF against ~100 fF
Nna a in vss vss nmos_slvt l=20n nfin=4
Npa a in vreg vreg pmos_slvt l=20n nfin=4
* coupling cap 8 fF against ~1 fF at b: the swing at b keeps ~90 % of a's swing
Cc a b {8f*cap_scale}
* feedback 100 kOhm: tau = R*(Cc+Cb) ~ 1 ns, > 6 periods at 3 GHz (droop < 3 % of the
* swing in a half period), settles in ~5 ns after start
Rf b c {100k*res_scale}
* stage 2 on vdd, self-biased at its trip point; rvt p against slvt n would move the
* trip point, so both slvt and equal fins (ASAP7 p and n drive match)
Nnb c b vss vss nmos_slvt l=20n nfin=4
Npb c b vdd vdd pmos_slvt l=20n nfin=4
* stage 3: fan-out 3
Nnc d c vss vss nmos_slvt l=20n nfin=12
Npc d c vdd vdd pmos_slvt l=20n nfin=12
* stage 4: drives the 20 fF root; 36 fins give ~12 ps edges at 0.665 V (ss)
Nnd out d vss vss nmos_slvt l=20n nfin=36
Npd out d vdd vdd pmos_slvt l=20n nfin=36
* tap: from d, full swing for the dividers' TSPC clock inputs (a few fF)
Nnt tap d vss vss nmos_slvt l=20n nfin=6
Npt tap d vdd vdd pmos_slvt l=20n nfin=6
* wiring load on every local net
Cwa a 0 {cwire}
Cwb b 0 {cwire}
Cwc c 0 {cwire}
Cwd d 0 {cwire}
.ends lartic_buf
