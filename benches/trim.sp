LTIA output offset before and after the trim search
* =============================================================================
* trim.sp : DAC step and range, override hold, search with input noise
* =============================================================================

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/trim_logic.sp
.include $ROOT/benches/parts/clock.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reltol is loosened to 1e-3 for 40% less run time. Against 1e-4, one search
* of the 45 in CI ends a code away, at its comparator's trip point ("Run Time
* of the Transient Benches", section 7).
.option reltol=1e-3

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------

* benches/trim_search.py sets override, noise_sigma and shift_current. With
* override = 0 the code 0 and code 63 overrides and the hold check are left
* out, and the search starts right after the untrimmed window.
.param t_start  = {override > 0.5 ? 320.1n : 60.1n}
.param t_stop   = {t_start + 720n}
.csparam override = {override}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}

vmacro vdd   0 {vdd}
vlogic vdd_l 0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
cloadp outp 0 100f
cloadn outn 0 100f

* known input offset, zero unless benches/trim_search.py is given --shift
ishift inn inp dc {shift_current}

* Reset until 20 ns and untrimmed window to 60 ns. With the override, code 0
* from 60 ns, code 63 from 160 ns and release at 260 ns (code 63 must stay).
xclock clk clock50
vrst   rst_s   0 pwl(0 0 20n 0 20.1n {vdd})
rrst   rst_s   rst_n 50
vload  load_s  0 pwl(0 0 60n 0 60.1n {override * vdd} 260n {override * vdd} 260.1n 0)
rload  load_s  trim_load 50
vin    in_s    0 pwl(0 0 160n 0 160.1n {vdd})
rin    in_s    trim_in 50
vstart start_s 0 pwl(0 0 {t_start - 0.1n} 0 {t_start} {vdd})
rstart start_s trim_start 50
xlogic vdd_l 0 clk rst_n trim_start trim_load trim_in trim_in trim_in trim_in trim_in trim_in
+      comp_out code5 code4 code3 code2 code1 code0 trim_done comp_clk comp_en trim_logic

* -----------------------------------------------------------------------------
* Seeded input noise
* -----------------------------------------------------------------------------

* Devices are silent in transient, so a seeded Gaussian input current stands
* in for the front end's noise while comp_en is high. The comparator only
* samples at its strobes, so one value is held for each clock period. It
* steps 2.13 ns after each rising clk edge, clear of the clock and code edges
* and 7.87 ns before the strobe, so each decision sees one settled draw, and
* the transient gets one breakpoint a cycle. noise_sigma is the integrated
* output noise of noise.sp over the DC transimpedance, so the held output
* noise equals it. The level is an estimate.
vrandom random 0 dc 0 trrandom(2 20n 12.13n 1 0)
bnoise  inn inp i = {noise_sigma} * v(random) * v(comp_en) / {vdd}

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------

* The 2 ns maximum step lets the solver stride through the quiet part of each
* clock period. Its error control still takes short steps at every edge,
* strobe and noise step, and the code and offsets at typ agree within 0.01 uV
* with those of a 100 ps maximum step.
.control
set num_threads=1

save outp outn trim_done vdd_l code5 code4 code3 code2 code1 code0
tran 50p $&t_stop 0 2n

let vdiff = v(outp) - v(outn)
meas tran supply avg v(vdd_l) from=40n to=60n
let half = 0.5 * supply
meas tran untrimmed avg vdiff from=40n to=60n
let offset_untrimmed_mv = untrimmed * 1000
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"

if override > 0.5
  meas tran at_code0 avg vdiff from=130n to=160n
  meas tran at_code63 avg vdiff from=230n to=260n
  meas tran hold5 min v(code5) from=290n to=320n
  meas tran hold4 min v(code4) from=290n to=320n
  meas tran hold3 min v(code3) from=290n to=320n
  meas tran hold2 min v(code2) from=290n to=320n
  meas tran hold1 min v(code1) from=290n to=320n
  meas tran hold0 min v(code0) from=290n to=320n
  let dac_step_mv = (at_code0 - at_code63) / 63 * 1000
  let dac_range_mv = (at_code0 - at_code63) / 2 * 1000
  let load_hold_errors = (hold5 lt half) + (hold4 lt half) + (hold3 lt half) + (hold2 lt half) + (hold1 lt half) + (hold0 lt half)
  echo "dac_step_mv = $&dac_step_mv"
  echo "dac_range_mv = $&dac_range_mv"
  echo "load_hold_errors = $&load_hold_errors"
end

let tdone = -1
meas tran tdone when v(trim_done)=0.6 rise=1
if tdone > 0
  let settle = tdone + 40n
  let finish = tdone + 80n
  meas tran trimmed avg vdiff from=$&settle to=$&finish
  meas tran final5 find v(code5) at=$&finish
  meas tran final4 find v(code4) at=$&finish
  meas tran final3 find v(code3) at=$&finish
  meas tran final2 find v(code2) at=$&finish
  meas tran final1 find v(code1) at=$&finish
  meas tran final0 find v(code0) at=$&finish
  let offset_mv = abs(trimmed) * 1000
  let residual_mv = trimmed * 1000
  let trimmed_code = 32 * (final5 gt half) + 16 * (final4 gt half) + 8 * (final3 gt half) + 4 * (final2 gt half) + 2 * (final1 gt half) + (final0 gt half)
  let search_ns = (tdone - t_start) * 1e9
  echo "trimmed_code = $&trimmed_code"
  echo "search_ns = $&search_ns"
  echo "offset_mv = $&offset_mv"
  echo "residual_mv = $&residual_mv"
else
  echo "trim: the search never ended"
end
.endc
.end
