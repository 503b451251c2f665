# ------------------------------------------------------------------
# extract.tcl  merged extraction of a drawn leaf for the channel
# ------------------------------------------------------------------
# Run from build/layout with CELL and SCHEMATIC set (make layout).
# Parallel units of one size are merged into one device with M, so the
# channel's benches simulate far fewer devices. Capacitors under 0.1 fF
# are left out. Across the leaves they are about 850 of 2,300 and add up
# to 16 fF of 13.7 pF, and they cost a fifth of a transient's time.

crashbackups stop
drc off
set cell $env(CELL)

# ports in the schematic's order, from its .subckt line and continuations
set ports {}
set inside 0
set file [open $env(SCHEMATIC)]
foreach line [split [read $file] "\n"] {
    if {[regexp -nocase "^\\**\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
        set ports $rest
        set inside 1
    } elseif {$inside && [regexp {^\+\s*(.*)$} $line -> rest]} {
        append ports " $rest"
    } else {
        set inside 0
    }
}
close $file
if {[llength $ports] == 0} {
    puts stderr "Error: $env(SCHEMATIC) has no .subckt line of $cell"
    quit -noprompt
}

gds read $cell.gds
load $cell

# flat copy under the cell's own name
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
select top cell

set index 1
foreach name $ports {
    findlabel $name
    port make $index
    incr index
}

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.1
ext2spice merge conservative
ext2spice -o ${cell}_extracted.spice
quit -noprompt
