v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ltia_comp.sch : NMOS-input StrongARM comparator for the trim search
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 240 -120 0 0 {name=p4 lab=inn}
C {ipin.sym} 320 -120 0 0 {name=p5 lab=clk}
C {ipin.sym} 400 -120 0 0 {name=p6 lab=en}
C {opin.sym} 480 -120 0 0 {name=p7 lab=out}
T {input switches and parking} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tgp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {long L passes 0.72 V at slow, width held down by the TIA rebound at fast} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=tgp}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {passes the high common mode, L of 0.3 um for less dL offset} 730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=tgn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {matches M1} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=tgn}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=gn}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {matches M2} 1930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
T {parks gp at vss, pair off} 2530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
T {parks gn at vss, pair off} 3130 -20 0 0 0.2 0.2 {}
T {input isolation} 3600 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=R1 w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l300 lab=inp}
C {lab_pin.sym} 3600 30 0 1 {name=l301 lab=tgp}
T {2 kOhm, hides the pair from the TIA loop near crossover} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=R2 w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -30 0 1 {name=l302 lab=inn}
C {lab_pin.sym} 4200 30 0 1 {name=l303 lab=tgn}
T {matches R1, 32 um2 for matching} 4260 -20 0 0 0.2 0.2 {}
T {control inverters} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {light load} 130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 620 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l32 lab=vss}
T {light load} 730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 220 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1220 250 0 1 {name=l35 lab=clkb}
C {lab_pin.sym} 1220 220 0 1 {name=l36 lab=vdd}
T {sharp edge for clki} 1330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l37 lab=clkb}
C {lab_pin.sym} 1780 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1820 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l40 lab=vss}
T {sharp edge for clki} 1930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=M40 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2380 220 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 2420 250 0 1 {name=l43 lab=clki}
C {lab_pin.sym} 2420 220 0 1 {name=l44 lab=vdd}
T {tail and precharge, sharp edge} 2530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l45 lab=clki}
C {lab_pin.sym} 2980 220 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 3020 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3020 220 0 1 {name=l48 lab=vss}
T {tail and precharge, sharp edge} 3130 200 0 0 0.2 0.2 {}
T {StrongARM} -40 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {limits the pair current at high common mode} 130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M12A l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 580 440 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 620 470 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 620 440 0 1 {name=l56 lab=vss}
T {pair unit, 8 x 20 um2, own dL draw} 730 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M12B l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l57 lab=dp}
C {lab_pin.sym} 1180 440 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 1220 470 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1220 440 0 1 {name=l60 lab=vss}
T {L of 1 um, gain ahead of the latch at 0.72 V} 1330 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M12C l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l61 lab=dp}
C {lab_pin.sym} 1780 440 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1820 470 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1820 440 0 1 {name=l64 lab=vss}
T {pair unit} 1930 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=M12D l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l65 lab=dp}
C {lab_pin.sym} 2380 440 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 2420 470 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 2420 440 0 1 {name=l68 lab=vss}
T {pair unit} 2530 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=M12E l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l235 lab=dp}
C {lab_pin.sym} 2980 440 0 0 {name=l236 lab=gp}
C {lab_pin.sym} 3020 470 0 1 {name=l237 lab=tail}
C {lab_pin.sym} 3020 440 0 1 {name=l238 lab=vss}
T {pair unit} 3130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 440 0 0 {name=M12F l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l239 lab=dp}
C {lab_pin.sym} 3580 440 0 0 {name=l240 lab=gp}
C {lab_pin.sym} 3620 470 0 1 {name=l241 lab=tail}
C {lab_pin.sym} 3620 440 0 1 {name=l242 lab=vss}
T {pair unit} 3730 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 440 0 0 {name=M12G l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l243 lab=dp}
C {lab_pin.sym} 4180 440 0 0 {name=l244 lab=gp}
C {lab_pin.sym} 4220 470 0 1 {name=l245 lab=tail}
C {lab_pin.sym} 4220 440 0 1 {name=l246 lab=vss}
T {pair unit} 4330 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M12H l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l247 lab=dp}
C {lab_pin.sym} -20 660 0 0 {name=l248 lab=gp}
C {lab_pin.sym} 20 690 0 1 {name=l249 lab=tail}
C {lab_pin.sym} 20 660 0 1 {name=l250 lab=vss}
T {pair unit} 130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M13A l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 580 660 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 620 690 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 620 660 0 1 {name=l72 lab=vss}
T {pair unit, 8 x 20 um2, own dL draw} 730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M13B l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l73 lab=dn}
C {lab_pin.sym} 1180 660 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 1220 690 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1220 660 0 1 {name=l76 lab=vss}
T {pair unit} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=M13C l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 1780 660 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 1820 690 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1820 660 0 1 {name=l80 lab=vss}
T {pair unit} 1930 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=M13D l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l81 lab=dn}
C {lab_pin.sym} 2380 660 0 0 {name=l82 lab=gn}
C {lab_pin.sym} 2420 690 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 2420 660 0 1 {name=l84 lab=vss}
T {pair unit} 2530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=M13E l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l251 lab=dn}
C {lab_pin.sym} 2980 660 0 0 {name=l252 lab=gn}
C {lab_pin.sym} 3020 690 0 1 {name=l253 lab=tail}
C {lab_pin.sym} 3020 660 0 1 {name=l254 lab=vss}
T {pair unit} 3130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 660 0 0 {name=M13F l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l255 lab=dn}
C {lab_pin.sym} 3580 660 0 0 {name=l256 lab=gn}
C {lab_pin.sym} 3620 690 0 1 {name=l257 lab=tail}
C {lab_pin.sym} 3620 660 0 1 {name=l258 lab=vss}
T {pair unit} 3730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 660 0 0 {name=M13G l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l259 lab=dn}
C {lab_pin.sym} 4180 660 0 0 {name=l260 lab=gn}
C {lab_pin.sym} 4220 690 0 1 {name=l261 lab=tail}
C {lab_pin.sym} 4220 660 0 1 {name=l262 lab=vss}
T {pair unit} 4330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M13H l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l263 lab=dn}
C {lab_pin.sym} -20 880 0 0 {name=l264 lab=gn}
C {lab_pin.sym} 20 910 0 1 {name=l265 lab=tail}
C {lab_pin.sym} 20 880 0 1 {name=l266 lab=vss}
T {pair unit} 130 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M14A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l85 lab=lp}
C {lab_pin.sym} 580 880 0 0 {name=l86 lab=ln}
C {lab_pin.sym} 620 910 0 1 {name=l87 lab=dp}
C {lab_pin.sym} 620 880 0 1 {name=l88 lab=vss}
T {latch unit, 4 x 4 um2 a side, L kept for gain} 730 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=M14B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l89 lab=lp}
C {lab_pin.sym} 1180 880 0 0 {name=l90 lab=ln}
C {lab_pin.sym} 1220 910 0 1 {name=l91 lab=dp}
C {lab_pin.sym} 1220 880 0 1 {name=l92 lab=vss}
T {latch unit} 1330 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=M14C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l267 lab=lp}
C {lab_pin.sym} 1780 880 0 0 {name=l268 lab=ln}
C {lab_pin.sym} 1820 910 0 1 {name=l269 lab=dp}
C {lab_pin.sym} 1820 880 0 1 {name=l270 lab=vss}
T {latch unit} 1930 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=M14D l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l271 lab=lp}
C {lab_pin.sym} 2380 880 0 0 {name=l272 lab=ln}
C {lab_pin.sym} 2420 910 0 1 {name=l273 lab=dp}
C {lab_pin.sym} 2420 880 0 1 {name=l274 lab=vss}
T {latch unit} 2530 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 880 0 0 {name=M15A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 850 0 1 {name=l93 lab=ln}
C {lab_pin.sym} 2980 880 0 0 {name=l94 lab=lp}
C {lab_pin.sym} 3020 910 0 1 {name=l95 lab=dn}
C {lab_pin.sym} 3020 880 0 1 {name=l96 lab=vss}
T {latch unit, 4 x 4 um2 a side, L kept for gain} 3130 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 880 0 0 {name=M15B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 850 0 1 {name=l97 lab=ln}
C {lab_pin.sym} 3580 880 0 0 {name=l98 lab=lp}
C {lab_pin.sym} 3620 910 0 1 {name=l99 lab=dn}
C {lab_pin.sym} 3620 880 0 1 {name=l100 lab=vss}
T {latch unit} 3730 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 880 0 0 {name=M15C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 850 0 1 {name=l275 lab=ln}
C {lab_pin.sym} 4180 880 0 0 {name=l276 lab=lp}
C {lab_pin.sym} 4220 910 0 1 {name=l277 lab=dn}
C {lab_pin.sym} 4220 880 0 1 {name=l278 lab=vss}
T {latch unit} 4330 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M15D l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l279 lab=ln}
C {lab_pin.sym} -20 1100 0 0 {name=l280 lab=lp}
C {lab_pin.sym} 20 1130 0 1 {name=l281 lab=dn}
C {lab_pin.sym} 20 1100 0 1 {name=l282 lab=vss}
T {latch unit} 130 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M16A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l102 lab=ln}
C {lab_pin.sym} 620 1130 0 1 {name=l103 lab=lp}
C {lab_pin.sym} 620 1100 0 1 {name=l104 lab=vdd}
T {latch PMOS unit, 2 x 2 um2 a side} 730 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M16B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l284 lab=ln}
C {lab_pin.sym} 1220 1130 0 1 {name=l285 lab=lp}
C {lab_pin.sym} 1220 1100 0 1 {name=l286 lab=vdd}
T {latch PMOS unit} 1330 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M17A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l106 lab=lp}
C {lab_pin.sym} 1820 1130 0 1 {name=l107 lab=ln}
C {lab_pin.sym} 1820 1100 0 1 {name=l108 lab=vdd}
T {latch PMOS unit, 2 x 2 um2 a side} 1930 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=M17B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l288 lab=lp}
C {lab_pin.sym} 2420 1130 0 1 {name=l289 lab=ln}
C {lab_pin.sym} 2420 1100 0 1 {name=l290 lab=vdd}
T {latch PMOS unit} 2530 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2980 1100 0 0 {name=l110 lab=clki}
C {lab_pin.sym} 3020 1130 0 1 {name=l111 lab=dp}
C {lab_pin.sym} 3020 1100 0 1 {name=l112 lab=vdd}
T {precharge, clears memory} 3130 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3580 1100 0 0 {name=l114 lab=clki}
C {lab_pin.sym} 3620 1130 0 1 {name=l115 lab=dn}
C {lab_pin.sym} 3620 1100 0 1 {name=l116 lab=vdd}
T {precharge, clears memory} 3730 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1070 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4180 1100 0 0 {name=l118 lab=clki}
C {lab_pin.sym} 4220 1130 0 1 {name=l119 lab=lp}
C {lab_pin.sym} 4220 1100 0 1 {name=l120 lab=vdd}
T {precharge} 4330 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l122 lab=clki}
C {lab_pin.sym} 20 1350 0 1 {name=l123 lab=ln}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=vdd}
T {precharge} 130 1300 0 0 0.2 0.2 {}
T {low-threshold inverters} -40 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l142 lab=lp}
C {lab_pin.sym} 20 1570 0 1 {name=l143 lab=set}
C {lab_pin.sym} 20 1540 0 1 {name=l144 lab=vdd}
T {weak, low trip} 130 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l145 lab=set}
C {lab_pin.sym} 580 1540 0 0 {name=l146 lab=lp}
C {lab_pin.sym} 620 1570 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 1540 0 1 {name=l148 lab=vss}
T {low trip, ignores common-mode fall} 730 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1180 1540 0 0 {name=l150 lab=ln}
C {lab_pin.sym} 1220 1570 0 1 {name=l151 lab=reset}
C {lab_pin.sym} 1220 1540 0 1 {name=l152 lab=vdd}
T {weak, low trip} 1330 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l153 lab=reset}
C {lab_pin.sym} 1780 1540 0 0 {name=l154 lab=ln}
C {lab_pin.sym} 1820 1570 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1540 0 1 {name=l156 lab=vss}
T {low trip, ignores common-mode fall} 1930 1520 0 0 0.2 0.2 {}
T {SR latch} -40 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l158 lab=reset}
C {lab_pin.sym} 20 1790 0 1 {name=l159 lab=nor1}
C {lab_pin.sym} 20 1760 0 1 {name=l160 lab=vdd}
T {NOR, series PMOS} 130 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l161 lab=nor1}
C {lab_pin.sym} 580 1760 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 620 1790 0 1 {name=l163 lab=nor3}
C {lab_pin.sym} 620 1760 0 1 {name=l164 lab=vdd}
T {NOR, series PMOS} 730 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l165 lab=q}
C {lab_pin.sym} 1180 1760 0 0 {name=l166 lab=reset}
C {lab_pin.sym} 1220 1790 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1760 0 1 {name=l168 lab=vss}
T {minimum NOR} 1330 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l169 lab=q}
C {lab_pin.sym} 1780 1760 0 0 {name=l170 lab=qb}
C {lab_pin.sym} 1820 1790 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1820 1760 0 1 {name=l172 lab=vss}
T {minimum NOR} 1930 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1760 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2380 1760 0 0 {name=l174 lab=set}
C {lab_pin.sym} 2420 1790 0 1 {name=l175 lab=nor2}
C {lab_pin.sym} 2420 1760 0 1 {name=l176 lab=vdd}
T {NOR, series PMOS} 2530 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1760 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 1 {name=l177 lab=nor2}
C {lab_pin.sym} 2980 1760 0 0 {name=l178 lab=q}
C {lab_pin.sym} 3020 1790 0 1 {name=l179 lab=qb}
C {lab_pin.sym} 3020 1760 0 1 {name=l180 lab=vdd}
T {NOR, series PMOS} 3130 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1760 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1730 0 1 {name=l227 lab=nor3}
C {lab_pin.sym} 3580 1760 0 0 {name=l228 lab=enb}
C {lab_pin.sym} 3620 1790 0 1 {name=l229 lab=q}
C {lab_pin.sym} 3620 1760 0 1 {name=l230 lab=vdd}
T {third NOR input, q low while disabled} 3730 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1760 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1730 0 1 {name=l231 lab=q}
C {lab_pin.sym} 4180 1760 0 0 {name=l232 lab=enb}
C {lab_pin.sym} 4220 1790 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 4220 1760 0 1 {name=l234 lab=vss}
T {known state before the first strobe} 4330 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l181 lab=qb}
C {lab_pin.sym} -20 1980 0 0 {name=l182 lab=set}
C {lab_pin.sym} 20 2010 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l184 lab=vss}
T {minimum NOR} 130 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 1 {name=l185 lab=qb}
C {lab_pin.sym} 580 1980 0 0 {name=l186 lab=q}
C {lab_pin.sym} 620 2010 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 620 1980 0 1 {name=l188 lab=vss}
T {minimum NOR} 730 1960 0 0 0.2 0.2 {}
T {output buffer} -40 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l190 lab=qb}
C {lab_pin.sym} 20 2230 0 1 {name=l191 lab=out}
C {lab_pin.sym} 20 2200 0 1 {name=l192 lab=vdd}
T {drives a standard-cell input} 130 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l193 lab=out}
C {lab_pin.sym} 580 2200 0 0 {name=l194 lab=qb}
C {lab_pin.sym} 620 2230 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 620 2200 0 1 {name=l196 lab=vss}
T {drives a standard-cell input} 730 2180 0 0 0.2 0.2 {}
T {wire loads} -40 2330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2460 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 2430 0 1 {name=l197 lab=gp}
C {lab_pin.sym} 0 2490 0 1 {name=l198 lab=vss}
T {route to pair} 60 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2460 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 300 2430 0 1 {name=l199 lab=gn}
C {lab_pin.sym} 300 2490 0 1 {name=l200 lab=vss}
T {route to pair} 360 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2460 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 2430 0 1 {name=l201 lab=tail}
C {lab_pin.sym} 600 2490 0 1 {name=l202 lab=vss}
T {wide common source} 660 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2460 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 2430 0 1 {name=l203 lab=dp}
C {lab_pin.sym} 900 2490 0 1 {name=l204 lab=vss}
T {matched} 960 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2460 0 0 {name=C5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 2430 0 1 {name=l205 lab=dn}
C {lab_pin.sym} 1200 2490 0 1 {name=l206 lab=vss}
T {matched} 1260 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2460 0 0 {name=C6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 2430 0 1 {name=l207 lab=lp}
C {lab_pin.sym} 1500 2490 0 1 {name=l208 lab=vss}
T {matched} 1560 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2460 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 2430 0 1 {name=l209 lab=ln}
C {lab_pin.sym} 1800 2490 0 1 {name=l210 lab=vss}
T {matched} 1860 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2660 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 2630 0 1 {name=l211 lab=clkb}
C {lab_pin.sym} 0 2690 0 1 {name=l212 lab=vss}
T {two inverter inputs} 60 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2660 0 0 {name=C9 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 2630 0 1 {name=l213 lab=clki}
C {lab_pin.sym} 300 2690 0 1 {name=l214 lab=vss}
T {tail and four precharges} 360 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2660 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2630 0 1 {name=l217 lab=enb}
C {lab_pin.sym} 900 2690 0 1 {name=l218 lab=vss}
T {short} 960 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2660 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2630 0 1 {name=l219 lab=set}
C {lab_pin.sym} 1200 2690 0 1 {name=l220 lab=vss}
T {short} 1260 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2660 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2630 0 1 {name=l221 lab=reset}
C {lab_pin.sym} 1500 2690 0 1 {name=l222 lab=vss}
T {short} 1560 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2660 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2630 0 1 {name=l223 lab=q}
C {lab_pin.sym} 1800 2690 0 1 {name=l224 lab=vss}
T {short} 1860 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2660 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2630 0 1 {name=l225 lab=qb}
C {lab_pin.sym} 2100 2690 0 1 {name=l226 lab=vss}
T {short} 2160 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2660 0 0 {name=C15 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 2630 0 1 {name=l304 lab=tgp}
C {lab_pin.sym} 2400 2690 0 1 {name=l305 lab=vss}
T {resistor to gates} 2460 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2660 0 0 {name=C16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 2630 0 1 {name=l306 lab=tgn}
C {lab_pin.sym} 2700 2690 0 1 {name=l307 lab=vss}
T {resistor to gates} 2760 2700 0 0 0.2 0.2 {}
