ALARS front-end transfer curves, for the model
* ==============================================================================
* front_curve.sp    mux, subtractor and tracking hold over the full range
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_input_mux.sp
.include $ROOT/circuits/alars_subtractor.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/benches/alars_params.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vref   vref  0  {vref_nom}

* ------------------------------------------------------------------------------
* Bridge halves, each behind its source resistance
* ------------------------------------------------------------------------------
vsense sense 0  {vmid}
vrefh  refh  0  {vmid}
rsp    sense inp {rsrc}
rsn    refh  inn {rsrc}

* ------------------------------------------------------------------------------
* Chain: mux, subtractor, S/H tracking into the comparator
* ------------------------------------------------------------------------------
vcal   cal    0 0
vcalb  calb   0 {vdd}
vsmp   smp    0 {vdd}
vsmpb  smpb   0 0
xbias  ib_sub ib_buf ib_cmp vdda 0 vdda 0 alars_bias
xmux   inp inn cal calb amp_p amp_n vdda 0 alars_input_mux
xsub   amp_p amp_n vref vamp ib_sub vdda vdda 0 alars_subtractor
xsh    vamp vsh smp smpb ib_buf vdda vdda 0 alars_sample_hold

* comparator in reset, its other input on the ladder at mid-scale
vclk   clk    0 0
vclkb  clkb   0 {vdd}
vdac   dacs   0 {vmid}
rdac   dacs   vdac 40k
xcmp   vsh vdac clk clkb cmp ib_cmp vdda 0 alars_comparator

* estimated wire loads
cw_inp   amp_p 0 20f
cw_inn   amp_n 0 20f
cw_vamp  vamp  0 30f
cw_vsh   vsh   0 40f

.csparam vddc = {vdd}

* ------------------------------------------------------------------------------
* Sweep of the bridge difference over +/-80 mV, past both ends of the code range
* ------------------------------------------------------------------------------
.control
set noaskquit
set wr_singlescale
save sense refh vamp vsh
dc vsense 0.52 0.68 1m
let vdiff = v(sense) - v(refh)
wrdata front_curve.txt vdiff v(vamp) v(vsh)
let curve_points = length(vdiff)
echo "curve_points = $&curve_points"

* Calibration: both amplifier inputs on the reference half
alter vcal dc = vddc
alter vcalb dc = 0
op
let sub_cal_v = v(vamp)
echo "sub_cal_v = $&sub_cal_v"
.endc

.end
