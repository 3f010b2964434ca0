diffamp_loop: subtractor loop gain and phase margin
* ==============================================================================
* diffamp_loop.sp    subtractor loop opened at the amplifier output
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_input_mux.sp
.include $ROOT/circuits/alars_subtractor.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/benches/alars_params.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vref   vref  0  {vref_nom}

* ------------------------------------------------------------------------------
* Bridge halves behind their source resistance
* ------------------------------------------------------------------------------
vsense sense 0  {vmid}
vrefh  refh  0  {vmid}
rsp    sense inp {rsrc}
rsn    refh  inn {rsrc}

* ------------------------------------------------------------------------------
* Mux in conversion, subtractor opened between amplifier and network
* ------------------------------------------------------------------------------
vcal   cal    0 0
vcalb  calb   0 {vdd}
xbias  ib_sub ib_buf ib_cmp vdda 0 vdda 0 alars_bias
rcmp   vdda   ib_cmp 100k
xmux   inp inn cal calb amp_p amp_n vdda 0 alars_input_mux
xnet   amp_p amp_n vref np nn vamp 0 alars_subtractor_network
xamp   np nn ampout ib_sub vdda vdda 0 alars_opamp

* Tian probe: series voltage and shunt current injection at the break
vprobe ampout vamp dc 0 ac 0
iprobe 0      vamp dc 0 ac 0

* ------------------------------------------------------------------------------
* Load: S/H tracking, wire estimates
* ------------------------------------------------------------------------------
vsmp   smp    0 {vdd}
vsmpb  smpb   0 0
xsh    vamp vsh smp smpb ib_buf vdda vdda 0 alars_sample_hold
cw_inp   amp_p 0 20f
cw_inn   amp_n 0 20f
cw_vamp  vamp  0 30f
cw_vsh   vsh   0 40f

* ------------------------------------------------------------------------------
* Loop gain at the bottom, middle and top of the vamp range
* ------------------------------------------------------------------------------
.control
save ampout vamp vprobe#branch
let pm_min = 180
let levels = (vector(3)*0.525 - 0.525)/8 + 0.6
let k = 0
repeat 3
  let vin = levels[k]
  alter vsense dc = $&vin
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 100 100meg
  let tv = -v(ampout)/v(vamp)
  set vplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 100 100meg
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
