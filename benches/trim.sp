LTIA output offset before and after the trim search
* =============================================================================
* trim.sp : DAC step and range, override hold, search with input noise
* =============================================================================

* Devices are silent in transient, so a seeded input noise current is added.
* benches/trim_search.py sets noise_gain from noise.sp, run just before
* at the same corner and sample, because d_cosim cannot run a second analysis.
* A Gaussian sequence held for 0.5 ns and filtered at 250 MHz has an rms of
* about 0.63 of its sigma, so the gain is the integrated input noise over 0.63.
* The injected level is therefore an estimate.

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

* seeded input noise
* The steps start 0.13 ns off the clock grid. A step on the same instant as a
* clock edge stopped the transient with 'timestep too small'.
vrandom random  0 dc 0 trrandom(2 0.5n 0.13n 1 0)
rfilter random  filtered 1k
cfilter filtered 0 0.637p
gnoise  inn inp filtered 0 {noise_gain}

* known input offset, zero unless benches/trim_search.py is given --shift
ishift  inn inp dc {shift_current}

* Sequence: reset code until 100 ns, override to 0 and to 63, release the
* override at 400 ns (code 63 must stay), then search from 480 ns.
xclock clk clock50
vrst   rst_s   0 pwl(0 0 20n 0 20.1n {vdd})
rrst   rst_s   rst_n 50
vload  load_s  0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0)
rload  load_s  trim_load 50
vin    in_s    0 pwl(0 0 250n 0 250.1n {vdd})
rin    in_s    trim_in 50
vstart start_s 0 pwl(0 0 480n 0 480.1n {vdd})
rstart start_s trim_start 50
xlogic vdd_l 0 clk rst_n trim_start trim_load trim_in trim_in trim_in trim_in trim_in trim_in
+      comp_out code5 code4 code3 code2 code1 code0 trim_done comp_clk comp_en trim_logic

.control
set num_threads=1

save outp outn trim_done vdd_l code5 code4 code3 code2 code1 code0
tran 50p 1320n 0 100p

let vdiff = v(outp) - v(outn)
meas tran untrimmed avg vdiff from=60n to=100n
meas tran at_code0 avg vdiff from=200n to=240n
meas tran at_code63 avg vdiff from=350n to=390n
meas tran hold5 min v(code5) from=440n to=470n
meas tran hold4 min v(code4) from=440n to=470n
meas tran hold3 min v(code3) from=440n to=470n
meas tran hold2 min v(code2) from=440n to=470n
meas tran hold1 min v(code1) from=440n to=470n
meas tran hold0 min v(code0) from=440n to=470n
meas tran supply avg v(vdd_l) from=440n to=470n

let tdone = -1
meas tran tdone when v(trim_done)=0.6 rise=1
if tdone > 0
  let settle = tdone + 100n
  let finish = tdone + 200n
  meas tran trimmed avg vdiff from=$&settle to=$&finish
  let offset_mv = abs(trimmed) * 1000
  let residual_mv = trimmed * 1000
  let offset_untrimmed_mv = untrimmed * 1000
  let dac_step_mv = (at_code0 - at_code63) / 63 * 1000
  let dac_range_mv = (at_code0 - at_code63) / 2 * 1000
  let residual_steps = offset_mv / dac_step_mv
  let half = 0.5 * supply
  let load_hold_errors = (hold5 lt half) + (hold4 lt half) + (hold3 lt half) + (hold2 lt half) + (hold1 lt half) + (hold0 lt half)
  meas tran final5 find v(code5) at=$&finish
  meas tran final4 find v(code4) at=$&finish
  meas tran final3 find v(code3) at=$&finish
  meas tran final2 find v(code2) at=$&finish
  meas tran final1 find v(code1) at=$&finish
  meas tran final0 find v(code0) at=$&finish
  let trimmed_code = 32 * (final5 gt half) + 16 * (final4 gt half) + 8 * (final3 gt half) + 4 * (final2 gt half) + 2 * (final1 gt half) + (final0 gt half)
  echo "trimmed_code = $&trimmed_code"
  let done_ns = tdone * 1e9
  echo "search_done_ns = $&done_ns"
  echo "dac_step_mv = $&dac_step_mv"
  echo "dac_range_mv = $&dac_range_mv"
  echo "load_hold_errors = $&load_hold_errors"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_mv = $&offset_mv"
  echo "residual_mv = $&residual_mv"
  echo "residual_steps = $&residual_steps"
else
  echo "trim: the search never ended"
end
.endc
.end
