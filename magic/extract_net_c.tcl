# Net extraction in Magic: capacitance only, on the band copy with its p-taps cut

# Stop background checks and crash backups
drc off
crashbackups stop

# Read the flat band copy, with gds and cell set by the caller
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "extract_net_c: error: no cell $cell read from $gds"
    exit 2
}
load $cell
select top cell

# Extract capacitance and coupling without resistance, as the windows are
extract do unique
extract do capacitance
extract do coupling
extract no resistance
extract all

# Write one flat ngspice netlist with every capacitor; lvs would drop capacitance
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o ${cell}_c.spice
quit -noprompt
