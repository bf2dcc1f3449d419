# ==========================================================================
# extract.tcl: ota1 extracted by Magic, capacitance only
# ==========================================================================
drc off
gds read ota1.gds
load ota1
# flat before extracting: the generators' subcells extracted apart count a strip's junction area in the
# subcell and again at its parent, unequally between mirrored nodes (review W2); flat, no subcell name
# reaches the netlist (W13)
flatten ota1_flat
load ota1_flat
cellname delete ota1
cellname rename ota1_flat ota1
load ota1
select top cell
extract do local
# a shorted dummy (source and drain one node once flat) gives "device missing 1 terminal" (84 in ota1)
extract all
# one flat subcircuit, ports in the order they were made; layout/merge.py writes it in canonical order
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice scale off
# coupling capacitors under 0.01 fF left out
ext2spice cthresh 0.01
ext2spice -o ota1_ext.spice
quit -noprompt
