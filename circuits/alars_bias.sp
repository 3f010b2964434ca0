* ==============================================================================
* alars_bias.sp    constant-gm bias with start-up, three sinks
* ==============================================================================
.subckt alars_bias ib_sub ib_buf ib_cmp pwr_h pwr_hb vdda vss

* ------------------------------------------------------------------------------
* Beta multiplier, 1 uA per branch
* ------------------------------------------------------------------------------
xn1  nb  nb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6   $ unit, moderate inversion at 1 uA
xn2a pb  nb  ns   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6   $ four units, K = 4
xn2b pb  nb  ns   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6
xn2c pb  nb  ns   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6
xn2d pb  nb  ns   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6
xrs  ns  vss vss  sky130_fd_pr__res_high_po_0p69 l=190                                   $ 90 kohm sets 1 uA at tt
xp3  nb  pb  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ long for supply rejection
xp4  pb  pb  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* st rests high while nb is low, and xs3 then pulls current from pb into nb.
* Once the loop runs, xs2 holds st near ground and xs3 is off.
xs1e st  pwr_hb s0 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the pull-up in power-down, small beside the chain
xs1a s0  vss s1   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ weak pull-up, four in series for 0.4 uA
xs1b s1  vss s2   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5
xs1c s2  vss s3   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5
xs1d s3  vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5
xs2  st  nb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.6  as=0.6  pd=4.6 ps=4.6  $ overpowers the pull-up once nb is up
xs3  pb  st  nb   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.3  as=0.3  pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Op-amp outputs, 2 uA each
* ------------------------------------------------------------------------------
xo1  ib_sub nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ two units
xo2  ib_buf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6

* ------------------------------------------------------------------------------
* Comparator output, Vgs/R plus a quarter of the loop current
* ------------------------------------------------------------------------------
* The loop current rises 2.4 times from ss_cold to ff_hot, which left the
* comparator's tail at 1.5 uA where its decision is slowest. The Vgs of xn5,
* copied onto xrv by the follower xn6, gives a current that stays within 5 %
* over the corners, since the threshold of xn5 falls as the poly's resistance
* does. A quarter unit of the loop current is added, so the tail carries
* 3.3, 3.6 and 4.1 uA at ss_cold, tt and ff_hot.
*
* With pb at vdda the pair xn5, xn6 can still settle where xn5 sinks only the
* leakage of xp5, and xrv then carries about 0.5 uA. xnr, on nb, opens xrv's
* return, so the branch carries nothing when nb is at vss.
xo3  ib_cmp nb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ half a unit of xn1, 0.5 uA at tt
xp5  ng     pb  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ half of xp4 feeds xn5
xn5  ng     nv  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ unit of xn1, Vgs 0.88 to 1.0 V over the corners
xn6  ib_cmp ng  nv   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ follower, wide to keep xp5 saturated at 3.0 V
xrv  nv     nr  vss  sky130_fd_pr__res_high_po_0p35 l=330                                    $ 306 kohm drawn, 2.7 uA from the Vgs of xn5
xnr  nr     nb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ return switch, 40 times xn1 so it drops little

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* nb at vss and pb at vdda turn every mirror and sink off. st is grounded too,
* since xs3 would otherwise join the two forced nodes, and xs1e cuts the
* pull-up so that grounding st costs nothing.
xpdn nb  pwr_hb vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds nb against leakage only
xpds st  pwr_hb vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp pb  pwr_h  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends alars_bias
