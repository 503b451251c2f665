# ------------------------------------------------------------------
# extract.tcl  extracted netlist of the csa core for the channel
# ------------------------------------------------------------------
# Run from build/layout after csa.tcl. Parallel units are merged into
# one device with M, so the channel's benches simulate 300 devices
# rather than 1,070. Capacitance is kept down to zero.

crashbackups stop
drc off
gds read csa.gds
load csa

# flat copy under the cell's own name
cellname rename csa csa_drawn
load csa_drawn
flatten csa
load csa
select top cell

# ports in the schematic's order
set index 1
foreach name {in fbk out pz vref vdd vdd_in vss ibn ibp vbpf vbnf vcasn vcasnf} {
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
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o csa_extracted.spice
quit -noprompt
