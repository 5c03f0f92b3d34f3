# GDS OUT
# Draws the cell named by LAYOUT_CELL from layout/CELL.tcl and writes its GDS and its LEF
# abstract. layout/gds_fix.py then adds the layers that Magic leaves out of the poly resistors.
set cell $env(LAYOUT_CELL)
source [file join [file dirname [file normalize [info script]]] $cell.tcl]
draw_$cell
load $cell
select top cell
file mkdir build/layout
gds write build/layout/${cell}_raw.gds
lef write build/layout/${cell}.lef -hide
quit -noprompt
