v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ltia_cmfb.sch : common-mode feedback of the M4 gates
================================================================} -700 -260 0 0 0.35 0.35 {}
C {iopin.sym} -700 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 130 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 160 0 0 {name=p3 lab=xp}
C {ipin.sym} -700 190 0 0 {name=p4 lab=xn}
C {ipin.sym} -700 220 0 0 {name=p5 lab=vcmref}
C {ipin.sym} -700 250 0 0 {name=p6 lab=vbn}
C {opin.sym} -700 280 0 0 {name=p7 lab=vb5}
T {---- Sense -----------------------------------} -240 70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rsp w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=xp}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=xcm}
T {light load on x} 60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=Rsn w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l3 lab=xn}
C {lab_pin.sym} 420 230 0 1 {name=l4 lab=xcm}
T {as Rsp} 480 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cbp model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 840 230 0 1 {name=l6 lab=xcm}
T {bypass, cancels the sense pole} 900 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=Cbn model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 1260 230 0 1 {name=l8 lab=xcm}
T {as Cbp} 1320 245 0 0 0.15 0.15 {}
T {---- Error amplifier -------------------------} -240 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mc l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l9 lab=dc}
C {lab_pin.sym} -20 560 0 0 {name=l10 lab=xcm}
C {lab_pin.sym} 20 590 0 1 {name=l11 lab=tc}
C {lab_pin.sym} 20 560 0 1 {name=l12 lab=vss}
T {60 uA a side} 60 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=Md l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l13 lab=vb5}
C {lab_pin.sym} 400 560 0 0 {name=l14 lab=vcmref}
C {lab_pin.sym} 440 590 0 1 {name=l15 lab=tc}
C {lab_pin.sym} 440 560 0 1 {name=l16 lab=vss}
T {as Mc} 480 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=Mt l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l17 lab=tc}
C {lab_pin.sym} 820 560 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 860 590 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l20 lab=vss}
T {2 tail units} 900 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 560 0 0 {name=Me l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1240 560 0 0 {name=l22 lab=dc}
C {lab_pin.sym} 1280 590 0 1 {name=l23 lab=dc}
C {lab_pin.sym} 1280 560 0 1 {name=l24 lab=vdd}
T {M5 density, no systematic offset} 1320 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 560 0 0 {name=Mf l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1660 560 0 0 {name=l26 lab=dc}
C {lab_pin.sym} 1700 590 0 1 {name=l27 lab=vb5}
C {lab_pin.sym} 1700 560 0 1 {name=l28 lab=vdd}
T {as Me} 1740 605 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 560 0 0 {name=Cc model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2100 590 0 1 {name=l30 lab=vb5}
T {15 pF, crossover near 7 MHz} 2160 605 0 0 0.15 0.15 {}
