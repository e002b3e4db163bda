* lartic_reg: cascoded flipped-voltage-follower (FVF) regulator for the Lartic ring DCO.
*
* Reference: a resistive divider of the tile supply with four taps, vtap = vdd*(0.72 +
* 0.04*vtrim), picked by a 2-level PMOS mux, shifted down by one source-gate drop of M3, a
* replica of the FVF's sensing device M1 at the same current a fin, then RC-filtered (R_f,
* C_f) onto vset. The FVF adds the drop back: vreg = vtap - Vsg(M3) + Vsg(M1) ~= vtap.
* FVF core: M1 (gate vset, source vreg) senses vreg; its current is fixed by the sink at x,
*   so x moves with gm1*r_x*(vreg - vset - Vsg1). x drives the pass gate g through a PMOS
*   source follower Mf (level shift: x sits a Vsg below g, which gives M1 and the sink room
*   while the pass device runs in weak inversion), and g sets the pass device Mp's current.
* Why cascodes (M1c, N1d): with 0.1 V across it, even a weak-inversion pass device has
*   gds ~ 0.14 gm, so to hold vreg still the gate g must follow a vdd ripple by about
*   1 + gds/gm ~ 1.14 of it; the error left on vreg is that over the gain at x. The plain
*   FVF's gm1*r_x (~17) gave 23.6 dB at 100 MHz; cascodes at x, with M1 at 0.25 uA a fin,
*   raise it about fivefold.
*   M1c shares M1's gate: M1 is rvt, M1c slvt, so the threshold difference (~0.13 V) is
*   M1's Vsd with no extra bias; N1d shares N1s's gate the same way (slvt over lvt).
* Why Ccx + Rz to vdd: the cascoded loop has three poles (x, g, vreg) and oscillated at
*   1.7 GHz; Ccx makes x dominant and, being tied to vdd, makes x and so g follow a vdd
*   ripple (feed-forward); Rz's zero restores phase margin at tt and ff.
* Bias: 4 uA from the switched divider top through R_b; the copies that set the FVF's
*   currents reach the sink and the follower's source through RC filters (R_bf, C_bf),
*   since a bias that moves with vdd moves M1's current and so vreg, which no loop removes.
* byp high: a PMOS switch shorts R_f, so vset follows a tap change in about 0.5 us (the
*   sequencer holds byp high from en until the tap is final and after every tap change).
* en low: the divider, the bias, the follower and the pass device are off, the FVF's nodes
*   (pd, x, y, z, g) are pulled to a rail rather than left to leakage, vreg to vss.
*
* Sized for (architecture, lartic_reg row; design review R10):
*   tau_ref = R_f*C_f = 3.8 MOhm * 2.15 pF = 8.17 us nominal, 5.23 us with both at -20 %
*     (>= 5 us), 11.8 us with both at +20 %.
*   DCO load 0.5..1.5 mA at 0.48..0.62 V (measured 0.54..0.59 mA at ss, 0.5586 V, band 0 and
*     32); pass device in weak inversion at ss with 86..100 mV across it.
*   PSRR >= 33 dB at 100 MHz at ss at the vdd trough with the DCO load: measured 33.7 dB
*     (transient, real DCO, band 0 and 32); the margin is thin (0.7 dB). Headroom there
*     is 0.097 V against 0.1 V with the 0.84 top tap (doc/blocks/reg.md).
*   Own current: divider 28 uA, bias 4 + 4 + 4 uA, sink 64 uA, follower 64 uA: 0.11 mW at tt,
*     0.15 mW at ff (<= 0.3 mW).
*   Passives: 4.326 MOhm and 6.25 pF in all (ideal, scaled by res_scale and cap_scale).
* Measured: doc/blocks/reg.md, made by `python3 benches/reg.py`.
*
* Ports:
*   vdd vss   tile supply and ground
*   en        enable, vdd level; low: reference, bias and pass device off, vreg pulled to vss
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
Npd pd pd vdd vdd pmos_lvt l=40n nfin=2        $ PMOS bias, 4 uA
Npu pd en vdd vdd pmos_lvt l=20n nfin=2        $ en low: pd to vdd (the PMOS copies off)
Rbf nb nbf {200k*res_scale}                    $ sink-gate filter: 1/(2 pi R C) = 1.6 MHz,
Cbf nbf vss {0.5p*cap_scale}                   $   so a 100 MHz ripple on the bias is 60x down
Rpf pd pdf {200k*res_scale}                    $ follower-source filter, to vdd: the copy
Cpf pdf vdd {0.5p*cap_scale}                   $   holds its Vsg as vdd moves

* ---- replica level shift: vsh = vtap - Vsg(M3) at 0.25 uA a fin, as M1 ----
Nps vtap pd vdd vdd pmos_lvt l=40n nfin=2      $ pushes M3's 4 uA into vtap: the taps see ~0 load
N3 vsh vsh vtap vtap pmos_rvt l=20n nfin=16    $ replica of M1: 16 fins at 4 uA = M1's 0.25 uA a fin
N3s vsh nb vss vss nmos_lvt l=40n nfin=2       $ 4 uA sink, mirror of Nb
Nsu vsh en vdd vdd pmos_lvt l=20n nfin=4       $ en low: vsh and (through byp) vset to vdd: M1 off

* ---- reference filter and bypass ----
Rf vset vsh {3.8meg*res_scale}                 $ tau_ref = 8.17 us nominal with Cf
Cf vset vss {2.15p*cap_scale}
Nbyp vset bypb vsh vdd pmos_lvt l=20n nfin=4   $ byp: shorts Rf

* ---- FVF core ----
N1 y vset vreg vreg pmos_rvt l=20n nfin=256    $ senses vreg; 64 uA at 0.25 uA a fin (weak
*                                                 inversion: gm/I and r_x highest); body on its
*                                                 source (own n-well), as M3
N1c x vset y vreg pmos_slvt l=20n nfin=256     $ cascode on M1's gate: Vsd(M1) = Vth(rvt) - Vth(slvt)
N1s z nbf vss vss nmos_lvt l=40n nfin=32       $ sink: 16 x bias = 64 uA, mirror of Nb
N1d x nbf z vss nmos_slvt l=20n nfin=32        $ cascode on the sink's gate: Vds(N1s) ~ 0.1 V
Nf vss x g vdd pmos_slvt l=20n nfin=32         $ follower x -> g: level shift up by ~0.18 V
Nfb g pdf vdd vdd pmos_lvt l=40n nfin=32       $ follower current 64 uA, copy of Npd (16 x)
Np vreg g vdd vdd pmos_lvt l=20n nfin=1024     $ pass: ~0.55 uA a fin at ss (weak inversion,
*                                                 gm/gds ~ 7 at Vsd = 0.1 V); 1.5 mA at ff
Ccx x xz {100f*cap_scale}                      $ dominant pole at x, to vdd: x (so g) follows a vdd
Rz xz vdd {2k*res_scale}                       $   ripple; zero at 0.8 GHz for phase margin. 50 fF
*                                                 alone oscillates at ss (1.7 GHz), 100 fF alone at
*                                                 tt and ff after a load step; 300 fF costs 6 dB
Cout vreg vss {3p*cap_scale}                   $ output decoupling: the ring's 6..8 GHz current
* ---- en low: the FVF's nodes to a rail ----
Nxu x en vdd vdd pmos_lvt l=20n nfin=4         $ x high: follower off
Ngu g en vdd vdd pmos_lvt l=20n nfin=8         $ g to vdd: pass device off
Nyd y enb vss vss nmos_lvt l=20n nfin=1        $ y to vss (M1 and M1c both off)
Nzd z enb vss vss nmos_lvt l=20n nfin=1        $ z to vss (N1s and N1d both off)
Nrd vreg enb vss vss nmos_lvt l=20n nfin=8     $ vreg to vss

* ---- wiring load, every local net ----
Cw1 enb vss {cwire}
Cw2 bypb vss {cwire}
Cw3 nib vss {cwire}
Cw4 t0b vss {cwire}
Cw5 t1b vss {cwire}
Cw6 vtop vss {cwire}
Cw7 tap0 vss {cwire}
Cw8 tap1 vss {cwire}
Cw9 tap2 vss {cwire}
Cw10 tap3 vss {cwire}
Cw11 m01 vss {cwire}
Cw12 m23 vss {cwire}
Cw13 vtap vss {cwire}
Cw14 nb vss {cwire}
Cw15 nbf vss {cwire}
Cw16 pd vss {cwire}
Cw17 pdf vss {cwire}
Cw18 vsh vss {cwire}
Cw19 vset vss {cwire}
Cw20 x vss {cwire}
Cw21 y vss {cwire}
Cw22 z vss {cwire}
Cw23 g vss {cwire}
Cw24 xz vss {cwire}
.ends lartic_reg
