LTIA DC transimpedance for the trim bench's input noise
* =============================================================================
* trim_gain.sp : small-signal DC transimpedance at code 32
* =============================================================================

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
tf v(outp, outn) vdrive
let zt_dc_kohm = transfer_function / 1000
echo "zt_dc_kohm = $&zt_dc_kohm"
.endc
.end
