# ==========================================================================
# extract.tcl: ota1 extracted by Magic (devices and wiring capacitance, no resistance)
# ==========================================================================
# Run from build/layout, after ota1.tcl has written ota1.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl
# Writes ota1_ext.spice: one flat subcircuit, ports in the order the top cell's ports were made;
# coupling capacitors under 0.01 fF are left out.
drc off
gds read ota1.gds
load ota1
select top cell
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0.01
ext2spice -o ota1_ext.spice
quit -noprompt
