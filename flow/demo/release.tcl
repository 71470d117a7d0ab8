# ---------------------------------------------------------------
# release.tcl  free the clock drivers for clock tree synthesis
# ---------------------------------------------------------------

# CTS puts a root buffer in front of every lt_clkdrv_4 and stops with
# ODB-0370 when it may not reconnect the A pin. The repair_timing later
# in the stage works on data paths, and POST_CTS_TCL sets dont_touch
# again before the stage writes its database.
set drivers [get_cells -filter "ref_name == lt_clkdrv_4" *]
if { [llength $drivers] == 0 } {
  error "release.tcl: no lt_clkdrv_4 instance in the netlist"
}
unset_dont_touch $drivers
