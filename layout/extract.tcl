# Pufra leaf extraction: capacitance only, parallel fingers merged, one SPICE subcircuit per leaf

set cell $env(CELL)
set out_dir [file normalize build/extraction]
set work_dir $out_dir/$cell
file mkdir $work_dir

# Flatten the kit's device cells on read, so that fingers in different
# instances merge and the wiring capacitance is that of the flat layout
gds flatglob sky130_fd_pr__*
gds read build/layout/$cell.gds
load $cell

# Extract into the work folder, with Magic's default capacitance options
cd $work_dir
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all

# Netlist: LVS defaults, then every capacitor kept and parallel devices merged into m
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $work_dir/$cell.spice

quit -noprompt
