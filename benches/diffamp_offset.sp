diffamp_offset: front-end offset through the conversion and calibration paths
* ==============================================================================
* diffamp_offset.sp    front-end offset and calibration gain match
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
* Balanced bridge, both halves at VREF/2
* ------------------------------------------------------------------------------
vsense sense 0  {vmid}
vrefh  refh  0  {vmid}
rsp    sense inp {rsrc}
rsn    refh  inn {rsrc}

* ------------------------------------------------------------------------------
* Chain: mux, subtractor, S/H tracking, comparator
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

* ------------------------------------------------------------------------------
* Same mismatch draw, mux in conversion and then in calibration
* ------------------------------------------------------------------------------
.control
save vamp vsh vdda
op
let vconv = v(vamp) - 0.6
let vfront = v(vsh) - 0.6
let vhigh = v(vdda)
set conv = $&vconv
set front = $&vfront
alter vcal dc = $&vhigh
alter vcalb dc = 0
op
let vcal = v(vamp) - 0.6
let vconv = $conv
let lsbv = 1.2/1024
let offset = vconv/lsbv
let offset_vsh = $front/lsbv
let ratio_err = 100*(vcal/vconv - 1)
echo "offset_lsb = $&offset"
echo "offset_vsh_lsb = $&offset_vsh"
echo "cal_ratio_err_pct = $&ratio_err"
.endc
.end
