* ==============================================================================
* alars_input_mux.sp    bridge input and calibration switches
* ==============================================================================
.subckt alars_input_mux inp inn cal calb outp outn vdda vss

* ------------------------------------------------------------------------------
* Conversion, inp to outp and inn to outn
* ------------------------------------------------------------------------------
xnp  inp  calb outp vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 260 ohm at 0.6 V, 0.4 % of the 60 kohm input
xpp  inp  cal  outp vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnn  inn  calb outn vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpn  inn  cal  outn vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Calibration, each output to inn through its own 500 ohm
* ------------------------------------------------------------------------------
xrcp inn  calp vss sky130_fd_pr__res_high_po_1p41 l=0.94                                        $ 500 ohm, stands in for the bridge source
xrcn inn  caln vss sky130_fd_pr__res_high_po_1p41 l=0.94
xncp calp cal  outp vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ same as the conversion switch
xpcp calp calb outp vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncn caln cal  outn vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpcn caln calb outn vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends alars_input_mux
