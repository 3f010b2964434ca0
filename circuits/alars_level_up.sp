* ==============================================================================
* alars_level_up.sp    vccd to vdda level shifter with buffers
* ==============================================================================

.subckt alars_level_up in out outb vccd vdda vss

* ------------------------------------------------------------------------------
* Input complement on vccd
* ------------------------------------------------------------------------------
xip inb  in   vccd vccd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives one 4 um gate
xin inb  in   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Cross-coupled stage
* ------------------------------------------------------------------------------
* The pull-downs see only vccd on their gates (0.7 V of overdrive at ss_cold,
* 1.62 V), so they are ten times wider than the long cross-coupled loads.
xn1 a    in   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ wins against the load at vccd 1.62 V, vdda 3.6 V
xn2 ab   inb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 a    ab   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42      $ weak load
xp2 ab   a    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers on vdda
* ------------------------------------------------------------------------------
xb1p c    ab   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ light load on the shifter nodes
xb1n c    ab   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p out  c    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6   l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ 1 ns into 300 fF
xb2n out  c    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3p cb   a    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n cb   a    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4p outb cb   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6   l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4n outb cb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends alars_level_up
