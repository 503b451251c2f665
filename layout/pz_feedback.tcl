# ------------------------------------------------------------------
# pz_feedback.tcl  drawn layout of the PZ feedback network
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/trim_string.tcl
begin_cell pz_feedback

# ------------------------------------------------------------------
# Rfb string and tap gates
# ------------------------------------------------------------------

trim_string rfb 0.0 0.0 -1 {332.19 35.25 39.28 43.81 47.83 64.94 74.0 85.58} 4 8

# ------------------------------------------------------------------
# Cfb
# ------------------------------------------------------------------
# Four units in a column beside the string, drawn as the Cf unit of the
# csa (top plate contact over 20 % of the plate), so that Magic's
# metal4-over-plate wiring capacitance adds the same share to both and
# the gain stays the unit ratio. The top plates (pzo) are joined on
# metal4 in the gaps, the bottom plates (pz) through their own metal4
# strips on the right.

set unit(mim) [unit sky130_fd_pr__cap_mim_m3_1 w 17.32 l 17.32 ccov 20]
set mim(p)  22.0
set mim(x)  [expr {$rfb(right) + 12.0}]
set mim(y0) 11.0

for {set j 0} {$j < 4} {incr j} {
    set y [expr {$mim(y0) + $j * $mim(p)}]
    place $unit(mim) $mim(x) $y
    if {$j < 3} {
        rect m4 [expr {$mim(x) - 2.0}] [expr {$y + 8.0}] [expr {$mim(x) + 0.5}] [expr {$y + $mim(p) - 8.0}]
    }
}
set strip(x) [expr {$mim(x) + 9.33}]
set strip(top) [expr {$mim(y0) + 3 * $mim(p) + 8.8}]
rect m4 [expr {$strip(x) - 0.24}] [expr {$rfb(b_y)}] [expr {$strip(x) + 0.24}] $strip(top)

# pzo: end a on metal3 under the string's ends, up into the lowest top plate
set y [expr {$rfb(a_y) - 0.15}]
via via2 [expr {$rfb(a_x) - 0.14}] [expr {$y - 0.14}] [expr {$rfb(a_x) + 0.14}] [expr {$y + 0.14}] 0.06
set x [expr {$mim(x) - 0.7}]
rect m3 [expr {$rfb(a_x) - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.07
rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$mim(y0) - 6.0}]

# pz: the b join out to the bottom-plate strip
set y $rfb(b_y)
rect m3 [expr {$rfb(b_x) - 0.2}] [expr {$y - 0.25}] [expr {$strip(x) + 0.3}] [expr {$y + 0.25}]
via via3 [expr {$strip(x) - 0.16}] [expr {$y - 0.16}] [expr {$strip(x) + 0.16}] [expr {$y + 0.16}] 0.07

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label pzo m3 [expr {$rfb(a_x) + 2.0}] [expr {$rfb(a_y) - 0.15}]
port_label pz  m3 [expr {$rfb(b_x) + 1.0}] $rfb(b_y)
port_label vdd m1 $rfb(vdd_x) $rfb(vdd_y)
port_label vss m1 $rfb(vss_x) $rfb(vss_y)
for {set k 0} {$k < 8} {incr k} {
    port_label s$k  m2 $rfb(x,$k) $rfb(s_y,$k)
    port_label sb$k m2 $rfb(x,$k) $rfb(sb_y,$k)
}

end_cell pz_feedback
