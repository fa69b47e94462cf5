* fingers and body nodes as Magic extracts them, before the ports are written
.subckt ltia_core
X0 outp xp vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.5u
X1 vss xp outp vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u
X2 outp xp vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u
X3 outp xp vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=6u l=0.5u
X4 outp body vss rppd l=10.4u w=1u
C0 a_5_5# vss 1.5f
C1 a_5_5# outp 0.5f
C2 outp vss 12f
.ends
