# Export of a schematic picture for make schematic-pictures
#
# xschem sources this file after loading a schematic, with the output file
# in the Tcl variable picture. Run without a display, xschem does not measure
# texts, so the crop follows wires, instances, lines and boxes only. Keep a
# sheet's title inside its frame of lines.

# Measure the drawing
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all

# Write the SVG at one pixel per grid unit
set margin 10
xschem print svg $picture \
  [expr {round($right - $left) + 2 * $margin}] [expr {round($bottom - $top) + 2 * $margin}] \
  [expr {$left - $margin}] [expr {$top - $margin}] [expr {$right + $margin}] [expr {$bottom + $margin}]
