# Window extraction in Magic

# Stop background checks and crash backups
drc off
crashbackups stop

# Read the window, with cell and gds set by the caller
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "extract_window: error: no cell $cell read from $gds"
    exit 2
}
load $cell
select top cell

# Extract capacitance and coupling without resistance
extract do capacitance
extract do coupling
extract no resistance
extract all

# Write one flat ngspice netlist with every capacitor
# Keep hierarchy off and leave out the lvs setting, since either one drops capacitance.
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
