amp_headroom: output NMOS headroom and loop gain against output level
* ==============================================================================
* amp_headroom.sp    xn6 saturation and loop gain at low output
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
* Subtractor opened between amplifier and network, S/H tracking as its load
* ------------------------------------------------------------------------------
vsense sense 0  {vmid}
vrefh  refh  0  {vmid}
rsp    sense inp {rsrc}
rsn    refh  inn {rsrc}
vcal   cal    0 0
vcalb  calb   0 {vdd}
vsmp   smp    0 {vdd}
vsmpb  smpb   0 0
xbias  ib_sub ib_buf ib_cmp vdda 0 alars_bias
xmux   inp inn cal calb amp_p amp_n vdda 0 alars_input_mux
xnet   amp_p amp_n vref np nn vamp 0 alars_subtractor_network
xamp   np nn ampout ib_sub vdda 0 alars_opamp
xsh    vamp vsh_t smp smpb ib_buf vdda 0 alars_sample_hold
cw_inp   amp_p 0 20f
cw_inn   amp_n 0 20f
cw_vamp  vamp  0 30f
cw_vsht  vsh_t 0 40f

* Tian probe at the subtractor's break
vprobe ampout vamp dc 0 ac 0
iprobe 0      vamp dc 0 ac 0

* ------------------------------------------------------------------------------
* Hold buffer opened at its output, comparator evaluating as its load
* ------------------------------------------------------------------------------
vhold  hold  0  {vmid}
vdac   vdac  0  {vmid + 0.01}
vclk   clk   0  {vdd}
vclkb  clkb  0  0
xbuf   hold fb bufout ib_buf vdda 0 alars_opamp
vbprobe bufout fb dc 0 ac 0
ibprobe 0      fb dc 0 ac 0
xflt   fb vsh 0 alars_sample_hold_filter
xcmp   vsh vdac clk clkb cmp ib_cmp vdda 0 alars_comparator
cw_vsh vsh  0 50f

* ------------------------------------------------------------------------------
* Operating point and loop gain at 0.1 Hz at each output level
* ------------------------------------------------------------------------------
.control
save ampout vamp fb bufout vsh vprobe#branch vbprobe#branch
save @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[id]
compose levels values 0.04 0.05 0.06 0.07 0.075 0.08 0.09 0.1 0.11 0.12 0.125 0.13 0.14 0.15 0.16 0.175 0.2 0.3 0.6
let count = length(levels)
let k = 0
repeat $&count
  let lev = levels[k]
  let vin = 0.6 + (lev - 0.6)/8
  let vcmp = lev + 0.01
  alter vsense dc = $&vin
  alter vhold dc = $&lev
  alter vdac dc = $&vcmp
  op
  let sub_out = v(vamp)
  let sub_vds = @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let sub_vdsat = @m.xamp.xn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let buf_out = v(bufout)
  let buf_vds = @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let buf_vdsat = @m.xbuf.xn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "level $&lev sub: out $&sub_out vds $&sub_vds vdsat $&sub_vdsat buf: out $&buf_out vds $&buf_vds vdsat $&buf_vdsat"

  alter vprobe ac = 1
  alter iprobe ac = 0
  alter vbprobe ac = 1
  alter ibprobe ac = 0
  ac lin 1 0.1 0.1
  let tv = -v(ampout)/v(vamp)
  let tbv = -v(bufout)/v(fb)
  set vplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  alter vbprobe ac = 0
  alter ibprobe ac = 1
  ac lin 1 0.1 0.1
  let ti = -i(vprobe)/(i(vprobe) + 1)
  let tbi = -i(vbprobe)/(i(vbprobe) + 1)
  let tv = {$vplot}.tv
  let tbv = {$vplot}.tbv
  let sub_loop = mag((tv*ti - 1)/(tv + ti + 2))
  let buf_loop = mag((tbv*tbi - 1)/(tbv + tbi + 2))
  alter vprobe ac = 0
  alter iprobe ac = 0
  alter vbprobe ac = 0
  alter ibprobe ac = 0
  echo "level $&lev sub: loop $&sub_loop buf: loop $&buf_loop"
  let k = k + 1
end
echo "levels_run = $&k"
.endc
.end
