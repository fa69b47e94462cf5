LTIA input noise at the trim operating point
* =============================================================================
* trim_noise.sp : integrated input noise that sizes the trim bench noise
* =============================================================================

* Mid-scale code and an idle comparator, as during the search before the
* first strobe. The default matrix solver is kept, because KLU breaks .noise.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0 ac 1
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
noise v(outp, outn) vdrive dec 20 100k 250meg
setplot noise2
let trim_noise_na = inoise_total * 1e9
echo "trim_noise_na = $&trim_noise_na"
.endc
.end
