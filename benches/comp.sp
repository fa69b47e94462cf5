comp offset bench
* =============================================================================
* comp.sp : input-referred offset of ltia_comp
* =============================================================================

.param cm=0.55
.param span=3m
.param tstart=60n
.param tramp=0.4u
.param thold=60n
.param tstop={2*tstart+2*tramp+thold}
.csparam tstart={tstart}
.csparam tturn={tstart+tramp+thold}
.csparam tstop={tstop}

vsupply vdd 0 {vdd}
xcomp vdd 0 inp inn clk en out ltia_comp
cout out 0 5f

* -----------------------------------------------------------------------------
* TIA outputs
* -----------------------------------------------------------------------------
* The ramp climbs and then falls back over the same span. The mean of the two
* flip points is the offset, because the ramp lag and any memory of the last
* decision shift the two flips by equal amounts in opposite directions. The
* input moves 0.3 mV between strobes, so the offset falls on a 0.15 mV grid
* and carries about 45 uV rms of rounding.
vsourcep srcp 0 pwl(0 {cm-span/2} {tstart} {cm-span/2} {tstart+tramp} {cm+span/2}
+ {tstart+tramp+thold} {cm+span/2} {tstart+2*tramp+thold} {cm-span/2} {tstop} {cm-span/2})
vsourcen srcn 0 pwl(0 {cm+span/2} {tstart} {cm+span/2} {tstart+tramp} {cm-span/2}
+ {tstart+tramp+thold} {cm-span/2} {tstart+2*tramp+thold} {cm+span/2} {tstop} {cm+span/2})
rsourcep srcp inp 2.75k
rsourcen srcn inn 2.75k
cloadp inp 0 100f
cloadn inn 0 100f

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
vclock clocksrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
rclock clocksrc clk 50
venable enablesrc 0 pwl(0 0 5n 0 5.1n {vdd})
renable enablesrc en 50

.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
save v(out) v(srcp) v(srcn) v(vdd) i(vsupply)
tran 1n $&tstop

* idle state before the first strobe
* A latch left at its balance point draws tens of microamperes here.
let idle = -1
meas tran idle avg i(vsupply) from=1n to=4n
if abs(idle) > 1u
  echo "Error: ltia_comp draws $&idle A while disabled, its latch is unresolved"
  quit 1
end
let idle_na = abs(idle) * 1e9
echo "idle_na = $&idle_na"

* flip points
* Every measure starts from -1, because a failed meas keeps its old value.
let half = v(vdd)[0] / 2
let tup = -1
let tdown = -1
meas tran tup when v(out)=$&half rise=1 from=$&tstart
meas tran tdown when v(out)=$&half fall=1 from=$&tturn
if tup < 0 or tdown < 0
  echo "Error: ltia_comp output did not flip on both ramps"
  quit 1
end

* levels around the flips
let tbefore = tstart - 5n
let ttop = tturn - 5n
let tafter = tstop - 5n
let vbefore = -1
let vtop = -1
let vafter = -1
meas tran vbefore find v(out) at=$&tbefore
meas tran vtop find v(out) at=$&ttop
meas tran vafter find v(out) at=$&tafter
if vbefore < -0.5 or vtop < -0.5 or vafter < -0.5
  echo "Error: a level measure of ltia_comp found nothing"
  quit 1
end
if vbefore > half or vtop < half or vafter > half
  echo "Error: ltia_comp output is not low, high, low around the ramps"
  quit 1
end

* input at each flip
let vdiff = v(srcp) - v(srcn)
let vup = -1
let vdown = -1
meas tran vup find vdiff at=$&tup
meas tran vdown find vdiff at=$&tdown
if vup < -0.5 or vdown < -0.5
  echo "Error: the input at a flip of ltia_comp was not found"
  quit 1
end
let offset_mv = 1000 * (vup + vdown) / 2
let split_mv = 1000 * (vup - vdown) / 2
echo "offset_mv = $&offset_mv"
echo "split_mv = $&split_mv"
.endc

.end
