# SA core extraction

# Extract the drawn cell with capacitance only
crashbackups stop
drc off
load sa_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all

# Write one flat subcircuit, every capacitance kept
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o sa_core.spice
quit -noprompt
