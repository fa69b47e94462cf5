LTIA blocks for the real-number model
* =============================================================================
* blocks.sp : bias, feedback network and clamp law for ltia_model
* =============================================================================

* benches/model.py runs this deck. Each {ROLE} becomes the summed drain
* current of the devices that fill the role in the core's netlist.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn fbp fbn vb5 vb5 vb2 vb2
+      comp_clk comp_en comp_out code5 code4 code3 code2 code1 code0 ltia_blocks
xpins  vdd 0 code5 code4 code3 code2 code1 code0 comp_clk comp_en static_pins
cloadp outp 0 100f
cloadn outn 0 100f

* feedback network of the p side: current out of fbn through vfb_n
vfb_p  fbp   inp dc 0 ac 0
vfb_n  fbn   inn dc 0 ac 1

* outputs held for the second AC run, which separates the capacitance of
* fbn to ground from the network
cholp  outp  0 1e-18
choln  outn  0 1e-18

.control
set num_threads=1
set wr_singlescale

* quiescent currents
op
{M2p:id2p}
{M2n:id2n}
{M4p:id4p}
{M4n:id4n}
{M6p:id6p}
{M6n:id6n}
{M7p:id7p}
{M7n:id7n}
{M9p:id9p}
{M9n:id9n}
let id2 = (id2p + id2n) / 2
let id4 = (id4p + id4n) / 2
let id6 = (id6p + id6n) / 2
let r = (id6p / id4p + id6n / id4n) / 2
let k = (id9p / id7p + id9n / id7n) / 2
let dac_step = abs(@n.xdut.xbias.xmns0.nsg13_lv_nmos[ids])
let out_cm = (v(outp) + v(outn)) / 2
echo "id2 = $&id2"
echo "id4 = $&id4"
echo "id6 = $&id6"
echo "r = $&r"
echo "k = $&k"
echo "dac_step = $&dac_step"
echo "out_cm = $&out_cm"

* network between outp and fbn, outputs free then held
ac dec 20 1meg 1g
let free_i = i(vfb_n)
let free_f = v(fbn)
let free_o = v(outp)
alter cholp c = 1
alter choln c = 1
ac dec 20 1meg 1g
let held = -i(vfb_n) / v(fbn)
let yf = (ac1.free_i + ac1.free_f * held) / ac1.free_o
wrdata feedback.txt real(yf) imag(yf)
alter cholp c = 1e-18
alter choln c = 1e-18

* voltage across the network against the photocurrent, which it carries
dc vdrive 0 1.5m 50u
wrdata clamp.txt v(outp) - v(inn)
.endc
.end
