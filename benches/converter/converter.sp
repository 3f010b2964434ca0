ALARS converter chain from power-up
* ==============================================================================
* converter.sp    whole chain with the controller in d_cosim
* ==============================================================================
* run_converter.py fills the @...@ fields; the converter runs one copy for each
* setting, the chain mismatch and power benches their own copies.

.include @HEADER@
.include @CELLS@
.include @PARENTS@
.include @PARAMS@

.param tramp      = 10u
.param trelease   = {3*tramp/2}
.param tenable    = {trelease + @EN_CYCLES@*tclk}
.param tstop      = {tenable + @CYCLES@*tclk}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda     vdda     0 pwl(0 0 {tramp} {vdd})
vccd     vccd     0 pwl(0 0 {tramp} {vccd})
vss      vss      0 0
vref     vref_src 0 pwl(0 0 {tramp} {vref_nom})
rref     vref_src vref 5   $ the highest source impedance that the datasheet allows

* ------------------------------------------------------------------------------
* Bench bridge, both halves with exactly 500 ohm source resistance
* ------------------------------------------------------------------------------
@BRIDGE@
rtop_n   vref inn {2*rsrc}
rbot_n   inn  0   {2*rsrc}
cbrd_p   inp  0   10p
cbrd_n   inn  0   10p

* ------------------------------------------------------------------------------
* Clock, reset and enable with real edges
* ------------------------------------------------------------------------------
vclk     clk_src 0 pulse(0 {vccd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk     clk_src clk_a 50
cclk     clk_a   0 20f
vrst     rst_src 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vccd})
rrst     rst_src rst_a 50
crst     rst_a   0 20f
ven      en_src  0 pwl(0 0 {tenable} 0 {tenable + tedge} {vccd})
ren      en_src  en_a 50
cen      en_a    0 20f

* ------------------------------------------------------------------------------
* Controller in d_cosim
* ------------------------------------------------------------------------------
@COSIM_LINES@

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xtop vdda vccd vss vref inp inn
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ sample cal comp_clk pwr_on cmp alars_top

* A relative tolerance of 1e-3 halves the time points of the sign-off's 1e-4
* and moves the held level at the bit-0 decision by about 0.005 LSB.
.options method=gear reltol=1e-3
.tran 20n {tstop} 0 200n

.control
set num_threads=1
save @SAVES@
run
rusage time
let points = length(time)
echo "points = $&points"
let vccd_half = @VCCD_HALF@
echo "vccd_half = $&vccd_half"
let t_last = time[length(time) - 1]
echo "t_last = $&t_last"
meas tran t_en when v(en_a)=@VCCD_HALF@ rise=1
@MEASURES@
.endc
.end
