LTIA Class AB ratios at 0 and 0.5 mA
* =============================================================================
* classab.sp : R, K and RK of both halves from the operating point
* =============================================================================

* benches/classab.py runs this deck. Each {ROLE} becomes the summed drain
* current of the devices that fill the role in the core's netlist, so the
* same deck reads the schematic and the extracted core.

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

* no photocurrent
op
{M4p:id4p}
{M4n:id4n}
{M6p:id6p}
{M6n:id6n}
{M7p:id7p}
{M7n:id7n}
{M9p:id9p}
{M9n:id9n}
let r_0 = max(id6p / id4p, id6n / id4n)
let k_0 = max(id9p / id7p, id9n / id7n)
let rk_0 = max(id6p / id4p * id9p / id7p, id6n / id4n * id9n / id7n)
let id4_0_ua = min(id4p, id4n) * 1e6
echo "r_0 = $&r_0"
echo "k_0 = $&k_0"
echo "rk_0 = $&rk_0"
echo "id4_0_ua = $&id4_0_ua"

* 0.5 mA, clamps conducting
alter vdrive dc = 500u
op
{M4p:id4p}
{M4n:id4n}
{M6p:id6p}
{M6n:id6n}
{M7p:id7p}
{M7n:id7n}
{M9p:id9p}
{M9n:id9n}
let r_500u = max(id6p / id4p, id6n / id4n)
let k_500u = max(id9p / id7p, id9n / id7n)
let rk_500u = max(id6p / id4p * id9p / id7p, id6n / id4n * id9n / id7n)
let id4_500u_ua = min(id4p, id4n) * 1e6
echo "r_500u = $&r_500u"
echo "k_500u = $&k_500u"
echo "rk_500u = $&rk_500u"
echo "id4_500u_ua = $&id4_500u_ua"
.endc
.end
