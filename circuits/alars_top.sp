* ==============================================================================
* alars_top.sp    ALARS macro netlist, analog chain and drivers
* ==============================================================================
* The controller sits outside this netlist: the converter bench attaches it
* through d_cosim, the power bench as its synthesised kit cells. Its vccd-level
* outputs enter here through sky130_fd_sc_hd buffers.

.include alars_bias.sp
.include alars_input_mux.sp
.include alars_subtractor.sp
.include alars_sample_hold.sp
.include alars_comparator.sp
.include alars_level_up.sp
.include alars_level_down.sp
.include alars_ladder.sp

.subckt alars_top vdda vccd vss vref inp inn
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ sample cal comp_clk pwr_on cmp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias      ib_sub ib_buf ib_cmp pwr_h pwr_hb vdda vss     alars_bias

* ------------------------------------------------------------------------------
* Control inputs, buffered in the core domain
* ------------------------------------------------------------------------------
xdrv_smp   sample   vss vss vccd vccd sample_l             sky130_fd_sc_hd__buf_2
xdrv_cal   cal      vss vss vccd vccd cal_l                sky130_fd_sc_hd__buf_2
xdrv_clk   comp_clk vss vss vccd vccd comp_clk_l           sky130_fd_sc_hd__buf_2
xdrv_pwr   pwr_on   vss vss vccd vccd pwr_l                sky130_fd_sc_hd__buf_2
xdrv_d9    dac9     vss vss vccd vccd d9                   sky130_fd_sc_hd__buf_2
xdrv_d8    dac8     vss vss vccd vccd d8                   sky130_fd_sc_hd__buf_2
xdrv_d7    dac7     vss vss vccd vccd d7                   sky130_fd_sc_hd__buf_2
xdrv_d6    dac6     vss vss vccd vccd d6                   sky130_fd_sc_hd__buf_2
xdrv_d5    dac5     vss vss vccd vccd d5                   sky130_fd_sc_hd__buf_2
xdrv_d4    dac4     vss vss vccd vccd d4                   sky130_fd_sc_hd__buf_2
xdrv_d3    dac3     vss vss vccd vccd d3                   sky130_fd_sc_hd__buf_2
xdrv_d2    dac2     vss vss vccd vccd d2                   sky130_fd_sc_hd__buf_2
xdrv_d1    dac1     vss vss vccd vccd d1                   sky130_fd_sc_hd__buf_2
xdrv_d0    dac0     vss vss vccd vccd d0                   sky130_fd_sc_hd__buf_2
xdrv_dh    pwr_on   vss vss vccd vccd dh                   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
xup_smp    sample_l   sample_h sample_hb vccd vdda vss     alars_level_up
xup_cal    cal_l      cal_h    cal_hb    vccd vdda vss     alars_level_up
xup_clk    comp_clk_l clk_h    clk_hb    vccd vdda vss     alars_level_up
xup_pwr    pwr_l      pwr_h    pwr_hb    vccd vdda vss     alars_level_up
xdown      cmp_h      cmp_l    vccd vss                    alars_level_down
xdrv_cmp   cmp_l      vss vss vccd vccd cmp                sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xmux       inp inn cal_h cal_hb amp_p amp_n vdda vss       alars_input_mux
xsub       amp_p amp_n vref vamp ib_sub pwr_h vdda vss     alars_subtractor
xsh        vamp vsh sample_h sample_hb ib_buf pwr_h vdda vss alars_sample_hold
xladder    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dh vdac vref vccd vss alars_ladder
xcmp       vsh vdac clk_h clk_hb cmp_h ib_cmp vdda vss     alars_comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vamp    vamp     vss 30f      $ subtractor to hold switch, about 150 um
cw_vsh     vsh      vss 40f      $ buffer to comparator, about 200 um
cw_vdac    vdac     vss 40f      $ ladder to comparator, about 200 um
cw_inp     amp_p    vss 20f      $ mux to subtractor
cw_inn     amp_n    vss 20f      $ mux to subtractor
cw_clk     clk_h    vss 20f      $ shifter to comparator
cw_smp     sample_h vss 20f      $ shifter to hold switch
cw_cal     cal_h    vss 20f      $ shifter to mux
cw_pwr     pwr_h    vss 40f      $ shifter to bias and both op-amps, about 200 um
cw_pwrb    pwr_hb   vss 10f      $ shifter to bias
.ends alars_top
