# Magic extraction of one flat cell with its wiring capacitance, every device finger kept
# apart (scripts/merge_fingers.py joins them); run by make with CELL, GDS and OUT set
crashbackups stop
drc off
set cell $env(CELL)
set out [file normalize $env(OUT)]
gds read $env(GDS)
if {[cellname list exists $cell] eq 0} {
    puts "extract: $cell not found in $env(GDS)"
    quit -noprompt
}
load $cell
# the .ext file goes beside the netlist
cd [file dirname $out]
select top cell
expand
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $out
quit -noprompt
