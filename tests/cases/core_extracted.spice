* core devices as Magic extracts them, one device a finger, drain and source in either order
.subckt ltia_core vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn
X0 vss xp outp vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u
X1 outp xp vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.5u
X2 outn xn vss vss sg13_lv_nmos w=3u l=0.5u
X3 vss xn outn vss sg13_lv_nmos w=3u l=0.5u
X4 g7p xp vss vss sg13_lv_nmos w=3u l=0.5u
X5 vss xn g7n vss sg13_lv_nmos w=3u l=0.5u
X6 vdd g7p g7p vdd sg13_lv_pmos w=5u l=0.7u
X7 g7n g7n vdd vdd sg13_lv_pmos w=5u l=0.7u
X8 vdd g7p outn vdd sg13_lv_pmos w=5u l=0.7u
X9 outn g7p vdd vdd sg13_lv_pmos w=5u l=0.7u
X10 vdd g7n outp vdd sg13_lv_pmos w=5u l=0.7u
X11 vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.5u
X12 outp outp fbn vss sg13_lv_nmos w=5u l=0.25u
C0 outp vss 1.2f
.ends
