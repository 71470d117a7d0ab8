# ---------------------------------------------------------------
# keep.tcl  keep the clock drivers written in demo.v
# ---------------------------------------------------------------

# remove_buffers in timing-driven global placement takes out every
# buffer that is not dont_touch, and the Liberty function of lt_clkdrv_4
# (X = A) makes it one. Set this only after the PDN step, because
# global_connect skips the VDD and VSS pins of a dont_touch instance
# without a warning and LVS then finds them open.
set drivers [get_cells -filter "ref_name == lt_clkdrv_4" *]
if { [llength $drivers] == 0 } {
  error "keep.tcl: no lt_clkdrv_4 instance in the netlist"
}
set_dont_touch $drivers
puts "keep.tcl: dont_touch on [llength $drivers] lt_clkdrv_4"
