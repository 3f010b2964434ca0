ALARS ladder levels of every register, for the model
* ==============================================================================
* ladder_levels.sp    ladder DC level of each of the 1024 registers
* ==============================================================================
.include $ROOT/benches/alars_params.sp
.include $ROOT/circuits/alars_ladder.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vccd  vccd  0 {vccd}
vrefs vrefs 0 {vref_nom}
rref  vrefs vref 5   $ the highest source impedance that the datasheet allows

* ------------------------------------------------------------------------------
* Register and ladder
* ------------------------------------------------------------------------------
vcode code 0 dc 0
.include $ROOT/benches/ladder_code.sp
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vccd vdac vref vccd 0 alars_ladder

* The comparator's gate is the ladder's only load and draws no DC current, so it
* is left out. That took a third off the sweep's CPU time, and the levels moved
* by 17 nV at most at tt.

.control
set noaskquit
set wr_singlescale
dc vcode 0 1023 1
wrdata ladder_levels.txt v(vdac) v(vref)
let ladder_points = length(v(vdac))
echo "ladder_points = $&ladder_points"
.endc

.end
