# ==============================================================================
# extract_leaf.tcl    capacitance extraction of one drawn leaf
# ==============================================================================

set cell   $::env(CELL)
set folder $::env(OUT)

# The leaf is flattened first, so that ext2spice writes one subcircuit
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

extract path $folder
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $folder -o $folder/$cell.magic.spice
quit -noprompt
