LTIA drain headroom against photocurrent
* =============================================================================
* headroom.sp : drain margins to 1.5 mA DC, M4 current in a burst
* =============================================================================

* Margin is V_DS less V_DSsat of each device, the smaller side taken at each
* step. A negative margin means that the device has left saturation.
* The burst is 1 mA through the photodiode with 100 ps edges, seven ones,
* seven zeros, then 1010110. The DC sweep ignores its waveform.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0 pwl(0 0 20n 0 20.1n 1m 48n 1m 48.1n 0 76n 0 76.1n 1m
+ 80n 1m 80.1n 0 84n 0 84.1n 1m 88n 1m 88.1n 0 92n 0 92.1n 1m 100n 1m 100.1n 0)
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

* DC sweep
save outp outn
+ @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vds] @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vdss]
+ @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vds] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vdss]
+ @n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vdss]
+ @n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vds] @n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vdss]
dc vdrive 0 1.5m 10u

* A sweep that stops early would judge only part of the range.
let steps = length(v(outp))
if steps < 151
  echo "Error: the DC sweep stopped after $&steps of 151 steps"
  quit 1
end

let m4p = abs(@n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vdss])
let m4n = abs(@n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vdss])
let m5p = abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vdss])
let m5n = abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vdss])
let m9p = abs(@n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm9p.nsg13_lv_pmos[vdss])
let m9n = abs(@n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm9n.nsg13_lv_pmos[vdss])
let m4_margin_mv = min(vecmin(m4p), vecmin(m4n)) * 1000
let m5_margin_mv = min(vecmin(m5p), vecmin(m5n)) * 1000
let m9_margin_mv = min(vecmin(m9p), vecmin(m9n)) * 1000
let swing = vecmax(abs(v(outp) - v(outn)))
echo "m4_margin_mv = $&m4_margin_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "m9_margin_mv = $&m9_margin_mv"
echo "swing_1m5a_v = $&swing"

* 1 mA burst
save @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids]
tran 10p 120n 0 20p

* Every measure starts from -1, because a failed meas keeps its old value.
* A min over an empty window returns 0 instead of failing, and I_D4 is never
* exactly 0, so 0 is taken as a failed measure too.
let tend = time[length(time) - 1]
if tend < 119.9n
  echo "Error: the burst transient stopped at $&tend s"
  quit 1
end
let id4p_min = -1
let id4n_min = -1
let id4p_rest = -1
let id4n_rest = -1
meas tran id4p_min min @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids] from=20n to=120n
meas tran id4n_min min @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids] from=20n to=120n
meas tran id4p_rest find @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids] at=19n
meas tran id4n_rest find @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids] at=19n
if id4p_rest <= 0 or id4n_rest <= 0
  echo "Error: the M4 current before the burst was not found"
  quit 1
end
if id4p_min <= 0 or id4n_min <= 0
  echo "Error: a least M4 current of the burst was not found"
  quit 1
end
let id4_min_ua = min(id4p_min, id4n_min) * 1e6
let id4_rest_ua = min(id4p_rest, id4n_rest) * 1e6

echo "id4_min_ua = $&id4_min_ua"
echo "id4_rest_ua = $&id4_rest_ua"

* DC sweep of the stage currents to 3 mA, written out for the datasheet
save @n.xdut.xblocks.xcore.xm2p.nsg13_lv_pmos[ids] @n.xdut.xblocks.xcore.xm2n.nsg13_lv_pmos[ids]
+ @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids]
+ @n.xdut.xblocks.xcore.xm6p.nsg13_lv_nmos[ids] @n.xdut.xblocks.xcore.xm6n.nsg13_lv_nmos[ids]
dc vdrive 0 3m 20u
let id2p = abs(@n.xdut.xblocks.xcore.xm2p.nsg13_lv_pmos[ids])
let id2n = abs(@n.xdut.xblocks.xcore.xm2n.nsg13_lv_pmos[ids])
let id4p = abs(@n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids])
let id4n = abs(@n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids])
let id6p = abs(@n.xdut.xblocks.xcore.xm6p.nsg13_lv_nmos[ids])
let id6n = abs(@n.xdut.xblocks.xcore.xm6n.nsg13_lv_nmos[ids])
set wr_singlescale
set wr_vecnames
wrdata currents.txt id2p id2n id4p id4n id6p id6n
.endc
.end
