LTIA drain headroom against photocurrent
* =============================================================================
* headroom.sp : margins of M4, M5 and M9 from 0 to 1.5 mA DC
* =============================================================================

* Margin is V_DS less V_DSsat of each device, the smaller side taken at each
* step. A negative margin means that the device has left saturation.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
save outp outn
+ @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vds] @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vdss]
+ @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vds] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vdss]
+ @n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vdss]
dc vdrive 0 1.5m 10u

let m4p = abs(@n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vdss])
let m4n = abs(@n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vdss])
let m5p = abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vdss])
let m5n = abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vdss])
let m9p = abs(@n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vdss])
let m9n = abs(@n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vdss])
let m4_margin_mv = min(vecmin(m4p), vecmin(m4n)) * 1000
let m5_margin_mv = min(vecmin(m5p), vecmin(m5n)) * 1000
let m9_margin_mv = min(vecmin(m9p), vecmin(m9n)) * 1000

echo "m4_margin_mv = $&m4_margin_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "m9_margin_mv = $&m9_margin_mv"
let swing = vecmax(abs(v(outp) - v(outn)))
echo "swing_1m5a_v = $&swing"
.endc
.end
