* ==============================================================================
* alars_opamp.sp    two-stage Miller op-amp, PMOS input
* ==============================================================================
.subckt alars_opamp inp inn out ibias vdda vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpb  ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2 ad=1.2  as=1.2  pd=8.6  ps=8.6   $ 2 uA diode, unit of every PMOS source
xpt  tail  ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12  l=2 ad=3.5  as=3.5  pd=24.6 ps=24.6  $ 6 uA tail, 0.2 V drop leaves 1.2 V input range
xpbn nbn   ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2 ad=0.6  as=0.6  pd=4.6  ps=4.6   $ 1.3 uA into the sink diode
xpbc vcn   ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2 ad=0.6  as=0.6  pd=4.6  ps=4.6   $ 1.3 uA into the cascode diode
xnbn nbn   nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=8 ad=4.6  as=4.6  pd=32.6 ps=32.6  $ one third of a sink
xnbc vcn   vcn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=8 ad=0.7  as=0.7  pd=5.6  ps=5.6   $ Vov 0.3 V, folding nodes 0.13 to 0.26 V

* ------------------------------------------------------------------------------
* Input pair, folded cascode
* ------------------------------------------------------------------------------
xp1  f1    inn   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29   as=29   pd=201  ps=201   $ gm 50 uS, offset sigma 0.85 mV per device
xp2  f2    inp   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29   as=29   pd=201  ps=201
xns1 f1    nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=48  l=8 ad=14   as=14   pd=97   ps=97    $ 4 uA sink, Vdsat 0.11 V, low gm for noise
xns2 f2    nbn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=48  l=8 ad=14   as=14   pd=97   ps=97
xnc1 d1    vcn   f1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.3  as=2.3  pd=16.6 ps=16.6  $ cascode, saturated down to x1 = 0.58 V
xnc2 x1    vcn   f2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.3  as=2.3  pd=16.6 ps=16.6
xpl1 d1    d1    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4 ad=1.2  as=1.2  pd=8.6  ps=8.6   $ 1 uA load, mirror pole above 20 MHz
xpl2 x1    d1    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4 ad=1.2  as=1.2  pd=8.6  ps=8.6

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xn6  out   x1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58   as=58   pd=401  ps=401   $ weak inversion, Vdsat 0.07 V at ff_hot
xp7  out   ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12  l=2 ad=3.5  as=3.5  pd=24.6 ps=24.6  $ 6 uA output current
xrz  x1    cz    vss  sky130_fd_pr__res_high_po_0p69 l=35                                          $ 17 kohm, twice 1/gm6 puts the zero in the left half-plane
xcc  cz    out   sky130_fd_pr__cap_mim_m3_1 w=34 l=34                                               $ 2.3 pF, GBW 1.6 MHz at ss_cold
.ends alars_opamp
