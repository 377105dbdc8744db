# ----------------------------------------------------------------------------
# gds2mag.tcl: Magic view of a converted cell
# ----------------------------------------------------------------------------

set cell $::env(CELL)

gds readonly false
gds read build/gds/$cell.gds
load $cell
file mkdir build/mag
cellname filepath $cell build/mag
save build/mag/$cell.mag
quit -noprompt
