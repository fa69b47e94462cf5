LTIA channel from power-up to the last packet
* =============================================================================
* channel.sp : power-up, trim search, weak, strong and weak PRBS7 packets
* =============================================================================

* The supply ramps in 100 ns, reset is released at 1.7 us and the search
* starts at 1.8 us, 1.71 us after the supply passes 90%, which is longer than
* the start-up time. Packets of 10 uA, 1 mA and 10 uA peak start at 2.7 us with
* 32 ns gaps. tools/eye.py slices the output at +25 mV differential and
* counts every wrong bit.

* A known offset current at the input gives the search something to find. The
* residual is taken in the gap before the first packet and is given in DAC
* steps of this run, measured after the last packet by overriding the code
* to 0 and then 63 (trim_load and trim_in). The eye ends at 4.30 us.

* The largest time step is 200 ps, four times that of the eye and range
* benches. The code, the residual and the bit count of this bench are the same
* as at 50 ps, while the range rungs from 50 to 200 uA are not, because they
* cross the threshold in their slow linear tail.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/trim_logic.sp
.include $ROOT/benches/parts/clock.sp
.include $ROOT/build/stimuli/channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param offset_current = 1u

vmacro vdd   0 pwl(0 0 100n {vdd})
vlogic vdd_l 0 pwl(0 0 100n {vdd})
xphoto inp inn photo photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
cloadp outp 0 100f
cloadn outn 0 100f
ioffset inn inp dc {offset_current}

* clock, reset and start through 50 Ohm
xclock clk clock50
vrst   rst_s   0 pwl(0 0 1.7u 0 1.7001u {vdd})
rrst   rst_s   rst_n 50
vstart start_s 0 pwl(0 0 1.8u 0 1.8001u {vdd})
rstart start_s trim_start 50
vload  load_s  0 pwl(0 0 4.302u 0 4.3021u {vdd})
rload  load_s  trim_load 50
vin    in_s    0 pwl(0 0 4.352u 0 4.3521u {vdd})
rin    in_s    trim_in 50
xlogic vdd_l 0 clk rst_n trim_start trim_load trim_in trim_in trim_in trim_in trim_in trim_in comp_out
+      code5 code4 code3 code2 code1 code0 trim_done comp_clk comp_en trim_logic

.control
set num_threads=1
save outp outn vdd trim_start trim_done code5 code4 code3 code2 code1 code0
tran 20p 4.45u 0 200p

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

* residual before the first packet, step from codes 0 and 63
let vdiff = v(outp) - v(outn)
let settle = tdone + 100n
let finish = tdone + 200n
if finish > 2.69u
  echo "Error: the search ended too late to leave a quiet gap before the packets"
  quit 1
end
let trimmed = 1e30
let at_code0 = 1e30
let at_code63 = 1e30
meas tran trimmed avg vdiff from=$&settle to=$&finish
meas tran at_code0 avg vdiff from=4.365u to=4.405u
meas tran at_code63 avg vdiff from=4.425u to=4.45u
if trimmed > 1e29 or at_code0 > 1e29 or at_code63 > 1e29
  echo "Error: an offset or step measurement did not run"
  quit 1
end
let dac_step_mv = (at_code0 - at_code63) / 63 * 1000
if dac_step_mv <= 0
  echo "Error: codes 0 and 63 gave no positive DAC step"
  quit 1
end
let trim_residual_mv = abs(trimmed) * 1000
let trim_residual_steps = trim_residual_mv / dac_step_mv
echo "dac_step_mv = $&dac_step_mv"
echo "trim_residual_mv = $&trim_residual_mv"
echo "trim_residual_steps = $&trim_residual_steps"

wrdata channel.txt vdiff
.endc
.end
