crashbackups stop
drc off
gds read rx_core.gds
load rx_core
select top cell
expand

# capacitance only, flat, every net named after its label
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rx_core_flat.spice
quit -noprompt
