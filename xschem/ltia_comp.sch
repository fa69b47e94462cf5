v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ltia_comp.sch : StrongARM comparator for the trim search
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 240 -120 0 0 {name=p4 lab=inn}
C {ipin.sym} 320 -120 0 0 {name=p5 lab=clk}
C {ipin.sym} 400 -120 0 0 {name=p6 lab=en}
C {opin.sym} 480 -120 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {TG, few kOhm at slow corner} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {TG, PMOS half} 730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {TG, matches M1} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=gn}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {TG, matches M2} 1930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vdd}
T {parks gp at vdd, pair off} 2530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=vdd}
T {parks gn at vdd, pair off} 3130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {enb, light load} 130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 620 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l32 lab=vss}
T {enb, light load} 730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 220 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1220 250 0 1 {name=l35 lab=clkb}
C {lab_pin.sym} 1220 220 0 1 {name=l36 lab=vdd}
T {clkb, drives tail and resets} 1330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l37 lab=clkb}
C {lab_pin.sym} 1780 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1820 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l40 lab=vss}
T {clkb, fast tail turn-on} 1930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2380 220 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 2420 250 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 2420 220 0 1 {name=l44 lab=vdd}
T {tail, small drop at slow corner} 2530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=M12 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 2980 220 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 3020 250 0 1 {name=l47 lab=dp}
C {lab_pin.sym} 3020 220 0 1 {name=l48 lab=vdd}
T {36 um2, 0.37 mV sigma, 0.3 pF} 3130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {36 um2, own instance} 130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M14 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 580 440 0 0 {name=l54 lab=ln}
C {lab_pin.sym} 620 470 0 1 {name=l55 lab=lp}
C {lab_pin.sym} 620 440 0 1 {name=l56 lab=vdd}
T {latch, long L against dL} 730 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1180 440 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 1220 470 0 1 {name=l59 lab=ln}
C {lab_pin.sym} 1220 440 0 1 {name=l60 lab=vdd}
T {latch, long L against dL} 1330 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M16 l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l61 lab=lp}
C {lab_pin.sym} 1780 440 0 0 {name=l62 lab=ln}
C {lab_pin.sym} 1820 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l64 lab=vss}
T {latch, turns on late} 1930 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=M17 l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l65 lab=ln}
C {lab_pin.sym} 2380 440 0 0 {name=l66 lab=lp}
C {lab_pin.sym} 2420 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 440 0 1 {name=l68 lab=vss}
T {latch, turns on late} 2530 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l69 lab=dp}
C {lab_pin.sym} 2980 440 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 3020 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3020 440 0 1 {name=l72 lab=vss}
T {reset, clears memory} 3130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=dn}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {reset, clears memory} 130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l77 lab=lp}
C {lab_pin.sym} 580 660 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 620 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l80 lab=vss}
T {reset} 730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l81 lab=ln}
C {lab_pin.sym} 1180 660 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1220 690 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l84 lab=vss}
T {reset} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=M36 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l85 lab=dummy}
C {lab_pin.sym} 1780 660 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 1820 690 0 1 {name=l87 lab=dummy}
C {lab_pin.sym} 1820 660 0 1 {name=l88 lab=vdd}
T {2/3 of pair area, cancels kick} 1930 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=M37 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l89 lab=dummy}
C {lab_pin.sym} 2380 660 0 0 {name=l90 lab=gn}
C {lab_pin.sym} 2420 690 0 1 {name=l91 lab=dummy}
C {lab_pin.sym} 2420 660 0 1 {name=l92 lab=vdd}
T {2/3 of pair area, cancels kick} 2530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 660 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 660 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 3020 690 0 1 {name=l95 lab=dummy}
C {lab_pin.sym} 3020 660 0 1 {name=l96 lab=vdd}
T {edge paced to tail} 3130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=dummy}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
T {slow fall, paced to tail rise} 130 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 880 0 0 {name=l102 lab=ln}
C {lab_pin.sym} 620 910 0 1 {name=l103 lab=setb}
C {lab_pin.sym} 620 880 0 1 {name=l104 lab=vdd}
T {high trip, no common-mode glitch} 730 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l105 lab=setb}
C {lab_pin.sym} 1180 880 0 0 {name=l106 lab=ln}
C {lab_pin.sym} 1220 910 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 880 0 1 {name=l108 lab=vss}
T {weak pull-down} 1330 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l110 lab=lp}
C {lab_pin.sym} 1820 910 0 1 {name=l111 lab=resetb}
C {lab_pin.sym} 1820 880 0 1 {name=l112 lab=vdd}
T {high trip, no common-mode glitch} 1930 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l113 lab=resetb}
C {lab_pin.sym} 2380 880 0 0 {name=l114 lab=lp}
C {lab_pin.sym} 2420 910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 880 0 1 {name=l116 lab=vss}
T {weak pull-down} 2530 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 880 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 850 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2980 880 0 0 {name=l118 lab=setb}
C {lab_pin.sym} 3020 910 0 1 {name=l119 lab=q}
C {lab_pin.sym} 3020 880 0 1 {name=l120 lab=vdd}
T {NAND, minimum} 3130 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=q}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
T {NAND, minimum} 130 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l125 lab=q}
C {lab_pin.sym} 580 1100 0 0 {name=l126 lab=setb}
C {lab_pin.sym} 620 1130 0 1 {name=l127 lab=nand1}
C {lab_pin.sym} 620 1100 0 1 {name=l128 lab=vss}
T {NAND stack} 730 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l129 lab=nand1}
C {lab_pin.sym} 1180 1100 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 1220 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l132 lab=vss}
T {NAND stack} 1330 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l134 lab=resetb}
C {lab_pin.sym} 1820 1130 0 1 {name=l135 lab=qb}
C {lab_pin.sym} 1820 1100 0 1 {name=l136 lab=vdd}
T {NAND, minimum} 1930 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l138 lab=q}
C {lab_pin.sym} 2420 1130 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 2420 1100 0 1 {name=l140 lab=vdd}
T {NAND, minimum} 2530 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l141 lab=qb}
C {lab_pin.sym} 2980 1100 0 0 {name=l142 lab=resetb}
C {lab_pin.sym} 3020 1130 0 1 {name=l143 lab=nand2}
C {lab_pin.sym} 3020 1100 0 1 {name=l144 lab=vss}
T {NAND stack} 3130 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=nand2}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=q}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vss}
T {NAND stack} 130 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 580 1320 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 620 1350 0 1 {name=l151 lab=out}
C {lab_pin.sym} 620 1320 0 1 {name=l152 lab=vdd}
T {drives 5 fF cell input} 730 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l153 lab=out}
C {lab_pin.sym} 1180 1320 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 1220 1350 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 1320 0 1 {name=l156 lab=vss}
T {drives 5 fF cell input} 1330 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l157 lab=gp}
C {lab_pin.sym} 0 1630 0 1 {name=l158 lab=vss}
T {route to pair} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l159 lab=gn}
C {lab_pin.sym} 300 1630 0 1 {name=l160 lab=vss}
T {route to pair} 360 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l161 lab=tail}
C {lab_pin.sym} 600 1630 0 1 {name=l162 lab=vss}
T {wide common source} 660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l163 lab=dp}
C {lab_pin.sym} 900 1630 0 1 {name=l164 lab=vss}
T {matched} 960 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 1200 1630 0 1 {name=l166 lab=vss}
T {matched} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l167 lab=lp}
C {lab_pin.sym} 1500 1630 0 1 {name=l168 lab=vss}
T {matched} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l169 lab=ln}
C {lab_pin.sym} 1800 1630 0 1 {name=l170 lab=vss}
T {matched} 1860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l171 lab=clkb}
C {lab_pin.sym} 0 1830 0 1 {name=l172 lab=vss}
T {tail and four resets} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l173 lab=enb}
C {lab_pin.sym} 300 1830 0 1 {name=l174 lab=vss}
T {short} 360 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l175 lab=setb}
C {lab_pin.sym} 600 1830 0 1 {name=l176 lab=vss}
T {short} 660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l177 lab=resetb}
C {lab_pin.sym} 900 1830 0 1 {name=l178 lab=vss}
T {short} 960 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l179 lab=q}
C {lab_pin.sym} 1200 1830 0 1 {name=l180 lab=vss}
T {short} 1260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l181 lab=qb}
C {lab_pin.sym} 1500 1830 0 1 {name=l182 lab=vss}
T {short} 1560 1840 0 0 0.2 0.2 {}
