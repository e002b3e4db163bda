* lartic_pll: the Lartic loop's analog part, as the benches include it (not a listed cell).
* Regulator -> 3-stage ring DCO -> buffer -> 20 fF clock root; the buffer's full-swing tap
* feeds the feedback divider (div2 then divp, N = 2M) and the monitor front end (div2 with
* enable, then the 4-bit ripple counter). The StrongARM detector compares the divider's
* output with the reference. The logic (rtl/) drives band, fine, m, div_rst, mon_en, mon_clr,
* vtrim, en and byp, and reads early and q[3:0]; the benches connect it by d_cosim.
* Ports, in order:
*   vdd vss            tile supply (0.7 V +-5 %) and ground
*   ref                250 MHz reference, full swing
*   en byp vtrim0 vtrim1 vtrim2   regulator enable, reference-filter bypass (start-up),
*                      tap 0..4, LSB first (vreg = vdd x (0.68 + 0.04 x vtrim))
*   band0..band5       DCO band code, binary, LSB first
*   fine0..fine127     DCO fine code, thermometer
*   m0..m3 div_rst     divide ratio M = N/2 (6..12) and the feedback divider's reset
*   mon_en mon_clr     monitor count enable and clear
*   early              detector output: 1 when fb rose before ref
*   fb fbb             feedback divider output and its complement
*   clk_root           the tile's clock root (20 fF load inside)
*   vreg               regulated DCO supply (observed by benches)
*   q0..q3             monitor ripple counter
.subckt lartic_pll vdd vss ref en byp vtrim0 vtrim1 vtrim2 band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ m0 m1 m2 m3 div_rst mon_en mon_clr early fb fbb clk_root vreg q0 q1 q2 q3
Xreg  vdd vss en byp vtrim0 vtrim1 vtrim2 vreg lartic_reg
Xdco  vreg vss band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dco_out lartic_dco
Xbuf  vreg vdd vss dco_out clk_root tap lartic_buf
Croot clk_root vss 20f                  $ the tile's clock root, as the specification models it
* feedback path: div2 always enabled, then divp by M
Xfd2  vdd vss tap vdd div_rst d2q d2qb lartic_div2
Xfdp  vdd vss d2q div_rst m0 m1 m2 m3 fb fbb lartic_divp
Xpd   vdd vss ref fb fbb early lartic_bbpd
* monitor front end: its own div2 (enable retimed by the logic), then the ripple counter
Xmd2  vdd vss tap mon_en mon_clr mq mqb lartic_div2
Xcnt  vdd vss mq mon_clr q0 q1 q2 q3 lartic_ripple4
* wiring load on every local net of this level
Cw1 dco_out vss {cwire}
Cw2 tap vss {cwire}
Cw3 d2q vss {cwire}
Cw4 d2qb vss {cwire}
Cw5 mq vss {cwire}
Cw6 mqb vss {cwire}
Cw7 fb vss {cwire}
Cw8 fbb vss {cwire}
Cw9 early vss {cwire}
.ends lartic_pll
