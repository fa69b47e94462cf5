LTIA small-signal bandwidth
* =============================================================================
* ac.sp : differential transimpedance against frequency
* =============================================================================

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/undrawn_cells.sp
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
ac dec 50 100k 10g

let zt = abs(v(outp) - v(outn))
let zt_low = zt[0]
let zt_peak = vecmax(zt)
let corner = zt_low / sqrt(2)
let bw = -1
meas ac bw when zt=corner fall=1
wrdata ac.txt zt
let zt_ac_kohm = zt_low / 1000
let peaking_db = 20 * log10(zt_peak / zt_low)
echo "zt_ac_kohm = $&zt_ac_kohm"
echo "peaking_db = $&peaking_db"

* A missed crossing leaves bw at -1 and prints no bandwidth, so the row fails.
if bw > 0
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "ac: no -3 dB point below 10 GHz"
end
.endc
.end
