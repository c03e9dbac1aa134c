# integrator1 extraction for simulation: Magic's flat netlist of the drawn cell with every coupling and
# ground capacitance it finds (no threshold), parallel fingers of one device merged into one line with M,
# as the schematic writes them with nf. The fingers share their gate, drain and source nets, so the merged
# line simulates the same currents and charges with a fraction of the device evaluations.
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
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o integrator1.spice
puts "wrote [file normalize integrator1.spice]"
quit -noprompt
