buffer_loop: hold buffer loop gain and phase margin
* ==============================================================================
* buffer_loop.sp    hold buffer loop opened at its output
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/benches/alars_params.sp

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vhold  hold  0  {vmid}
vdac   vdac  0  {vmid + 0.01}

* ------------------------------------------------------------------------------
* Buffer opened between its output and the feedback input
* ------------------------------------------------------------------------------
xbias  ib_sub ib_buf ib_cmp vdda 0 vdda 0 alars_bias
rsub   vdda   ib_sub 100k
xbuf   hold fb bufout ib_buf vdda vdda 0 alars_opamp

* Tian probe: series voltage and shunt current injection at the break
vprobe bufout fb dc 0 ac 0
iprobe 0      fb dc 0 ac 0

* ------------------------------------------------------------------------------
* Load: comparator while evaluating, wire estimate
* ------------------------------------------------------------------------------
vclk   clk  0 {vdd}
vclkb  clkb 0 0
xflt   fb vsh 0 alars_sample_hold_filter
xcmp   vsh vdac clk clkb cmp ib_cmp vdda 0 alars_comparator
cw_vsh vsh  0 50f

* ------------------------------------------------------------------------------
* Loop gain at the bottom, middle and top of the vsh range
* ------------------------------------------------------------------------------
.control
save bufout fb vprobe#branch
let pm_min = 180
let levels = vector(3)*0.525 + 0.075
let k = 0
repeat 3
  let vin = levels[k]
  let vref_cmp = vin + 0.01
  alter vhold dc = $&vin
  alter vdac dc = $&vref_cmp
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 100 1g
  let tv = -v(bufout)/v(fb)
  set vplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 100 1g
  let ti = -i(vprobe)/(i(vprobe) + 1)
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let t0 = tmag[0]
  echo "level $&vin: dc loop gain $&t0, ugf $&ugf Hz, pm $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
  let k = k + 1
end
echo "pm_deg = $&pm_min"
.endc
.end
