# Schematic picture export

# Measure the drawing
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all

# Write the SVG at one pixel per grid unit
set margin 10
xschem print svg $picture \
  [expr {round($right - $left) + 2 * $margin}] [expr {round($bottom - $top) + 2 * $margin}] \
  [expr {$left - $margin}] [expr {$top - $margin}] [expr {$right + $margin}] [expr {$bottom + $margin}]
