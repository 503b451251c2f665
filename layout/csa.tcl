# ------------------------------------------------------------------
# csa.tcl  drawn layout of the charge amplifier core
# ------------------------------------------------------------------

source layout/lib.tcl
begin_cell csa

set pfet    sky130_fd_pr__pfet_01v8
set nfet    sky130_fd_pr__nfet_01v8
set lvt     sky130_fd_pr__nfet_01v8_lvt

set unit(input)    [unit $pfet w 8   l 0.5 nf 1  guard 0 botc 0]
set unit(sink)     [unit $nfet w 20  l 10  nf 1  guard 0 botc 0]
set unit(cascode)  [unit $nfet w 20  l 2   nf 6  guard 0 botc 0]
set unit(load)     [unit $pfet w 10  l 4   nf 1  guard 0 botc 0]
set unit(pcasc)    [unit $pfet w 10  l 0.5 nf 8  guard 0 botc 0]
set unit(pdiode)   [unit $pfet w 3.6 l 1   nf 1  guard 0 botc 0]
set unit(ndiode)   [unit $nfet w 0.8 l 3   nf 1  guard 0 botc 0]
set unit(source)   [unit $pfet w 0.42 l 20 nf 1  guard 0 botc 0]
set unit(follower) [unit $lvt  w 10  l 0.5 nf 10 guard 0 botc 0]
set unit(segment)  [unit $lvt  w 0.42 l 20 nf 4  guard 0 botc 0]
set unit(resistor) [unit sky130_fd_pr__res_high_po_0p35 l 20 nx 37 viagb 100]
set unit(mim)      [unit sky130_fd_pr__cap_mim_m3_1 w 17.32 l 17.32 ccov 20]

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Block origins in um. The array sits on the sink rows, the deep
# n-wells to its right over the MIM array, the load row at the bottom.

set array(x0)    31.3
set array(y0)    125.0
set sink(x0)     0.0
set sink(y0)     44.0
set cascode(x)   156.2
set resistor(y)  22.0
set load(x0)     97.5
set load(y)      20.0
set mim(x)       201.0
set mim(y)       73.0
set well(x)      176.0
set well(y0)     115.0

# horizontal lines: under the array, under the resistors, to the Mz stacks
set channel(shift)  {113.5 114.7}
set channel(vref)   {115.3 116.5}
set channel(in)     {117.1 118.3}
set channel(vdd_in) {118.9 120.1}
set channel(vcasp)  {5.5 6.5}
set channel(pz)     {107.5 108.5}

# vertical lines up the right side
set riser(ibp) 240.0
set riser(vdd) 242.0

# ------------------------------------------------------------------
# Input array
# ------------------------------------------------------------------
# 9 rows of 59 units, XMIN and the 17 XMREP units, inside one ring of
# dummies. Sites are counted from the centre unit (row, column). The
# two spare sites hold dummies, so that the 531 sites take 512 + 17.

set array(px)   1.4
set array(py)   9.8
set array(cols) 61
set array(rows) 11

set replica_sites {
    {0 0} {0 14} {0 -14} {0 28} {0 -28}
    {2 7} {2 -7} {2 21} {2 -21} {-2 7} {-2 -7} {-2 21} {-2 -21}
    {4 14} {4 -14} {-4 14} {-4 -14}
}
set spare_sites {{4 0} {-4 0}}

proc array_x {col} { expr {$::array(x0) + 0.8 + $col * $::array(px)} }
proc array_y {row} { expr {$::array(y0) + 5.8 + $row * $::array(py)} }

proc array_role {col row} {
    if {$col == 0 || $row == 0 || $col == $::array(cols) - 1 || $row == $::array(rows) - 1} {
        return dummy
    }
    set site [list [expr {$row - 5}] [expr {$col - 30}]]
    if {$site in $::replica_sites} { return replica }
    if {$site in $::spare_sites} { return dummy }
    return input
}

proc array_unit {col row} {
    set x [array_x $col]
    set y [array_y $row]
    place $::unit(input) $x $y
    rect m1 [expr {$x - 0.51}] [expr {$y - 4.74}] [expr {$x - 0.28}] [expr {$y - 4.18}]
    switch [array_role $col $row] {
        input {
            via via1 [expr {$x - 0.13}] [expr {$y + 4.01}] [expr {$x + 0.13}] [expr {$y + 4.27}]
            via via1 [expr {$x + 0.265}] [expr {$y + 0.0}] [expr {$x + 0.525}] [expr {$y + 3.0}]
            via via1 [expr {$x - 0.525}] [expr {$y - 3.8}] [expr {$x - 0.265}] [expr {$y - 2.15}]
        }
        replica {
            rect m1 [expr {$x + 0.10}] [expr {$y + 3.70}] [expr {$x + 0.51}] [expr {$y + 4.255}]
            via via1 [expr {$x + 0.265}] [expr {$y - 1.45}] [expr {$x + 0.525}] [expr {$y - 0.95}]
            via via1 [expr {$x - 0.525}] [expr {$y - 3.8}] [expr {$x - 0.265}] [expr {$y - 2.15}]
        }
        dummy {
            rect m1 [expr {$x - 0.51}] [expr {$y + 3.70}] [expr {$x + 0.51}] [expr {$y + 4.255}]
        }
    }
}

set left  [expr {[array_x 0] - 0.6}]
set right [expr {[array_x [expr {$array(cols) - 1}]] + 0.6}]

for {set row 0} {$row < $array(rows)} {incr row} {
    for {set col 0} {$col < $array(cols)} {incr col} {
        array_unit $col $row
    }
    set y [array_y $row]
    tap nsd [expr {$left + 0.1}] [expr {$y - 5.32}] [expr {$right - 0.1}] [expr {$y - 4.72}]
    rect m1 $left [expr {$y - 5.30}] $right [expr {$y - 4.74}]
}

# row straps: gate, drain, replica and source
for {set row 1} {$row < $array(rows) - 1} {incr row} {
    set y [array_y $row]
    rect m2 $left [expr {$y + 3.95}] $right [expr {$y + 4.33}]
    rect m2 $left [expr {$y - 0.40}] $right [expr {$y + 3.40}]
    rect m2 $left [expr {$y - 1.60}] $right [expr {$y - 0.80}]
    rect m2 $left [expr {$y - 3.95}] $right [expr {$y - 2.00}]
}

rect nwell $array(x0) $array(y0) [expr {$right + 0.6}] [expr {[array_y 10] + 4.6}]

# column straps, four groups placed symmetrically about the centre
set array(centre) [array_x 30]
set array(top)    [expr {[array_y 9] + 4.4}]
set strap_via {
    fold   {-0.25  3.25}
    in     { 4.0   4.28}
    vref   {-1.45 -0.95}
    vdd_in {-3.80 -2.15}
}
set array(fold_straps) {}

foreach group {-31.5 -10.5 10.5 31.5} {
    set order {vdd_in fold in vref}
    if {$group > 0} { set order [lreverse $order] }
    foreach net $order offset {-2.25 -0.75 0.75 2.25} {
        set x [expr {$array(centre) + $group + $offset}]
        if {$net eq "fold"} {
            lappend array(fold_straps) $x
            set bottom [expr {$sink(y0) + 11.5 + 2.0}]
        } else {
            set bottom [lindex $channel($net) 0]
            via via3 [expr {$x - 0.3}] [expr {$bottom + 0.15}] [expr {$x + 0.3}] \
                [expr {[lindex $channel($net) 1] - 0.15}]
        }
        rect m3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $array(top)
        for {set row 1} {$row < $array(rows) - 1} {incr row} {
            set y [array_y $row]
            lassign [dict get $strap_via $net] low high
            via via2 [expr {$x - 0.3}] [expr {$y + $low}] [expr {$x + 0.3}] [expr {$y + $high}]
        }
    }
}

# channel lines under the array
foreach net {vdd_in in} {
    lassign $channel($net) low high
    rect m4 [expr {$array(x0) - 2.0}] $low $right $high
}

# ------------------------------------------------------------------
# Fold sinks and their references
# ------------------------------------------------------------------
# 3 rows of 13 nfet 20/10 units. The middle row holds MNREF, MNB,
# MNREP and MNFOL about its centre, with a dummy at each end.

set sink(px)   11.4
set sink(py)   23.0
set sink(cols) 13
set sink(refs) {4 MNREF 5 MNB 7 MNREP 8 MNFOL}

proc sink_x {col} { expr {$::sink(x0) + 5.7 + $col * $::sink(px)} }
proc sink_y {row} { expr {$::sink(y0) + 11.5 + $row * $::sink(py)} }

proc sink_role {col row} {
    if {$row != 1} { return sink }
    if {$col == 0 || $col == $::sink(cols) - 1} { return dummy }
    if {[dict exists $::sink(refs) $col]} { return [dict get $::sink(refs) $col] }
    return sink
}

# A reference's source or drain leaves on metal3 at x + 3 * side
proc sink_pin {x y side} {
    set stripe [expr {$x + 5.145 * $side}]
    set line   [expr {$x + 3.0 * $side}]
    set low    [expr {$y + 0.3 * $side}]
    set high   [expr {$y + 1.5 * $side}]
    via via1 [expr {$stripe - 0.13}] [expr {min($low, $high) + 0.15}] \
        [expr {$stripe + 0.13}] [expr {max($low, $high) - 0.15}]
    rect m2 [expr {min($stripe, $line) - 0.2}] [expr {min($low, $high)}] \
        [expr {max($stripe, $line) + 0.2}] [expr {max($low, $high)}]
    via via2 [expr {$line - 0.2}] [expr {min($low, $high) + 0.3}] \
        [expr {$line + 0.2}] [expr {max($low, $high) - 0.3}]
    return $line
}

proc sink_unit {col row} {
    set x [sink_x $col]
    set y [sink_y $row]
    place $::unit(sink) $x $y
    set role [sink_role $col $row]
    switch $role {
        sink {
            via via1 [expr {$x - 0.13}] [expr {$y + 9.99}] [expr {$x + 0.13}] [expr {$y + 10.25}]
            via via1 [expr {$x + 5.015}] [expr {$y + 2.2}] [expr {$x + 5.275}] [expr {$y + 7.8}]
            via via1 [expr {$x - 5.275}] [expr {$y - 7.8}] [expr {$x - 5.015}] [expr {$y - 2.2}]
        }
        dummy {
            rect m1 [expr {$x - 5.26}] [expr {$y + 9.7}] [expr {$x + 5.26}] [expr {$y + 10.235}]
            rect m1 [expr {$x - 5.26}] [expr {$y - 10.6}] [expr {$x - 5.03}] [expr {$y - 10.155}]
        }
        default {
            rect m1 [expr {$x - 0.3}] [expr {$y + 10.0}] [expr {$x + 0.3}] [expr {$y + 11.45}]
            via via1 [expr {$x - 0.13}] [expr {$y + 11.07}] [expr {$x + 0.13}] [expr {$y + 11.33}]
            set ::sink(source,$role) [sink_pin $x $y -1]
            if {$role eq "MNREF"} {
                rect m1 [expr {$x + 4.8}] [expr {$y + 9.7}] [expr {$x + 5.26}] [expr {$y + 10.235}]
            } else {
                set ::sink(drain,$role) [sink_pin $x $y 1]
            }
        }
    }
}

set sink(left)  [expr {$sink(x0) + 0.2}]
set sink(right) [expr {[sink_x 12] + 5.5}]
set sink(end)   [expr {$cascode(x) + 7.3}]

for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < $sink(cols)} {incr col} {
        sink_unit $col $row
    }
    set y [sink_y $row]
    tap psd [expr {$sink(x0) - 0.8}] [expr {$y - 11.1}] $sink(end) [expr {$y - 10.6}]
    rect m1 [expr {$sink(x0) - 1.6}] [expr {$y - 11.1}] $sink(end) [expr {$y - 10.6}]
    rect m2 [expr {$sink(x0) - 3.5}] [expr {$y + 9.96}] $sink(right) [expr {$y + 10.28}]
    rect m2 $sink(left) [expr {$y + 2.0}] [expr {$row == 1 ? $sink(end) - 0.2 : $sink(right)}] [expr {$y + 8.0}]
    rect m2 $sink(left) [expr {$y - 8.0}] $sink(right) [expr {$y - 2.0}]
    via via2 [expr {$sink(x0) - 3.3}] [expr {$y + 9.98}] [expr {$sink(x0) - 2.7}] [expr {$y + 10.26}]
}

# p-tap over the top row
set y [sink_y 2]
tap psd [expr {$sink(x0) - 0.8}] [expr {$y + 10.8}] $sink(end) [expr {$y + 11.3}]
rect m1 [expr {$sink(x0) - 1.6}] [expr {$y + 10.8}] $sink(end) [expr {$y + 11.3}]

# ibn gates of the middle row
set y [sink_y 1]
rect m2 [expr {$sink(x0) - 3.0}] [expr {$y + 11.0}] [expr {[sink_x 8] + 0.5}] [expr {$y + 11.4}]

# vbnf join and the vss spine on the left
rect m3 [expr {$sink(x0) - 3.5}] [expr {[sink_y 0] + 9.7}] [expr {$sink(x0) - 2.5}] [expr {[sink_y 2] + 10.5}]
rect m1 [expr {$sink(x0) - 1.6}] [expr {$resistor(y) - 12.7}] [expr {$sink(x0) - 1.0}] [expr {[sink_y 2] + 11.3}]

# fold straps of the array run down through the three rows
foreach x $array(fold_straps) {
    for {set row 0} {$row < 3} {incr row} {
        set y [sink_y $row]
        via via2 [expr {$x - 0.3}] [expr {$y + 2.2}] [expr {$x + 0.3}] [expr {$y + 7.8}]
    }
}

# ssink collectors
set sink(collectors) [list [expr {[sink_x 6] - 5.1}] [expr {[sink_x 6] + 5.1}]]
foreach x $sink(collectors) {
    rect m3 [expr {$x - 0.5}] [expr {$resistor(y) + 12.9}] [expr {$x + 0.5}] [expr {[sink_y 2] - 2.0}]
    for {set row 0} {$row < 3} {incr row} {
        set y [sink_y $row]
        via via2 [expr {$x - 0.3}] [expr {$y - 7.8}] [expr {$x + 0.3}] [expr {$y - 2.2}]
    }
}

# reference drains: vref and shift up to the channel, vcasp down
set x $sink(drain,MNREP)
rect m3 [expr {$x - 0.5}] [expr {[sink_y 1] + 0.3}] [expr {$x + 0.5}] [lindex $channel(vref) 1]
via via3 [expr {$x - 0.3}] [expr {[lindex $channel(vref) 0] + 0.15}] [expr {$x + 0.3}] [expr {[lindex $channel(vref) 1] - 0.15}]
set x $sink(drain,MNFOL)
rect m3 [expr {$x - 0.5}] [expr {[sink_y 1] + 0.3}] [expr {$x + 0.5}] [lindex $channel(shift) 1]
via via3 [expr {$x - 0.3}] [expr {[lindex $channel(shift) 0] + 0.15}] [expr {$x + 0.3}] [expr {[lindex $channel(shift) 1] - 0.15}]
set x $sink(drain,MNB)
rect m3 [expr {$x - 0.5}] [lindex $channel(vcasp) 0] [expr {$x + 0.5}] [expr {[sink_y 1] + 1.5}]

# ------------------------------------------------------------------
# Cascode MCN
# ------------------------------------------------------------------
# Six fingers of W 20 at the end of the middle row: even stripes on
# fold, odd stripes on out.

set cascode(y) [sink_y 1]
set x $cascode(x)
set y $cascode(y)
place $unit(cascode) $x $y
stripe_vias $x $y 6 -6.87 2.29 {2.2 7.8} {-7.8 -2.2}
rect m1 [expr {$x - 6.705}] [expr {$y + 10.005}] [expr {$x + 6.705}] [expr {$y + 10.235}]
via via1 [expr {$x + 1.015}] [expr {$y + 9.99}] [expr {$x + 1.275}] [expr {$y + 10.25}]
rect m2 [expr {$x - 7.2}] [expr {$y + 9.96}] [expr {$x + 7.3}] [expr {$y + 10.28}]
rect m2 [expr {$x - 7.6}] [expr {$y - 8.0}] [expr {$x + 9.2}] [expr {$y - 2.0}]
via via2 [expr {$x + 8.2}] [expr {$y - 5.0}] [expr {$x + 8.8}] [expr {$y - 3.0}]

# ------------------------------------------------------------------
# Degeneration resistors
# ------------------------------------------------------------------
# One row of 37 units in the sink order: 16 sinks, RREF, RNB, a sink,
# RNREP, RNFOL, 16 sinks. The bottom ends meet on the guard ring.

set resistor(x) [sink_x 6]
place $unit(resistor) $resistor(x) $resistor(y)

proc resistor_x {k} { expr {$::resistor(x) + ($k - 18) * 0.83} }

set top [expr {$resistor(y) + 12.05}]
set low [expr {$resistor(y) - 12.05}]
set bar [expr {$resistor(y) + 13.0}]
for {set k 0} {$k < 37} {incr k} {
    set x [resistor_x $k]
    rect m1 [expr {$x - 0.125}] [expr {$resistor(y) - 12.6}] [expr {$x + 0.125}] $low
    if {$k < 16 || $k > 20} {
        rect m1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] [expr {$bar + 0.6}]
    }
}
rect m1 [expr {[resistor_x 0] - 0.125}] $bar [expr {[resistor_x 15] + 0.125}] [expr {$bar + 0.6}]
rect m1 [expr {[resistor_x 21] - 0.125}] $bar [expr {[resistor_x 36] + 0.125}] [expr {$bar + 0.6}]
foreach x $sink(collectors) {
    stack_via $x [expr {$bar + 0.3}] m3
}

# fan-out of the middle five ends to their metal3 lines
set fanout [list \
    16 $sink(source,MNREF) 14.5 \
    17 $sink(source,MNB)   16.0 \
    18 [lindex $sink(collectors) 0] 17.5 \
    19 $sink(source,MNREP) 16.0 \
    20 $sink(source,MNFOL) 14.5]
foreach {k target level} $fanout {
    set x [resistor_x $k]
    set level [expr {$resistor(y) + $level}]
    rect m1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] [expr {$level + 0.5}]
    via via1 [expr {$x - 0.13}] [expr {$level + 0.12}] [expr {$x + 0.13}] [expr {$level + 0.38}]
    rect m2 [expr {min($x, $target) - 0.5}] $level [expr {max($x, $target) + 0.5}] [expr {$level + 0.5}]
    via via2 [expr {$target - 0.3}] [expr {$level + 0.11}] [expr {$target + 0.3}] [expr {$level + 0.39}]
    if {$k != 18} {
        rect m3 [expr {$target - 0.5}] $level [expr {$target + 0.5}] [expr {[sink_y 1] - 0.3}]
    }
}

# vss from the guard ring to the spine
rect m1 [expr {$sink(x0) - 1.6}] [expr {$resistor(y) - 12.7}] [expr {[resistor_x 0] + 0.5}] [expr {$resistor(y) - 12.1}]

# ------------------------------------------------------------------
# PMOS load and its references
# ------------------------------------------------------------------
# One row of 20 pfet 10/4 units with a dummy at each end, in the
# symmetric order below; MPC and MPCB follow on the right.

set load(px)    5.0
set load(order) {L L R B L L B R L L L L R B L L B R L L}

proc load_x {col} { expr {$::load(x0) + 2.5 + $col * $::load(px)} }

set y $load(y)
for {set col 0} {$col < 22} {incr col} {
    set x [load_x $col]
    place $unit(load) $x $y
    rect m1 [expr {$x - 2.26}] [expr {$y - 5.74}] [expr {$x - 2.03}] [expr {$y - 5.18}]
    if {$col == 0 || $col == 21} {
        rect m1 [expr {$x - 2.26}] [expr {$y + 4.7}] [expr {$x + 2.26}] [expr {$y + 5.255}]
        continue
    }
    switch [lindex $load(order) [expr {$col - 1}]] {
        L {
            via via1 [expr {$x - 0.13}] [expr {$y + 5.01}] [expr {$x + 0.13}] [expr {$y + 5.27}]
            via via1 [expr {$x + 2.015}] [expr {$y + 1.2}] [expr {$x + 2.275}] [expr {$y + 3.8}]
        }
        R {
            rect m1 [expr {$x - 0.3}] [expr {$y + 5.0}] [expr {$x + 0.3}] [expr {$y + 6.45}]
            via via1 [expr {$x - 0.13}] [expr {$y + 6.07}] [expr {$x + 0.13}] [expr {$y + 6.33}]
            rect m1 [expr {$x + 1.8}] [expr {$y + 4.7}] [expr {$x + 2.26}] [expr {$y + 5.255}]
        }
        B {
            rect m1 [expr {$x - 0.3}] [expr {$y + 5.0}] [expr {$x + 0.3}] [expr {$y + 6.45}]
            via via1 [expr {$x - 0.13}] [expr {$y + 6.07}] [expr {$x + 0.13}] [expr {$y + 6.33}]
            via via1 [expr {$x + 2.015}] [expr {$y - 2.3}] [expr {$x + 2.275}] [expr {$y - 0.7}]
        }
    }
}

set load(left)  [expr {[load_x 0] - 2.5}]
set load(right) [expr {[load_x 21] + 2.4}]

# MPC: even stripes on pc, odd stripes on out
set x [expr {[load_x 21] + 2.29 + 0.5 + 3.305}]
set load(pcasc) $x
place $unit(pcasc) $x $y
stripe_vias $x $y 8 -3.16 0.79 {1.2 3.8} {-2.3 -0.7}
rect m1 [expr {$x - 2.995}] [expr {$y + 5.025}] [expr {$x + 2.995}] [expr {$y + 5.255}]
via via1 [expr {$x - 0.13}] [expr {$y + 5.01}] [expr {$x + 0.13}] [expr {$y + 5.27}]

# MPCB, diode-connected on vcasp, its gate level with the others
set x [expr {$load(pcasc) + 3.305 + 0.5 + 0.79}]
set load(pdiode) $x
set yd [expr {$y + 3.2}]
place $unit(pdiode) $x $yd
rect m1 [expr {$x + 0.3}] [expr {$yd + 1.5}] [expr {$x + 0.76}] [expr {$yd + 2.055}]
via via1 [expr {$x - 0.26}] [expr {$yd + 1.81}] [expr {$x + 0.0}] [expr {$yd + 2.07}]
rect m1 [expr {$x - 0.76}] [expr {$y - 5.74}] [expr {$x - 0.53}] [expr {$yd - 1.98}]

# straps and rails
set end [expr {$load(pdiode) + 1.5}]
tap nsd [expr {$load(left) + 0.3}] [expr {$y - 6.32}] [expr {$end - 0.3}] [expr {$y - 5.72}]
rect m1 $load(left) [expr {$y - 6.30}] [expr {$riser(vdd) + 0.5}] [expr {$y - 5.74}]
rect m2 $load(left) [expr {$y + 1.0}] [expr {$load(pcasc) + 3.4}] [expr {$y + 4.0}]
rect m2 [expr {$load(left) - 4.2}] [expr {$y - 2.5}] $load(right) [expr {$y - 0.5}]
rect m2 [expr {$load(pcasc) - 3.4}] [expr {$y - 2.5}] [expr {$load(pcasc) + 3.4}] [expr {$y - 0.5}]
rect m2 $load(left) [expr {$y + 4.98}] $load(right) [expr {$y + 5.30}]
rect m2 [expr {$load(pcasc) - 3.4}] [expr {$y + 4.98}] [expr {$end + 3.0}] [expr {$y + 5.30}]
rect m2 $load(left) [expr {$y + 6.0}] [expr {$riser(ibp) + 0.5}] [expr {$y + 6.4}]
rect nwell [expr {$load(left) - 0.2}] [expr {$y - 6.8}] [expr {$end + 0.2}] [expr {$y + 6.9}]

# vcasp from MNB, under the resistors and up to the gates of MPC and MPCB
set x $sink(drain,MNB)
lassign $channel(vcasp) low high
rect m3 [expr {$x - 0.5}] $low [expr {$end + 3.0}] $high
rect m3 [expr {$end + 2.0}] $low [expr {$end + 3.0}] [expr {$y + 5.5}]
via via2 [expr {$end + 2.2}] [expr {$y + 4.99}] [expr {$end + 2.8}] [expr {$y + 5.29}]

# out from MPC up to the MIM array
set x [expr {$load(pcasc) - 2.6}]
via via2 [expr {$x - 0.3}] [expr {$y - 2.2}] [expr {$x + 0.3}] [expr {$y - 0.8}]

# MCNB on the left, diode-connected on vcasn, source to the guard ring
set x [expr {$load(left) - 3.2}]
set yn [expr {$y - 1.5}]
place $unit(ndiode) $x $yn
rect m1 [expr {$x + 1.3}] [expr {$yn + 0.1}] [expr {$x + 1.76}] [expr {$yn + 0.635}]
via via1 [expr {$x - 0.13}] [expr {$yn + 0.39}] [expr {$x + 0.13}] [expr {$yn + 0.65}]
rect m2 [expr {$x - 0.3}] [expr {$yn + 0.2}] [expr {$load(left) + 0.1}] [expr {$yn + 1.0}]
tap psd [expr {$x - 1.8}] [expr {$yn - 1.6}] [expr {$x + 1.8}] [expr {$yn - 1.1}]
rect m1 [expr {$x - 1.76}] [expr {$yn - 1.1}] [expr {$x - 1.53}] [expr {$yn - 0.555}]
rect m1 [expr {$x - 1.8}] [expr {$yn - 1.6}] [expr {$x + 1.8}] [expr {$yn - 1.1}]
rect m1 [expr {[resistor_x 36] - 0.5}] [expr {$resistor(y) - 12.7}] [expr {$x - 1.0}] [expr {$resistor(y) - 12.1}]
rect m1 [expr {$x - 1.6}] [expr {$resistor(y) - 12.7}] [expr {$x - 1.0}] [expr {$yn - 1.1}]

# ------------------------------------------------------------------
# Feedback and MIM capacitors
# ------------------------------------------------------------------
# 3 x 3 units of 17.32 um: XCF in the centre, the six XCPZ units
# around it and two dummies on one diagonal. The bottom plates (out)
# are joined on metal3, the top plates on metal4 in the gaps. The top
# plate contact covers 20 % of the plate: Magic takes metal4 over a
# plate for wiring capacitance to the bottom plate, 30 fF a unit at
# full cover.

set mim(p) 22.0
set mim(dummies) {{-1 -1} {1 1}}

for {set i -1} {$i <= 1} {incr i} {
    for {set j -1} {$j <= 1} {incr j} {
        set u [expr {$mim(x) + $i * $mim(p)}]
        set v [expr {$mim(y) + $j * $mim(p)}]
        place $unit(mim) $u $v
        if {[list $i $j] in $mim(dummies)} {
            rect m4 [expr {$u + 0.5}] [expr {$v - 2.0}] [expr {$u + 9.3}] [expr {$v + 2.0}]
        }
        if {$i < 1} {
            rect m3 [expr {$u + 9.49}] [expr {$v - 4.0}] [expr {$u + $mim(p) - 9.49}] [expr {$v + 4.0}]
        }
        if {$j < 1} {
            rect m3 [expr {$u - 4.0}] [expr {$v + 8.76}] [expr {$u + 4.0}] [expr {$v + $mim(p) - 8.76}]
        }
    }
}

proc mim_m4 {x1 y1 x2 y2} {
    rect m4 [expr {$::mim(x) + $x1}] [expr {$::mim(y) + $y1}] [expr {$::mim(x) + $x2}] [expr {$::mim(y) + $y2}]
}

# XCF to fbk, leaving on the right
mim_m4  -2.2   8.0   0.8  10.4
mim_m4  -2.2   9.4  35.5  10.4

# XCPZ, upper chain
mim_m4 -35.0  11.6   0.8  12.6
mim_m4  -2.2  11.6   0.8  13.9
mim_m4 -24.2  11.6 -21.2  13.9
mim_m4 -24.2   8.0 -21.2  12.6

# XCPZ, lower chain
mim_m4 -35.0 -12.6  22.8 -11.6
mim_m4  -2.2 -13.9   0.8 -11.6
mim_m4  19.8 -13.9  22.8 -11.6
mim_m4  19.8 -12.6  22.8  -8.0

# pz joiner, up and over to the Mz stacks
mim_m4 -35.0 -12.6 -34.0  12.6
lassign $channel(pz) low high
rect m4 [expr {$mim(x) - 35.0}] [expr {$mim(y) + 12.6}] [expr {$mim(x) - 34.0}] $high
rect m4 [expr {$well(x) - 48.0}] $low [expr {$mim(x) - 34.0}] $high

# out: from MCN on the left and from MPC below
rect m3 [expr {$cascode(x) + 8.2}] [expr {$cascode(y) - 5.0}] [expr {$mim(x) - $mim(p) - 9.3}] [expr {$cascode(y) - 1.0}]
set x [expr {$load(pcasc) - 2.6}]
rect m3 [expr {$x - 0.5}] [expr {$load(y) - 2.3}] [expr {$x + 0.5}] [expr {$mim(y) - $mim(p) - 8.7}]

# ------------------------------------------------------------------
# Feedback stacks
# ------------------------------------------------------------------
# Three deep n-wells, each holding one p-well: the replica stacks
# XMR1..4 below (body vref), Mf and the six Mz with the follower in
# the middle (body shift), XMR5..8 above (body vref).
# Each stack is four segments of four L 20 fingers joined end to end.
# A p-tap strip runs between stacks, because the 80 um segments would
# otherwise break the 15 um latch-up distance.

set well(left)  -54.0
set well(right)  47.0
set well(top)    141.21
set well(bands) {{0.0 33.0} {39.5 101.7} {108.2 141.21}}

# local columns
set lane(tap)    41.6
set lane(shift) -43.5
set lane(vgf)   -45.5
set lane(pz)    -47.5
set lane(vref)  -51.5
set lane(gate)  {-10.0 10.0}
set lane(out)    30.0
set lane(fbk)    60.0

proc wx {local} { expr {$::well(x) + $local} }
proc wy {local} { expr {$::well(y0) + $local} }

# Rows of one p-well: groups of segments 1.3 um apart, 2.2 um apart
# across a tap strip. Returns the rows of each group and the strips.
proc well_rows {first sizes} {
    set rows {}
    set taps [list [expr {$first - 1.1}]]
    set y $first
    foreach size $sizes {
        set group {}
        for {set k 0} {$k < $size} {incr k} {
            lappend group [wy $y]
            set y [expr {$y + 1.3}]
        }
        lappend rows $group
        set y [expr {$y - 1.3 + 2.2}]
        lappend taps [expr {$y - 1.1}]
    }
    return [list $rows $taps]
}

# one segment; a dummy has its ends, inner contacts and gate joined
proc segment {y dummy} {
    set x $::well(x)
    place $::unit(segment) $x $y
    if {$dummy} {
        rect m1 [expr {$x - 40.695}] [expr {$y + 0.215}] [expr {$x + 40.695}] [expr {$y + 0.445}]
        foreach offset {-40.58 -20.29 0.0 20.29 40.58} {
            rect m1 [expr {$x + $offset - 0.115}] [expr {$y + 0.0}] [expr {$x + $offset + 0.115}] [expr {$y + 0.25}]
        }
    } else {
        rect m1 [expr {$x - 40.415}] [expr {$y + 0.215}] [expr {$x + 40.415}] [expr {$y + 0.445}]
        foreach gate $::lane(gate) {
            set g [wx $gate]
            via via1 [expr {$g - 0.13}] [expr {$y + 0.20}] [expr {$g + 0.13}] [expr {$y + 0.46}]
            rect m2 [expr {$g - 0.25}] [expr {$y + 0.15}] [expr {$g + 0.25}] [expr {$y + 0.51}]
            via via2 [expr {$g - 0.2}] [expr {$y + 0.19}] [expr {$g + 0.2}] [expr {$y + 0.47}]
        }
    }
}

proc end_via {y side} {
    set x [wx [expr {40.58 * $side}]]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.285}] [expr {$x + 0.13}] [expr {$y - 0.025}]
}

proc tap_via {y side} {
    set x [wx [expr {$::lane(tap) * $side}]]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.285}] [expr {$x + 0.13}] [expr {$y - 0.025}]
}

# m2 from an end contact to a local column, with a via2 there if bus
proc stub {y side target {bus 1}} {
    set x [wx [expr {40.58 * $side}]]
    set t [wx $target]
    rect m2 [expr {min($x, $t) - 0.35}] [expr {$y - 0.335}] [expr {max($x, $t) + 0.35}] [expr {$y + 0.025}]
    if {$bus} {
        via via2 [expr {$t - 0.3}] [expr {$y - 0.295}] [expr {$t + 0.3}] [expr {$y - 0.015}]
    }
}

proc jumper {y1 y2 side} {
    set x [wx [expr {40.58 * $side}]]
    end_via $y1 $side
    end_via $y2 $side
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.335}] [expr {$x + 0.13}] [expr {$y2 + 0.025}]
}

# four segments, source and drain ends both on side
proc stack {rows side source drain} {
    foreach y $rows { segment $y 0 }
    lassign $rows y0 y1 y2 y3
    end_via $y0 $side
    end_via $y3 $side
    jumper $y0 $y1 [expr {-$side}]
    jumper $y1 $y2 $side
    jumper $y2 $y3 [expr {-$side}]
    stub $y0 $side $source [expr {$source != $::lane(tap)}]
    tap_via $y0 $side
    stub $y3 $side $drain [expr {$drain != $::lane(fbk)}]
}

proc dummy_row {y source} {
    segment $y 1
    foreach side {-1 1} {
        end_via $y $side
        tap_via $y $side
    }
    stub $y -1 $source
    stub $y 1 [expr {$::lane(tap) + 0.3}] 0
}

# p-taps: a strip between groups and one at each end of the segments
proc well_taps {taps high} {
    foreach local $taps {
        tap psd [wx -41.9] [wy [expr {$local - 0.205}]] [wx 41.9] [wy [expr {$local + 0.205}]]
    }
    set low [expr {[lindex $taps 0] - 0.205}]
    foreach side {-1 1} {
        set x [wx [expr {$::lane(tap) * $side}]]
        tap psd [expr {$x - 0.3}] [wy $low] [expr {$x + 0.3}] [wy $high]
        rect m1 [expr {$x - 0.2}] [wy $low] [expr {$x + 0.2}] [wy $high]
    }
}

set p1 [well_rows 3.205   {1 4 4 4 4 1}]
set p2 [well_rows 42.705  {1 4 4 4 4 4 4 4 1}]
set p3 [well_rows 111.405 {1 4 4 4 4 1}]

# replica p-wells
foreach region [list $p1 $p3] {
    lassign $region rows taps
    dummy_row [lindex $rows 0 0] $lane(vref)
    foreach group [lrange $rows 1 4] {
        stack $group -1 $lane(vref) $lane(vgf)
    }
    dummy_row [lindex $rows 5 0] $lane(vref)
    well_taps $taps [expr {[lindex $taps end] + 0.205}]
}

# Mf and Mz p-well, Mf in the middle with its ends on the right
lassign $p2 rows taps
dummy_row [lindex $rows 0 0] $lane(shift)
foreach name {Z Z Z F Z Z Z} group [lrange $rows 1 7] {
    if {$name eq "F"} {
        stack $group 1 $lane(tap) $lane(fbk)
        set stack(fbk_y) [lindex $group 3]
    } else {
        stack $group -1 $lane(shift) $lane(pz)
    }
}
dummy_row [lindex $rows 8 0] $lane(shift)
well_taps $taps [expr {[lindex $taps end] + 0.205}]
set stack(p2_last) [lindex $rows 8 0]

# source, drain and gate columns
proc column {local low high {width 1.0}} {
    set x [wx $local]
    rect m3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
}
set follower(y) [wy 94.37]
column $lane(vref)  [lindex $channel(vref) 0] [wy $well(top)]
column $lane(shift) [lindex $channel(shift) 0] [expr {$follower(y) - 1.0}]
column $lane(pz)    [lindex $channel(pz) 0] [expr {$stack(p2_last) + 0.5}]
foreach region [list $p1 $p3] {
    lassign $region rows taps
    set y [wy [lindex $taps end]]
    column $lane(vgf) [expr {[lindex $rows 0 0] - 0.5}] [expr {$y + 0.4}]
    via via3 [expr {[wx $lane(vgf)] - 0.3}] [expr {$y - 0.3}] [expr {[wx $lane(vgf)] + 0.3}] [expr {$y + 0.3}]
    via via3 [expr {[wx -10.0] - 0.3}] [expr {$y - 0.3}] [expr {[wx -10.0] + 0.3}] [expr {$y + 0.3}]
    rect m4 [wx $lane(vgf)] [expr {$y - 0.35}] [wx -10.0] [expr {$y + 0.35}]
}
foreach gate $lane(gate) {
    column $gate [wy [lindex $p1 1 0]] [wy [lindex $p3 1 end]]
}

# channel lines into the wells
lassign $channel(vref) low high
rect m4 [expr {$array(x0) - 2.0}] $low [expr {[wx $lane(vref)] + 0.5}] $high
via via3 [expr {[wx $lane(vref)] - 0.3}] [expr {[lindex $channel(vref) 0] + 0.15}] \
    [expr {[wx $lane(vref)] + 0.3}] [expr {[lindex $channel(vref) 1] - 0.15}]
via via3 [expr {[wx $lane(shift)] - 0.3}] [expr {[lindex $channel(shift) 0] + 0.15}] \
    [expr {[wx $lane(shift)] + 0.3}] [expr {[lindex $channel(shift) 1] - 0.15}]
rect m4 [expr {$sink(drain,MNFOL) - 0.5}] [lindex $channel(shift) 0] [expr {[wx $lane(shift)] + 0.5}] [lindex $channel(shift) 1]
via via3 [expr {[wx $lane(pz)] - 0.3}] [expr {[lindex $channel(pz) 0] + 0.2}] [expr {[wx $lane(pz)] + 0.3}] [expr {[lindex $channel(pz) 1] - 0.2}]

# fbk down to the right end of the XCF line
set x [wx $lane(fbk)]
rect m3 [expr {$x - 0.5}] [expr {$mim(y) + 9.4}] [expr {$x + 0.5}] [expr {$stack(fbk_y) + 0.2}]
rect m2 [expr {$x - 0.5}] [expr {$stack(fbk_y) - 0.335}] [expr {$x + 0.5}] [expr {$stack(fbk_y) + 0.025}]
via via2 [expr {$x - 0.3}] [expr {$stack(fbk_y) - 0.295}] [expr {$x + 0.3}] [expr {$stack(fbk_y) - 0.015}]
via via3 [expr {$x - 0.3}] [expr {$mim(y) + 9.6}] [expr {$x + 0.3}] [expr {$mim(y) + 10.2}]

# MFOL, drain on vdd, source and body on shift, gate on out
set x [wx 20.0]
set y $follower(y)
place $unit(follower) $x $y
for {set k 0} {$k <= 10} {incr k} {
    set stripe [expr {$x - 3.95 + 0.79 * $k}]
    if {$k % 2 == 0} {
        via via1 [expr {$stripe - 0.13}] [expr {$y - 4.3}] [expr {$stripe + 0.13}] [expr {$y - 1.2}]
    } else {
        via via1 [expr {$stripe - 0.13}] [expr {$y + 0.7}] [expr {$stripe + 0.13}] [expr {$y + 3.8}]
    }
}
rect m2 [expr {[wx $lane(shift)] - 0.5}] [expr {$y - 4.5}] [expr {$x + 4.3}] [expr {$y - 1.0}]
via via2 [expr {[wx $lane(shift)] - 0.3}] [expr {$y - 4.3}] [expr {[wx $lane(shift)] + 0.3}] [expr {$y - 1.2}]
rect m2 [expr {$x - 4.3}] [expr {$y + 0.5}] [wx [expr {$well(right) - 0.2}]] [expr {$y + 4.0}]
via via1 [wx [expr {$well(right) - 0.58}]] [expr {$y + 1.0}] [wx [expr {$well(right) - 0.32}]] [expr {$y + 3.5}]
rect m1 [expr {$x - 3.785}] [expr {$y + 5.005}] [expr {$x + 3.785}] [expr {$y + 5.235}]
via via1 [expr {$x + 0.265}] [expr {$y + 4.99}] [expr {$x + 0.525}] [expr {$y + 5.25}]
rect m2 [expr {$x + 0.2}] [expr {$y + 4.95}] [expr {[wx $lane(out)] + 0.4}] [expr {$y + 5.29}]
via via2 [expr {[wx $lane(out)] - 0.2}] [expr {$y + 4.98}] [expr {[wx $lane(out)] + 0.2}] [expr {$y + 5.26}]
column $lane(out) [expr {$mim(y) + $mim(p) + 8.7}] [expr {$y + 5.4}]

# MPR in the n-well between the lower two deep n-wells, drain on vgf, gate on ibp
set x [wx 0.0]
set y [wy 36.5]
set mpr(y) $y
place $unit(source) $x $y
rect m1 [expr {$x - 10.26}] [wy 34.0] [expr {$x - 10.03}] [expr {$y - 0.39}]
set g [wx 10.0]
via via1 [expr {$x + 10.015}] [expr {$y - 0.32}] [expr {$x + 10.275}] [expr {$y - 0.06}]
rect m2 [expr {$x + 9.75}] [expr {$y - 0.38}] [expr {$x + 10.5}] [expr {$y + 0.0}]
via via2 [expr {$g - 0.2}] [expr {$y - 0.33}] [expr {$g + 0.2}] [expr {$y - 0.05}]
stack_via $x [expr {$y + 0.35}] m4
rect m4 [expr {$x - 0.3}] [expr {$y + 0.1}] [expr {$riser(ibp) + 0.5}] [expr {$y + 0.6}]

# deep n-wells with their n-well rings, the rings merged between
# wells, and n-taps on vdd
set x1 [wx $well(left)]
set x2 [wx $well(right)]
foreach band $well(bands) {
    lassign $band low high
    rect dnwell $x1 [wy $low] $x2 [wy $high]
}
set y1 [wy 0.0]
set y2 [wy $well(top)]
rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y1 + 1.5}]
rect nwell [expr {$x1 - 0.5}] [expr {$y2 - 1.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 1.5}] [expr {$y2 + 0.5}]
rect nwell [expr {$x2 - 1.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
rect nwell $x1 [wy 31.5] $x2 [wy 41.0]
rect nwell $x1 [wy 100.2] $x2 [wy 109.7]
tap nsd [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 0.7}]
tap nsd [expr {$x1 + 0.2}] [expr {$y2 - 0.7}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
tap nsd [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.7}] [expr {$y2 - 0.2}]
tap nsd [expr {$x2 - 0.7}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
tap nsd [expr {$x1 + 0.2}] [wy 33.6] [expr {$x2 - 0.2}] [wy 34.1]
tap nsd [expr {$x1 + 0.2}] [wy 104.7] [expr {$x2 - 0.2}] [wy 105.2]
rect m1 [expr {$x2 - 0.7}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]

# vdd and ibp up the right side
set x $riser(vdd)
rect m3 [expr {$x - 0.5}] [expr {$load(y) - 6.3}] [expr {$x + 0.5}] [wy 60.0]
stack_via $x [expr {$load(y) - 6.02}] m3
via via3 [expr {$x - 0.3}] [wy 59.2] [expr {$x + 0.3}] [wy 59.8]
rect m4 [expr {$x2 - 0.7}] [wy 59.1] [expr {$x + 0.5}] [wy 59.9]
stack_via [expr {$x2 - 0.45}] [wy 59.5] m4
set x $riser(ibp)
rect m3 [expr {$x - 0.5}] [expr {$load(y) + 6.0}] [expr {$x + 0.5}] [expr {$mpr(y) + 0.6}]
via via2 [expr {$x - 0.3}] [expr {$load(y) + 6.06}] [expr {$x + 0.3}] [expr {$load(y) + 6.34}]
via via3 [expr {$x - 0.3}] [expr {$mpr(y) + 0.15}] [expr {$x + 0.3}] [expr {$mpr(y) + 0.55}]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label in     m4 [expr {$array(x0) - 1.0}] [expr {[lindex $channel(in) 0] + 0.6}]
port_label vdd_in m4 [expr {$array(x0) - 1.0}] [expr {[lindex $channel(vdd_in) 0] + 0.6}]
port_label vref   m4 [expr {$array(x0) - 1.0}] [expr {[lindex $channel(vref) 0] + 0.6}]
port_label vss    m1 [expr {$sink(x0) - 1.3}] $resistor(y)
port_label vbnf   m3 [expr {$sink(x0) - 3.0}] [sink_y 1]
port_label ibn    m2 [expr {$sink(x0) - 2.0}] [expr {[sink_y 1] + 11.2}]
port_label vcasnf m2 [expr {$cascode(x) + 6.8}] [expr {$cascode(y) + 10.12}]
port_label out    m2 [expr {$cascode(x) + 8.8}] [expr {$cascode(y) - 7.0}]
port_label vdd    m1 [expr {$load(left) + 1.0}] [expr {$load(y) - 6.02}]
port_label vcasn  m2 [expr {$load(left) - 3.5}] [expr {$load(y) - 1.5}]
port_label vbpf   m2 [expr {$load(left) + 1.0}] [expr {$load(y) + 5.14}]
port_label ibp    m2 [expr {$load(left) + 1.0}] [expr {$load(y) + 6.2}]
port_label pz     m4 [expr {$mim(x) - 34.5}] [expr {$mim(y)}]
port_label fbk    m3 [wx $lane(fbk)] [expr {$mim(y) + 20.0}]

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

end_cell csa
