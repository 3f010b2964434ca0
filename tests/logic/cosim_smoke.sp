ALARS SAR controller in d_cosim, smoke test from reset release
* ==============================================================================
* cosim_smoke.sp    Verilator controller against an ideal comparison
* ==============================================================================
* Run from the project root after make cosim, since d_cosim opens its library
* relative to the working directory.

.include ../../benches/alars_params.sp
.param vccd        = 1.8
.param offset_lsb  = 10
.param signal_lsb  = 100
.param t_release   = {2.25 * tclk}
.csparam tclk      = {tclk}
.csparam t_release = {t_release}

* ------------------------------------------------------------------------------
* Clock, reset and enable, released together
* ------------------------------------------------------------------------------
Vclk    clk_src   0 PULSE(0 {vccd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst    rst_src   0 PWL(0 0 {t_release} 0 {t_release + tedge} {vccd})
Ven     en_src    0 PWL(0 0 {t_release} 0 {t_release + tedge} {vccd})
Rclk    clk_src   clk   1k
Rrst    rst_src   rst_n 1k
Ren     en_src    en    1k
Cclk    clk       0     20f
Crst    rst_n     0     20f
Cen     en        0     20f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
.model ctrl_cosim d_cosim simulation="build/cosim/alars_sar_ctrl_cosim.so" delay=2n
.model ctrl_in    adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=2n fall_delay=2n
.model ctrl_out   dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1e-12
+                 t_rise=3n t_fall=3n

Ain   [cmp_a en rst_n clk] [cmp_d en_d rst_n_d clk_d] ctrl_in
Actrl [cmp_d en_d rst_n_d clk_d]
+     [dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+      sample_d cal_d comp_clk_d
+      code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+      valid_d cal_busy_d cal_overflow_d pwr_on_d] ctrl_cosim
Aout  [dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+      sample_d cal_d comp_clk_d
+      code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+      valid_d cal_busy_d cal_overflow_d pwr_on_d]
+     [dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+      sample cal comp_clk
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      valid cal_busy cal_overflow pwr_on] ctrl_out

* ------------------------------------------------------------------------------
* Analog stand-in: mux, hold, ideal ladder and comparison
* ------------------------------------------------------------------------------
* The offset appears in both modes, as an amplifier offset would.
Bmux    vin       0 V = v(cal) > {vccd/2} ? {vmid + offset_lsb*lsb} : {vmid + (offset_lsb + signal_lsb)*lsb}
Shold   vin       held sample 0 hold_switch
Chold   held      0     1p
.model hold_switch sw vt={vccd/2} vh=0.1 ron=1k roff=1e12

Bladder vdac      0 V = {lsb} * (0.5 + (512*v(dac9) + 256*v(dac8) + 128*v(dac7) + 64*v(dac6)
+                 + 32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0)) / {vccd})
Bcmp    cmp_a     0 V = {vccd} * (0.5 + 0.5*tanh((v(held) - v(vdac)) / 20u))

Bcode   code_val  0 V = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+                 + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vccd}
Bdac    dac_val   0 V = (512*v(dac9) + 256*v(dac8) + 128*v(dac7) + 64*v(dac6) + 32*v(dac5)
+                 + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0)) / {vccd}

.control
save clk en valid cal cal_busy sample code_val dac_val
tran 20n 420u

* First valid code
meas tran t_valid when v(valid)=0.9 rise=1
let first_valid_cycles = (t_valid - t_release) / tclk
let first_valid_edges = ceil(first_valid_cycles)
echo "first_valid_cycles = $&first_valid_cycles"
echo "first_valid_edges = $&first_valid_edges"
meas tran code_first find v(code_val) at=t_valid+100n
echo "first_code = $&code_first"
meas tran code_second find v(code_val) at=t_valid+12*tclk+100n
echo "second_code = $&code_second"

* Ladder in each bit cycle of the conversion that gave the first code
let cycle = 2
while cycle < 12
  let t_probe = t_valid - (12 - cycle) * tclk + tclk/4
  meas tran dac_probe find v(dac_val) at=$&t_probe
  echo "dac_cycle_$&cycle = $&dac_probe"
  let cycle = cycle + 1
end

* Mux release in the last calibration conversion
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_sample_fall when v(sample)=0.9 fall=4
let release_delay_cycles = (t_cal_fall - t_sample_fall) / tclk
echo "release_delay_cycles = $&release_delay_cycles"
.endc
.end
