LTIA input-referred noise
* =============================================================================
* noise.sp : input-referred noise current, 100 kHz to 250 MHz
* =============================================================================

* The drive source is one ampere a volt, so the input-referred noise that
* .noise reports against it is in amperes. The totals of the noise2 plot are
* already rms values. The default matrix solver is kept, because KLU breaks
* .noise.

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
noise v(outp, outn) vdrive dec 50 100k 250meg
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let irn_na = inoise_total * 1e9
let out_noise_mv = onoise_total * 1e3
echo "irn_na = $&irn_na"
echo "out_noise_mv = $&out_noise_mv"
.endc
.end
