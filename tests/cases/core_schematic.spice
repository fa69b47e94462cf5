** core devices as xschem writes them, one instance a device
.subckt ltia_core vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn
XM4p outp xp vss vss sg13_lv_nmos w=60u l=0.5u ng=20 m=1
XM4n outn xn vss vss sg13_lv_nmos w=60u l=0.5u ng=20 m=1
XM6p g7p xp vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XM6n g7n xn vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XM7p g7p g7p vdd vdd sg13_lv_pmos w=20u l=0.7u ng=4 m=1
XM7n g7n g7n vdd vdd sg13_lv_pmos w=20u l=0.7u ng=4 m=1
XM9p outn g7p vdd vdd sg13_lv_pmos w=140u l=0.7u ng=28
+ m=1
XM9n outp g7n vdd vdd sg13_lv_pmos w=140u l=0.7u ng=28 m=1
XMclp2 xp xp outp vss sg13_lv_nmos w=25u l=0.25u ng=5 m=1
XDn3 vss vss vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XRlp outp xp vss rppd w=1u l=10.4u m=1 b=0
.ends
.subckt other vdd vss xp outp
XM4x outp xp vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
.ends
