ALARS ladder DC levels and settling
* ==============================================================================
* ladder_dc.sp    ladder levels, linearity and MSB settling
* ==============================================================================

.include $ROOT/benches/alars_params.sp
.include $ROOT/circuits/alars_ladder.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_level_up.sp
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_sample_hold.sp


* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vccd  vccd  0 {vccd}
vrefs vrefs 0 {vref_nom}
rref  vrefs vref 5   $ the highest source impedance that the datasheet allows

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* In DC the code comes from vcode. In transient the code steps through
* 0, 512, 1023, 512, 511, 512 on the rising clock edges, as the controller sets it.
vcode code 0 dc 0 pwl(0 0 {tclk} 0 {tclk+2n} 512 {2*tclk} 512 {2*tclk+2n} 1023
+ {3*tclk} 1023 {3*tclk+2n} 512 {4*tclk} 512 {4*tclk+2n} 511 {5*tclk} 511 {5*tclk+2n} 512)
.include $ROOT/benches/ladder_code.sp

* ------------------------------------------------------------------------------
* Ladder and its comparator load
* ------------------------------------------------------------------------------
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vccd vdac vref vccd 0 alars_ladder

* The comparator evaluates in the low half of every clock cycle, as in a bit
* trial, with its other input at mid-scale behind the hold's output filter.
vbuf  bufs 0 {vmid}
rbuf  bufs bufout 100   $ closed-loop output of the hold buffer, an estimate
xflt  bufout vsh 0 alars_sample_hold_filter
cwsh  vsh  0 40f   $ estimated wire load, buffer to comparator
cwdac vdac 0 40f   $ estimated wire load, ladder to comparator
vck   cks 0 pulse(0 {vccd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rck   cks ck {rsrc}
xup   ck clk clkb vccd vdda 0 alars_level_up
cwck  clk  0 20f   $ estimated wire load
cwckb clkb 0 20f   $ estimated wire load
xbias isub ibuf ib vdda 0 vdda 0 alars_bias
visub vdda isub 0   $ op-amp sinks return to vdda
vibuf vdda ibuf 0
xcmp vsh vdac clk clkb out ib vdda 0 alars_comparator

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.csparam lsbc  = {lsb}
.csparam tclkc = {tclk}

.control
set noaskquit

* Static levels over every code
dc vcode 0 1023 1
let lsbv  = lsbc
let vout  = v(vdac)
let v0    = vout[0]
let v511  = vout[511]
let v512  = vout[512]
let v1023 = vout[1023]
let slope = (v1023 - v0)/1023
let line  = v0 + slope*v(code)
let dev   = abs(vout - line)/lsbv
let code0_lsb    = v0/lsbv
let code1023_lsb = v1023/lsbv
let dnl_msb_lsb  = (v512 - v511)/lsbv - 1
let inl_lsb      = vecmax(dev)
echo "code0_lsb = $&code0_lsb"
echo "code1023_lsb = $&code1023_lsb"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "inl_lsb = $&inl_lsb"

* Settling after the MSB transitions, against the static level of code 512,
* from the rising edge to the start of evaluation half a cycle later. The kick is
* the largest departure from that level while the comparator evaluates.
let tol = 0.05*lsbv
let tstop = 6*tclkc
set final = "$&v512"
set tol = "$&tol"
tran 2n $&tstop
let lsbv = lsbc
let tc = tclkc
let err = abs(v(vdac) - $final)
let settle_ns = 0
let kick_lsb = 0
foreach k 1 3 5
  let tstart = $k*tc
  let teval = tstart + tc/2
  let tnext = tstart + tc
  meas tran tlast when err=$tol cross=last from=$&tstart to=$&teval
  meas tran kick max err from=$&teval to=$&tnext
  if (tlast - tstart)*1e9 > settle_ns
    let settle_ns = (tlast - tstart)*1e9
  end
  if kick/lsbv > kick_lsb
    let kick_lsb = kick/lsbv
  end
end
echo "settle_ns = $&settle_ns"
echo "kick_lsb = $&kick_lsb"
.endc

.end
