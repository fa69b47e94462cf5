* =============================================================================
* ltia.sp : LTIA hard macro, analog top level
* =============================================================================

* -----------------------------------------------------------------------------
* Analog blocks with the loop break points brought out
* -----------------------------------------------------------------------------
* fbp and fbn are the input ends of the feedback resistors (joined to inp and
* inn), vb5_drive is the CMFB output and vb5 the M5 gates, and vb2_trim holds
* the drains of the trim pair's Ma and Mlc, which act on vb2. The loop bench
* opens them; every other deck uses ltia, where they are joined.

.subckt ltia_blocks vdd vss inp inn outp outn fbp fbn vb5_drive vb5 vb2_trim vb2
+ comp_clk comp_en comp_out code5 code4 code3 code2 code1 code0
xcore vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn vb2_trim vb2 ltia_core
xcmfb vdd vss xp xn vcmref vbn vb5_drive ltia_cmfb
xbias vdd vss vbn vcmref inp inn code5 code4 code3 code2 code1 code0 comp_en ltia_bias
xcomp vdd vss outp outn comp_clk comp_en comp_out ltia_comp
.ends ltia_blocks

* -----------------------------------------------------------------------------
* Hard macro
* -----------------------------------------------------------------------------

.subckt ltia vdd vss inp inn outp outn comp_clk comp_en comp_out
+ code5 code4 code3 code2 code1 code0
xblocks vdd vss inp inn outp outn inp inn vb5 vb5 vb2 vb2
+ comp_clk comp_en comp_out code5 code4 code3 code2 code1 code0 ltia_blocks
.ends ltia
