amp_transfer: DC transfer of the subtractor and the hold buffer
* ==============================================================================
* amp_transfer.sp    subtractor and hold buffer DC linearity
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
* Chain: mux in conversion, subtractor, S/H tracking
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
* Sweep the sense half so that vamp spans 0.15 to 1.125 V
* ------------------------------------------------------------------------------
* The range starts at 0.15 V because below it the output NMOS of each op-amp
* leaves saturation at ff_hot and the loop gain falls steeply.
.control
save vamp vsh sense refh
op
let vlo = 0.6 + (0.15 - v(vamp))/8
let vhi = 0.6 + (1.125 - v(vamp))/8
let vstep = (vhi - vlo)/40
* half a step past the top, so that rounding cannot drop the last point
let vend = vhi + vstep/2
dc vsense $&vlo $&vend $&vstep
let lsbv = 1.2/1024

* subtractor, vamp against the bridge difference
let x = v(sense) - v(refh)
let y = v(vamp)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
let dev = y - my - slope*(x - mx)
let sub_nonlin = vecmax(abs(dev))/lsbv
let sub_gain = slope

* buffer, vsh against vamp
let x = v(vamp)
let y = v(vsh)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
let dev = y - my - slope*(x - mx)
let buf_nonlin = vecmax(abs(dev))/lsbv
let vamp_lo = vecmin(v(vamp))
let vamp_hi = vecmax(v(vamp))

echo "sub_gain = $&sub_gain"
echo "vamp_lo = $&vamp_lo"
echo "vamp_hi = $&vamp_hi"
echo "sub_nonlin_lsb = $&sub_nonlin"
echo "buf_nonlin_lsb = $&buf_nonlin"
.endc
.end
