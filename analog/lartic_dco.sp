* Lartic ring DCO

.subckt lartic_dco vreg vss band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 out

* Form the ring
* slvt: f ~ vreg^1.5 (lvt ^2.4); l = 20n: the ring's own delay sets the top of the range
Nn1 n2 n1 vss vss nmos_slvt l=20n nfin=40   $ 0.3 mW at 6 GHz tt; sets the thermal noise
Np1 n2 n1 vreg vreg pmos_slvt l=20n nfin=40 $ equal fins: p and n drive match, duty near 50 %
Nn2 out n2 vss vss nmos_slvt l=20n nfin=40
Np2 out n2 vreg vreg pmos_slvt l=20n nfin=40
Nn3 n1 out vss vss nmos_slvt l=20n nfin=40
Np3 n1 out vreg vreg pmos_slvt l=20n nfin=40

* Switch the band capacitors
* A line at vss switches its capacitor on; at vdd it is off. Both levels come from the
* logic's drivers, and only the off level carries the supply, where the capacitance is
* flat. A pmos on at vdd carried 23 ps pp of the supply ripple into the ring.
* Each bit is spread over the three nodes, so the binary weights hold across the carries.
* l = 80n: twice the pmos's channel for the same on step; the off load (overlap) stays.
* An nmos on at vss holds its channel only above threshold, so out dwells high as the band
* grows: the root's duty error reaches 6.8 % at ff -40 C, 3 GHz. Less of each bit on out
* cuts it (26:26:14 fins: by a quarter) but loses range (f_low +3 % at ff -40 C).
* At -40 C the off devices leave the operating point singular: decks carry rshunt and
* seed the ring's nodes near their metastable point.
Nb0_1 band0 n1 band0 band0 nmos_slvt l=80n nfin=22   $ LSB 0.25..0.32 of the fine span (<= 1/3); f_low 2.69 GHz at ff -40 C (<= 2.85)
Nb0_2 band0 n2 band0 band0 nmos_slvt l=80n nfin=22
Nb0_3 band0 out band0 band0 nmos_slvt l=80n nfin=22
Nb1_1 band1 n1 band1 band1 nmos_slvt l=80n nfin=44   $ bit 1: 2 LSB
Nb1_2 band1 n2 band1 band1 nmos_slvt l=80n nfin=44
Nb1_3 band1 out band1 band1 nmos_slvt l=80n nfin=44
Nb2_1 band2 n1 band2 band2 nmos_slvt l=80n nfin=88   $ bit 2: 4 LSB
Nb2_2 band2 n2 band2 band2 nmos_slvt l=80n nfin=88
Nb2_3 band2 out band2 band2 nmos_slvt l=80n nfin=88
Nb3_1 band3 n1 band3 band3 nmos_slvt l=80n nfin=176   $ bit 3: 8 LSB
Nb3_2 band3 n2 band3 band3 nmos_slvt l=80n nfin=176
Nb3_3 band3 out band3 band3 nmos_slvt l=80n nfin=176
Nb4_1 band4 n1 band4 band4 nmos_slvt l=80n nfin=352   $ bit 4: 16 LSB
Nb4_2 band4 n2 band4 band4 nmos_slvt l=80n nfin=352
Nb4_3 band4 out band4 band4 nmos_slvt l=80n nfin=352
Nb5_1 band5 n1 band5 band5 nmos_slvt l=80n nfin=704   $ bit 5: 32 LSB
Nb5_2 band5 n2 band5 band5 nmos_slvt l=80n nfin=704
Nb5_3 band5 out band5 band5 nmos_slvt l=80n nfin=704

* Switch the fine capacitors
* Unit k sits on node k mod 3, so a thermometer step loads the nodes in turn.
* l = 78n: unit 0.087 % at 6 GHz at ss 125 C (<= 0.09; 80n gave 0.090 %). At 76n the span
* at 3 GHz at ff -40 C left the band search's fine start 6.5 units off (the logic allows 6).
Nf0 fine0 n1 fine0 fine0 nmos_slvt l=78n nfin=2   $ span >= 4.7 % at 3 GHz (>= 3.7)
Nf1 fine1 n2 fine1 fine1 nmos_slvt l=78n nfin=2
Nf2 fine2 out fine2 fine2 nmos_slvt l=78n nfin=2
Nf3 fine3 n1 fine3 fine3 nmos_slvt l=78n nfin=2
Nf4 fine4 n2 fine4 fine4 nmos_slvt l=78n nfin=2
Nf5 fine5 out fine5 fine5 nmos_slvt l=78n nfin=2
Nf6 fine6 n1 fine6 fine6 nmos_slvt l=78n nfin=2
Nf7 fine7 n2 fine7 fine7 nmos_slvt l=78n nfin=2
Nf8 fine8 out fine8 fine8 nmos_slvt l=78n nfin=2
Nf9 fine9 n1 fine9 fine9 nmos_slvt l=78n nfin=2
Nf10 fine10 n2 fine10 fine10 nmos_slvt l=78n nfin=2
Nf11 fine11 out fine11 fine11 nmos_slvt l=78n nfin=2
Nf12 fine12 n1 fine12 fine12 nmos_slvt l=78n nfin=2
Nf13 fine13 n2 fine13 fine13 nmos_slvt l=78n nfin=2
Nf14 fine14 out fine14 fine14 nmos_slvt l=78n nfin=2
Nf15 fine15 n1 fine15 fine15 nmos_slvt l=78n nfin=2
Nf16 fine16 n2 fine16 fine16 nmos_slvt l=78n nfin=2
Nf17 fine17 out fine17 fine17 nmos_slvt l=78n nfin=2
Nf18 fine18 n1 fine18 fine18 nmos_slvt l=78n nfin=2
Nf19 fine19 n2 fine19 fine19 nmos_slvt l=78n nfin=2
Nf20 fine20 out fine20 fine20 nmos_slvt l=78n nfin=2
Nf21 fine21 n1 fine21 fine21 nmos_slvt l=78n nfin=2
Nf22 fine22 n2 fine22 fine22 nmos_slvt l=78n nfin=2
Nf23 fine23 out fine23 fine23 nmos_slvt l=78n nfin=2
Nf24 fine24 n1 fine24 fine24 nmos_slvt l=78n nfin=2
Nf25 fine25 n2 fine25 fine25 nmos_slvt l=78n nfin=2
Nf26 fine26 out fine26 fine26 nmos_slvt l=78n nfin=2
Nf27 fine27 n1 fine27 fine27 nmos_slvt l=78n nfin=2
Nf28 fine28 n2 fine28 fine28 nmos_slvt l=78n nfin=2
Nf29 fine29 out fine29 fine29 nmos_slvt l=78n nfin=2
Nf30 fine30 n1 fine30 fine30 nmos_slvt l=78n nfin=2
Nf31 fine31 n2 fine31 fine31 nmos_slvt l=78n nfin=2
Nf32 fine32 out fine32 fine32 nmos_slvt l=78n nfin=2
Nf33 fine33 n1 fine33 fine33 nmos_slvt l=78n nfin=2
Nf34 fine34 n2 fine34 fine34 nmos_slvt l=78n nfin=2
Nf35 fine35 out fine35 fine35 nmos_slvt l=78n nfin=2
Nf36 fine36 n1 fine36 fine36 nmos_slvt l=78n nfin=2
Nf37 fine37 n2 fine37 fine37 nmos_slvt l=78n nfin=2
Nf38 fine38 out fine38 fine38 nmos_slvt l=78n nfin=2
Nf39 fine39 n1 fine39 fine39 nmos_slvt l=78n nfin=2
Nf40 fine40 n2 fine40 fine40 nmos_slvt l=78n nfin=2
Nf41 fine41 out fine41 fine41 nmos_slvt l=78n nfin=2
Nf42 fine42 n1 fine42 fine42 nmos_slvt l=78n nfin=2
Nf43 fine43 n2 fine43 fine43 nmos_slvt l=78n nfin=2
Nf44 fine44 out fine44 fine44 nmos_slvt l=78n nfin=2
Nf45 fine45 n1 fine45 fine45 nmos_slvt l=78n nfin=2
Nf46 fine46 n2 fine46 fine46 nmos_slvt l=78n nfin=2
Nf47 fine47 out fine47 fine47 nmos_slvt l=78n nfin=2
Nf48 fine48 n1 fine48 fine48 nmos_slvt l=78n nfin=2
Nf49 fine49 n2 fine49 fine49 nmos_slvt l=78n nfin=2
Nf50 fine50 out fine50 fine50 nmos_slvt l=78n nfin=2
Nf51 fine51 n1 fine51 fine51 nmos_slvt l=78n nfin=2
Nf52 fine52 n2 fine52 fine52 nmos_slvt l=78n nfin=2
Nf53 fine53 out fine53 fine53 nmos_slvt l=78n nfin=2
Nf54 fine54 n1 fine54 fine54 nmos_slvt l=78n nfin=2
Nf55 fine55 n2 fine55 fine55 nmos_slvt l=78n nfin=2
Nf56 fine56 out fine56 fine56 nmos_slvt l=78n nfin=2
Nf57 fine57 n1 fine57 fine57 nmos_slvt l=78n nfin=2
Nf58 fine58 n2 fine58 fine58 nmos_slvt l=78n nfin=2
Nf59 fine59 out fine59 fine59 nmos_slvt l=78n nfin=2
Nf60 fine60 n1 fine60 fine60 nmos_slvt l=78n nfin=2
Nf61 fine61 n2 fine61 fine61 nmos_slvt l=78n nfin=2
Nf62 fine62 out fine62 fine62 nmos_slvt l=78n nfin=2
Nf63 fine63 n1 fine63 fine63 nmos_slvt l=78n nfin=2
Nf64 fine64 n2 fine64 fine64 nmos_slvt l=78n nfin=2
Nf65 fine65 out fine65 fine65 nmos_slvt l=78n nfin=2
Nf66 fine66 n1 fine66 fine66 nmos_slvt l=78n nfin=2
Nf67 fine67 n2 fine67 fine67 nmos_slvt l=78n nfin=2
Nf68 fine68 out fine68 fine68 nmos_slvt l=78n nfin=2
Nf69 fine69 n1 fine69 fine69 nmos_slvt l=78n nfin=2
Nf70 fine70 n2 fine70 fine70 nmos_slvt l=78n nfin=2
Nf71 fine71 out fine71 fine71 nmos_slvt l=78n nfin=2
Nf72 fine72 n1 fine72 fine72 nmos_slvt l=78n nfin=2
Nf73 fine73 n2 fine73 fine73 nmos_slvt l=78n nfin=2
Nf74 fine74 out fine74 fine74 nmos_slvt l=78n nfin=2
Nf75 fine75 n1 fine75 fine75 nmos_slvt l=78n nfin=2
Nf76 fine76 n2 fine76 fine76 nmos_slvt l=78n nfin=2
Nf77 fine77 out fine77 fine77 nmos_slvt l=78n nfin=2
Nf78 fine78 n1 fine78 fine78 nmos_slvt l=78n nfin=2
Nf79 fine79 n2 fine79 fine79 nmos_slvt l=78n nfin=2
Nf80 fine80 out fine80 fine80 nmos_slvt l=78n nfin=2
Nf81 fine81 n1 fine81 fine81 nmos_slvt l=78n nfin=2
Nf82 fine82 n2 fine82 fine82 nmos_slvt l=78n nfin=2
Nf83 fine83 out fine83 fine83 nmos_slvt l=78n nfin=2
Nf84 fine84 n1 fine84 fine84 nmos_slvt l=78n nfin=2
Nf85 fine85 n2 fine85 fine85 nmos_slvt l=78n nfin=2
Nf86 fine86 out fine86 fine86 nmos_slvt l=78n nfin=2
Nf87 fine87 n1 fine87 fine87 nmos_slvt l=78n nfin=2
Nf88 fine88 n2 fine88 fine88 nmos_slvt l=78n nfin=2
Nf89 fine89 out fine89 fine89 nmos_slvt l=78n nfin=2
Nf90 fine90 n1 fine90 fine90 nmos_slvt l=78n nfin=2
Nf91 fine91 n2 fine91 fine91 nmos_slvt l=78n nfin=2
Nf92 fine92 out fine92 fine92 nmos_slvt l=78n nfin=2
Nf93 fine93 n1 fine93 fine93 nmos_slvt l=78n nfin=2
Nf94 fine94 n2 fine94 fine94 nmos_slvt l=78n nfin=2
Nf95 fine95 out fine95 fine95 nmos_slvt l=78n nfin=2
Nf96 fine96 n1 fine96 fine96 nmos_slvt l=78n nfin=2
Nf97 fine97 n2 fine97 fine97 nmos_slvt l=78n nfin=2
Nf98 fine98 out fine98 fine98 nmos_slvt l=78n nfin=2
Nf99 fine99 n1 fine99 fine99 nmos_slvt l=78n nfin=2
Nf100 fine100 n2 fine100 fine100 nmos_slvt l=78n nfin=2
Nf101 fine101 out fine101 fine101 nmos_slvt l=78n nfin=2
Nf102 fine102 n1 fine102 fine102 nmos_slvt l=78n nfin=2
Nf103 fine103 n2 fine103 fine103 nmos_slvt l=78n nfin=2
Nf104 fine104 out fine104 fine104 nmos_slvt l=78n nfin=2
Nf105 fine105 n1 fine105 fine105 nmos_slvt l=78n nfin=2
Nf106 fine106 n2 fine106 fine106 nmos_slvt l=78n nfin=2
Nf107 fine107 out fine107 fine107 nmos_slvt l=78n nfin=2
Nf108 fine108 n1 fine108 fine108 nmos_slvt l=78n nfin=2
Nf109 fine109 n2 fine109 fine109 nmos_slvt l=78n nfin=2
Nf110 fine110 out fine110 fine110 nmos_slvt l=78n nfin=2
Nf111 fine111 n1 fine111 fine111 nmos_slvt l=78n nfin=2
Nf112 fine112 n2 fine112 fine112 nmos_slvt l=78n nfin=2
Nf113 fine113 out fine113 fine113 nmos_slvt l=78n nfin=2
Nf114 fine114 n1 fine114 fine114 nmos_slvt l=78n nfin=2
Nf115 fine115 n2 fine115 fine115 nmos_slvt l=78n nfin=2
Nf116 fine116 out fine116 fine116 nmos_slvt l=78n nfin=2
Nf117 fine117 n1 fine117 fine117 nmos_slvt l=78n nfin=2
Nf118 fine118 n2 fine118 fine118 nmos_slvt l=78n nfin=2
Nf119 fine119 out fine119 fine119 nmos_slvt l=78n nfin=2
Nf120 fine120 n1 fine120 fine120 nmos_slvt l=78n nfin=2
Nf121 fine121 n2 fine121 fine121 nmos_slvt l=78n nfin=2
Nf122 fine122 out fine122 fine122 nmos_slvt l=78n nfin=2
Nf123 fine123 n1 fine123 fine123 nmos_slvt l=78n nfin=2
Nf124 fine124 n2 fine124 fine124 nmos_slvt l=78n nfin=2
Nf125 fine125 out fine125 fine125 nmos_slvt l=78n nfin=2
Nf126 fine126 n1 fine126 fine126 nmos_slvt l=78n nfin=2
Nf127 fine127 n2 fine127 fine127 nmos_slvt l=78n nfin=2

* Load each local net with its wiring
Cw1 n1 0 {cwire}
Cw2 n2 0 {cwire}
Cw3 out 0 {cwire}
.ends lartic_dco
