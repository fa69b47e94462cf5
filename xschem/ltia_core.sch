v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ltia_core.sch : Cherry-Hooper TIA, clamps and Class AB
================================================================} -700 -260 0 0 0.35 0.35 {}
C {iopin.sym} -700 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 130 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 160 0 0 {name=p3 lab=inp}
C {iopin.sym} -700 190 0 0 {name=p4 lab=inn}
C {opin.sym} -700 220 0 0 {name=p5 lab=outp}
C {opin.sym} -700 250 0 0 {name=p6 lab=outn}
C {opin.sym} -700 280 0 0 {name=p7 lab=xp}
C {opin.sym} -700 310 0 0 {name=p8 lab=xn}
C {ipin.sym} -700 340 0 0 {name=p9 lab=vbn}
C {ipin.sym} -700 370 0 0 {name=p10 lab=vb5}
C {iopin.sym} -700 400 0 0 {name=p11 lab=fbp}
C {iopin.sym} -700 430 0 0 {name=p12 lab=fbn}
C {iopin.sym} -700 460 0 0 {name=p13 lab=vb2_trim}
C {iopin.sym} -700 490 0 0 {name=p14 lab=vb2}
T {---- Input pair ------------------------------} -240 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1p l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {small gate, less C_in and x load} 60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M3p l=0.5u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 400 200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 440 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l8 lab=vss}
T {8 wide tail units, 0.57 mA at low V_DSsat} 480 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M1n l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 230 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=vss}
T {small gate, less C_in and x load} 900 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=M3n l=0.5u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 1240 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1280 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l16 lab=vss}
T {8 wide tail units, 0.57 mA at low V_DSsat} 1320 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=Rs w=2u l=0.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 1680 230 0 1 {name=l18 lab=sn}
T {106 Ohm, T near 10 with the smaller M1} 1740 245 0 0 0.15 0.15 {}
T {---- Stage-1 loads and replica ---------------} -240 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M2p l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l20 lab=vb2}
C {lab_pin.sym} 20 590 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 20 560 0 1 {name=l22 lab=vdd}
T {4 x Mla, follows the replica} 60 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=M2n l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l24 lab=vb2}
C {lab_pin.sym} 440 590 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 440 560 0 1 {name=l26 lab=vdd}
T {4 x Mla, follows the replica} 480 605 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 560 0 0 {name=Rip w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 530 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 840 590 0 1 {name=l28 lab=icm}
T {input common-mode sense} 900 605 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 560 0 0 {name=Rin w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 530 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 1260 590 0 1 {name=l30 lab=icm}
T {as Rip} 1320 605 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 560 0 0 {name=Cip model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 530 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 1680 590 0 1 {name=l32 lab=icm}
T {bypass, replica stays fast} 1740 605 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 560 0 0 {name=Cin model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 2100 590 0 1 {name=l34 lab=icm}
T {as Cip} 2160 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 560 0 0 {name=Mr1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 530 0 1 {name=l35 lab=vb2}
C {lab_pin.sym} 2500 560 0 0 {name=l36 lab=icm}
C {lab_pin.sym} 2540 590 0 1 {name=l37 lab=sr}
C {lab_pin.sym} 2540 560 0 1 {name=l38 lab=vss}
T {M1 density, Mrt at tail V_DS} 2580 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 560 0 0 {name=Mrt l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 530 0 1 {name=l39 lab=sr}
C {lab_pin.sym} 2920 560 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 2960 590 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2960 560 0 1 {name=l42 lab=vss}
T {2 tail units, replica} 3000 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 560 0 0 {name=Mla l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3340 560 0 0 {name=l44 lab=vb2}
C {lab_pin.sym} 3380 590 0 1 {name=l45 lab=vb2}
C {lab_pin.sym} 3380 560 0 1 {name=l46 lab=vdd}
T {diode, 4 M2 fingers} 3420 605 0 0 0.15 0.15 {}
T {---- Stage-1 common-mode trim ----------------} -240 790 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 920 0 0 {name=Rop w=0.5u l=61.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 890 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 0 950 0 1 {name=l48 lab=ocm}
T {output CM sense, rhigh 200 kOhm, no match to Rf needed} 60 965 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 920 0 0 {name=Ron w=0.5u l=61.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 890 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 420 950 0 1 {name=l50 lab=ocm}
T {as Rop} 480 965 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 920 0 0 {name=Rxp w=0.5u l=61.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 890 0 1 {name=l51 lab=xp}
C {lab_pin.sym} 840 950 0 1 {name=l52 lab=xcm}
T {x common-mode sense} 900 965 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 920 0 0 {name=Rxn w=0.5u l=61.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 890 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 1260 950 0 1 {name=l54 lab=xcm}
T {as Rxp} 1320 965 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 920 0 0 {name=Cto model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 890 0 1 {name=l55 lab=ocm}
C {lab_pin.sym} 1680 950 0 1 {name=l56 lab=vss}
T {trim loop below 5 MHz} 1740 965 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 920 0 0 {name=Ctx model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 890 0 1 {name=l57 lab=xcm}
C {lab_pin.sym} 2100 950 0 1 {name=l58 lab=vss}
T {matches Cto} 2160 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 920 0 0 {name=Ma l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 890 0 1 {name=l59 lab=vb2_trim}
C {lab_pin.sym} 2500 920 0 0 {name=l60 lab=ocm}
C {lab_pin.sym} 2540 950 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 2540 920 0 1 {name=l62 lab=vss}
T {into Mla} 2580 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 920 0 0 {name=Mb l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 890 0 1 {name=l63 lab=db}
C {lab_pin.sym} 2920 920 0 0 {name=l64 lab=xcm}
C {lab_pin.sym} 2960 950 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 2960 920 0 1 {name=l66 lab=vss}
T {as Ma} 3000 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 920 0 0 {name=Mat l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 890 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 3340 920 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 3380 950 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3380 920 0 1 {name=l70 lab=vss}
T {one tail unit} 3420 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 920 0 0 {name=Mlb l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 890 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3760 920 0 0 {name=l72 lab=db}
C {lab_pin.sym} 3800 950 0 1 {name=l73 lab=db}
C {lab_pin.sym} 3800 920 0 1 {name=l74 lab=vdd}
T {copies the Ma drain voltage} 3840 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 920 0 0 {name=Mlc l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 890 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4180 920 0 0 {name=l76 lab=db}
C {lab_pin.sym} 4220 950 0 1 {name=l77 lab=vb2_trim}
C {lab_pin.sym} 4220 920 0 1 {name=l78 lab=vdd}
T {takes the Mb current out of Mla} 4260 965 0 0 0.15 0.15 {}
T {---- Second stage and feedback ---------------} -240 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M4p l=0.5u w=63u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l79 lab=outp}
C {lab_pin.sym} -20 1280 0 0 {name=l80 lab=xp}
C {lab_pin.sym} 20 1310 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l82 lab=vss}
T {9 units of 2 x 3.5u, 1.50 mA} 60 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=M5p l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 400 1280 0 0 {name=l84 lab=vb5}
C {lab_pin.sym} 440 1310 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 440 1280 0 1 {name=l86 lab=vdd}
T {6 x CMFB load, same density} 480 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1280 0 0 {name=Rlp w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1250 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 840 1310 0 1 {name=l88 lab=xp}
T {same unit as Rf} 900 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1280 0 0 {name=Rfp w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1250 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1260 1310 0 1 {name=l90 lab=fbn}
T {2 Rf T/(1+T) near 5 kOhm} 1320 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1280 0 0 {name=Cfp model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 1680 1310 0 1 {name=l92 lab=fbn}
T {65 fF, loop zero at 0 mA} 1740 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1280 0 0 {name=Clp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 2100 1310 0 1 {name=l94 lab=zp}
T {100 fF, Miller capacitance of M4 with Rz} 2160 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1280 0 0 {name=M4n l=0.5u w=63u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1250 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 2500 1280 0 0 {name=l96 lab=xn}
C {lab_pin.sym} 2540 1310 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2540 1280 0 1 {name=l98 lab=vss}
T {9 units of 2 x 3.5u, 1.50 mA} 2580 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1280 0 0 {name=M5n l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2920 1280 0 0 {name=l100 lab=vb5}
C {lab_pin.sym} 2960 1310 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 2960 1280 0 1 {name=l102 lab=vdd}
T {6 x CMFB load, same density} 3000 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3360 1280 0 0 {name=Rln w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1250 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 3360 1310 0 1 {name=l104 lab=xn}
T {same unit as Rf} 3420 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3780 1280 0 0 {name=Rfn w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1250 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 3780 1310 0 1 {name=l106 lab=fbp}
T {2 Rf T/(1+T) near 5 kOhm} 3840 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1280 0 0 {name=Cfn model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1250 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 4200 1310 0 1 {name=l108 lab=fbp}
T {65 fF, loop zero at 0 mA} 4260 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4620 1280 0 0 {name=Cln model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 4620 1250 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 4620 1310 0 1 {name=l110 lab=zn}
T {100 fF, Miller capacitance of M4 with Rz} 4680 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 1280 0 0 {name=Rzp w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1250 0 1 {name=l181 lab=zp}
C {lab_pin.sym} 5040 1310 0 1 {name=l182 lab=xp}
T {1.2 kOhm, nulling zero near the crossover} 5100 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 1280 0 0 {name=Rzn w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 1250 0 1 {name=l183 lab=zn}
C {lab_pin.sym} 5460 1310 0 1 {name=l184 lab=xn}
T {as Rzp} 5520 1325 0 0 0.15 0.15 {}
T {---- Clamps ----------------------------------} -240 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=Mcfp1 l=0.25u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l111 lab=outp}
C {lab_pin.sym} -20 1640 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 20 1670 0 1 {name=l113 lab=fbn}
C {lab_pin.sym} 20 1640 0 1 {name=l114 lab=vss}
T {short channel, 22 fingers hold the loop gain at 0.5 mA, cold and 1.32 V} 60 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1640 0 0 {name=Mcfp2 l=0.25u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1610 0 1 {name=l115 lab=fbn}
C {lab_pin.sym} 400 1640 0 0 {name=l116 lab=fbn}
C {lab_pin.sym} 440 1670 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 440 1640 0 1 {name=l118 lab=vss}
T {reverse clamp, same size} 480 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1640 0 0 {name=Mclp1 l=0.25u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1610 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 820 1640 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 860 1670 0 1 {name=l121 lab=xp}
C {lab_pin.sym} 860 1640 0 1 {name=l122 lab=vss}
T {weaker than the Rf clamps, 4.5u fingers for a faster fall after 1 mA} 900 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1640 0 0 {name=Mclp2 l=0.25u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1610 0 1 {name=l123 lab=xp}
C {lab_pin.sym} 1240 1640 0 0 {name=l124 lab=xp}
C {lab_pin.sym} 1280 1670 0 1 {name=l125 lab=outp}
C {lab_pin.sym} 1280 1640 0 1 {name=l126 lab=vss}
T {reverse clamp, same size} 1320 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1640 0 0 {name=Mcfn1 l=0.25u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1610 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 1660 1640 0 0 {name=l128 lab=outn}
C {lab_pin.sym} 1700 1670 0 1 {name=l129 lab=fbp}
C {lab_pin.sym} 1700 1640 0 1 {name=l130 lab=vss}
T {short channel, 22 fingers hold the loop gain at 0.5 mA, cold and 1.32 V} 1740 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1640 0 0 {name=Mcfn2 l=0.25u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1610 0 1 {name=l131 lab=fbp}
C {lab_pin.sym} 2080 1640 0 0 {name=l132 lab=fbp}
C {lab_pin.sym} 2120 1670 0 1 {name=l133 lab=outn}
C {lab_pin.sym} 2120 1640 0 1 {name=l134 lab=vss}
T {reverse clamp, same size} 2160 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1640 0 0 {name=Mcln1 l=0.25u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1610 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 2500 1640 0 0 {name=l136 lab=outn}
C {lab_pin.sym} 2540 1670 0 1 {name=l137 lab=xn}
C {lab_pin.sym} 2540 1640 0 1 {name=l138 lab=vss}
T {weaker than the Rf clamps, 4.5u fingers for a faster fall after 1 mA} 2580 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1640 0 0 {name=Mcln2 l=0.25u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1610 0 1 {name=l139 lab=xn}
C {lab_pin.sym} 2920 1640 0 0 {name=l140 lab=xn}
C {lab_pin.sym} 2960 1670 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 2960 1640 0 1 {name=l142 lab=vss}
T {reverse clamp, same size} 3000 1685 0 0 0.15 0.15 {}
T {---- Class AB transconductor -----------------} -240 1870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M6p l=0.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l143 lab=g7p}
C {lab_pin.sym} -20 2000 0 0 {name=l144 lab=xp}
C {lab_pin.sym} 20 2030 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l146 lab=vss}
T {one M4 unit, R = 1/9} 60 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2000 0 0 {name=M7p l=0.75u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1970 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 400 2000 0 0 {name=l148 lab=g7p}
C {lab_pin.sym} 440 2030 0 1 {name=l149 lab=g7p}
C {lab_pin.sym} 440 2000 0 1 {name=l150 lab=vdd}
T {4u fingers hold the M6 drain near the output} 480 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2000 0 0 {name=M9p l=0.75u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 820 2000 0 0 {name=l152 lab=g7p}
C {lab_pin.sym} 860 2030 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 860 2000 0 1 {name=l154 lab=vdd}
T {7 x M7, K = 7} 900 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2000 0 0 {name=M6n l=0.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l155 lab=g7n}
C {lab_pin.sym} 1240 2000 0 0 {name=l156 lab=xn}
C {lab_pin.sym} 1280 2030 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1280 2000 0 1 {name=l158 lab=vss}
T {one M4 unit, R = 1/9} 1320 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2000 0 0 {name=M7n l=0.75u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1660 2000 0 0 {name=l160 lab=g7n}
C {lab_pin.sym} 1700 2030 0 1 {name=l161 lab=g7n}
C {lab_pin.sym} 1700 2000 0 1 {name=l162 lab=vdd}
T {4u fingers hold the M6 drain near the output} 1740 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=M9n l=0.75u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2080 2000 0 0 {name=l164 lab=g7n}
C {lab_pin.sym} 2120 2030 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 2120 2000 0 1 {name=l166 lab=vdd}
T {7 x M7, K = 7} 2160 2045 0 0 0.15 0.15 {}
