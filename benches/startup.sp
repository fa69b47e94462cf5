LTIA start-up from a supply ramp
* =============================================================================
* startup.sp : bias and output common mode after 100 ns and 10 us ramps
* =============================================================================

* Settling is the last time that vbn, vcmref or the output common mode lies
* outside 5% of its final value, counted from the supply passing 90%. The
* final output common mode must also sit within 40 mV of vcmref, so that a
* latched common-mode state fails even though it is steady.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp = 100n

vdd    vdd   0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
save outp outn xdut.xblocks.vbn xdut.xblocks.vcmref

let settle_worst = 0
let cm_error_worst = 0
foreach ramp 100n 10u
  alterparam ramp = $ramp
  reset
  if $ramp = 100n
    tran 1n 8u 0 10n
    let passed = 90n
  else
    tran 5n 18u 0 20n
    let passed = 9u
  end
  let last = length(time) - 1
  let outcm = (v(outp) + v(outn)) / 2
  let vbn = v(xdut.xblocks.vbn)
  let vcmref = v(xdut.xblocks.vcmref)
  let settle = 0
  let outside = abs(vbn - vbn[last]) gt 0.05 * vbn[last]
  let settle = max(settle, vecmax(outside * time) - passed)
  let outside = abs(vcmref - vcmref[last]) gt 0.05 * vcmref[last]
  let settle = max(settle, vecmax(outside * time) - passed)
  let outside = abs(outcm - outcm[last]) gt 0.05 * outcm[last]
  let settle = max(settle, vecmax(outside * time) - passed)
  let outcm_final = outcm[last]
  let vcmref_final = vcmref[last]
  let cm_error = abs(outcm_final - vcmref_final)
  echo "ramp $ramp: settling $&settle s, output common mode $&outcm_final V, vcmref $&vcmref_final V"
  let settle_worst = max(settle_worst, settle)
  let cm_error_worst = max(cm_error_worst, cm_error)
end

let settle_us = settle_worst * 1e6
let cm_error_mv = cm_error_worst * 1e3
echo "settle_us = $&settle_us"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
