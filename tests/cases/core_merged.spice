* core devices as Magic extracts them with merged fingers and unnamed inner nets
.subckt ltia_core vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn
X0 outp a_138_28760# vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.7u M=28
X1 vdd a_900_28760# outn vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.7u M=28
X2 a_900_28760# a_900_28760# vdd vdd sg13_lv_pmos w=5u l=0.7u M=4
X3 vdd a_138_28760# a_138_28760# vdd sg13_lv_pmos w=5u l=0.7u M=4
X4 a_900_28760# xp vss vss sg13_lv_nmos w=3u l=0.5u M=2
X5 vss xn a_138_28760# vss sg13_lv_nmos w=3u l=0.5u M=2
X6 outp xp vss vss sg13_lv_nmos w=3u l=0.5u M=20
X7 vss xn outn vss sg13_lv_nmos w=3u l=0.5u M=20
X8 outp vb5 vdd vdd sg13_lv_pmos w=5u l=0.5u M=12
X9 vdd vb5 outn vdd sg13_lv_pmos w=5u l=0.5u M=12
X10 a_5_5# a_5_5# vdd vdd sg13_lv_pmos w=5u l=0.5u M=4
C0 a_900_28760# vss 2.1f
.ends
