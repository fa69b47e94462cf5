v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ltia_bias.sch : bias reference, vcmref replica and trim DAC
==================================================} -800 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=vss}
C {opin.sym} -700 -620 0 0 {name=p3 lab=vbn}
C {opin.sym} -700 -580 0 0 {name=p4 lab=vcmref}
C {opin.sym} -700 -540 0 0 {name=p5 lab=dacp}
C {opin.sym} -700 -500 0 0 {name=p6 lab=dacn}
C {ipin.sym} -700 -460 0 0 {name=p7 lab=code5}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=code4}
C {ipin.sym} -700 -380 0 0 {name=p9 lab=code3}
C {ipin.sym} -700 -340 0 0 {name=p10 lab=code2}
C {ipin.sym} -700 -300 0 0 {name=p11 lab=code1}
C {ipin.sym} -700 -260 0 0 {name=p12 lab=code0}
L 4 -100 -900 2300 -900 {}
T {V_GS/R reference and start-up} -100 -890 0 0 0.5 0.5 {}
L 4 -100 -850 2300 -850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -750 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -720 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -750 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -780 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -750 0 1 {name=l4 lab=vdd}
T {diode at 5 uA, moderate inversion, L 2u for mirror accuracy} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -520 0 1 {name=l5 lab=ref_y}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -580 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=vdd}
T {1:1 copy of MP1 into MN1} 90 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MN1 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l9 lab=ref_y}
C {lab_pin.sym} -20 -350 0 0 {name=l10 lab=ref_x}
C {lab_pin.sym} 20 -320 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -350 0 1 {name=l12 lab=vss}
T {V_GS 0.33 V, 10u/10u tracks rppd over corners within 5%} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=ref_y}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=ref_x}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=vss}
T {weak-inversion follower keeps ref_y under 0.75 V at 1.08 V} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R1 w=1e-6 l=259e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l17 lab=ref_x}
C {lab_pin.sym} 0 80 0 1 {name=l18 lab=vss}
T {about 67 kOhm, length set for 70 uA in MN5 at typ} 90 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -750 0 0 {name=MP3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -720 0 1 {name=l19 lab=kick}
C {lab_pin.sym} 880 -750 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 920 -780 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -750 0 1 {name=l22 lab=vdd}
T {long pull-up, 0.3 uA once started} 990 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -550 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -580 0 1 {name=l23 lab=kick}
C {lab_pin.sym} 880 -550 0 0 {name=l24 lab=ref_x}
C {lab_pin.sym} 920 -520 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 -550 0 1 {name=l26 lab=vss}
T {sense, sinks several uA against MP3 once ref_x is up} 990 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 880 -350 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 920 -320 0 1 {name=l29 lab=ref_x}
C {lab_pin.sym} 920 -350 0 1 {name=l30 lab=vss}
T {injects into R1, so its own current turns it off} 990 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 1 {name=l31 lab=ref_y}
C {lab_pin.sym} 900 -120 0 1 {name=l32 lab=vss}
T {1 pF, dominant pole of the loop, 76 degrees margin} 990 -170 0 0 0.2 0.2 {}
L 4 1700 -900 3300 -900 {}
T {vbn and vcmref} 1700 -890 0 0 0.5 0.5 {}
L 4 1700 -850 3300 -850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -750 0 0 {name=MP4 l=2u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -720 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 1780 -750 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1820 -780 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 -750 0 1 {name=l36 lab=vdd}
T {14 copies of MP1, 70 uA} 1890 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -550 0 0 {name=MN13 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -580 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 1780 -550 0 0 {name=l38 lab=vcmref}
C {lab_pin.sym} 1820 -520 0 1 {name=l39 lab=tail_b}
C {lab_pin.sym} 1820 -550 0 1 {name=l40 lab=vss}
T {M1 at 1/8, gives MN5 the V_DS of the core tail} 1890 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=MN5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l41 lab=tail_b}
C {lab_pin.sym} 1780 -350 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1820 -320 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 -350 0 1 {name=l44 lab=vss}
T {tail unit of the core (40u), diode through MN13} 1890 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1800 -120 0 1 {name=l46 lab=vss}
T {1.9 pF bypass for the tail gates} 1890 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -750 0 0 {name=MP5 l=2u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -720 0 1 {name=l47 lab=vcmref}
C {lab_pin.sym} 2580 -750 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 2620 -780 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2620 -750 0 1 {name=l50 lab=vdd}
T {14 copies of MP1, 70 uA} 2690 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -550 0 0 {name=MN6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -580 0 1 {name=l51 lab=vcmref}
C {lab_pin.sym} 2580 -550 0 0 {name=l52 lab=vcmref}
C {lab_pin.sym} 2620 -520 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2620 -550 0 1 {name=l54 lab=vss}
T {M4 at 1/20 as diode} 2690 -570 0 0 0.2 0.2 {}
L 4 -100 1300 5500 1300 {}
T {6-bit trim DAC} -100 1310 0 0 0.5 0.5 {}
L 4 -100 1350 5500 1350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=MP9 l=2u w=41.07u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1480 0 1 {name=l55 lab=dac_gate}
C {lab_pin.sym} -20 1450 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 20 1420 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1450 0 1 {name=l58 lab=vdd}
T {2.57 of MP1, 12.8 uA for 64 units, fingers as MP1} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MN12 l=30u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l59 lab=dac_gate}
C {lab_pin.sym} -20 1650 0 0 {name=l60 lab=dac_gate}
C {lab_pin.sym} 20 1680 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l62 lab=vss}
T {64 units as diode, its gm settles 15 pF of gates in 0.15 us after power-up} 90 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1450 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1480 0 1 {name=l63 lab=codeb0}
C {lab_pin.sym} 1080 1450 0 0 {name=l64 lab=code0}
C {lab_pin.sym} 1120 1420 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1120 1450 0 1 {name=l66 lab=vdd}
T {input inverter} 1190 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1650 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1620 0 1 {name=l67 lab=codeb0}
C {lab_pin.sym} 1080 1650 0 0 {name=l68 lab=code0}
C {lab_pin.sym} 1120 1680 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1120 1650 0 1 {name=l70 lab=vss}
T {minimum size} 1190 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1450 0 0 {name=MPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1480 0 1 {name=l71 lab=codet0}
C {lab_pin.sym} 1430 1450 0 0 {name=l72 lab=codeb0}
C {lab_pin.sym} 1470 1420 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1470 1450 0 1 {name=l74 lab=vdd}
T {true gate} 1540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1650 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1620 0 1 {name=l75 lab=codet0}
C {lab_pin.sym} 1430 1650 0 0 {name=l76 lab=codeb0}
C {lab_pin.sym} 1470 1680 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1470 1650 0 1 {name=l78 lab=vss}
T {minimum size} 1540 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1850 0 0 {name=MNP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1820 0 1 {name=l79 lab=dacp}
C {lab_pin.sym} 1080 1850 0 0 {name=l80 lab=codet0}
C {lab_pin.sym} 1120 1880 0 1 {name=l81 lab=sink0}
C {lab_pin.sym} 1120 1850 0 1 {name=l82 lab=vss}
T {L 0.5u for low V_T} 1190 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1850 0 0 {name=MNN0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1820 0 1 {name=l83 lab=dacn}
C {lab_pin.sym} 1430 1850 0 0 {name=l84 lab=codeb0}
C {lab_pin.sym} 1470 1880 0 1 {name=l85 lab=sink0}
C {lab_pin.sym} 1470 1850 0 1 {name=l86 lab=vss}
T {under 20 mV at 6.4 uA} 1540 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2050 0 0 {name=MNS0 l=30u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2020 0 1 {name=l87 lab=sink0}
C {lab_pin.sym} 1080 2050 0 0 {name=l88 lab=dac_gate}
C {lab_pin.sym} 1120 2080 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1120 2050 0 1 {name=l90 lab=vss}
T {unit 0.5u/30u, 0.7% sigma} 1190 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 1450 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 1480 0 1 {name=l91 lab=codeb1}
C {lab_pin.sym} 1830 1450 0 0 {name=l92 lab=code1}
C {lab_pin.sym} 1870 1420 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1870 1450 0 1 {name=l94 lab=vdd}
T {as MPI0} 1940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1650 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1620 0 1 {name=l95 lab=codeb1}
C {lab_pin.sym} 1830 1650 0 0 {name=l96 lab=code1}
C {lab_pin.sym} 1870 1680 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1870 1650 0 1 {name=l98 lab=vss}
T {as MNI0} 1940 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1450 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1480 0 1 {name=l99 lab=codet1}
C {lab_pin.sym} 2180 1450 0 0 {name=l100 lab=codeb1}
C {lab_pin.sym} 2220 1420 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2220 1450 0 1 {name=l102 lab=vdd}
T {as MPT0} 2290 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1650 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 1 {name=l103 lab=codet1}
C {lab_pin.sym} 2180 1650 0 0 {name=l104 lab=codeb1}
C {lab_pin.sym} 2220 1680 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2220 1650 0 1 {name=l106 lab=vss}
T {as MNT0} 2290 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1850 0 0 {name=MNP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1820 0 1 {name=l107 lab=dacp}
C {lab_pin.sym} 1830 1850 0 0 {name=l108 lab=codet1}
C {lab_pin.sym} 1870 1880 0 1 {name=l109 lab=sink1}
C {lab_pin.sym} 1870 1850 0 1 {name=l110 lab=vss}
T {as MNP0} 1940 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1850 0 0 {name=MNN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 1 {name=l111 lab=dacn}
C {lab_pin.sym} 2180 1850 0 0 {name=l112 lab=codeb1}
C {lab_pin.sym} 2220 1880 0 1 {name=l113 lab=sink1}
C {lab_pin.sym} 2220 1850 0 1 {name=l114 lab=vss}
T {as MNP0} 2290 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 2050 0 0 {name=MNS1 l=30u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 2020 0 1 {name=l115 lab=sink1}
C {lab_pin.sym} 1830 2050 0 0 {name=l116 lab=dac_gate}
C {lab_pin.sym} 1870 2080 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1870 2050 0 1 {name=l118 lab=vss}
T {2 units as fingers} 1940 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1450 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1480 0 1 {name=l119 lab=codeb2}
C {lab_pin.sym} 2580 1450 0 0 {name=l120 lab=code2}
C {lab_pin.sym} 2620 1420 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2620 1450 0 1 {name=l122 lab=vdd}
T {as MPI0} 2690 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1650 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1620 0 1 {name=l123 lab=codeb2}
C {lab_pin.sym} 2580 1650 0 0 {name=l124 lab=code2}
C {lab_pin.sym} 2620 1680 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2620 1650 0 1 {name=l126 lab=vss}
T {as MNI0} 2690 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1450 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1480 0 1 {name=l127 lab=codet2}
C {lab_pin.sym} 2930 1450 0 0 {name=l128 lab=codeb2}
C {lab_pin.sym} 2970 1420 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2970 1450 0 1 {name=l130 lab=vdd}
T {as MPT0} 3040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1650 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1620 0 1 {name=l131 lab=codet2}
C {lab_pin.sym} 2930 1650 0 0 {name=l132 lab=codeb2}
C {lab_pin.sym} 2970 1680 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2970 1650 0 1 {name=l134 lab=vss}
T {as MNT0} 3040 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1850 0 0 {name=MNP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1820 0 1 {name=l135 lab=dacp}
C {lab_pin.sym} 2580 1850 0 0 {name=l136 lab=codet2}
C {lab_pin.sym} 2620 1880 0 1 {name=l137 lab=sink2}
C {lab_pin.sym} 2620 1850 0 1 {name=l138 lab=vss}
T {as MNP0} 2690 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1850 0 0 {name=MNN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1820 0 1 {name=l139 lab=dacn}
C {lab_pin.sym} 2930 1850 0 0 {name=l140 lab=codeb2}
C {lab_pin.sym} 2970 1880 0 1 {name=l141 lab=sink2}
C {lab_pin.sym} 2970 1850 0 1 {name=l142 lab=vss}
T {as MNP0} 3040 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2050 0 0 {name=MNS2 l=30u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2020 0 1 {name=l143 lab=sink2}
C {lab_pin.sym} 2580 2050 0 0 {name=l144 lab=dac_gate}
C {lab_pin.sym} 2620 2080 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2620 2050 0 1 {name=l146 lab=vss}
T {4 units as fingers} 2690 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 1450 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 1480 0 1 {name=l147 lab=codeb3}
C {lab_pin.sym} 3330 1450 0 0 {name=l148 lab=code3}
C {lab_pin.sym} 3370 1420 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3370 1450 0 1 {name=l150 lab=vdd}
T {as MPI0} 3440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 1650 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 1620 0 1 {name=l151 lab=codeb3}
C {lab_pin.sym} 3330 1650 0 0 {name=l152 lab=code3}
C {lab_pin.sym} 3370 1680 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3370 1650 0 1 {name=l154 lab=vss}
T {as MNI0} 3440 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1450 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 1480 0 1 {name=l155 lab=codet3}
C {lab_pin.sym} 3680 1450 0 0 {name=l156 lab=codeb3}
C {lab_pin.sym} 3720 1420 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3720 1450 0 1 {name=l158 lab=vdd}
T {as MPT0} 3790 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1650 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1620 0 1 {name=l159 lab=codet3}
C {lab_pin.sym} 3680 1650 0 0 {name=l160 lab=codeb3}
C {lab_pin.sym} 3720 1680 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3720 1650 0 1 {name=l162 lab=vss}
T {as MNT0} 3790 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 1850 0 0 {name=MNP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 1820 0 1 {name=l163 lab=dacp}
C {lab_pin.sym} 3330 1850 0 0 {name=l164 lab=codet3}
C {lab_pin.sym} 3370 1880 0 1 {name=l165 lab=sink3}
C {lab_pin.sym} 3370 1850 0 1 {name=l166 lab=vss}
T {as MNP0} 3440 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1850 0 0 {name=MNN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1820 0 1 {name=l167 lab=dacn}
C {lab_pin.sym} 3680 1850 0 0 {name=l168 lab=codeb3}
C {lab_pin.sym} 3720 1880 0 1 {name=l169 lab=sink3}
C {lab_pin.sym} 3720 1850 0 1 {name=l170 lab=vss}
T {as MNP0} 3790 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 2050 0 0 {name=MNS3 l=30u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 2020 0 1 {name=l171 lab=sink3}
C {lab_pin.sym} 3330 2050 0 0 {name=l172 lab=dac_gate}
C {lab_pin.sym} 3370 2080 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 3370 2050 0 1 {name=l174 lab=vss}
T {8 units as fingers} 3440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1450 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 1480 0 1 {name=l175 lab=codeb4}
C {lab_pin.sym} 4080 1450 0 0 {name=l176 lab=code4}
C {lab_pin.sym} 4120 1420 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 4120 1450 0 1 {name=l178 lab=vdd}
T {as MPI0} 4190 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1650 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 1620 0 1 {name=l179 lab=codeb4}
C {lab_pin.sym} 4080 1650 0 0 {name=l180 lab=code4}
C {lab_pin.sym} 4120 1680 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 4120 1650 0 1 {name=l182 lab=vss}
T {as MNI0} 4190 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 1450 0 0 {name=MPT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4470 1480 0 1 {name=l183 lab=codet4}
C {lab_pin.sym} 4430 1450 0 0 {name=l184 lab=codeb4}
C {lab_pin.sym} 4470 1420 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 4470 1450 0 1 {name=l186 lab=vdd}
T {as MPT0} 4540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 1650 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 1620 0 1 {name=l187 lab=codet4}
C {lab_pin.sym} 4430 1650 0 0 {name=l188 lab=codeb4}
C {lab_pin.sym} 4470 1680 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 4470 1650 0 1 {name=l190 lab=vss}
T {as MNT0} 4540 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1850 0 0 {name=MNP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 1820 0 1 {name=l191 lab=dacp}
C {lab_pin.sym} 4080 1850 0 0 {name=l192 lab=codet4}
C {lab_pin.sym} 4120 1880 0 1 {name=l193 lab=sink4}
C {lab_pin.sym} 4120 1850 0 1 {name=l194 lab=vss}
T {as MNP0} 4190 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 1850 0 0 {name=MNN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 1820 0 1 {name=l195 lab=dacn}
C {lab_pin.sym} 4430 1850 0 0 {name=l196 lab=codeb4}
C {lab_pin.sym} 4470 1880 0 1 {name=l197 lab=sink4}
C {lab_pin.sym} 4470 1850 0 1 {name=l198 lab=vss}
T {as MNP0} 4540 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 2050 0 0 {name=MNS4 l=30u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 2020 0 1 {name=l199 lab=sink4}
C {lab_pin.sym} 4080 2050 0 0 {name=l200 lab=dac_gate}
C {lab_pin.sym} 4120 2080 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 4120 2050 0 1 {name=l202 lab=vss}
T {16 units as fingers} 4190 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4850 1450 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4870 1480 0 1 {name=l203 lab=codeb5}
C {lab_pin.sym} 4830 1450 0 0 {name=l204 lab=code5}
C {lab_pin.sym} 4870 1420 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 4870 1450 0 1 {name=l206 lab=vdd}
T {as MPI0} 4940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 1650 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4870 1620 0 1 {name=l207 lab=codeb5}
C {lab_pin.sym} 4830 1650 0 0 {name=l208 lab=code5}
C {lab_pin.sym} 4870 1680 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 4870 1650 0 1 {name=l210 lab=vss}
T {as MNI0} 4940 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1450 0 0 {name=MPT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1480 0 1 {name=l211 lab=codet5}
C {lab_pin.sym} 5180 1450 0 0 {name=l212 lab=codeb5}
C {lab_pin.sym} 5220 1420 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 5220 1450 0 1 {name=l214 lab=vdd}
T {as MPT0} 5290 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1650 0 0 {name=MNT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1620 0 1 {name=l215 lab=codet5}
C {lab_pin.sym} 5180 1650 0 0 {name=l216 lab=codeb5}
C {lab_pin.sym} 5220 1680 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 5220 1650 0 1 {name=l218 lab=vss}
T {as MNT0} 5290 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 1850 0 0 {name=MNP5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4870 1820 0 1 {name=l219 lab=dacp}
C {lab_pin.sym} 4830 1850 0 0 {name=l220 lab=codet5}
C {lab_pin.sym} 4870 1880 0 1 {name=l221 lab=sink5}
C {lab_pin.sym} 4870 1850 0 1 {name=l222 lab=vss}
T {as MNP0} 4940 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1850 0 0 {name=MNN5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1820 0 1 {name=l223 lab=dacn}
C {lab_pin.sym} 5180 1850 0 0 {name=l224 lab=codeb5}
C {lab_pin.sym} 5220 1880 0 1 {name=l225 lab=sink5}
C {lab_pin.sym} 5220 1850 0 1 {name=l226 lab=vss}
T {as MNP0} 5290 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 2050 0 0 {name=MNS5 l=30u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4870 2020 0 1 {name=l227 lab=sink5}
C {lab_pin.sym} 4830 2050 0 0 {name=l228 lab=dac_gate}
C {lab_pin.sym} 4870 2080 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 4870 2050 0 1 {name=l230 lab=vss}
T {32 units as fingers} 4940 2030 0 0 0.2 0.2 {}
L 4 -100 2300 5500 2300 {}
T {Estimated wire loads} -100 2310 0 0 0.5 0.5 {}
L 4 -100 2350 5500 2350 {}
C {sg13g2_pr/cap_cpara.sym} 0 2450 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2420 0 1 {name=l231 lab=vbp}
C {lab_pin.sym} 0 2480 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2450 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 2420 0 1 {name=l233 lab=ref_y}
C {lab_pin.sym} 260 2480 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2450 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 2420 0 1 {name=l235 lab=ref_x}
C {lab_pin.sym} 520 2480 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2450 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2420 0 1 {name=l237 lab=kick}
C {lab_pin.sym} 780 2480 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2450 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 2420 0 1 {name=l239 lab=vbn}
C {lab_pin.sym} 1040 2480 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2450 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 2420 0 1 {name=l241 lab=vcmref}
C {lab_pin.sym} 1300 2480 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2450 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2420 0 1 {name=l243 lab=tail_b}
C {lab_pin.sym} 1560 2480 0 1 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 2450 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 2420 0 1 {name=l245 lab=dac_gate}
C {lab_pin.sym} 1820 2480 0 1 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 2450 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 2420 0 1 {name=l247 lab=dacp}
C {lab_pin.sym} 2080 2480 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 2450 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2340 2420 0 1 {name=l249 lab=dacn}
C {lab_pin.sym} 2340 2480 0 1 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2450 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 2420 0 1 {name=l251 lab=sink0}
C {lab_pin.sym} 2600 2480 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 2450 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2860 2420 0 1 {name=l253 lab=sink1}
C {lab_pin.sym} 2860 2480 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 2450 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 2420 0 1 {name=l255 lab=sink2}
C {lab_pin.sym} 3120 2480 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3380 2450 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3380 2420 0 1 {name=l257 lab=sink3}
C {lab_pin.sym} 3380 2480 0 1 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 2450 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3640 2420 0 1 {name=l259 lab=sink4}
C {lab_pin.sym} 3640 2480 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 2450 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 2420 0 1 {name=l261 lab=sink5}
C {lab_pin.sym} 3900 2480 0 1 {name=l262 lab=vss}
C {ipin.sym} -700 -220 0 0 {name=p13 lab=comp_en}
T {centring unit} 5600 1310 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1450 0 0 {name=MPIC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1480 0 1 {name=l263 lab=comp_enb}
C {lab_pin.sym} 5580 1450 0 0 {name=l264 lab=comp_en}
C {lab_pin.sym} 5620 1420 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 5620 1450 0 1 {name=l266 lab=vdd}
T {as MPI0} 5690 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1650 0 0 {name=MNIC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1620 0 1 {name=l267 lab=comp_enb}
C {lab_pin.sym} 5580 1650 0 0 {name=l268 lab=comp_en}
C {lab_pin.sym} 5620 1680 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 5620 1650 0 1 {name=l270 lab=vss}
T {as MNI0} 5690 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 1450 0 0 {name=MPTC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5970 1480 0 1 {name=l271 lab=comp_ent}
C {lab_pin.sym} 5930 1450 0 0 {name=l272 lab=comp_enb}
C {lab_pin.sym} 5970 1420 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 5970 1450 0 1 {name=l274 lab=vdd}
T {as MPT0} 6040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5950 1650 0 0 {name=MNTC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 1620 0 1 {name=l275 lab=comp_ent}
C {lab_pin.sym} 5930 1650 0 0 {name=l276 lab=comp_enb}
C {lab_pin.sym} 5970 1680 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 5970 1650 0 1 {name=l278 lab=vss}
T {as MNT0} 6040 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1850 0 0 {name=MNPC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1820 0 1 {name=l279 lab=dacn}
C {lab_pin.sym} 5580 1850 0 0 {name=l280 lab=comp_ent}
C {lab_pin.sym} 5620 1880 0 1 {name=l281 lab=sinkc}
C {lab_pin.sym} 5620 1850 0 1 {name=l282 lab=vss}
T {on inn alone in a search, half a step up} 5690 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5950 1850 0 0 {name=MNDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 1820 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 5930 1850 0 0 {name=l284 lab=comp_enb}
C {lab_pin.sym} 5970 1880 0 1 {name=l285 lab=sinkc}
C {lab_pin.sym} 5970 1850 0 1 {name=l286 lab=vss}
T {parked on vdd, sink kept biased} 6040 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2050 0 0 {name=MNSC l=30u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2020 0 1 {name=l287 lab=sinkc}
C {lab_pin.sym} 5580 2050 0 0 {name=l288 lab=dac_gate}
C {lab_pin.sym} 5620 2080 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 5620 2050 0 1 {name=l290 lab=vss}
T {as MNS0} 5690 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4160 2450 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4160 2420 0 1 {name=l291 lab=sinkc}
C {lab_pin.sym} 4160 2480 0 1 {name=l292 lab=vss}
