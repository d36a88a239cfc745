# ============================================================================
# extract.tcl  --  flat finger-by-finger extraction of the pump GDS
# ============================================================================
# Run from the project root once build/gds/ilot_cp.gds holds its EXTBlock.
set pex build/pex
file mkdir $pex/ext
cd $pex/ext

gds readonly true
gds read ../../gds/ilot_cp.gds
load ilot_cp

# capacitance only, one transistor a finger
extract do capacitance
extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice merge none
ext2spice cthresh 0.01
ext2spice subcircuit top on
ext2spice -o ../ilot_cp_fingers.spice
quit -noprompt
