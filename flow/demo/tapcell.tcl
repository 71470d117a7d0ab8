# ---------------------------------------------------------------
# tapcell.tcl  tap slices at the flip-flop interval
# ---------------------------------------------------------------

set db  [ord::get_db]
set tap [$db findMaster lt_tap_1]
if { $tap == "NULL" } {
  error "tapcell.tcl: lt_tap_1 is not loaded"
}
set tap_width [$tap getWidth]

# widest flip-flop slice
set flop_width 0
foreach lib [$db getLibs] {
  foreach master [$lib getMasters] {
    if { [string match lt_detff* [$master getName]] } {
      set flop_width [expr { max($flop_width, [$master getWidth]) }]
    }
  }
}
if { $flop_width == 0 } {
  error "tapcell.tcl: no lt_detff* slice is loaded"
}

# Inside the core, tapcell sets taps of one row 2 x distance apart,
# rounded down to whole tap widths, and starts alternate rows half a
# pitch later. A pitch of four flip-flop widths plus one tap leaves four
# slices between taps, so no point is more than two slices from a tie.
# The distance is set a quarter tap above half that pitch, so the
# rounding keeps it. The first and last rows take a tap every distance.
# With lt_detffkr_1 (12.96 um) the widest, the pitch is 52.80 um and the
# distance 26.64 um.
set pitch    [expr { 4 * $flop_width + $tap_width }]
set distance [ord::dbu_to_microns [expr { $pitch / 2 + $tap_width / 4 }]]

# A flipped row has its first tap a whole pitch in, so lt_tap_1 also
# ends every row, as the tiler ends a macro. This replaces the
# platform's cut_rows, which tapcell runs itself.
tapcell \
  -tapcell_master lt_tap_1 \
  -endcap_master  lt_tap_1 \
  -distance       $distance

puts [format "tapcell.tcl: flip-flop width %.2f um, tap pitch %.2f um, distance %.2f um" \
  [ord::dbu_to_microns $flop_width] [ord::dbu_to_microns $pitch] $distance]
