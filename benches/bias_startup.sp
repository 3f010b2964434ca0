bias_startup: bias start-up from an all-zero supply ramp
* ==============================================================================
* bias_startup.sp    bias start-up time on a supply ramp
* ==============================================================================
.include $ROOT/circuits/alars_bias.sp
.include $ROOT/circuits/alars_opamp.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/benches/alars_params.sp

.param tramp = 1u

* ------------------------------------------------------------------------------
* Supply ramp through a source resistance
* ------------------------------------------------------------------------------
vsup   sup  0 pwl(0 0 1u 0 {1u + tramp} {vdd})
rsup   sup  vdda 10
vin    vin  0 pwl(0 0 1u 0 {1u + tramp} {vmid})

* ------------------------------------------------------------------------------
* Bias with its three consumers
* ------------------------------------------------------------------------------
xbias  ib_sub ib_buf ib_cmp vdda 0 alars_bias
vmsub  sub_b  ib_sub 0
vmbuf  buf_b  ib_buf 0
vmcmp  cmp_b  ib_cmp 0
xsub   vin subout subout sub_b vdda 0 alars_opamp
xbuf   vin bufout bufout buf_b vdda 0 alars_opamp
xcmp   vin vin 0 vdda cmp cmp_b vdda 0 alars_comparator

.options method=gear

.control
save vdda vmsub#branch vmbuf#branch vmcmp#branch
tran 20n 150u uic
let vfinal = vdda[length(vdda) - 1]
let v90 = 0.9*vfinal
meas tran t90 when v(vdda)=v90 rise=1
let tstart = t90
let tlast = 0
foreach name vmsub vmbuf vmcmp
  let ib = i($name)
  let ifinal = ib[length(ib) - 1]
  let outside = abs(ib - ifinal) gt 0.05*abs(ifinal)
  let tout = vecmax(outside*time)
  echo "$name: final $&ifinal A, last outside 5 % at $&tout s"
  if tout > tlast
    let tlast = tout
  end
end
let startup = max(tlast - tstart, 0)*1e6
echo "startup_us = $&startup"
.endc
.end
