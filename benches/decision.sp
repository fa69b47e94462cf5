ltia_comp decision time at 0.1 mV about its own trip point
* =============================================================================
* decision.sp : decision time of ltia_comp over common mode
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cm=0.56
.param first=0
.param second=0
.param skew=0

vsupply vdd 0 {vdd}
xcomp   vdd 0 inp inn clk en out ltia_comp
xreader read out vdd 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* TIA outputs
* -----------------------------------------------------------------------------
* The input is first for the strobes at 15 and 55 ns and second for the strobe
* at 35 ns. It changes on the falling clk edge, as the trim code does.
vsourcep srcp 0 pwl(0 {cm+first/2} 25n {cm+first/2} 25.1n {cm+second/2}
+ 45n {cm+second/2} 45.1n {cm+first/2})
vsourcen srcn 0 pwl(0 {cm-first/2} 25n {cm-first/2} 25.1n {cm-second/2}
+ 45n {cm-second/2} 45.1n {cm-first/2})
rsourcep srcp inp 2.75k
rsourcen srcn inn 2.75k
* skew is extra load on inn, for the rule on matched output loads
cloadp   inp 0 100f
cloadn   inn 0 {100f + skew}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
vclock  clocksrc 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
rclock  clocksrc clk 50
venable enablesrc 0 pwl(0 0 2n 0 2.1n {vdd})
renable enablesrc en 50

.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
save v(out) v(clk) v(vdd)

* trip point
* Each step is a fresh transient with one strobe at 15 ns, so no earlier
* decision is remembered. The interval of plus and minus 4 mV is halved
* 10 times, to about 8 uV, which moves the decision time at 0.1 mV by less
* than 0.2%. Only the level after the strobe is read here, so the step may
* be twice that of the timed runs.
let low = -4m
let high = 4m
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam first = $&middle
  alterparam second = $&middle
  reset
  tran 50p 26n 0 100p
  let half = v(vdd)[0] / 2
  let level = -1
  meas tran level find v(out) at=25.5n
  if level < -0.5
    echo "Error: the level after a trip search strobe was not found"
    quit 1
  end
  if level > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2
set trip_volts = "$&trip"
if abs(trip) > 3.9m
  echo "Error: the trip point of ltia_comp is outside plus and minus 4 mV"
  quit 1
end

* decisions that reverse the last one
* Low at 15 ns, high at 35 ns, low at 55 ns, at 0.1 mV about the trip for the
* rows and at 1 mV for the model's regeneration law. Vectors made after a
* transient belong to its plot, so the trip point is carried in a variable.
let trip_mv = $trip_volts * 1000
let trip_magnitude_mv = abs(trip_mv)
echo "trip_mv = $&trip_mv"
echo "trip_magnitude_mv = $&trip_magnitude_mv"

foreach microvolts 100 1000
  let below = $trip_volts - $microvolts * 1u
  let above = $trip_volts + $microvolts * 1u
  alterparam first = $&below
  alterparam second = $&above
  reset
  tran 20p 65n 0 50p
  let half = v(vdd)[0] / 2

  let level1 = -1
  let level2 = -1
  let level3 = -1
  meas tran level1 find v(out) at=34.9n
  meas tran level2 find v(out) at=54.9n
  meas tran level3 find v(out) at=64.9n
  if level1 < -0.5 or level2 < -0.5 or level3 < -0.5
    echo "Error: a level after a strobe of ltia_comp was not found"
    quit 1
  end
  if level1 > half or level2 < half or level3 > half
    echo "Error: ltia_comp decided a $microvolts uV input wrongly"
    quit 1
  end

  let strobe2 = -1
  let strobe3 = -1
  let rise = -1
  let fall = -1
  meas tran strobe2 when v(clk)=$&half rise=2
  meas tran strobe3 when v(clk)=$&half rise=3
  meas tran rise when v(out)=$&half rise=1 from=35n
  meas tran fall when v(out)=$&half fall=1 from=55n
  if strobe2 < 0 or strobe3 < 0 or rise < 0 or fall < 0
    echo "Error: a strobe or a decision of ltia_comp was not found"
    quit 1
  end

  let rise_ns = (rise - strobe2) * 1e9
  let fall_ns = (fall - strobe3) * 1e9
  if $microvolts = 100
    let decision_ns = rise_ns
    if fall_ns > decision_ns
      let decision_ns = fall_ns
    end
    echo "decision_rise_ns = $&rise_ns"
    echo "decision_fall_ns = $&fall_ns"
    echo "decision_ns = $&decision_ns"
  else
    echo "decision_1mv_rise_ns = $&rise_ns"
    echo "decision_1mv_fall_ns = $&fall_ns"
  end
end
.endc

.end
