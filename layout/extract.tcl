# integrator1 extraction for simulation
# Magic writes the cell hierarchically, one subcircuit per placed device generator, every finger on its own
# line and every coupling and ground capacitance it finds (no threshold). tonebit.extraction then flattens it,
# merges each generator's parallel fingers into one line with nf and their summed junction areas, as the
# schematic writes them, and sorts the lines, because Magic's own order changes from build to build.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
set here [file dirname [file normalize [info script]]]
cd [file normalize $here/../build/layout]
crashbackups stop
drc off
load integrator1
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o integrator1_cells.spice
puts "wrote [file normalize integrator1_cells.spice]"
quit -noprompt
