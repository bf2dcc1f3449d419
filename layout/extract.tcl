# ==========================================================================
# extract.tcl: ota1 extracted by Magic, capacitance only
# ==========================================================================
drc off
gds read ota1.gds
load ota1
select top cell
extract do local
extract all
# one flat subcircuit, ports in the order they were made
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice scale off
# coupling capacitors under 0.01 fF left out
ext2spice cthresh 0.01
ext2spice -o ota1_ext.spice
quit -noprompt
