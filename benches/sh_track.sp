sh_track: sample-and-hold tracking error and pedestal
* ==============================================================================
* sh_track.sp    S/H track settling over the vamp range
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_input_mux.sp
.include $ROOT/circuits/alars_subtractor.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/benches/alars_params.sp

* input level before each of the six conversions, over the analog range
.param lev0 = 0.6
.param lev1 = 0.15
.param lev2 = 1.125
.param lev3 = 0.3
.param lev4 = 0.9
.param lev5 = 0.15
.param tconv = {12*tclk}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vref   vref  0  {vref_nom}
vdac   vdac  0  {vmid}

* ------------------------------------------------------------------------------
* Bridge steps in mid-hold, each half behind its source resistance
* ------------------------------------------------------------------------------
* The sense half moves so that the subtractor output steps to the next level.
vstep  sense 0  pwl(0 {vmid + (lev0 - vmid)/8}
+ {1*tconv - 3*tclk} {vmid + (lev0 - vmid)/8} {1*tconv - 3*tclk + tedge} {vmid + (lev1 - vmid)/8}
+ {2*tconv - 3*tclk} {vmid + (lev1 - vmid)/8} {2*tconv - 3*tclk + tedge} {vmid + (lev2 - vmid)/8}
+ {3*tconv - 3*tclk} {vmid + (lev2 - vmid)/8} {3*tconv - 3*tclk + tedge} {vmid + (lev3 - vmid)/8}
+ {4*tconv - 3*tclk} {vmid + (lev3 - vmid)/8} {4*tconv - 3*tclk + tedge} {vmid + (lev4 - vmid)/8}
+ {5*tconv - 3*tclk} {vmid + (lev4 - vmid)/8} {5*tconv - 3*tclk + tedge} {vmid + (lev5 - vmid)/8})
vrefh  refh  0  {vmid}
rsp    sense inp {rsrc}
rsn    refh  inn {rsrc}

* ------------------------------------------------------------------------------
* Mux in conversion and subtractor
* ------------------------------------------------------------------------------
vcal   cal   0 0
vcalb  calb  0 {vdd}
xmux   inp inn cal calb amp_p amp_n vdda 0 alars_input_mux
xsub   amp_p amp_n vref vamp ib_sub vdda vdda 0 alars_subtractor
cw_inp   amp_p 0 20f
cw_inn   amp_n 0 20f
cw_vamp  vamp  0 30f

* ------------------------------------------------------------------------------
* Sample pulses of two cycles, 0/vdda with real edges
* ------------------------------------------------------------------------------
vsmp   smp_s  0 pulse(0 {vdd} {tclk} {tedge} {tedge} {2*tclk - tedge} {tconv})
vsmpb  smpb_s 0 pulse({vdd} 0 {tclk} {tedge} {tedge} {2*tclk - tedge} {tconv})
rsmp   smp_s  smp  1k
rsmpb  smpb_s smpb 1k
cw_smp   smp  0 20f
cw_smpb  smpb 0 20f

* ------------------------------------------------------------------------------
* S/H with the comparator as its load
* ------------------------------------------------------------------------------
vclk   clk   0 0
vclkb  clkb  0 {vdd}
xbias  ib_sub ib_buf ib_cmp vdda 0 vdda 0 alars_bias
xsh    vamp vsh smp smpb ib_buf vdda vdda 0 alars_sample_hold
xcmp   vsh vdac clk clkb cmp ib_cmp vdda 0 alars_comparator
cw_vsh   vsh   0 40f

.control
save vamp vsh
tran 5n 300u
let tc = 1/240k
let lsbv = 1.2/1024
let errs = vector(6)
let peds = vector(6)
let k = 0
repeat 6
  let tstart = (1 + 12*k)*tc - 2n
  let tend = (1 + 12*k)*tc + 2*tc - 2n
  let thold = tend + 1u
  meas tran vo find v(vsh) at=$&tend
  meas tran vi find v(vamp) at=$&tstart
  meas tran vh find v(vsh) at=$&thold
  let errs[k] = vo - vi
  let peds[k] = vh - vo
  let k = k + 1
end
let errs_ac = errs - mean(errs)
let track = vecmax(abs(errs_ac))/lsbv
let pedmax = vecmax(abs(peds))/lsbv
let pedmean = mean(peds)/lsbv
print errs peds
echo "track_error_lsb = $&track"
echo "pedestal_lsb = $&pedmean"
echo "pedestal_max_lsb = $&pedmax"
.endc
.end
