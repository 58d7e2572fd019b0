# Flat, capacitance-only extraction of the drawn integ1 for simulation, every device as drawn
crashbackups stop
drc off
cd build/layout
gds read integ1.gds
load integ1
select top cell
expand

# Flat, so that the substrate rings of the resistor cells join vss as they do in the GDS
flatten integ1_flat
load integ1_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o integ1_flat.spice
quit -noprompt
