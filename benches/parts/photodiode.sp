* =============================================================================
* photodiode.sp : bench photodiode and its pads
* =============================================================================

* One volt on drive is one ampere of photocurrent, entering pad_p and
* leaving pad_n. drive carries the 100 ps edges.

.subckt photodiode pad_p pad_n drive
gphoto cathode anode drive 0 1
rshunt anode cathode 10meg
canode anode 0 0.5p
ccathode cathode 0 0.5p
rpad_p anode pad_p 20
rpad_n cathode pad_n 20
.ends photodiode
