* ==============================================================================
* alars_subtractor.sp    gain-8 difference amplifier centred at VREF/2
* ==============================================================================
.include alars_opamp.sp

.subckt alars_subtractor inp inn vref out ibias pwr_h vdda vss
xnet   inp inn vref np nn out vss alars_subtractor_network
xamp   np nn out ibias pwr_h vdda vss alars_opamp
.ends alars_subtractor

* The network is a subcircuit of its own so that the loop bench can open the
* loop at the amplifier output with the same load.
.subckt alars_subtractor_network inp inn vref np nn out vss

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------
* R1 is one unit less the 500 ohm bridge source and the 260 ohm mux switch,
* so that R1 + Ron + 500 equals the 60 kohm unit of R2.
xr1p   inp    np     vss sky130_fd_pr__res_high_po_1p41 l=256.0  $ 59.2 kohm
xr1n   inn    nn     vss sky130_fd_pr__res_high_po_1p41 l=256.0

* ------------------------------------------------------------------------------
* Feedback, 8 units
* ------------------------------------------------------------------------------
xrf0  nn     f1     vss sky130_fd_pr__res_high_po_1p41 l=259.3   $ 60 kohm unit, sigma 0.11 %
xrf1  f1     f2     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf2  f2     f3     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf3  f3     f4     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf4  f4     f5     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf5  f5     f6     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf6  f6     f7     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrf7  f7     out    vss sky130_fd_pr__res_high_po_1p41 l=259.3

* ------------------------------------------------------------------------------
* Reference divider, 16 units to vref and 16 to ground
* ------------------------------------------------------------------------------
xrt0  vref   t1     vss sky130_fd_pr__res_high_po_1p41 l=259.3   $ same unit, so the divider tracks R2
xrt1  t1     t2     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt2  t2     t3     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt3  t3     t4     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt4  t4     t5     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt5  t5     t6     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt6  t6     t7     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt7  t7     t8     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt8  t8     t9     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt9  t9     t10    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt10 t10    t11    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt11 t11    t12    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt12 t12    t13    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt13 t13    t14    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt14 t14    t15    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrt15 t15    np     vss sky130_fd_pr__res_high_po_1p41 l=259.3

xrb0  np     b1     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb1  b1     b2     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb2  b2     b3     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb3  b3     b4     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb4  b4     b5     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb5  b5     b6     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb6  b6     b7     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb7  b7     b8     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb8  b8     b9     vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb9  b9     b10    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb10 b10    b11    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb11 b11    b12    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb12 b12    b13    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb13 b13    b14    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb14 b14    b15    vss sky130_fd_pr__res_high_po_1p41 l=259.3
xrb15 b15    vss    vss sky130_fd_pr__res_high_po_1p41 l=259.3
.ends alars_subtractor_network
