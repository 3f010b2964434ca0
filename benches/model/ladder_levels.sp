ALARS ladder levels of every register, for the model
* ==============================================================================
* ladder_levels.sp    ladder DC level of each of the 1024 registers
* ==============================================================================
.include $ROOT/benches/alars_params.sp
.include $ROOT/circuits/alars_ladder.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_bias.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vccd  vccd  0 {vccd}
vrefs vrefs 0 {vref_nom}
rref  vrefs vref 2

* ------------------------------------------------------------------------------
* Register and ladder
* ------------------------------------------------------------------------------
vcode code 0 dc 0
.include $ROOT/benches/ladder_code.sp
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac vref vccd 0 alars_ladder

* comparator in reset as the ladder's DC load, its other input at mid-scale
vclk  clk  0 0
vclkb clkb 0 {vdd}
vinp  inps 0 {vmid}
rinp  inps inp 2k
xbias isub ibuf ib vdda 0 alars_bias
visub vdda isub 0   $ op-amp sinks return to vdda
vibuf vdda ibuf 0
xcmp  inp vdac clk clkb out ib vdda 0 alars_comparator

.control
set noaskquit
set wr_singlescale
dc vcode 0 1023 1
wrdata ladder_levels.txt v(vdac) v(vref)
let ladder_points = length(v(vdac))
echo "ladder_points = $&ladder_points"
.endc

.end
