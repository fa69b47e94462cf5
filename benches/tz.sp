LTIA differential transimpedance at 10 uA
* =============================================================================
* tz.sp : DC transimpedance at plus and minus 10 uA
* =============================================================================

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 10u
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

op
let plus = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let input = (v(inp) + v(inn)) / 2
set vplus = "$&plus"
set vcommon = "$&common"
set vinput = "$&input"

alter vdrive dc = -10u
op
let minus = v(outp) - v(outn)
let zt_kohm = ($vplus - minus) / 20e-6 / 1000
let out_cm_v = $vcommon
let in_cm_v = $vinput

echo "zt_kohm = $&zt_kohm"
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"

* output common mode against vcmref, no photocurrent
alter vdrive dc = 0
op
let cm_error_mv = abs((v(outp) + v(outn)) / 2 - v(xdut.xblocks.vcmref)) * 1000
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
