ALARS comparator offset and its dependence on level
* ==============================================================================
* comparator_offset.sp    comparator threshold at three levels
* ==============================================================================

.include $ROOT/benches/alars_params.sp
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_level_up.sp
.include $ROOT/circuits/alars_level_down.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_ladder.sp

* The thresholds must resolve 0.02 LSB (23 uV), far below the default
* tolerances, so they are tightened here.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vccd  vccd  0 {vccd}
vrefs vrefs 0 {vref_nom}
rref  vrefs vref 5   $ the highest source impedance that the datasheet allows
xbias isub ibuf ib vdda 0 vdda 0 alars_bias
visub vdda isub 0   $ op-amp sinks return to vdda
vibuf vdda ibuf 0

* ------------------------------------------------------------------------------
* Comparator clock from the core domain
* ------------------------------------------------------------------------------
* Reset for the first half of each cycle, evaluate for the second
vck  cks 0 pulse(0 {vccd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rck  cks ck {rsrc}
xup  ck clk clkb vccd vdda 0 alars_level_up
cwck  clk  0 20f   $ estimated wire load
cwckb clkb 0 20f   $ estimated wire load

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* The trial's offset of inp from the ladder's ideal level is held on node x and
* moved in a window early in each reset half, against the decision held from
* the cycle before, by a step that halves every cycle. A cycle whose step is
* zero conditions the comparator at a new level. Cycle schedule:
*   0 to 7   coarse search at 0.600 V over plus or minus 96 LSB
*   8 to 15  fine search at 0.600 V over plus or minus 4 LSB
*   17 to 19 steps of -10, +11 and -2 LSB for the decision times
*   20 to 28 fine search at 0.225 V
*   29 to 37 fine search at 0.975 V
.param tw = {0.1*tclk}
vwin win 0 pulse(0 1 {0.05*tclk} 10n 10n {tw - 10n} {tclk})
bcyc  cyc  0 v = floor(time/{tclk}) + 0.5
bstep step 0 v = {lsb}*((v(cyc) > 1 && v(cyc) < 9) ? 96*pow(2, 0.5 - v(cyc)) :
+   (v(cyc) > 9 && v(cyc) < 17) ? 4*pow(2, 8.5 - v(cyc)) :
+   (v(cyc) > 17 && v(cyc) < 18) ? -10 : (v(cyc) > 18 && v(cyc) < 19) ? 11 :
+   (v(cyc) > 19 && v(cyc) < 20) ? -2 :
+   (v(cyc) > 22 && v(cyc) < 30) ? 4*pow(2, 21.5 - v(cyc)) :
+   (v(cyc) > 31 && v(cyc) < 39) ? 4*pow(2, 30.5 - v(cyc)) : 0)
bsign sign 0 v = (v(cyc) > 17 && v(cyc) < 20) ? 1 : (v(dec) > {vccd/2} ? -1 : 1)
bx   0 x i = v(win)*v(sign)*v(step)/{tw}
cx   x 0 1
rx   x 0 1e12

* ------------------------------------------------------------------------------
* Ladder at the trial's register
* ------------------------------------------------------------------------------
* Registers 512, 192 and 832 put the ladder at 512.5, 192.5 and 832.5 LSB, next
* to the three levels 0.6, 0.225 and 0.975 V. The register steps early in the
* reset half of cycles 20 and 29, as the controller sets it on a clock edge.
vcode code 0 pwl(0 512 {20*tclk} 512 {20*tclk + 2n} 192 {29*tclk} 192 {29*tclk + 2n} 832)

* Bits of the three registers (512, 192, 832), each from its own source with a
* 2 ns edge, so that all bits move together as a register step does
.param tsa = {20*tclk}
.param tsb = {29*tclk}
vb9 s9 0 pwl(0 {vccd} {tsa} {vccd} {tsa + 2n} 0      {tsb} 0      {tsb + 2n} {vccd})
vb8 s8 0 pwl(0 0      {tsa} 0      {tsa + 2n} 0      {tsb} 0      {tsb + 2n} {vccd})
vb7 s7 0 pwl(0 0      {tsa} 0      {tsa + 2n} {vccd} {tsb} {vccd} {tsb + 2n} 0)
vb6 s6 0 pwl(0 0      {tsa} 0      {tsa + 2n} {vccd} {tsb} {vccd} {tsb + 2n} {vccd})
rd9 s9 d9 100
rd8 s8 d8 100
rd7 s7 d7 100
rd6 s6 d6 100
rd5 0  d5 100
rd4 0  d4 100
rd3 0  d3 100
rd2 0  d2 100
rd1 0  d1 100
rd0 0  d0 100
xlad  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vccd vdac vref vccd 0 alars_ladder
cwdac vdac 0 40f   $ estimated wire load, ladder to comparator

* ------------------------------------------------------------------------------
* Held level
* ------------------------------------------------------------------------------
* inp comes from the hold buffer's output through the hold's own output filter.
* Only inp moves in the search.
bbuf  bufs 0 v = {lsb}*(v(code) + 0.5) + v(x)
rbuf  bufs bufout 100   $ closed-loop output of the hold buffer, an estimate
xflt  bufout vsh 0 alars_sample_hold_filter
cwsh  vsh 0 40f    $ estimated wire load, buffer to comparator

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut vsh vdac clk clkb out ib vdda 0 alars_comparator
xdn  out dec vccd 0 alars_level_down
cdec dec 0 3f   $ estimated standard-cell input

* A run for the decision alone stops after the steps of cycles 17 to 19
.param level_search = 1

.csparam lsbc  = {lsb}
.csparam levelc = {level_search}
.csparam tclkc = {tclk}
.csparam vddc  = {vdd}

.control
let t06   = 16.3*tclkc
let tlo   = 29.3*tclkc
let thi   = 38.3*tclkc
let tstop = 38.35*tclkc
if levelc < 0.5
  let tstop = 20.1*tclkc
end
let trise = 18.5*tclkc
let tfall = 19.5*tclkc
let half  = vddc/2
tran 50n $&tstop

* Each threshold is the search's last trial against the ladder's own level,
* read in a reset half at that register, when vdac has settled from the kick.
meas tran x06 find v(x) at=$&t06
meas tran vdac06 find v(vdac) at=$&t06
let thr06 = x06 + 512.5*lsbc - vdac06
let offset_lsb = thr06/lsbc
echo "thr06 = $&thr06"
echo "offset_lsb = $&offset_lsb"

meas tran delay_rise trig v(clk) val=$&half rise=1 from=$&trise targ v(out) val=$&half rise=1 from=$&trise
meas tran delay_fall trig v(clk) val=$&half rise=1 from=$&tfall targ v(out) val=$&half fall=1 from=$&tfall
let decision_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let decision_ns = 1e9*delay_fall
end
echo "decision_ns = $&decision_ns"

* The register has already moved on at tlo, so its level is read a cycle early.
if levelc > 0.5
  let tlo_dac = tlo - tclkc
  meas tran xlo find v(x) at=$&tlo
  meas tran xhi find v(x) at=$&thi
  meas tran vdaclo find v(vdac) at=$&tlo_dac
  meas tran vdachi find v(vdac) at=$&thi
  let thrlo = xlo + 192.5*lsbc - vdaclo
  let thrhi = xhi + 832.5*lsbc - vdachi
  let offset_lo_lsb  = thrlo/lsbc
  let offset_hi_lsb  = thrhi/lsbc
  let level_span_lsb = offset_hi_lsb - offset_lo_lsb
  let level_bow_lsb  = offset_lsb - (offset_lo_lsb + offset_hi_lsb)/2
  echo "thrlo = $&thrlo"
  echo "thrhi = $&thrhi"
  echo "offset_lo_lsb = $&offset_lo_lsb"
  echo "offset_hi_lsb = $&offset_hi_lsb"
  echo "level_span_lsb = $&level_span_lsb"
  echo "level_bow_lsb = $&level_bow_lsb"
end
.endc

.end
