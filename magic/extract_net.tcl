# Net extraction in Magic: one net's resistor network from a band copy

# Stop background checks and crash backups
drc off
crashbackups stop

# Read the flat band copy, with gds, cell and net set by the caller
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "extract_net: error: no cell $cell read from $gds"
    exit 2
}
load $cell
select top cell

# Extract every net with unique names, then the resistance of the one net only,
# since extresist crashes when it is asked for every net of a band
extract do unique
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist include $net
extresist all

# Write one flat netlist with the net's resistors and every capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${cell}_rc.spice
quit -noprompt
