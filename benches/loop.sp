LTIA loop stability by Tian's method
* =============================================================================
* loop.sp : TIA and common-mode loops at 0 and 0.5 mA
* =============================================================================

* The TIA loop is broken between each feedback resistor and its input, driven
* in differential mode. The common-mode loop is broken between the CMFB output
* and the M5 gates, and the stage-1 trim loop between the drains of Ma and Mlc
* and vb2. tools/loop.py turns each pair of runs into a return ratio.
*
* During the trim search the TIA runs at 0 mA with the comparator connected,
* so the TIA loop at 0 mA is measured with the comparator disabled, in reset
* (comp_en high, comp_clk low) and evaluating with its latch decided.

.include $ROOT/spice/ltia.sp
.include $ROOT/benches/parts/photodiode.sp
.include $ROOT/benches/parts/static_pins.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd    vdd   0 {vdd}
vdrive drive 0 dc 0
xphoto inp inn drive photodiode
xdut   vdd 0 inp inn outp outn fbp fbn vb5_drive vb5 vb2_trim vb2
+      comp_clk comp_en comp_out code5 code4 code3 code2 code1 code0 ltia_blocks
cloadp outp 0 100f
cloadn outn 0 100f

* code 32 from tie cells, comparator pins through logic buffers
xpins  vdd 0 code5 code4 code3 code2 code1 code0 clk_tie en_tie static_pins
ven    en_set   0 dc 0
vclk   clk_set  0 dc 0
xen    comp_en  en_set  vdd 0 sg13g2_buf_1
xclk   comp_clk clk_set vdd 0 sg13g2_buf_1

* break points
vtia_p fbp       inp dc 0 ac 0 0
vtia_n fbn       inn dc 0 ac 0 180
itia_p 0         inp dc 0 ac 0 0
itia_n 0         inn dc 0 ac 0 180
vcm    vb5_drive vb5 dc 0 ac 0
icm    0         vb5 dc 0 ac 0
vtrim  vb2_trim  vb2 dc 0 ac 0
itrim  0         vb2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set supply = "$&supply"

* Each first run's plot is kept in first, so the second run can reach its
* vectors.

* -----------------------------------------------------------------------------
* No photocurrent
* -----------------------------------------------------------------------------

* TIA loop, comparator disabled
alter vdrive dc = 0
alter @vtia_p[acmag] = 1
alter @vtia_n[acmag] = 1
ac dec 40 1k 20g
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vtia_p) - i(vtia_n)) / 2
set first = $curplot
alter @vtia_p[acmag] = 0
alter @vtia_n[acmag] = 0
alter @itia_p[acmag] = 1
alter @itia_n[acmag] = 1
ac dec 40 1k 20g
let v2 = (v(inp) - v(inn)) / 2
let i2 = (i(vtia_p) - i(vtia_n)) / 2
wrdata tia_0_disabled real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @itia_p[acmag] = 0
alter @itia_n[acmag] = 0

* TIA loop, comparator in reset
alter ven dc = $supply
alter @vtia_p[acmag] = 1
alter @vtia_n[acmag] = 1
ac dec 40 1k 20g
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vtia_p) - i(vtia_n)) / 2
set first = $curplot
alter @vtia_p[acmag] = 0
alter @vtia_n[acmag] = 0
alter @itia_p[acmag] = 1
alter @itia_n[acmag] = 1
ac dec 40 1k 20g
let v2 = (v(inp) - v(inn)) / 2
let i2 = (i(vtia_p) - i(vtia_n)) / 2
wrdata tia_0_reset real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @itia_p[acmag] = 0
alter @itia_n[acmag] = 0

alter ven dc = 0

* common-mode loop
alter @vcm[acmag] = 1
ac dec 40 1k 20g
let v1 = v(vb5)
let i1 = i(vcm)
set first = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 20g
let v2 = v(vb5)
let i2 = i(vcm)
wrdata cm_0 real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @icm[acmag] = 0

* trim loop
alter @vtrim[acmag] = 1
ac dec 40 1k 20g
let v1 = v(vb2)
let i1 = i(vtrim)
set first = $curplot
alter @vtrim[acmag] = 0
alter @itrim[acmag] = 1
ac dec 40 1k 20g
let v2 = v(vb2)
let i2 = i(vtrim)
wrdata trim_0 real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @itrim[acmag] = 0

* -----------------------------------------------------------------------------
* 0.5 mA, clamps conducting
* -----------------------------------------------------------------------------

alter vdrive dc = 500u
alter @vtia_p[acmag] = 1
alter @vtia_n[acmag] = 1
ac dec 40 1k 20g
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vtia_p) - i(vtia_n)) / 2
set first = $curplot
alter @vtia_p[acmag] = 0
alter @vtia_n[acmag] = 0
alter @itia_p[acmag] = 1
alter @itia_n[acmag] = 1
ac dec 40 1k 20g
let v2 = (v(inp) - v(inn)) / 2
let i2 = (i(vtia_p) - i(vtia_n)) / 2
wrdata tia_500u real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @itia_p[acmag] = 0
alter @itia_n[acmag] = 0

alter @vcm[acmag] = 1
ac dec 40 1k 20g
let v1 = v(vb5)
let i1 = i(vcm)
set first = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 20g
let v2 = v(vb5)
let i2 = i(vcm)
wrdata cm_500u real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @icm[acmag] = 0

alter @vtrim[acmag] = 1
ac dec 40 1k 20g
let v1 = v(vb2)
let i1 = i(vtrim)
set first = $curplot
alter @vtrim[acmag] = 0
alter @itrim[acmag] = 1
ac dec 40 1k 20g
let v2 = v(vb2)
let i2 = i(vtrim)
wrdata trim_500u real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
alter @itrim[acmag] = 0

* -----------------------------------------------------------------------------
* No photocurrent, comparator evaluating
* -----------------------------------------------------------------------------

* Newton and gmin stepping end on the undecided latch, so the operating point
* is the end of a 3 us transient with the supply ramped. The AC runs take
* theirs from a 3 us transient without the ramp, because AC responses after
* a ramped operating point come out wrong. Shorter transients end before the
* latch and the bias settle.
* The latch's output difference over the supply is a figure of its own, so a
* margin taken on an undecided latch fails a row instead of passing.
alter vdrive dc = 0
alter ven dc = $supply
alter vclk dc = $supply
optran 1 0 0 1n 3u 100n
op
optran 0 0 0 1n 3u 0
op
let latch = abs(v(xdut.xcomp.lp) - v(xdut.xcomp.ln)) / $supply
let common = (v(outp) + v(outn)) / 2
echo "evaluating_latch_ratio = $&latch"
echo "evaluating_output_cm_v = $&common"

alter @vtia_p[acmag] = 1
alter @vtia_n[acmag] = 1
ac dec 40 1k 20g
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vtia_p) - i(vtia_n)) / 2
set first = $curplot
alter @vtia_p[acmag] = 0
alter @vtia_n[acmag] = 0
alter @itia_p[acmag] = 1
alter @itia_n[acmag] = 1
ac dec 40 1k 20g
let v2 = (v(inp) - v(inn)) / 2
let i2 = (i(vtia_p) - i(vtia_n)) / 2
wrdata tia_0_evaluating real({$first}.v1) imag({$first}.v1) real({$first}.i1) imag({$first}.i1) real(v2) imag(v2) real(i2) imag(i2)
.endc
.end
