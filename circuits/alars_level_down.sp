* ==============================================================================
* alars_level_down.sp    vdda to vccd level shifter
* ==============================================================================

.subckt alars_level_down in out vccd vss

* Thick-oxide inverter on vccd, so its gates can take the full vdda swing
xp1 outb in   vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58    $ Vsg only vccd, 1.62 V at ss_cold
xn1 outb in   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gate at vdda, strong

* Core inverter restores the polarity
xp2 out  outb vccd vccd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ one standard-cell input
xn2 out  outb vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends alars_level_down
