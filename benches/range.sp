LTIA dynamic range over a ladder of peak currents
* =============================================================================
* range.sp : PRBS7 packets from 10 uA to 1.5 mA peak and the input noise
* =============================================================================

* tools/eye.py finds the largest peak whose packet, and every weaker one,
* meets the distortion limit at the fixed threshold, and divides it by the
* integrated input noise that .noise gives here. The ladder stops at 1.5 mA,
* so the figure is capped at 1.5 mA over the noise (about 89 dB).

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $ROOT/build/stimuli/prbs_ladder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vac    photo photo_ac dc 0 ac 1
xphoto inp inn photo_ac photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
noise v(outp, outn) vac dec 50 100k 250meg
setplot noise2
let irn_na = inoise_total * 1e9
echo "irn_na = $&irn_na" > irn.txt
echo "range_noise_na = $&irn_na"

save outp outn
tran 20p 4.37u 0 50p
let vdiff = v(outp) - v(outn)
wrdata range.txt vdiff
.endc
.end
