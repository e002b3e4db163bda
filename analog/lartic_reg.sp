* lartic_reg: flipped-voltage-follower (FVF) regulator for the Lartic ring DCO.
*
* Reference: a resistive divider of the tile supply with four taps, vtap = vdd*(0.72 +
* 0.04*vtrim), picked by a 2-level PMOS mux, shifted down by one source-gate drop of a
* replica of the FVF's follower (M3), then RC-filtered (R_f, C_f) onto vset, the follower's
* gate. The FVF adds the same drop back (M1 matched to M3 in current density), so
* vreg = vset + Vsg(M1) = vtap - Vsg(M3) + Vsg(M1) ~= vtap.
* byp high: a PMOS switch shorts R_f, so vset follows a tap change in tens of ns (the
* sequencer holds byp high from en until the tap is final and after every tap change).
* en low: the divider, the bias and the pass device are off and vreg is pulled to vss.
*
* Sized for (architecture, lartic_reg row; design review R10):
*   tau_ref = R_f*C_f = 3.8 MOhm * 2.15 pF = 8.17 us nominal, 5.23 us with both at -20 %
*     (>= 5 us), 11.8 us with both at +20 %.
*   DCO load 0.1..1 mA at 0.50..0.60 V; pass device sized for 1 mA with 86 mV across it
*     (ss, 125 C, vdd trough 0.645 V, top tap).
*   Not met (docs/blocks/reg.md): PSRR at 100 MHz is ~12.5 dB at ss against 33 dB: with
*     < 0.1 V across it the pass device's gds is about its gm, and the one-stage FVF loop
*     gain (~4) cannot make up the rest.
*   Own current: divider 28 uA, bias 4 + 4 + 4 uA, FVF 32 uA: ~ 50 uW at tt (<= 0.3 mW).
*   Passives: 3.924 MOhm and 5.15 pF in all (ideal, scaled by res_scale and cap_scale).
* Measured: docs/blocks/reg.md, made by `python3 benches/reg.py`.
*
* Ports:
*   vdd vss   tile supply and ground
*   en        enable, vdd level; low: reference and bias off, vreg pulled to vss
*   byp       reference-filter bypass, vdd level; high: R_f shorted (tap settling)
*   vtrim0/1  tap select, LSB first: vreg = vdd*(0.72 + 0.04*vtrim)
*   vreg      regulated DCO supply
.subckt lartic_reg vdd vss en byp vtrim0 vtrim1 vreg

* ---- control inverters (vdd level, minimum: they drive only switch gates) ----
Nien enb en vss vss nmos_lvt l=20n nfin=2
Nien_p enb en vdd vdd pmos_lvt l=20n nfin=2
Nib bypb byp vss vss nmos_lvt l=20n nfin=2      $ bypb = NOR(byp, enb): R_f is also
Nib2 bypb enb vss vss nmos_lvt l=20n nfin=2     $ shorted while en is low, so vset is held
Nib_p bypb byp nib vdd pmos_lvt l=20n nfin=4    $ at vdd and the follower M1 is off
Nib2_p nib enb vdd vdd pmos_lvt l=20n nfin=4
Ni0 t0b vtrim0 vss vss nmos_lvt l=20n nfin=2
Ni0_p t0b vtrim0 vdd vdd pmos_lvt l=20n nfin=2
Ni1 t1b vtrim1 vss vss nmos_lvt l=20n nfin=2
Ni1_p t1b vtrim1 vdd vdd pmos_lvt l=20n nfin=2
* (every FinFET instance name starts with N: the kit's OSDI models need it)

* ---- divider: header switch, then 24 kOhm from vtop to vss, taps at 0.72..0.84 ----
Nhdr vtop enb vdd vdd pmos_lvt l=20n nfin=96   $ en switch; ~0.1 kOhm: 28 uA drops ~3 mV, trimmed out of Rd4
Rd0 tap0 vss  {17.28k*res_scale}               $ 0.72 of 24 kOhm
Rd1 tap1 tap0 {0.96k*res_scale}                $ 0.04 of 24 kOhm a tap step
Rd2 tap2 tap1 {0.96k*res_scale}
Rd3 tap3 tap2 {0.96k*res_scale}
Rd4 vtop tap3 {3.74k*res_scale}                $ 0.16 of 24 kOhm less the header's ~0.1 kOhm
* 24 kOhm: 28 uA (20 uW) keeps the tap's source resistance near 4 kOhm for byp settling

* ---- tap mux: two levels of PMOS switches (taps sit at 0.48..0.62 V, PMOS passes them) ----
Nm0 m01 vtrim0 tap0 vdd pmos_lvt l=20n nfin=8  $ vtrim0 = 0: tap0
Nm1 m01 t0b    tap1 vdd pmos_lvt l=20n nfin=8  $ vtrim0 = 1: tap1
Nm2 m23 vtrim0 tap2 vdd pmos_lvt l=20n nfin=8
Nm3 m23 t0b    tap3 vdd pmos_lvt l=20n nfin=8
Nm4 vtap vtrim1 m01 vdd pmos_lvt l=20n nfin=8  $ vtrim1 = 0: taps 0, 1
Nm5 vtap t1b    m23 vdd pmos_lvt l=20n nfin=8  $ vtrim1 = 1: taps 2, 3
* nfin = 8: ~1 kOhm a switch at Vsg = 0.48 V (ss), so the replica's 4 uA drops little

* ---- bias: 4 uA from the switched divider top (off with en) ----
Rb vtop nb {100k*res_scale}                    $ (0.7 - 0.3) V / 100 kOhm = 4 uA
Nb nb nb vss vss nmos_lvt l=40n nfin=2         $ 2x min length: mirror accuracy
Nbp pd nb vss vss nmos_lvt l=40n nfin=2        $ 4 uA into the PMOS diode
Npd pd pd vdd vdd pmos_lvt l=40n nfin=2        $ PMOS bias; floats to vdd when en is low

* ---- replica level shift: vsh = vtap - Vsg(M3) at 1 uA a fin, as M1 ----
Nps vtap pd vdd vdd pmos_lvt l=40n nfin=2      $ pushes M3's 4 uA into vtap: the taps see ~0 load
N3 vsh vsh vtap vdd pmos_slvt l=20n nfin=4     $ replica of M1: 4 fins at 4 uA = M1's 1 uA a fin
N3s vsh nb vss vss nmos_lvt l=40n nfin=2       $ 4 uA sink, mirror of Nb
Nsu vsh en vdd vdd pmos_lvt l=20n nfin=4        $ en low: vsh and (through byp) vset to vdd: M1 off

* ---- reference filter and bypass ----
Rf vset vsh {3.8meg*res_scale}                 $ tau_ref = 8.17 us nominal with Cf
Cf vset vss {2.15p*cap_scale}
Nbyp vset bypb vsh vdd pmos_lvt l=20n nfin=4   $ byp: shorts Rf; ~2 kOhm, tau ~ 30 ns with 1/gm(M3)

* ---- FVF core ----
N1 x vset vreg vdd pmos_slvt l=20n nfin=32     $ follower: 32 uA at 1 uA a fin, as M3
N1s x nb vss vss nmos_lvt l=40n nfin=16        $ 8 x bias = 32 uA; long: high impedance at x
Np vreg x vdd vdd pmos_slvt l=20n nfin=192     $ pass: 1 mA at Vsd = 86 mV with Vsg ~ 0.47 V (ss);
*                                                 smaller would starve M1's Vsd = vreg - x at low taps
Cout vreg vss {3p*cap_scale}                   $ output decoupling: DCO current pulses, PSRR
Nxu x en vdd vdd pmos_lvt l=20n nfin=4         $ en low: pass device off
Nrd vreg enb vss vss nmos_lvt l=20n nfin=8     $ en low: vreg to vss

* ---- wiring load, every local net ----
Cw1 enb  vss {cwire}
Cw2 bypb vss {cwire}
Cw3 t0b  vss {cwire}
Cw4 t1b  vss {cwire}
Cw5 vtop vss {cwire}
Cw6 tap0 vss {cwire}
Cw7 tap1 vss {cwire}
Cw8 tap2 vss {cwire}
Cw9 tap3 vss {cwire}
Cw10 m01 vss {cwire}
Cw11 m23 vss {cwire}
Cw12 vtap vss {cwire}
Cw13 nb vss {cwire}
Cw14 pd vss {cwire}
Cw15 vsh vss {cwire}
Cw16 vset vss {cwire}
Cw18 nib vss {cwire}
Cw17 x vss {cwire}
.ends lartic_reg
