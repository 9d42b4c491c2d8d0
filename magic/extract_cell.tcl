# Driver-cell extraction in Magic

# Stop background checks and crash backups
drc off
crashbackups stop

# Read the macro once, keeping its layers as drawn, with gds and cells set by the caller
gds readonly true
gds read $gds

foreach cell $cells {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        puts "extract_cell: error: no cell $cell read from $gds"
        exit 2
    }
    load $cell
    select top cell

    # Make every label a port, since the macro's cells carry their pins as plain text labels
    port makeall

    # Write one flat subcircuit with device areas and perimeters and every capacitor
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
}
quit -noprompt
