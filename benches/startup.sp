LTIA start-up from a supply ramp
* =============================================================================
* startup.sp : bias, DAC and output common mode after 100 ns and 10 us ramps
* =============================================================================

* Settling is the last time that a probe lies outside 5% of its final value,
* counted from the supply passing 90%. The probes are vbn, vcmref, the output
* common mode, the differential output at code 63 and vb2, the M2 gate line
* that the core's trim loop drives. The DAC unit current
* follows dac_gate steeply, so the DAC is judged by the output it drives
* rather than by its gate voltage. The final output common mode must also sit
* within 40 mV of vcmref, so that a latched common-mode state fails even
* though it is steady.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp = 100n

vdd    vdd   0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
cloadp outp 0 100f
cloadn outn 0 100f

* code 63 with the comparator idle
xhi5  code5    vdd 0 sg13g2_tiehi
xhi4  code4    vdd 0 sg13g2_tiehi
xhi3  code3    vdd 0 sg13g2_tiehi
xhi2  code2    vdd 0 sg13g2_tiehi
xhi1  code1    vdd 0 sg13g2_tiehi
xhi0  code0    vdd 0 sg13g2_tiehi
xlock comp_clk vdd 0 sg13g2_tielo
xloen comp_en  vdd 0 sg13g2_tielo

.control
set num_threads=1
save outp outn xdut.xblocks.vbn xdut.xblocks.vcmref xdut.vb2
* every name here needs a vector probe_NAME, set after each transient below
set probes = ( vbn vcmref outcm dac vb2 )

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

  * probes
  let probe_vbn = v(xdut.xblocks.vbn)
  let probe_vcmref = v(xdut.xblocks.vcmref)
  let probe_outcm = (v(outp) + v(outn)) / 2
  let probe_dac = v(outp) - v(outn)
  let probe_vb2 = v(xdut.vb2)

  let settle = 0
  foreach probe $probes
    let wave = probe_$probe
    let final_value = wave[last]
    let outside = abs(wave - wave[last]) gt 0.05 * abs(wave[last])
    let settle_probe = vecmax(outside * time) - passed
    echo "ramp $ramp: $probe settles $&settle_probe s after 90%, final $&final_value"
    let settle = max(settle, settle_probe)
  end

  let outcm_final = probe_outcm[last]
  let vcmref_final = probe_vcmref[last]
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
