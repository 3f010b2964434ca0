* ==============================================================================
* alars_sample_hold.sp    transmission-gate sample-and-hold with unity buffer
* ==============================================================================
.include alars_opamp.sp

.subckt alars_sample_hold in out sample sampleb ibias vdda vss

* ------------------------------------------------------------------------------
* Track switch and dummy
* ------------------------------------------------------------------------------
xns  in   sample  hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6  as=0.6  pd=4.6  ps=4.6   $ 2 kohm worst case, 4 ns with the hold capacitor
xps  in   sampleb hold vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conducts only near the top of the range
xnd  hold sampleb hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xns, takes its channel charge

* A PMOS dummy is left out on purpose. Its model leaks about 7 pA onto the hold node at
* 105 C, and xps carries almost no channel charge below 1.1 V.

* ------------------------------------------------------------------------------
* Hold capacitor and buffer
* ------------------------------------------------------------------------------
xch  hold vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                          $ 2 pF, kT/C 0.04 LSB rms
xbuf hold out out ibias vdda vss alars_opamp
.ends alars_sample_hold
