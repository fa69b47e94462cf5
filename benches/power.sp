LTIA quiescent power after the trim search
* =============================================================================
* power.sp : supply power with no photocurrent, after the search
* =============================================================================

* The macro has its own supply source, so the standard cells and the bench
* logic are not counted. Power is taken from a transient because a failed
* operating point would silently become a transient one.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/trim_logic.sp
.include $ROOT/benches/parts/clock.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vmacro vdd   0 {vdd}
vlogic vdd_l 0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
cloadp outp 0 100f
cloadn outn 0 100f

* clock, reset and start through 50 Ohm
xclock clk clock50
vrst   rst_s   0 pwl(0 0 50n 0 50.1n {vdd})
rrst   rst_s   rst_n 50
vstart start_s 0 pwl(0 0 100n 0 100.1n {vdd})
rstart start_s trim_start 50
vlow   low     0 0
xlogic vdd_l 0 clk rst_n trim_start low low low low low low low comp_out
+      code5 code4 code3 code2 code1 code0 trim_done comp_clk comp_en trim_logic

.control
set num_threads=1
save vmacro#branch trim_done vdd
tran 50p 1000n 0 100p

let tdone = -1
meas tran tdone when v(trim_done)=0.6 rise=1
* the search must be over before the window opens
if tdone > 0 and tdone < 840n
  meas tran idd avg vmacro#branch from=850n to=1000n
  meas tran supply avg v(vdd) from=850n to=1000n
  let quiescent_mw = -idd * supply * 1000
  let done_ns = tdone * 1e9
  echo "search_done_ns = $&done_ns"
  echo "quiescent_mw = $&quiescent_mw"
else
  echo "Error: the trim search did not end before 840 ns"
end
.endc
.end
