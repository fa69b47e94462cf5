LTIA starving M4 current against DC photocurrent
* =============================================================================
* id4_sweep.sp : quiescent currents and M4 currents to 1.5 mA DC
* =============================================================================

* benches/plain/id4_sweep.py runs this deck on the schematic of the product or
* of the plain variant. Each {ROLE:vector} becomes the drain current of that
* device, or 0 where the variant has no such device.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn comp_clk comp_en comp_out
+      code5 code4 code3 code2 code1 code0 ltia
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set wr_singlescale

* quiescent point
op
{M2p:id2p}
{M2n:id2n}
{M4p:id4p}
{M4n:id4n}
{M5p:id5p}
{M5n:id5n}
{M6p:id6p}
{M6n:id6n}
{M7p:id7p}
{M7n:id7n}
{M9p:id9p}
{M9n:id9n}
let id2_ua = (id2p + id2n) / 2 * 1e6
let id4_ua = (id4p + id4n) / 2 * 1e6
let id5_ua = (id5p + id5n) / 2 * 1e6
let id6_ua = (id6p + id6n) / 2 * 1e6
let id7_ua = (id7p + id7n) / 2 * 1e6
let id9_ua = (id9p + id9n) / 2 * 1e6
let vb5_v = v(xdut.vb5)
let x_cm_error_mv = ((v(xdut.xblocks.xp) + v(xdut.xblocks.xn)) / 2 - v(xdut.xblocks.vcmref)) * 1000
let m5p = abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5p.nsg13_lv_pmos[vdss])
let m5n = abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xm5n.nsg13_lv_pmos[vdss])
let md = abs(@n.xdut.xblocks.xcmfb.xmd.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xcmfb.xmd.nsg13_lv_nmos[vdss])
let mf = abs(@n.xdut.xblocks.xcmfb.xmf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xcmfb.xmf.nsg13_lv_pmos[vdss])
let m5_margin_mv = min(m5p, m5n) * 1000
let vb5_margin_mv = min(md, mf) * 1000
echo "id2_ua = $&id2_ua"
echo "id4_ua = $&id4_ua"
echo "id5_ua = $&id5_ua"
echo "id6_ua = $&id6_ua"
echo "id7_ua = $&id7_ua"
echo "id9_ua = $&id9_ua"
echo "vb5_v = $&vb5_v"
echo "x_cm_error_mv = $&x_cm_error_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "vb5_margin_mv = $&vb5_margin_mv"

* DC sweep
save @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids]
+ @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vgt] @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vgt]
dc vdrive 0 1.5m 5u

* A sweep that stops early would judge only part of the range.
let id4p_sweep = @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[ids]
let id4n_sweep = @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[ids]
let vgt4p_sweep = @n.xdut.xblocks.xcore.xm4p.nsg13_lv_nmos[vgt]
let vgt4n_sweep = @n.xdut.xblocks.xcore.xm4n.nsg13_lv_nmos[vgt]
let steps = length(id4p_sweep)
if steps < 301
  echo "Error: the DC sweep stopped after $&steps of 301 steps"
  quit 1
end
wrdata id4_sweep.txt id4p_sweep id4n_sweep vgt4p_sweep vgt4n_sweep
.endc
.end
