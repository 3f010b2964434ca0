* ==============================================================================
* alars_ladder.sp    10-bit R-2R ladder with half-LSB stage
* ==============================================================================
* Every leg unit is res_high_po_2p85 l=350 (about 40 kohm, 1000 um2, mismatch
* sigma 0.065 %), and a 2R leg is two units in series. Every leg, the half-LSB and
* termination legs too, ends in the same switch pair, so each leg is 2R + Ron and
* the series units are drawn 0.2 um longer to carry Ron/2. The weights then stay
* binary whatever the code (ladder_dc at ss_cold: MSB step error +0.012 LSB and INL
* 0.035 LSB, against -0.048 and 0.120 with switches halved from the MSB down).

.subckt alars_ladder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dh vdac vref vccd vss

* ------------------------------------------------------------------------------
* Series units
* ------------------------------------------------------------------------------
xrs0  a0 a1   vss sky130_fd_pr__res_high_po_2p85 l=350.2   $ R + Ron/2 of the switch at tt
xrs1  a1 a2   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs2  a2 a3   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs3  a3 a4   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs4  a4 a5   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs5  a5 a6   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs6  a6 a7   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs7  a7 a8   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs8  a8 a9   vss sky130_fd_pr__res_high_po_2p85 l=350.2
xrs9  a9 vdac vss sky130_fd_pr__res_high_po_2p85 l=350.2

* ------------------------------------------------------------------------------
* Leg units (2R), node a0 carries the termination and the half-LSB leg
* ------------------------------------------------------------------------------
xrta  a0   mt   vss sky130_fd_pr__res_high_po_2p85 l=350
xrtb  mt   lt   vss sky130_fd_pr__res_high_po_2p85 l=350
xrha  a0   mh   vss sky130_fd_pr__res_high_po_2p85 l=350
xrhb  mh   lh   vss sky130_fd_pr__res_high_po_2p85 l=350
xr0a  a1   m0   vss sky130_fd_pr__res_high_po_2p85 l=350
xr0b  m0   l0   vss sky130_fd_pr__res_high_po_2p85 l=350
xr1a  a2   m1   vss sky130_fd_pr__res_high_po_2p85 l=350
xr1b  m1   l1   vss sky130_fd_pr__res_high_po_2p85 l=350
xr2a  a3   m2   vss sky130_fd_pr__res_high_po_2p85 l=350
xr2b  m2   l2   vss sky130_fd_pr__res_high_po_2p85 l=350
xr3a  a4   m3   vss sky130_fd_pr__res_high_po_2p85 l=350
xr3b  m3   l3   vss sky130_fd_pr__res_high_po_2p85 l=350
xr4a  a5   m4   vss sky130_fd_pr__res_high_po_2p85 l=350
xr4b  m4   l4   vss sky130_fd_pr__res_high_po_2p85 l=350
xr5a  a6   m5   vss sky130_fd_pr__res_high_po_2p85 l=350
xr5b  m5   l5   vss sky130_fd_pr__res_high_po_2p85 l=350
xr6a  a7   m6   vss sky130_fd_pr__res_high_po_2p85 l=350
xr6b  m6   l6   vss sky130_fd_pr__res_high_po_2p85 l=350
xr7a  a8   m7   vss sky130_fd_pr__res_high_po_2p85 l=350
xr7b  m7   l7   vss sky130_fd_pr__res_high_po_2p85 l=350
xr8a  a9   m8   vss sky130_fd_pr__res_high_po_2p85 l=350
xr8b  m8   l8   vss sky130_fd_pr__res_high_po_2p85 l=350
xr9a  vdac m9   vss sky130_fd_pr__res_high_po_2p85 l=350
xr9b  m9   l9   vss sky130_fd_pr__res_high_po_2p85 l=350

* ------------------------------------------------------------------------------
* Bit inverters on vccd
* ------------------------------------------------------------------------------
xip9 b9 d9 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5 ns into one switch pair's gates
xin9 b9 d9 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip8 b8 d8 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin8 b8 d8 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip7 b7 d7 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin7 b7 d7 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip6 b6 d6 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin6 b6 d6 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip5 b5 d5 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin5 b5 d5 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip4 b4 d4 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4 b4 d4 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip3 b3 d3 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3 b3 d3 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip2 b2 d2 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 b2 d2 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip1 b1 d1 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 b1 d1 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip0 b0 d0 vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin0 b0 d0 vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiph bh dh vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ half-LSB leg, off in power-down
xinh bh dh vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Leg switches
* ------------------------------------------------------------------------------
* PMOS n-wells sit at vref to keep the body effect off the threshold. The switches
* are drawn with few wide fingers because Magic extracts every finger as a device
* of its own, and each added device slows the converter bench with the drawn core.
xsp9  l9  b9   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74   $ Ron_P + Ron_N under R/300 at ss_cold
xsn9  l9  b9   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58   $ Ron_N within 2 % of Ron_P at tt
xsp8  l8  b8   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn8  l8  b8   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp7  l7  b7   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn7  l7  b7   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp6  l6  b6   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn6  l6  b6   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp5  l5  b5   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn5  l5  b5   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp4  l4  b4   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn4  l4  b4   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp3  l3  b3   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn3  l3  b3   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp2  l2  b2   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn2  l2  b2   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp1  l1  b1   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn1  l1  b1   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsp0  l0  b0   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74
xsn0  l0  b0   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xsph  lh  bh   vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74   $ half-LSB leg, at vref while dh is high
xsnh  lh  bh   vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xspt  lt  vccd vref vref sky130_fd_pr__pfet_01v8_lvt  w=144 l=0.35 nf=4  ad=20.88 as=31.32 pd=145.16 ps=217.74   $ always off
xsnt  lt  vccd vss  vss  sky130_fd_pr__nfet_01v8      w=16  l=0.15 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58   $ termination to ground

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------
xcout vdac vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17.6   $ 0.6 pF, kT/C share at ff_hot and comparator kick

.ends alars_ladder
