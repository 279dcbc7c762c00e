# Kit cell extraction

# Extract each kit cell named in KIT_CELLS from its layout, capacitance only
crashbackups stop
drc off
foreach name $::env(KIT_CELLS) {
    load $name
    select top cell
    extract path .
    extract do local
    extract no resistance
    extract do aliases
    extract all

    # Write the cell as one subcircuit, every capacitance kept
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p . -o $name.spice $name
}
quit -noprompt
