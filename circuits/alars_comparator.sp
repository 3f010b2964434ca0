* ==============================================================================
* alars_comparator.sp    PMOS-input dynamic latch with output latch
* ==============================================================================

.subckt alars_comparator inp inn clk clkb out ibias vdda vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
xmb  ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ takes 3.1 to 3.7 uA from alars_bias, long for mirror accuracy
xmsw nt    clkb  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drop of a few mV at 2 uA
xmt  s     ibias nt   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2  ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 1.2 times xmb, 3.3 uA at ss_cold: the decision within 80 ns at ss, -40 C and 3.6 V

* ------------------------------------------------------------------------------
* Input pair and latch
* ------------------------------------------------------------------------------
* xm3 and xm4 sit in their own n-wells tied to p and q, so the latch trips
* before p and q reach s and the pair stays in saturation at low input level.
xm1  p     inp   s    vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pair offset sigma 3.0 LSB, drawn as four units
xm2  q     inn   s    vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3  o1    o2    p    p    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, keeps the threshold flat at low input level
xm4  o2    o1    q    q    sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5  o1    o2    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6  o2    o1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Integration capacitors
* The pair's noise falls with the time that p and q take to reach the latch
* threshold. Gate capacitance is used because it keeps its value across the
* corners, while a MIM is 11 % high at ss_cold, where the decision time is set,
* and 11 % low at ff_hot, where the noise is. The channels stay inverted while
* p and q integrate. They are sized to hold the noise without the wiring's
* capacitance, which only lengthens the integration.
xcp  vdda  p     vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 24 fF, drawn as two units, pair noise 0.14 LSB at ff_hot with no wiring
xcq  vdda  q     vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Reset to ground
xr1  p     clkb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the reset half lasts 2 us
xr2  q     clkb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3  o1    clkb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4  o2    clkb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Both latch nodes rest low, so each passes through an inverter to give the
* active-low set and reset of a NAND latch.
xi1p rb    o1    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum load on o1, o2
xi1n rb    o1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p sb    o2    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n sb    o2    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xa1p out   sb    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the level-down input
xa2p out   outb  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n out   sb    na   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n na    outb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p outb  rb    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p outb  out   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n outb  rb    nb   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n nb    out   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alars_comparator
