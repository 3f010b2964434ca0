noise: front-end noise shares at the comparator, in LSB rms
* ==============================================================================
* noise.sp    front-end noise shares from .noise
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_input_mux.sp
.include $ROOT/circuits/alars_subtractor.sp
.include $ROOT/circuits/alars_sample_hold.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_ladder.sp
.include $ROOT/circuits/alars_level_up.sp
.include $ROOT/circuits/alars_level_down.sp
.include $ROOT/benches/alars_params.sp

* ngspice devices are silent in transient, so every share is an estimate from
* .noise at a fixed operating point. Each is integrated from 5 Hz, the bin width
* of the 4096-sample SNDR record, to 1 GHz. Noise below 5 Hz moves the whole
* record and counts as offset.
*
* A fully-on nfet_g5v0d10v5 gives negative channel noise in the kit's model.
* The conducting mux and track switches are left out of every sum, and the mux
* switches are then added by hand as 4kTR. The comparator's reset switches stay
* in, because the extracted comparator names its devices by number. They sit
* behind the pair's gate capacitance, off the signal path. The track switch and the S/H series resistor xrh are left out
* of the subtractor's share, since together they make the hold kT/C share.

* ------------------------------------------------------------------------------
* Supplies, reference and bridge
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vccd   vccd  0  {vccd}
vref   vref  0  dc {vref_nom} ac 0
vsense sense 0  dc {vmid} ac 1
vrefh  refh  0  {vmid}

* ------------------------------------------------------------------------------
* Chain A: mux in conversion, S/H tracking, ladder at mid-code
* ------------------------------------------------------------------------------
rspa   sense  inp_a {rsrc}
rsna   refh   inn_a {rsrc}
vcal   cal    0 0
vcalb  calb   0 {vdd}
vtrk   trk    0 {vdd}
vtrkb  trkb   0 0
vrst   rst    0 {vdd}
vrstb  rstb   0 0
xbiasa ib_sub_a ib_buf_a ib_cmp_a vdda 0 vdda 0 alars_bias
xmuxa  inp_a inn_a cal calb amp_p_a amp_n_a vdda 0 alars_input_mux
xsuba  amp_p_a amp_n_a vref vamp_a ib_sub_a vdda vdda 0 alars_subtractor
xsha   vamp_a vsh_a trk trkb ib_buf_a vdda vdda 0 alars_sample_hold
xlada  vccd 0 0 0 0 0 0 0 0 0 vccd vdac_a vref vccd 0 alars_ladder
xcmpa  vsh_a vdac_a rstb rst cmp_a ib_cmp_a vdda 0 alars_comparator
cwpa   amp_p_a 0 20f
cwna   amp_n_a 0 20f
cwaa   vamp_a  0 30f
cwsa   vsh_a   0 40f
cwda   vdac_a  0 40f

* ------------------------------------------------------------------------------
* Chain B: the same in hold, for the buffer alone at vsh
* ------------------------------------------------------------------------------
rspb   sense  inp_b {rsrc}
rsnb   refh   inn_b {rsrc}
xbiasb ib_sub_b ib_buf_b ib_cmp_b vdda 0 vdda 0 alars_bias
xmuxb  inp_b inn_b cal calb amp_p_b amp_n_b vdda 0 alars_input_mux
xsubb  amp_p_b amp_n_b vref vamp_b ib_sub_b vdda vdda 0 alars_subtractor
xshb   vamp_b vsh_b trkb trk ib_buf_b vdda vdda 0 alars_sample_hold
xladb  vccd 0 0 0 0 0 0 0 0 0 vccd vdac_b vref vccd 0 alars_ladder
xcmpb  vsh_b vdac_b rstb rst cmp_b ib_cmp_b vdda 0 alars_comparator
cwpb   amp_p_b 0 20f
cwnb   amp_n_b 0 20f
cwab   vamp_b  0 30f
cwsb   vsh_b   0 40f
cwdb   vdac_b  0 40f

* ------------------------------------------------------------------------------
* Comparator C: replica of the input pair, biased as at its decision
* ------------------------------------------------------------------------------
* The drawn comparator is simulated extracted, where its devices have no fixed
* names, so the pair's share is taken from a replica of the schematic's pair.
* Its tail comes from alars_bias through copies of the comparator's mirror,
* switch (on, as in an evaluation) and tail devices. The drains sit near
* ground, as p and q do at the start of a decision. vcin sits in series with
* the gate of xpc1, so the share is referred to the pair's own input.
vcbufs cbufs  0 {(512.5)*lsb}
rcbuf  cbufs  cbuf 100
xcflt  cbuf   vsh_c 0 alars_sample_hold_filter
cwsc   vsh_c  0 40f
vcin   inp_c  vsh_c dc 0 ac 1
xladc  vccd 0 0 0 0 0 0 0 0 0 vccd vdac_c vref vccd 0 alars_ladder
cwdc   vdac_c 0 40f
xbiasc isub_c ibuf_c ib_cmp_c vdda 0 vdda 0 alars_bias
vbsc   vdda   isub_c 0
vbbc   vdda   ibuf_c 0
xmbc   ib_cmp_c ib_cmp_c vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmswc  nt_c   0        vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmtc   tail_c ib_cmp_c nt_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2   ad=1.39 as=1.39 pd=10.18 ps=10.18
vtailc tail_c s_c 0
xpc1   p_c    inp_c  s_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc2   q_c    vdac_c s_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
rpc    p_c    0 20k
rqc    q_c    0 20k

* ------------------------------------------------------------------------------
* Comparator D: one evaluation, for the pair's integration time
* ------------------------------------------------------------------------------
* Driven as in the chain, with inp 1 LSB above the ladder's level
vckd   ckds   0 pulse(0 {vccd} 100n {tedge} {tedge} 1u 2u)
rckd   ckds   ckd {rsrc}
xupd   ckd clk_d clkb_d vccd vdda 0 alars_level_up
cwkd   clk_d  0 20f
cwkbd  clkb_d 0 20f
vdbufs dbufs  0 {(513.5)*lsb}
rdbuf  dbufs  dbuf 100
xdflt  dbuf   inp_d 0 alars_sample_hold_filter
cwsd   inp_d  0 40f
xladd  vccd 0 0 0 0 0 0 0 0 0 vccd inn_d vref vccd 0 alars_ladder
cwdd   inn_d  0 40f
xbiasd isub_d ibuf_d ib_cmp_d vdda 0 vdda 0 alars_bias
vbsd   vdda   isub_d 0
vbbd   vdda   ibuf_d 0
xcmpd  inp_d inn_d clk_d clkb_d cmp_d ib_cmp_d vdda 0 alars_comparator
xdownd cmp_d dec_d vccd 0 alars_level_down
cdecd  dec_d  0 3f

* ------------------------------------------------------------------------------
* Replicas: mux switch resistance, hold capacitor kT/C
* ------------------------------------------------------------------------------
* A 10 uA pull on each mux output gives Ron of the conducting gate at 0.6 V.
vmuxr  muxrs  0 {vmid}
xmuxr  muxrs muxrs cal calb muxr_p muxr_n vdda 0 alars_input_mux
imuxp  muxr_p 0 10u
imuxn  muxr_n 0 10u

* Same MIM as xch in alars_sample_hold, charged through a plain resistor
vkt    kts    0 dc {vmid} ac 1
rkt    kts    kt 100k
xchr   kt     0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.csparam lsbc  = {lsb}
.csparam rsrcc = {rsrc}
.csparam vddc  = {vdd}

.control
set sqrnoise
set noaskquit
let fmin = 5
let fmax = 1e9

* ------------------------------------------------------------------------------
* Integration time of the comparator pair
* ------------------------------------------------------------------------------
* The pair integrates from the moment p or q starts to rise until the latch
* outputs o1 or o2 start to take its current.
tran 0.05n 160n
meas tran tp  when v(xcmpd.p)=0.05  rise=1 from=100n
meas tran tq  when v(xcmpd.q)=0.05  rise=1 from=100n
meas tran to1 when v(xcmpd.o1)=0.05 rise=1 from=100n
meas tran to2 when v(xcmpd.o2)=0.05 rise=1 from=100n
let tstart = tp
if tq < tp
  let tstart = tq
end
let tend = to1
if to2 < to1
  let tend = to2
end
let tint = tend - tstart
set tint = "$&tint"

* Mux switch resistance and the replica's tail current
op
let tail_ua = 1e6*i(vtailc)
set tail_ua = "$&tail_ua"
let ronp = (v(muxrs) - v(muxr_p))/10u
let ronn = (v(muxrs) - v(muxr_n))/10u
set ronp = "$&ronp"
set ronn = "$&ronn"

* ------------------------------------------------------------------------------
* Subtractor as held on the hold capacitor, chain A
* ------------------------------------------------------------------------------
noise v(xsha.hold) vsense dec 20 $&fmin $&fmax 1
let swn = onoise_total.m.xmuxa.xnp.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xmuxa.xpp.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise_total.m.xmuxa.xnn.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xmuxa.xpn.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise_total.m.xsha.xns.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xsha.xps.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise_total_r.xsha.xrh.x0.rbody

* Each mux switch is in series with its 500 ohm bridge source, so its 4kTR
* reaches the hold node as that source's share scaled by Ron/500.
let muxv = (onoise_total_rspa*$ronp + onoise_total_rsna*$ronn)/rsrcc
let r1v = onoise_total_r.xsuba.xnet.xr1p.x0.rbody + onoise_total_r.xsuba.xnet.xr1n.x0.rbody
let subv = onoise_total - swn + muxv
set subv = "$&subv"
set muxv = "$&muxv"
set r1v = "$&r1v"

* ------------------------------------------------------------------------------
* Hold buffer at vsh with its comparator load, chain B
* ------------------------------------------------------------------------------
noise v(vsh_b) vsense dec 20 $&fmin $&fmax 1
let swn = onoise_total.m.xmuxb.xnp.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xmuxb.xpp.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise_total.m.xmuxb.xnn.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xmuxb.xpn.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise_total.m.xshb.xns.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xshb.xps.msky130_fd_pr__pfet_g5v0d10v5
let bufv = onoise_total - swn
set bufv = "$&bufv"

* ------------------------------------------------------------------------------
* Ladder at vdac with the comparator input and 0.6 pF, chain A
* ------------------------------------------------------------------------------
noise v(vdac_a) vref dec 20 $&fmin $&fmax 1
let swn = onoise_total.m.xmuxa.xnp.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xmuxa.xnn.msky130_fd_pr__nfet_g5v0d10v5
+ + onoise_total.m.xsha.xns.msky130_fd_pr__nfet_g5v0d10v5
let ladv = onoise_total - swn
set ladv = "$&ladv"

* ------------------------------------------------------------------------------
* Hold kT/C from the replica
* ------------------------------------------------------------------------------
noise v(kt) vkt dec 20 $&fmin $&fmax 1
let ktcv = onoise_total_rkt
set ktcv = "$&ktcv"

* ------------------------------------------------------------------------------
* Comparator input pair, an estimate
* ------------------------------------------------------------------------------
* The pair's input-referred density is weighted by a one-pole filter whose
* noise bandwidth, 1/(2 tint), is that of integrating for tint.
noise v(p_c, q_c) vcin dec 20 $&fmin $&fmax 1
setplot previous
let gain2 = onoise_spectrum/inoise_spectrum
let pairin = (onoise.m.xpc1.msky130_fd_pr__pfet_g5v0d10v5
+ + onoise.m.xpc2.msky130_fd_pr__pfet_g5v0d10v5)/gain2
let fc = 1/(pi*$tint)
let g = pairin*frequency/(1 + (frequency/fc)^2)
let lnf = ln(frequency)
let n = length(frequency)
let cmpv = 0
let k = 1
while k < n
  let cmpv = cmpv + (lnf[k] - lnf[k-1])*(g[k] + g[k-1])/2
  let k = k + 1
end
set cmpv = "$&cmpv"

* ------------------------------------------------------------------------------
* Shares in LSB rms
* ------------------------------------------------------------------------------
let sub_held_lsb   = sqrt($subv)/lsbc
let hold_ktc_lsb   = sqrt($ktcv)/lsbc
let buffer_lsb     = sqrt($bufv)/lsbc
let ladder_lsb     = sqrt($ladv)/lsbc
let comparator_lsb = sqrt($cmpv)/lsbc
let sub_mux_lsb    = sqrt($muxv)/lsbc
let sub_r1_lsb     = sqrt($r1v)/lsbc
let total_v        = $subv + $ktcv + $bufv + $ladv + $cmpv
let total_lsb      = sqrt(total_v)/lsbc
let mux_ron_ohm    = ($ronp + $ronn)/2
let cmp_tint_ns    = 1e9*$tint

echo "sub_held_lsb = $&sub_held_lsb"
echo "sub_mux_lsb = $&sub_mux_lsb"
echo "sub_r1_lsb = $&sub_r1_lsb"
echo "mux_ron_ohm = $&mux_ron_ohm"
echo "hold_ktc_lsb = $&hold_ktc_lsb"
echo "buffer_lsb = $&buffer_lsb"
echo "ladder_lsb = $&ladder_lsb"
echo "comparator_lsb = $&comparator_lsb"
echo "cmp_tint_ns = $&cmp_tint_ns"
echo "cmp_tail_ua = $tail_ua"

* A poly resistor that makes no noise, or any share that is not a positive
* number, leaves total_lsb unprinted, so the row fails.
if $r1v > 0 & $subv > 0 & $bufv > 0 & $ladv > 0 & $ktcv > 0 & $cmpv > 0
  echo "total_lsb = $&total_lsb"
else
  echo "noise: a share is missing, zero or negative"
end
.endc
.end
