* ==============================================================================
* alars_opamp.sp    two-stage Miller op-amp, PMOS input
* ==============================================================================
.subckt alars_opamp inp inn out ibias pwr_h vdda vss

* ------------------------------------------------------------------------------
* Bias, mirror gates behind a low-pass filter
* ------------------------------------------------------------------------------
* The noise of alars_bias and of the diode xpb would otherwise reach the output
* through xp7 above the loop bandwidth. The filter carries no DC current.
xpb  ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2  ad=1.2  as=1.2  pd=8.6  ps=8.6   $ 2 uA diode, unit of every PMOS source
xrq  ibias pq    vss  sky130_fd_pr__res_high_po_0p35 l=1000                                        $ about 1 Mohm
xcq  pq    vdda  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                            $ 2 pF, corner near 80 kHz, well below the loops
xpt  tail  pq    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24  l=2  ad=7    as=7    pd=48.6 ps=48.6  $ 12 uA tail, doubled for pair gm against sink and load noise
xpbn nbn   pq    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2  ad=1.2  as=1.2  pd=8.6  ps=8.6   $ 2 uA into the sink diode
xpbc vcn   pq    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2  ad=0.6  as=0.6  pd=4.6  ps=4.6   $ 1 uA into the cascode diode
xnbn nbn   nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=12 ad=3.3 as=3.3  pd=23.4 ps=23.4  $ two sevenths of a sink
xnbc vcn   vcn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8  ad=0.46 as=0.46 pd=3.8  ps=3.8   $ folding nodes 0.16 to 0.35 V, sinks saturated at every corner
xpd  pq    pwr_h vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror gates to vdda in power-down, long for low leakage into xrq

* ------------------------------------------------------------------------------
* Input pair, folded cascode
* ------------------------------------------------------------------------------
xp1  f1    inn   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2  ad=58   as=58   pd=401  ps=401   $ weak inversion, offset sigma 0.6 mV per device
xp2  f2    inp   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2  ad=58   as=58   pd=401  ps=401
xns1 f1    nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=12 ad=11.6 as=11.6 pd=81   ps=81    $ 7 uA sink, long for low gm, so low noise and offset
xns2 f2    nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=12 ad=11.6 as=11.6 pd=81   ps=81
xnc1 d1    vcn   f1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2  ad=2.3  as=2.3  pd=16.6 ps=16.6  $ cascode, saturated down to x1 = 0.58 V
xnc2 x1    vcn   f2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2  ad=2.3  as=2.3  pd=16.6 ps=16.6
xpl1 d1    d1    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6   l=12 ad=1.7  as=1.7  pd=12.6 ps=12.6  $ 1 uA load, 72 um2 for offset sigma 1.4 mV
xpl2 x1    d1    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6   l=12 ad=1.7  as=1.7  pd=12.6 ps=12.6

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xn6  out   x1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1  ad=58   as=58   pd=401  ps=401   $ weak inversion, Vdsat under 0.1 V at ff_hot
xp7  out   pq    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20  l=2  ad=5.8  as=5.8  pd=41   ps=41    $ 10 uA, pulls the hold capacitor up
xrz  x1    cz    vss  sky130_fd_pr__res_high_po_0p69 l=35                                          $ 17 kohm, above 1/gm6, so the zero is in the left half-plane
xcc  cz    out   sky130_fd_pr__cap_mim_m3_1 w=48 l=48                                               $ 4.6 pF, subtractor loop near 150 kHz at ss_cold
.ends alars_opamp
