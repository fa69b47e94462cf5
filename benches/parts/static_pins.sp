* =============================================================================
* static_pins.sp : tie cells for benches without the trim logic
* =============================================================================

* Code 32 (mid-scale, the reset code) with the comparator idle.

.subckt static_pins vdd vss code5 code4 code3 code2 code1 code0 comp_clk comp_en
xhi5  code5    vdd vss sg13g2_tiehi
xlo4  code4    vdd vss sg13g2_tielo
xlo3  code3    vdd vss sg13g2_tielo
xlo2  code2    vdd vss sg13g2_tielo
xlo1  code1    vdd vss sg13g2_tielo
xlo0  code0    vdd vss sg13g2_tielo
xlock comp_clk vdd vss sg13g2_tielo
xloen comp_en  vdd vss sg13g2_tielo
.ends static_pins
