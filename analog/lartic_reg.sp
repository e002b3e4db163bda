* Lartic regulator: cascoded FVF on a filtered five-tap divider

.subckt lartic_reg vdd vss en byp vtrim0 vtrim1 vtrim2 vreg

* Invert the controls (minimum: they drive only switch gates)
* Every FinFET instance name starts with N: the kit's OSDI models need it.
Nien enb en vss vss nmos_lvt l=20n nfin=2
Nien_p enb en vdd vdd pmos_lvt l=20n nfin=2
Nib bypb byp vss vss nmos_lvt l=20n nfin=2      $ bypb = NOR(byp, enb): R_f is also
Nib2 bypb enb vss vss nmos_lvt l=20n nfin=2     $ shorted while en is low, so vset is held
Nib_p bypb byp nib vdd pmos_lvt l=20n nfin=4    $ at vdd and M1 is off
Nib2_p nib enb vdd vdd pmos_lvt l=20n nfin=4
Nibn bypn bypb vss vss nmos_lvt l=20n nfin=2    $ bypn = NOT bypb, for R_bf's switch
Nibn_p bypn bypb vdd vdd pmos_lvt l=20n nfin=2
Ni0 t0b vtrim0 vss vss nmos_lvt l=20n nfin=2
Ni0_p t0b vtrim0 vdd vdd pmos_lvt l=20n nfin=2
Ni1 t1b vtrim1 vss vss nmos_lvt l=20n nfin=2
Ni1_p t1b vtrim1 vdd vdd pmos_lvt l=20n nfin=2
Ni2 t2b vtrim2 vss vss nmos_lvt l=20n nfin=2
Ni2_p t2b vtrim2 vdd vdd pmos_lvt l=20n nfin=2

* Divide vdd: header switch, then 24 kOhm to vss, taps at 0.68..0.84
Nhdr vtop enb vdd vdd pmos_lvt l=20n nfin=96   $ en switch; ~0.1 kOhm: 32 uA drops ~3 mV, trimmed out of Rd5
Rd0 tap0 vss {16.32k*res_scale}                $ 0.68 of 24 kOhm
Rd1 tap1 tap0 {0.96k*res_scale}                $ 0.04 of 24 kOhm a tap step
Rd2 tap2 tap1 {0.96k*res_scale}
Rd3 tap3 tap2 {0.96k*res_scale}
Rd4 tap4 tap3 {0.96k*res_scale}
Rd5 vtop tap4 {3.74k*res_scale}                $ 0.16 of 24 kOhm less the header's ~0.1 kOhm
* 24 kOhm: 28 uA (20 uW) keeps the tap's source resistance near 5 kOhm for byp settling

* Select the tap: vreg = vdd x (0.68 + 0.04 x vtrim), vtrim0 the LSB
* Three levels of PMOS switches. Codes 5..7, never driven, take tap4 as code 4 does.
* tap0 (0.45 V at ss) passes three switches: 16 fins each, ~1.1 kOhm at ss 125 C (8 fins:
* 2.2 kOhm, 1.7 kOhm at ss -40 C)
Nm0 m01 vtrim0 tap0 vdd pmos_lvt l=20n nfin=16 $ vtrim0 = 0: tap0
Nm1 m01 t0b    tap1 vdd pmos_lvt l=20n nfin=16 $ vtrim0 = 1: tap1
Nm2 m23 vtrim0 tap2 vdd pmos_lvt l=20n nfin=16
Nm3 m23 t0b    tap3 vdd pmos_lvt l=20n nfin=16
Nm4 m03 vtrim1 m01 vdd pmos_lvt l=20n nfin=16  $ vtrim1 = 0: taps 0, 1
Nm5 m03 t1b    m23 vdd pmos_lvt l=20n nfin=16  $ vtrim1 = 1: taps 2, 3
Nm6 vtap vtrim2 m03 vdd pmos_lvt l=20n nfin=16 $ vtrim2 = 0: taps 0..3
Nm7 vtap t2b   tap4 vdd pmos_lvt l=20n nfin=4  $ vtrim2 = 1: tap4; 4 fins: the old two-switch path, top tap unchanged

* Bias: 4 uA from the switched divider top; it follows vdd, about 9 % for 35 mV
Rb vtop nb {100k*res_scale}                    $ (0.7 - 0.3) V / 100 kOhm = 4 uA
Nb nb nb vss vss nmos_lvt l=40n nfin=2         $ 2x min length: mirror accuracy
Nbp pd nb vss vss nmos_lvt l=40n nfin=2        $ 4 uA into the PMOS diode
Npd pd pd vdd vdd pmos_lvt l=40n nfin=2        $ PMOS bias, 4 uA
Npu pd en vdd vdd pmos_lvt l=20n nfin=2        $ en low: pd to vdd (the PMOS copies off)

* Filter M1's sink bias as the replica's path is filtered
* A bias move reaches vset through M3 and R_f C_f, and vreg through M1 with the opposite
* sign; with R_bf C_bf = R_f C_f the two cancel at every instant, so a vdd step reaches
* vreg only through the reference filter.
Rbf nb nbf {16.34meg*res_scale}                $ R_bf C_bf = R_f C_f = 8.17 us
Cbf nbf vss {0.5p*cap_scale}                   $ 0.5 pF: nb charges it in ~60 ns at start-up
Rbs nb nbs {200k*res_scale}                    $ byp: 100 ns, matched to vset's bypassed settling
Nbbf nbf bypn nbs vss nmos_lvt l=20n nfin=1    $ byp or en low: R_bf shorted; 1 fin: 0.03 mV at handover
Rpf pd pdf {200k*res_scale}                    $ follower-source filter, to vdd: the copy
Cpf pdf vdd {0.5p*cap_scale}                   $   holds its Vsg as vdd moves (inside the loop)

* Shift the tap by a replica of M1: vsh = vtap - Vsg(M3) at 0.25 uA a fin, as M1
Nps vtap pd vdd vdd pmos_lvt l=40n nfin=2      $ pushes M3's 4 uA into vtap: the taps see ~0 load
N3 vsh vsh vtap vtap pmos_rvt l=20n nfin=16    $ replica of M1: 16 fins at 4 uA = M1's 0.25 uA a fin
N3s vsh nb vss vss nmos_lvt l=40n nfin=2       $ 4 uA sink, mirror of Nb (unfiltered: R_f filters it)
Nsu vsh en vdd vdd pmos_lvt l=20n nfin=4       $ en low: vsh and (through byp) vset to vdd: M1 off

* Filter the reference; byp shorts R_f through a transmission gate
Rf vset vsh {3.8meg*res_scale}                 $ tau_ref = 8.17 us nominal with Cf, 5.23 us at -20 %
Cf vset vss {2.15p*cap_scale}
Nbyp vset bypb vsh vdd pmos_lvt l=20n nfin=4
Nbypn vset bypn vsh vss nmos_lvt l=20n nfin=2   $ vset is 0.25 V at ss on tap0: the PMOS alone is weak

* Regulate: M1 senses vreg, x drives the pass gate through the follower
N1 y vset vreg vreg pmos_rvt l=20n nfin=256    $ 64 uA at 0.25 uA a fin: weak inversion, gm/I and r_x
*                                                 highest; body on its source (own n-well), as M3
N1c x vset y vreg pmos_slvt l=20n nfin=256     $ cascode on M1's gate: Vsd(M1) = Vth(rvt) - Vth(slvt)
N1s z nbf vss vss nmos_lvt l=40n nfin=32       $ sink: 16 x bias = 64 uA, mirror of Nb
N1d x nbf z vss nmos_slvt l=20n nfin=32        $ cascode on the sink's gate: Vds(N1s) ~ 0.1 V
Nf vss x g vdd pmos_slvt l=20n nfin=32         $ follower x -> g: level shift up by ~0.18 V
Nfb g pdf vdd vdd pmos_lvt l=40n nfin=32       $ follower current 64 uA, copy of Npd (16 x)
Np vreg g vdd vdd pmos_lvt l=20n nfin=1024     $ pass: ~0.55 uA a fin at ss (weak inversion,
*                                                 gm/gds ~ 7 at Vsd = 0.1 V); 1.5 mA at ff

* Compensate: x dominant, and x (so g) follows a vdd ripple
* 50 fF alone oscillates at ss (1.7 GHz), 100 fF alone rings at tt and ff after a load
* step, 300 fF costs 6 dB of PSRR.
Ccx x xz {100f*cap_scale}                      $ dominant pole at x, to vdd
Rz xz vdd {2k*res_scale}                       $ zero at 0.8 GHz: phase margin at tt and ff
Cout vreg vss {3p*cap_scale}                   $ output decoupling: the ring's 6..8 GHz current

* Hold every node at a rail with en low
Nxu x en vdd vdd pmos_lvt l=20n nfin=4         $ x high: follower off
Ngu g en vdd vdd pmos_lvt l=20n nfin=8         $ g to vdd: pass device off
Nyd y enb vss vss nmos_lvt l=20n nfin=1        $ y to vss (M1 and M1c both off)
Nzd z enb vss vss nmos_lvt l=20n nfin=1        $ z to vss (N1s and N1d both off)
Nrd vreg enb vss vss nmos_lvt l=20n nfin=8     $ vreg to vss

* Load every local net with its wire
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
Cw25 bypn vss {cwire}
Cw26 nbs vss {cwire}
Cw27 t2b vss {cwire}
Cw28 tap4 vss {cwire}
Cw29 m03 vss {cwire}
.ends lartic_reg
