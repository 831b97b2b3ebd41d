# snapccs.extract runs this script in Magic 8.3 with the kit's sky130A.magicrc, in a run folder of one
# cell, after setting cell, mag and out, because a Magic script takes no arguments.

# LOAD
drc off
load $mag -dereference
select top cell
if {[cellname list self] ne $cell} {
    puts "Error: $mag holds [cellname list self], not $cell"
    quit -noprompt
}

# EXTRACT
extract path .
extract no resistance
extract all

# WRITE
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o $out
quit -noprompt
