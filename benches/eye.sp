LTIA eye at 1 mA peak
* =============================================================================
* eye.sp : PRBS7 at 1 mA peak, eye at the fixed threshold
* =============================================================================

* The waveform goes to eye.txt in the run folder, and tools/eye.py slices it
* at +25 mV differential, the threshold of the following stage for every packet.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $ROOT/build/stimuli/prbs_1ma.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
xphoto inp inn photo photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 560n 0 50p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
