# ==============================================================================
# synth_alars_sar_ctrl.tcl    Yosys synthesis of the controller to sky130_fd_sc_hd
# ==============================================================================
yosys -import

set root     [file normalize [file dirname [info script]]/..]
set out      $root/build/synth
set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out

# Cells kept out of the netlist: probes, low-power and isolation cells, and
# everything without a plain transistor-level model
set dont_use {
  *probe*   *lpflow*  *bleeder* *macro*   *clkdlybuf* *dlygate*
  *clkinvlp* *sdf*    *edf*     *sdl*     *dlxbn*  *dlxbp*
  *dlrtn*   *einv*    *ebuf*    *buf_16*  *inv_16* *diode* *conb_0*
}
set dont_use_args {}
foreach pattern $dont_use { lappend dont_use_args -dont_use $pattern }

# Read and elaborate
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang $root/rtl/alars_sar_ctrl.sv --top alars_sar_ctrl
hierarchy -check -top alars_sar_ctrl

# Generic synthesis
synth -top alars_sar_ctrl -flatten

# Map to the kit's cells
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Tie cells for constants, buffers between ports
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Report and write
check -assert
tee -o $out/alars_sar_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/alars_sar_ctrl.v
