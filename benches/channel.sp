LTIA channel from power-up to the last packet
* =============================================================================
* channel.sp : power-up, trim search, weak, strong and weak PRBS7 packets
* =============================================================================

* The supply ramps in 100 ns, reset is released at 1.0 us and the search
* starts at 1.1 us. Packets of 10 uA, 1 mA and 10 uA peak start at 2.0 us with
* 32 ns gaps. tools/eye.py slices the output at +25 mV differential and
* counts every wrong bit.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/trim_logic.sp
.include $ROOT/benches/parts/clock.sp
.include $ROOT/build/stimuli/channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vmacro vdd   0 pwl(0 0 100n {vdd})
vlogic vdd_l 0 pwl(0 0 100n {vdd})
xphoto inp inn photo photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
cloadp outp 0 100f
cloadn outn 0 100f

* clock, reset and start through 50 Ohm
xclock clk clock50
vrst   rst_s   0 pwl(0 0 1.0u 0 1.0001u {vdd})
rrst   rst_s   rst_n 50
vstart start_s 0 pwl(0 0 1.1u 0 1.1001u {vdd})
rstart start_s trim_start 50
vlow   low     0 0
xlogic vdd_l 0 clk rst_n trim_start low low low low low low low comp_out
+      code5 code4 code3 code2 code1 code0 trim_done comp_clk comp_en trim_logic

.control
set num_threads=1
save outp outn vdd trim_start trim_done code5 code4 code3 code2 code1 code0
tran 20p 3.7u 0 50p

* search time and code found
let half = vecmax(v(vdd)) / 2
let tstart = -1
let tdone = -1
meas tran tstart when v(trim_start)=$&half rise=1
meas tran tdone when v(trim_done)=$&half rise=1
if tstart < 0 or tdone < 0
  echo "Error: the trim search never started or never ended"
  quit 1
end
let search_ns = (tdone - tstart) * 1e9
let done_ns = tdone * 1e9
echo "search_ns = $&search_ns"
echo "search_done_ns = $&done_ns"

let tcode = tdone + 5n
let trim_code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  let level = -1
  meas tran level find v($bit) at=$&tcode
  if level < 0
    echo "Error: code bit $bit was not read"
    quit 1
  end
  if level > half
    let trim_code = trim_code + weight
  end
  let weight = weight / 2
end
echo "trim_code = $&trim_code"

let vdiff = v(outp) - v(outn)
wrdata channel.txt vdiff
.endc
.end
