* ==============================================================================
* alars_sample_hold.sp    transmission-gate sample-and-hold with unity buffer
* ==============================================================================
.include alars_opamp.sp

.subckt alars_sample_hold in out sample sampleb ibias pwr_h vdda vss

* ------------------------------------------------------------------------------
* Track switch, dummy and series resistor
* ------------------------------------------------------------------------------
xns  in   sample  mid  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.6  as=0.6  pd=4.6  ps=4.6   $ 2 kohm worst case, small beside xrh
xps  in   sampleb mid  vdda sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conducts only near the top of the range
xnd  mid  sampleb mid  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.8  ps=1.8   $ less than half of xns, since most of its charge leaves through in
xrh  mid  hold    vss  sky130_fd_pr__res_high_po_0p35 l=247.6                                        $ 230 kohm, 0.46 us with the hold capacitor

* xrh keeps the subtractor from dumping its output into the hold capacitor at
* the start of track, which would slew the subtractor and leave it to recover at
* its loop bandwidth. Its pole (about 350 kHz at tt) also takes noise bandwidth
* off the held sample. The time constant is longest with ff devices at 105 C and
* high passives (0.67 us), where two cycles still settle a full-range step to
* 0.01 LSB.

* A PMOS dummy is left out on purpose. Its model leaks about 7 pA onto the hold node at
* 105 C, and xps carries almost no channel charge below 1.1 V.

* ------------------------------------------------------------------------------
* Hold capacitor and buffer
* ------------------------------------------------------------------------------
xch  hold vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                          $ 2 pF, kT/C 0.04 LSB rms
xbuf hold bufout bufout ibias pwr_h vdda vss alars_opamp
xflt bufout out vss alars_sample_hold_filter                                                    $ limits the noise bandwidth at out
.ends alars_sample_hold

* The output filter is a subcircuit of its own so that the loop bench can load
* the opened buffer with it.
.subckt alars_sample_hold_filter in out vss
xrf  in   out  vss sky130_fd_pr__res_high_po_1p41 l=87                                            $ 20 kohm, outside the loop, so no phase is lost
xcf  out  vss  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                          $ 2 pF, 4 MHz corner, kT/C 0.04 LSB, takes the comparator kick
.ends alars_sample_hold_filter
