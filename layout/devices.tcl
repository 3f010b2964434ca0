# ==============================================================================
# devices.tcl    kit device cells for the drawn ALARS core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device list: cell name, generator, parameters
# ------------------------------------------------------------------------------
set devices {
    ladder_unit    res_high_po_2p85  {l 350 guard 0}
    ladder_series  res_high_po_2p85  {l 350.2 guard 0}
    ladder_swp     pfet_01v8_lvt     {w 36 l 0.35 nf 4 viagr 100}
    ladder_swn     nfet_01v8         {w 16 l 0.15 nf 1 viagr 100}
    ladder_invp    pfet_01v8         {w 4 l 0.15 nf 1 viagr 100}
    ladder_invn    nfet_01v8         {w 2 l 0.15 nf 1 viagr 100}
    ladder_cap     cap_mim_m3_1      {w 17 l 17.6}
    comp_pair      pfet_g5v0d10v5    {w 6 l 1 nf 1 viagr 100}
    comp_bias      pfet_g5v0d10v5    {w 4 l 2 nf 1 viagr 100}
    comp_switch    pfet_g5v0d10v5    {w 4 l 0.5 nf 1 viagr 100}
    comp_tail      pfet_g5v0d10v5    {w 4.8 l 2 nf 1 viagr 100}
    comp_cap       pfet_g5v0d10v5    {w 4 l 1 nf 1 viagr 100}
    comp_latchp    pfet_g5v0d10v5    {w 0.5 l 0.5 nf 1 viagr 100}
    comp_latchn    nfet_g5v0d10v5    {w 1 l 0.5 nf 1 viagr 100}
    comp_reset     nfet_g5v0d10v5    {w 0.42 l 0.5 nf 1 viagr 100}
    comp_invp      pfet_g5v0d10v5    {w 0.84 l 0.5 nf 1 viagr 100}
    comp_nandp     pfet_g5v0d10v5    {w 1 l 0.5 nf 1 viagr 100}
    comp_nandn     nfet_g5v0d10v5    {w 1 l 0.5 nf 1 viagr 100}
}

# ------------------------------------------------------------------------------
# Generate and rename
# ------------------------------------------------------------------------------
# The generator names each cell after a hash of its parameters, so every new
# cell takes the name from the list instead.
load alars_devices -quiet
set x 0
foreach {name generator parameters} $devices {
    set before [cellname list allcells]
    box ${x}um 0 ${x}um 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$parameters
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {cellname rename $cell $name}
    }
    set x [expr {$x + 40}]
}

load alars_devices
select top cell
file mkdir build/layout
gds write build/layout/devices.gds
quit -noprompt
