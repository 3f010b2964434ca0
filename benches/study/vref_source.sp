vref_source: ladder levels against the source impedance of vref
* ==============================================================================
* vref_source.sp    ladder error from the vref source impedance
* ==============================================================================
.include $ROOT/benches/alars_params.sp
.include $ROOT/circuits/alars_ladder.sp
.include $ROOT/circuits/alars_comparator.sp
.include $ROOT/circuits/alars_bias.sp

* ------------------------------------------------------------------------------
* Supplies and reference behind its source impedance
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vccd  vccd  0 {vccd}
vrefs vrefs 0 {vref_nom}
rref  vrefs vref 1m

* ------------------------------------------------------------------------------
* Register and ladder
* ------------------------------------------------------------------------------
vcode code 0 dc 0
.include $ROOT/benches/ladder_code.sp
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac vref vccd 0 alars_ladder

* ------------------------------------------------------------------------------
* Load: comparator in reset, held sample at mid-scale
* ------------------------------------------------------------------------------
vinp  inps 0 {vmid}
rinp  inps inp 2k
vclk  clk  0 0
vclkb clkb 0 {vdd}
xbias isub ibuf ib vdda 0 alars_bias
visub vdda isub 0   $ op-amp sinks return to vdda
vibuf vdda ibuf 0
xcmp  inp vdac clk clkb out ib vdda 0 alars_comparator

.csparam lsbc = {lsb}

* ------------------------------------------------------------------------------
* Levels at each source impedance against those of a 1 mohm source
* ------------------------------------------------------------------------------
* Each level's distance from the line through registers 0 and 1023 is compared,
* so a change of scale, which the bridge shares when it is excited from the
* same pin, is left out and only the code-dependent part remains.
.control
set noaskquit
save v(vdac) vrefs#branch
compose rvals values 0.001 1 2 5 10 20 50
let count = length(rvals)
let k = 0
repeat $&count
  let rval = rvals[k]
  alter rref = $&rval
  dc vcode 0 1023 1
  let lsbv = lsbc
  let vout = v(vdac)
  let line = vout[0] + (vout[1023] - vout[0])*vector(1024)/1023
  let dev = (vout - line)/lsbv
  let iref = -i(vrefs)
  let full_lsb = vout[1023]/lsbv
  if k = 0
    set refplot = $curplot
    let imin = vecmin(iref)*1e6
    let imax = vecmax(iref)*1e6
    let imid = iref[512]*1e6
    echo "iref_min_ua = $&imin"
    echo "iref_max_ua = $&imax"
    echo "iref_512_ua = $&imid"
  end
  let err = dev - {$refplot}.dev
  let err_max = vecmax(abs(err))
  let full_shift = full_lsb - {$refplot}.full_lsb
  echo "source $&rval ohm: code-dependent error $&err_max LSB, level of 1023 moved $&full_shift LSB"
  let k = k + 1
end
echo "sources_run = $&k"
.endc
.end
