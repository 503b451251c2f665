# ------------------------------------------------------------------
# sallen_key.tcl  drawn layout of the Sallen-Key network
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/trim_string.tcl
begin_cell sallen_key

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The MIM array sits on top, the two strings below its left end. R1
# has its gates below it and R2, turned over, has its gates above it,
# so that the two nfet rows face each other across one p-tap rail and
# each gate pair of a code runs straight across.

set mim(px)  21.0
set mim(py)  21.0
set mim(x0)  0.0
set mim(y0)  0.0
set mim(cols) 8
set mim(rows) 11

proc mim_x {col} { expr {$::mim(x0) + $col * $::mim(px)} }
proc mim_y {row} { expr {$::mim(y0) + $row * $::mim(py)} }

# local columns left and right of the array
set lane(out) [expr {[mim_x 0] - 11.5}]
set lane(a)   $lane(out)
set lane(vss) [expr {[mim_x 7] + 11.0}]
set lane(b)   [expr {[mim_x 7] + 14.0}]

# ------------------------------------------------------------------
# R1 and R2 strings
# ------------------------------------------------------------------

set x0 [expr {$lane(a) + 1.5}]
set r1_lengths {82.34 8.08 9.08 10.22 11.22 15.5 17.77 20.66}
set r2_lengths {26.81 2.04 2.37 2.75 3.09 4.51 5.27 6.24}

# R1 hangs 3 um under the array's bottom row of plates; the two p-tap
# rails at the far sides of the gate rows lie on each other
set y1 [expr {[mim_y 0] - 8.86 - 3.0 - 26.5}]
trim_string r1 $x0 $y1 -1 $r1_lengths 4 2
set y2 [expr {$r1(end) + 0.5 - [trim_depth 10 2]}]
trim_string r2 $x0 $y2 1 $r2_lengths 10 2

# s and sb of each code join the two gate rows
for {set k 0} {$k < 8} {incr k} {
    set x $r1(x,$k)
    rect m2 [expr {$x - 0.17}] [expr {$r2(s_via,$k) - 0.17}] [expr {$x + 0.17}] [expr {$r1(s_via,$k) + 0.17}]
    foreach y [list $r1(sb_far) $r2(sb_far)] {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.06
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.07
    }
    rect m4 [expr {$x - 0.23}] [expr {$r2(sb_far) - 0.23}] [expr {$x + 0.23}] [expr {$r1(sb_far) + 0.23}]
}

# vdd joins the two n-tap rails on the left
set x [expr {$x0 + 3.0}]
foreach y [list $r1(rail_y) $r2(rail_y)] left [list $r1(rail_left) $r2(rail_left)] {
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.19}] $left [expr {$y + 0.19}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
rect m2 [expr {$x - 0.17}] [expr {$r2(rail_y) - 0.17}] [expr {$x + 0.17}] [expr {$r1(rail_y) + 0.17}]
set vdd(x) $x
set vdd(y) [expr {($r1(rail_y) + $r2(rail_y)) / 2.0}]

# ------------------------------------------------------------------
# C1 and C2 array
# ------------------------------------------------------------------
# 8 x 11 units with a ring of dummies. The core rows alternate C1 and
# C2 from the bottom (five rows of C1, four of C2, six units a row), so
# both centroids lie on the centre row. The three spare core sites are
# dummies: C2's two at mirror places about the centre, C1's one on the
# centre row beside the centre. Each dummy has its plates joined and
# takes the bottom-plate net of its row, so the LVS drops it and the
# row's metal3 chain runs through it.
#
# Bottom plates are chained along each row on metal3: C1 rows (out)
# to a column on the left, C2 rows and the ring rows (vss) to one on
# the right. Top plates are joined by a metal4 line in the gap above
# their row: a for C1 to the left, b for C2 to the right.
#
# The a and b lines and the a column run over metal3 on out (the C1
# plates grown into the gaps, and the out column), so that their
# wiring capacitance goes into C1 or onto out, which the shaper's
# buffer holds at b, and not to ground. At node a, 90 fF to ground
# moved C1 R1 / (4 C2 R2) down by 1 %.

set unit(mim) [unit sky130_fd_pr__cap_mim_m3_1 w 17.32 l 17.32 ccov 20]
set mim(spares) {{5 3} {4 1} {6 6}}

proc mim_role {row col} {
    if {$row == 0 || $row == $::mim(rows) - 1 || $col == 0 || $col == $::mim(cols) - 1} {
        return ring
    }
    if {[list $row $col] in $::mim(spares)} { return spare }
    if {$row % 2 == 1} { return C1 }
    return C2
}

proc row_cap {row} {
    if {$row == 0 || $row == $::mim(rows) - 1} { return ring }
    if {$row % 2 == 1} { return C1 }
    return C2
}

for {set row 0} {$row < $mim(rows)} {incr row} {
    set y [mim_y $row]
    for {set col 0} {$col < $mim(cols)} {incr col} {
        set x [mim_x $col]
        place $unit(mim) $x $y
        set role [mim_role $row $col]
        if {$role eq "ring" || $role eq "spare"} {
            rect m4 [expr {$x + 0.5}] [expr {$y - 2.0}] [expr {$x + 9.3}] [expr {$y + 2.0}]
        } else {
            rect m4 [expr {$x - 2.0}] [expr {$y + 8.0}] [expr {$x + 0.5}] [expr {$y + 11.0}]
        }
        if {$col < $mim(cols) - 1} {
            rect m3 [expr {$x + 9.49}] [expr {$y - 4.0}] [expr {$x + $mim(px) - 9.49}] [expr {$y + 4.0}]
        }
    }

    # row ends: bottom plates to their column, top plates along the gap
    set cap [row_cap $row]
    set gap [expr {$y + $mim(py) / 2.0}]
    if {$cap eq "C1"} {
        rect m3 [expr {$lane(out) - 0.5}] [expr {$y - 4.0}] [expr {[mim_x 0] - 9.49}] [expr {$y + 4.0}]
        rect m3 [expr {[mim_x 0] - 9.59}] [expr {$y + 8.8}] [expr {[mim_x 7] + 9.59}] [expr {$gap + 0.45}]
        rect m4 [expr {$lane(a) - 0.5}] [expr {$gap - 0.5}] [expr {[mim_x 6] + 0.5}] [expr {$gap + 0.5}]
    } else {
        rect m3 [expr {[mim_x 7] + 9.49}] [expr {$y - 4.0}] [expr {$lane(vss) + 0.5}] [expr {$y + 4.0}]
    }
    if {$cap eq "C2"} {
        rect m3 [expr {[mim_x 0] - 9.59}] [expr {$gap - 0.45}] [expr {[mim_x 7] + 9.59}] [expr {$y + $mim(py) - 8.8}]
        rect m4 [expr {[mim_x 1] - 2.0}] [expr {$gap - 0.5}] [expr {$lane(b) + 0.5}] [expr {$gap + 0.5}]
    }
}

# out and vss columns
rect m3 [expr {$lane(out) - 0.5}] [expr {[mim_y 1] - 4.0}] [expr {$lane(out) + 0.5}] [expr {[mim_y 9] + 4.0}]
rect m3 [expr {$lane(vss) - 0.5}] [expr {[mim_y 0] - 4.0}] [expr {$lane(vss) + 0.5}] [expr {[mim_y 10] + 4.0}]

# ------------------------------------------------------------------
# Joins between the strings and the array
# ------------------------------------------------------------------

# a: R1's common end and R2's end a, up the left column to the C1 lines
set y $r1(b_p_y)
rect m3 [expr {$lane(a) - 0.3}] [expr {$y - 0.2}] [expr {$r1(link0) + 0.2}] [expr {$y + 0.2}]
via via3 [expr {$lane(a) - 0.16}] [expr {$y - 0.16}] [expr {$lane(a) + 0.16}] [expr {$y + 0.16}] 0.07
set y [expr {$r2(a_y) + 0.15}]
via via2 [expr {$r2(a_x) - 0.14}] [expr {$y - 0.14}] [expr {$r2(a_x) + 0.14}] [expr {$y + 0.14}] 0.06
rect m3 [expr {$lane(a) - 0.3}] [expr {$y - 0.2}] [expr {$r2(a_x) + 0.2}] [expr {$y + 0.2}]
via via3 [expr {$lane(a) - 0.16}] [expr {$y - 0.16}] [expr {$lane(a) + 0.16}] [expr {$y + 0.16}] 0.07
rect m4 [expr {$lane(a) - 0.5}] [expr {$y - 0.3}] [expr {$lane(a) + 0.5}] [expr {[mim_y 9] + $mim(py) / 2.0 + 0.5}]

# b: R2's common end out under the array to the right column
set y $r2(b_p_y)
rect m3 [expr {$r2(b_x) - 0.2}] [expr {$y - 0.2}] [expr {$lane(b) + 0.3}] [expr {$y + 0.2}]
via via3 [expr {$lane(b) - 0.16}] [expr {$y - 0.16}] [expr {$lane(b) + 0.16}] [expr {$y + 0.16}] 0.07
rect m4 [expr {$lane(b) - 0.5}] [expr {$y - 0.3}] [expr {$lane(b) + 0.5}] [expr {[mim_y 8] + $mim(py) / 2.0 + 0.5}]

# vss: the bottom ring row down onto R1's far p-tap strip
set x [mim_x 1]
set y $r1(far_strip)
rect m3 [expr {$x - 1.0}] [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {[mim_y 0] - 8.0}]
via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.06

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label in  m2 $r1(a_x) $r1(a_y)
port_label out m3 $lane(out) [mim_y 5]
port_label b   m4 $lane(b) [mim_y 4]
port_label vdd m2 $vdd(x) $vdd(y)
port_label vss m3 $lane(vss) [mim_y 5]
for {set k 0} {$k < 8} {incr k} {
    port_label s$k  m2 $r1(x,$k) [expr {($r1(s_via,$k) + $r2(s_via,$k)) / 2.0}]
    port_label sb$k m4 $r1(x,$k) [expr {($r1(sb_far) + $r2(sb_far)) / 2.0}]
}

end_cell sallen_key
