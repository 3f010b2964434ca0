sh_droop: hold droop over one conversion
* ==============================================================================
* sh_droop.sp    S/H droop over ten hold cycles, low and high level
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_level_up.sp
.include $ROOT/benches/alars_params.sp

.param rsub  = 2k
.param vlow  = 0.075
.param vhigh = 1.125

* ------------------------------------------------------------------------------
* Supplies and held levels
* ------------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vccd   vccd   0  {vccd}
vlo    src_lo 0  {vlow}
vhi    src_hi 0  {vhigh}
rlo    src_lo in_lo {rsub}
rhi    src_hi in_hi {rsub}

* ------------------------------------------------------------------------------
* Two cycles of track, then ten of hold
* ------------------------------------------------------------------------------
vsmp   smp_s  0 pulse(0 {vdd} {tclk} {tedge} {tedge} {2*tclk - tedge} {12*tclk})
vsmpb  smpb_s 0 pulse({vdd} 0 {tclk} {tedge} {tedge} {2*tclk - tedge} {12*tclk})
rsmp   smp_s  smp  1k
rsmpb  smpb_s smpb 1k

* ------------------------------------------------------------------------------
* Comparator clock, evaluating in the low half of each hold cycle
* ------------------------------------------------------------------------------
vck    cks 0 pulse(0 {vccd} {3*tclk + tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rck    cks ck {rsrc}
xup    ck clk clkb vccd vdda 0 alars_level_up
cwck   clk  0 20f
cwckb  clkb 0 20f

* ------------------------------------------------------------------------------
* One S/H at each level, each with its comparator and wire load
* ------------------------------------------------------------------------------
* Each comparator's other input sits on a ladder-like source at its own level,
* so that it decides near balance.
xbias  ib_sub ib_buf ib_cmp vdda 0 vdda 0 alars_bias
xsh_lo in_lo out_lo smp smpb ib_sub vdda vdda 0 alars_sample_hold
xsh_hi in_hi out_hi smp smpb ib_buf vdda vdda 0 alars_sample_hold
cw_lo  out_lo 0 40f
cw_hi  out_hi 0 40f
vdlo   dlo_s 0 {vlow}
rdlo   dlo_s dac_lo 40k
vdhi   dhi_s 0 {vhigh}
rdhi   dhi_s dac_hi 40k
xcmplo out_lo dac_lo clk clkb cmplo ib_cmp vdda 0 alars_comparator
xbias2 isub2 ibuf2 ib_cmp2 vdda 0 vdda 0 alars_bias
visub2 vdda isub2 0   $ unused sinks return to vdda
vibuf2 vdda ibuf2 0
xcmphi out_hi dac_hi clk clkb cmphi ib_cmp2 vdda 0 alars_comparator

.control
save out_lo out_hi
tran 10n 55u
let tc = 1/240k
let lsbv = 1.2/1024
let tstart = 3*tc + 1u
let tstop = 12.5*tc - 10n
meas tran lo_start find v(out_lo) at=$&tstart
meas tran lo_stop  find v(out_lo) at=$&tstop
meas tran hi_start find v(out_hi) at=$&tstart
meas tran hi_stop  find v(out_hi) at=$&tstop
let droop_lo = (lo_stop - lo_start)/lsbv
let droop_hi = (hi_stop - hi_start)/lsbv
let droop = max(abs(droop_lo), abs(droop_hi))
echo "droop_low_lsb = $&droop_lo"
echo "droop_high_lsb = $&droop_hi"
echo "droop_lsb = $&droop"
.endc
.end
