bias_startup: bias start-up on a slow supply ramp, from the zero-current state and from power-down
* ==============================================================================
* bias_startup.sp    bias start-up from the dead state
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_opamp.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/benches/alars_params.sp

.param tramp = 1m
.param tflat = 200u
.param twake = 20u

* ------------------------------------------------------------------------------
* Copy a: supply ramp of 1 ms through a source resistance
* ------------------------------------------------------------------------------
* The ramp is slow so that its displacement current cannot lift the loop out
* of the zero-current state in place of the start-up circuit.
vsupa  supa   0 pwl(0 0 1u 0 {1u + tramp} {vdd})
rsupa  supa   vddaa 10
vina   vina   0 pwl(0 0 1u 0 {1u + tramp} {vmid})
xbiasa ib_suba ib_bufa ib_cmpa vddaa 0 vddaa 0 alars_bias
vmsuba sub_ba ib_suba 0
vmbufa buf_ba ib_bufa 0
vmcmpa cmp_ba ib_cmpa 0
xsuba  vina subouta subouta sub_ba vddaa vddaa 0 alars_opamp
xbufa  vina bufouta bufouta buf_ba vddaa vddaa 0 alars_opamp
xcmpa  vina vina 0 vddaa cmpa cmp_ba vddaa 0 alars_comparator

* ------------------------------------------------------------------------------
* Copy b: supply up, loop held at zero current until t = 0
* ------------------------------------------------------------------------------
* nb at ground and pb at the supply leave every mirror device off, the state
* a beta multiplier keeps without its start-up circuit. pb at ground would turn
* the mirror on and start any bias.
vsupb  supb   0 {vdd}
rsupb  supb   vddab 10
vinb   vinb   0 {vmid}
xbiasb ib_subb ib_bufb ib_cmpb vddab 0 vddab 0 alars_bias
vmsubb sub_bb ib_subb 0
vmbufb buf_bb ib_bufb 0
vmcmpb cmp_bb ib_cmpb 0
xsubb  vinb suboutb suboutb sub_bb vddab vddab 0 alars_opamp
xbufb  vinb bufoutb bufoutb buf_bb vddab vddab 0 alars_opamp
xcmpb  vinb vinb 0 vddab cmpb cmp_bb vddab 0 alars_comparator
.ic v(vddab)={vdd} v(xbiasb.nb)=0 v(xbiasb.pb)={vdd}

* ------------------------------------------------------------------------------
* Copy c: supply up in power-down, woken at twake
* ------------------------------------------------------------------------------
* The pull-downs hold this copy in power-down from the start of the run, so at
* twake it wakes from the state that they leave behind.
vsupc  supc   0 {vdd}
rsupc  supc   vddac 10
vinc   vinc   0 {vmid}
vpwrc  pwrc_s 0 pwl(0 0 {twake} 0 {twake + tedge} {vdd})
vpwrbc pwrbc_s 0 pwl(0 {vdd} {twake} {vdd} {twake + tedge} 0)
rpwrc  pwrc_s  pwrc  1k
rpwrbc pwrbc_s pwrbc 1k
cpwrc  pwrc   0 50f
cpwrbc pwrbc  0 10f
xbiasc ib_subc ib_bufc ib_cmpc pwrc pwrbc vddac 0 alars_bias
vmsubc sub_bc ib_subc 0
vmbufc buf_bc ib_bufc 0
vmcmpc cmp_bc ib_cmpc 0
xsubc  vinc suboutc suboutc sub_bc pwrc vddac 0 alars_opamp
xbufc  vinc bufoutc bufoutc buf_bc pwrc vddac 0 alars_opamp
xcmpc  vinc vinc 0 vddac cmpc cmp_bc vddac 0 alars_comparator

.options method=gear

* ------------------------------------------------------------------------------
* Start-up time of each copy
* ------------------------------------------------------------------------------
* A copy counts as started when each of its three output currents stays within
* 5 % of its final value and that value is at least half of the nominal 2 uA.
.csparam tstopc = {1u + tramp + tflat}
.csparam twakec = {twake}
.control
save vddaa vmsuba#branch vmbufa#branch vmcmpa#branch vmsubb#branch vmbufb#branch vmcmpb#branch
save vmsubc#branch vmbufc#branch vmcmpc#branch vsupc#branch xsubc.pq xbufc.pq
let tstop = tstopc
tran 50n $&tstop 0 200n uic
let vfinal = vddaa[length(vddaa) - 1]
let v90 = 0.9*vfinal
meas tran t90 when v(vddaa)=v90 rise=1
let tlast_a = 0
let tlast_b = 0
let tlast_c = 0
foreach copy a b c
  foreach name vmsub$copy vmbuf$copy vmcmp$copy
    let ib = i($name)
    let ifinal = ib[length(ib) - 1]
    let outside = abs(ib - ifinal) gt 0.05*abs(ifinal)
    let tout = vecmax(outside*time)
    if abs(ifinal) < 1u
      let tout = tstop
    end
    echo "$name: final $&ifinal A, last outside 5 % at $&tout s"
    if tout > tlast_$copy
      let tlast_$copy = tout
    end
  end
end
let startup_a = max(tlast_a - t90, 0)*1e6
let startup_b = tlast_b*1e6
let startup_c = max(tlast_c - twakec, 0)*1e6
let startup = max(max(startup_a, startup_b), startup_c)
echo "startup_ramp_us = $&startup_a"
echo "startup_held_us = $&startup_b"
echo "startup_wake_us = $&startup_c"
echo "startup_us = $&startup"

* Power-down current of copy c, and the mirror gates of its op-amps after waking
meas tran ipd_c avg i(vsupc) from=2u to=$&twakec
let ipd_c_na = -ipd_c*1e9
echo "powerdown_na = $&ipd_c_na"
let pq_sub = v(xsubc.pq)
let pq_buf = v(xbufc.pq)
foreach name pq_sub pq_buf
  let vq = $name
  let vqfinal = vq[length(vq) - 1]
  let outside = abs(vq - vqfinal) gt 1m
  let tq = (vecmax(outside*time) - twakec)*1e6
  echo "$name: final $&vqfinal V, last outside 1 mV at $&tq us after waking"
end
.endc
.end
