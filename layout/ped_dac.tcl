# ------------------------------------------------------------------
# ped_dac.tcl  drawn layout of the pedestal DAC and Iped replica
# ------------------------------------------------------------------

source layout/lib.tcl
begin_cell ped_dac

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

set unit(string)  [unit sky130_fd_pr__res_high_po_0p35 l 20.6 nx 67 guard 1 viagl 100 viagr 100]
set unit(switch)  [unit $nfet w 4    l 0.15 nf 1 guard 0]
set unit(invn)    [unit $nfet w 0.42 l 0.15 nf 1 guard 0]
set unit(invp)    [unit $pfet w 1    l 0.15 nf 1 guard 0]
set unit(pair)    [unit $pfet w 20   l 20   nf 1 guard 0]
set unit(mirror)  [unit $pfet w 2    l 8    nf 1 guard 0]
set unit(cascode) [unit $pfet w 2    l 1    nf 1 guard 0]
set unit(sink)    [unit $nfet w 6    l 20   nf 5 guard 0]
set unit(replica) [unit $pfet w 9    l 12   nf 2 guard 0]
set unit(filter)  [unit $nfet w 0.42 l 16   nf 6 guard 0]
set unit(gatecap) [unit $pfet w 50   l 20   nf 1 guard 0]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# strip k of an nf-finger device centred on x
proc strip {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# gate contact pads of a device of width w: offset of their inner and
# outer edges from the device's centre line
proc pad_in  {type w} { expr {$w / 2.0 + ($type eq "p" ? 0.205 : 0.16)} }
proc pad_out {type w} { expr {$w / 2.0 + ($type eq "p" ? 0.435 : 0.39)} }

# metal1 bar over all the gate pads on one side (1 top, -1 bottom)
proc gate_bar {x y nf l w type side} {
    set a [expr {$y + $side * [pad_in $type $w]}]
    set b [expr {$y + $side * [pad_out $type $w]}]
    rect m1 [expr {[strip $x $nf $l 0] + 0.165}] [expr {min($a, $b)}] \
        [expr {[strip $x $nf $l $nf] - 0.165}] [expr {max($a, $b)}]
    return [expr {($a + $b) / 2.0}]
}

proc via1_at {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.06
}

proc via3_at {x y} {
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.07
}

# metal1 up to metal3, with a metal3 pad big enough to stand alone
proc stack3 {x y} {
    via1_at $x $y
    via2_at $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc stack4 {x y} {
    stack3 $x $y
    via3_at $x $y
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal1 jog from the source or drain strip at x1 sideways to x2; it
# stops at the strip's edge, so that the two strips of a short device
# can both leave at the same height
proc jog {x1 y x2} {
    if {$x2 > $x1} {
        rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
    } else {
        rect m1 [expr {$x2 - 0.17}] [expr {$y - 0.17}] [expr {$x1 + 0.115}] [expr {$y + 0.17}]
    }
}

# the spare gate pad of a small device, grown to the minimum metal1 area
proc spare_pad {x y type w side} {
    set a [expr {$y + $side * [pad_in $type $w]}]
    set b [expr {$y + $side * ([pad_out $type $w] + 0.11)}]
    rect m1 [expr {$x - 0.17}] [expr {min($a, $b)}] [expr {$x + 0.17}] [expr {max($a, $b)}]
}

proc hline {layer x1 x2 y {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The DAC string with its switches sits on the left, the input pair in
# the middle with its tail mirror and cascodes above it and the M3/M4
# stacks below it, Mr and Mo on the right, MF and the MCF row at the
# bottom. The blocks meet on metal3 lanes in the channel between the
# string and the pair, and on metal4 lines across the pair.

set dac(x) -100.0
set dac(y)   20.0

set lane(tail)  -40.0
set lane(c1)    -41.5
set lane(c2)    -43.0
set lane(rrep)  -44.5
set lane(ipdac) -46.0
set lane(vdd)   -48.0
set lane(vss)   -49.8
set lane(d1)    -51.725
set lane(gate)  -52.725

set pair(y)     20.0
set bias(y)     68.0
set sink(y)     -30.0
set sink(pitch)   8.5
set rep(x)       60.0
set rep(y)       47.5
set filter(y)   -99.0
set gatecap(y) -130.0
set gatef(x)     66.0

# ------------------------------------------------------------------
# DAC string
# ------------------------------------------------------------------
# One row of 67 units: the 63 of the string in common-centroid order by
# bit, two dummies at each end. Counted from the centre unit, site p
# belongs to bit 5 less the number of trailing zeros of p (bit 0 at the
# centre), so every bit is symmetric about the centre. Each bit's units
# are chained in x order, the links alternating between the top and
# bottom of the row on one metal2 track a bit and side. The taps between
# bits and the far ends run on tracks of their own under the row.

place $unit(string) $dac(x) $dac(y)

proc site_x {p} { expr {$::dac(x) + $p * 0.83} }

proc site_bit {p} {
    if {$p == 0} { return 0 }
    set n [expr {abs($p)}]
    set bit 5
    while {$n % 2 == 0} {
        set n [expr {$n / 2}]
        incr bit -1
    }
    return $bit
}

# tracks: top side outwards from the row, then bottom side outwards
set top_tracks    {5 4 3 2 1 vfix vss}
set bottom_tracks {5 4 3 2 ipdac tap4 tap3 tap2 tap1 tap0 vss}
for {set i 0} {$i < [llength $top_tracks]} {incr i} {
    set track(top,[lindex $top_tracks $i]) [expr {$dac(y) + 13.9 + 0.8 * $i}]
}
for {set i 0} {$i < [llength $bottom_tracks]} {incr i} {
    set track(bottom,[lindex $bottom_tracks $i]) [expr {$dac(y) - 13.9 - 0.8 * $i}]
}

# a unit's pad brought on metal1 to a track, via1 there
proc stub {p side net} {
    set x [site_x $p]
    set y $::track($side,$net)
    set pad [expr {$::dac(y) + ($side eq "top" ? 11.3 : -11.3)}]
    rect m1 [expr {$x - 0.125}] [expr {min($pad, $y)}] [expr {$x + 0.125}] [expr {max($pad, $y)}]
    via1_at $x $y
}

# chain ends per bit: {start node, end node}
set ends {5 {ipdac tap4} 4 {tap4 tap3} 3 {tap3 tap2} 2 {tap2 tap1} 1 {tap1 tap0}}
foreach {bit chain} $ends {
    set sites {}
    for {set p -31} {$p <= 31} {incr p} {
        if {[site_bit $p] == $bit} { lappend sites $p }
    }
    set n [llength $sites]
    lassign $chain first last
    stub [lindex $sites 0] bottom $first
    stub [lindex $sites end] bottom $last
    lappend node($first) [site_x [lindex $sites 0]]
    lappend node($last) [site_x [lindex $sites end]]
    for {set i 0} {$i < $n - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? "top" : "bottom"}]
        set a [lindex $sites $i]
        set b [lindex $sites [expr {$i + 1}]]
        stub $a $side $bit
        stub $b $side $bit
        hline m2 [site_x $a] [site_x $b] $track($side,$bit) 0.17
    }
}

# bit 0, the centre unit, from tap0 up to vfix
stub 0 bottom tap0
stub 0 top vfix
lappend node(tap0) [site_x 0]

# dummies and the guard ring on vss
foreach p {-33 -32 32 33} {
    stub $p top vss
    stub $p bottom vss
}
foreach side {-1 1} {
    set x [expr {$dac(x) + $side * 28.13}]
    rect m1 [expr {$x - 0.115}] $track(bottom,vss) [expr {$x + 0.115}] $track(top,vss)
    via1_at $x $track(top,vss)
    via1_at $x $track(bottom,vss)
}
hline m2 [site_x -33] [expr {$dac(x) + 28.13}] $track(top,vss) 0.17
hline m2 [expr {$dac(x) - 28.13}] $lane(vss) $track(bottom,vss) 0.17
via2_at $lane(vss) $track(bottom,vss)

# ------------------------------------------------------------------
# Bit switches and their inverters
# ------------------------------------------------------------------
# One column a bit, MS[5] on the left: the switch, a p-tap rail, the
# inverter's nfet, then its pfet in an n-well with an n-tap rail. MS[k]
# shorts the segment between node k+1 and node k.

set nodes {vfix tap0 tap1 tap2 tap3 tap4 ipdac}
set switch(y) [expr {$dac(y) - 26.3}]
set invn(y)   [expr {$dac(y) - 31.6}]
set invp(y)   [expr {$dac(y) - 34.2}]
set rail(vss) [expr {$dac(y) - 30.05}]
set rail(vdd) [expr {$dac(y) - 36.15}]

proc column_x {bit} { expr {-68.9 - 4.0 * $bit} }

for {set bit 0} {$bit < 6} {incr bit} {
    set c [column_x $bit]
    set upper [lindex $nodes [expr {$bit + 1}]]
    set lower [lindex $nodes $bit]

    # switch: drain on the upper node, source on the lower
    set y $switch(y)
    place $unit(switch) $c $y
    spare_pad $c $y n 4.0 1
    jog [expr {$c - 0.22}] [expr {$y + 1.0}] [expr {$c - 0.9}]
    jog [expr {$c + 0.22}] [expr {$y - 1.0}] [expr {$c + 0.9}]
    stack3 [expr {$c - 0.9}] [expr {$y + 1.0}]
    stack3 [expr {$c + 0.9}] [expr {$y - 1.0}]
    set top [expr {$upper eq "vfix" ? $track(top,vfix) : $track(bottom,$upper)}]
    vline m3 [expr {$c - 0.9}] [expr {$y + 1.0}] $top
    via2_at [expr {$c - 0.9}] $top
    lappend node($upper) [expr {$c - 0.9}]
    if {$lower eq "vfix"} {
        set top $track(top,vfix)
    } else {
        set top $track(bottom,$lower)
    }
    vline m3 [expr {$c + 0.9}] [expr {$y - 1.0}] $top
    via2_at [expr {$c + 0.9}] $top
    lappend node($lower) [expr {$c + 0.9}]

    # gate pb from the inverters below, on metal2
    set pad [expr {$y - 2.39 - 0.13}]
    via1_at $c $pad
    rect m1 [expr {$c - 0.17}] [expr {$pad - 0.17}] [expr {$c + 0.17}] [expr {$y - 2.39}]
    rect m2 [expr {$c - 1.07}] [expr {$pad - 0.17}] [expr {$c + 0.17}] [expr {$pad + 0.17}]
    vline m2 [expr {$c - 0.9}] $pad $invn(y) 0.17

    # inverter nfet: drain pb, source to the p-tap rail
    set y $invn(y)
    place $unit(invn) $c $y
    spare_pad $c $y n 0.42 1
    jog [expr {$c - 0.22}] $y [expr {$c - 0.9}]
    jog [expr {$c + 0.22}] $y [expr {$c + 0.9}]
    via1_at [expr {$c - 0.9}] $y
    vline m1 [expr {$c + 0.9}] $y $rail(vss) 0.17

    # inverter pfet: drain pb, source to the n-tap rail
    set y $invp(y)
    place $unit(invp) $c $y
    spare_pad $c $y p 1.0 -1
    jog [expr {$c - 0.22}] $y [expr {$c - 0.9}]
    jog [expr {$c + 0.22}] $y [expr {$c + 0.9}]
    vline m1 [expr {$c - 0.9}] $invn(y) $y 0.17
    vline m1 [expr {$c + 0.9}] $y $rail(vdd) 0.17

    # input p<bit> joins the two gates
    rect m1 [expr {$c - 0.145}] [expr {$invp(y) + 0.8}] [expr {$c + 0.145}] [expr {$invn(y) - 0.45}]
    set input($bit) [list $c [expr {($invp(y) + $invn(y)) / 2.0}]]
}

# node tracks under the row, out to their switch lines
foreach net {ipdac tap4 tap3 tap2 tap1 tap0} {
    set xs $node($net)
    hline m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track(bottom,$net) 0.17
}
set xs $node(vfix)
lappend xs [site_x 0]
hline m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track(top,vfix) 0.17

# ipdac on to its lane
hline m2 [tcl::mathfunc::min {*}$node(ipdac)] $lane(ipdac) $track(bottom,ipdac) 0.17
via2_at $lane(ipdac) $track(bottom,ipdac)

# rails and the inverters' n-well
set left  [expr {[column_x 5] - 2.0}]
set right [expr {[column_x 0] + 2.0}]
tap psd $left [expr {$rail(vss) - 0.25}] $right [expr {$rail(vss) + 0.25}]
rect m1 [expr {$right - 0.3}] [expr {$rail(vss) - 0.19}] $lane(vss) [expr {$rail(vss) + 0.19}]
stack3 $lane(vss) $rail(vss)
rect nwell [expr {$left - 0.5}] [expr {$rail(vdd) - 0.65}] [expr {$right + 0.5}] [expr {$dac(y) - 32.6}]
tap nsd $left [expr {$rail(vdd) - 0.25}] $right [expr {$rail(vdd) + 0.25}]
rect m1 [expr {$right - 0.3}] [expr {$rail(vdd) - 0.19}] $lane(vdd) [expr {$rail(vdd) + 0.19}]
stack3 $lane(vdd) $rail(vdd)

# ------------------------------------------------------------------
# RJ, the metal1 strap from vfix to i0
# ------------------------------------------------------------------

set x [expr {[column_x 0] + 0.9}]
set y [expr {$dac(y) - 23.0}]
rect m1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 4.5}] [expr {$y + 0.5}]
rect rm1 [expr {$x + 1.6}] [expr {$y - 0.5}] [expr {$x + 2.6}] [expr {$y + 0.5}]
stack3 $x $y
set strap(i0) [list [expr {$x + 4.2}] $y]
set strap(vfix) [list $x [expr {$y + 2.0}]]

# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------
# M1 (A) and M2 (B), three units each, with three dummies on a 3 x 3
# grid in which every row and column holds one of each: both centroids
# fall on the centre unit. Left strips are the sources (tail), right
# strips the drains. Each row has its tail, c1 and c2 lines through the
# units and its rrep, ipdac and vdd gate lines in the gap above, all on
# metal2 out to the lanes.

set pair(px) 24.0
set pair(py) 26.0
set pair(roles) {{A B D} {B D A} {D A B}}

proc pair_x {col} { expr {($col - 1) * $::pair(px)} }
proc pair_y {row} { expr {$::pair(y) + ($row - 1) * $::pair(py)} }

set pair(right) [expr {[pair_x 2] + 10.3}]
set lines {tail -6.0 c1 0.0 c2 6.0 rrep 11.2 ipdac 12.2 vdd 13.2}

for {set row 0} {$row < 3} {incr row} {
    set y [pair_y $row]
    for {set col 0} {$col < 3} {incr col} {
        set x [pair_x $col]
        place $unit(pair) $x $y
        set role [lindex $pair(roles) $row $col]
        set gate [dict get {A rrep B ipdac D vdd} $role]
        rect m1 [expr {$x - 0.3}] [expr {$y + 10.3}] [expr {$x + 0.3}] [expr {$y + [dict get $lines $gate] + 0.17}]
        via1_at $x [expr {$y + [dict get $lines $gate]}]
        if {$role eq "D"} {
            rect m1 [expr {$x - 10.26}] [expr {$y + 9.8}] [expr {$x + 10.26}] [expr {$y + 10.435}]
        } else {
            via1_at [expr {$x - 10.145}] [expr {$y - 6.0}]
            via1_at [expr {$x + 10.145}] [expr {$y + [dict get {A 0.0 B 6.0} $role]}]
        }
    }
    foreach {net offset} $lines {
        hline m2 $lane($net) $pair(right) [expr {$y + $offset}] 0.25
        via2_at $lane($net) [expr {$y + $offset}]
    }
}

# n-well, n-tap strips between the rows and down both sides
set pair(left) [expr {[pair_x 0] - 10.3}]
rect nwell [expr {$pair(left) - 1.7}] [expr {[pair_y 0] - 13.0}] [expr {$pair(right) + 1.7}] [expr {[pair_y 2] + 15.5}]
for {set row -1} {$row < 3} {incr row} {
    set y [expr {[pair_y 0] + $row * $pair(py) + 14.1}]
    tap nsd [expr {$pair(left) - 1.2}] $y [expr {$pair(right) + 1.2}] [expr {$y + 0.5}]
}
foreach x [list [expr {$pair(left) - 1.2}] [expr {$pair(right) + 0.7}]] {
    tap nsd $x [expr {[pair_y 0] - 11.9}] [expr {$x + 0.5}] [expr {[pair_y 2] + 14.6}]
}
set x [expr {$pair(left) - 0.95}]
for {set row 0} {$row < 3} {incr row} {
    via1_at $x [expr {[pair_y $row] + 13.2}]
}

# ------------------------------------------------------------------
# Tail mirror and cascodes
# ------------------------------------------------------------------
# MBD (A) and MT (B) in one row, D A B B A D, sources on vdd. K1 and K2
# sit at the left end with their gates on vss, and leave on metal4.

set bias(px) 10.0
set bias(order) {D A B B A D}
proc bias_x {k} { expr {-8.0 + $k * $::bias(px)} }

set y $bias(y)
foreach k {0 1 2 3 4 5} role $bias(order) {
    set x [bias_x $k]
    place $unit(mirror) $x $y
    if {$role eq "D"} {
        rect m1 [expr {$x - 4.26}] [expr {$y + 0.9}] [expr {$x + 4.26}] [expr {$y + 1.435}]
        via1_at [expr {$x - 4.145}] [expr {$y - 0.6}]
        continue
    }
    via1_at [expr {$x - 4.145}] [expr {$y - 0.6}]
    via1_at [expr {$x + 4.145}] [expr {$y + ($role eq "A" ? 0.6 : 0.0)}]
}
rect m1 [expr {[bias_x 1] - 3.98}] [expr {$y + 1.205}] [expr {[bias_x 4] + 3.98}] [expr {$y + 1.435}]
set x [expr {([bias_x 1] + [bias_x 2]) / 2.0}]
via1_at $x [expr {$y + 1.32}]
rect m2 [expr {$x - 0.17}] [expr {$y + 0.6}] [expr {$x + 0.17}] [expr {$y + 1.49}]
set bias(left)  [expr {[bias_x 0] - 4.3}]
set bias(right) [expr {[bias_x 5] + 4.3}]
hline m2 $bias(left) $bias(right) [expr {$y - 0.6}] 0.17
hline m2 $bias(left) $bias(right) [expr {$y + 0.6}] 0.17
hline m2 $lane(tail) $bias(right) $y 0.17
via2_at $lane(tail) $y
set bias(ibp) [list [expr {$bias(right) - 0.5}] [expr {$y + 0.6}]]

# K1 and K2: sources on c1 and c2, drains on d1 and gate
set cascode {K1 -28.0 c1 d1 5.0 7.0 K2 -20.0 c2 gate 6.0 8.0}
foreach {name x source drain up_source up_drain} $cascode {
    place $unit(cascode) $x $y
    foreach side {-1 1} net [list $source $drain] up [list $up_source $up_drain] {
        set xs [expr {$x + $side * 0.645}]
        set ys [expr {$y + $side * 0.6}]
        stack3 $xs $ys
        vline m3 $xs $ys [expr {$y + $up}]
        via3_at $xs [expr {$y + $up}]
        hline m4 $xs $lane($net) [expr {$y + $up}] 0.25
        via3_at $lane($net) [expr {$y + $up}]
    }
}
rect m1 [expr {-28.0 - 0.48}] [expr {$y + 1.205}] [expr {-20.0 + 0.48}] [expr {$y + 1.435}]
via1_at -24.0 [expr {$y + 1.32}]
hline m2 -24.0 $lane(vss) [expr {$y + 1.32}] 0.17
via2_at $lane(vss) [expr {$y + 1.32}]

# n-well and n-taps; the lower strip runs on to the vdd lane
rect nwell -31.0 [expr {$y - 4.0}] [expr {$bias(right) + 1.0}] [expr {$y + 3.5}]
tap nsd -30.5 [expr {$y + 2.5}] [expr {$bias(right) + 0.5}] [expr {$y + 3.0}]
tap nsd -30.5 [expr {$y - 3.0}] [expr {$bias(right) + 0.5}] [expr {$y - 2.5}]
rect m1 $lane(vdd) [expr {$y - 2.94}] -30.2 [expr {$y - 2.56}]
stack3 $lane(vdd) [expr {$y - 2.75}]
set x [expr {[bias_x 0] + 5.0}]
rect m2 [expr {$x - 0.17}] [expr {$y - 2.92}] [expr {$x + 0.17}] [expr {$y - 0.43}]
via1_at $x [expr {$y - 2.75}]

# ------------------------------------------------------------------
# M3 and M4 stacks
# ------------------------------------------------------------------
# Each stack of 15 is three segments of five fingers. The segments are
# interdigitated row by row (M3 M4 M3 M4 M3 M4) between two dummy rows,
# with a p-tap strip between all rows. A stack runs left to right, back
# and forth, its segments joined by metal2 at the row ends: M3 at 1 um
# and M4 at 2 um beyond the end strips.

proc sink_y {row} { expr {$::sink(y) - $row * $::sink(pitch)} }
set sink(roles) {D 3 4 3 4 3 4 D}
set sink(xl) [strip 0.0 5 20.0 0]
set sink(xr) [strip 0.0 5 20.0 5]

for {set row 0} {$row < 8} {incr row} {
    set y [sink_y $row]
    place $unit(sink) 0.0 $y
    set bar [gate_bar 0.0 $y 5 20.0 6.0 n 1]
    tap psd -54.5 [expr {$y + 4.0}] 54.5 [expr {$y + 4.5}]
    if {[lindex $sink(roles) $row] eq "D"} {
        for {set k 0} {$k <= 5} {incr k} {
            via1_at [strip 0.0 5 20.0 $k] $y
        }
        hline m2 $sink(xl) $sink(xr) $y 0.17
        via1_at 0.0 $bar
        set tap [expr {$row == 0 ? $y + 4.25 : $y - 4.25}]
        vline m2 0.0 [expr {min($tap, $y)}] [expr {max($tap, $bar)}] 0.17
        via1_at 0.0 $tap
    } else {
        via1_at 0.0 $bar
    }
}
tap psd -54.5 [expr {[sink_y 7] - 4.5}] 54.5 [expr {[sink_y 7] - 4.0}]
tap psd -54.5 [expr {[sink_y 7] - 4.5}] -54.0 [expr {[sink_y 0] + 4.5}]
tap psd 54.0 [expr {[sink_y 7] - 4.5}] 54.5 [expr {[sink_y 0] + 4.5}]

# gates of rows 1 to 6 on d1
vline m2 0.0 [expr {[sink_y 6] + 3.275}] [expr {[sink_y 1] + 3.275}] 0.17

# row ends: jog from the end strip to x, via1 there
proc sink_end {row side x} {
    set y [sink_y $row]
    set strip [expr {$side < 0 ? $::sink(xl) : $::sink(xr)}]
    jog $strip $y $x
    via1_at $x $y
}

# M3: rows 1, 3, 5; M4: rows 2, 4, 6
foreach {first middle last offset} {1 3 5 1.0 2 4 6 2.0} {
    set right [expr {$sink(xr) + $offset}]
    set left  [expr {$sink(xl) - $offset}]
    sink_end $first 1 $right
    sink_end $middle 1 $right
    vline m2 $right [sink_y $first] [sink_y $middle] 0.17
    sink_end $middle -1 $left
    sink_end $last -1 $left
    vline m2 $left [sink_y $middle] [sink_y $last] 0.17
}

# far ends on vss: up or down to the nearest tap strip
foreach row {5 6} dir {1 -1} {
    set x [expr {$sink(xr) + 1.0}]
    jog $sink(xr) [sink_y $row] $x
    vline m1 $x [sink_y $row] [expr {[sink_y $row] + $dir * 4.25}] 0.17
}

# d1: M3's drain and the gate bars; gate: M4's drain
set y [sink_y 1]
jog $sink(xl) $y $lane(d1)
stack3 $lane(d1) $y
rect m1 [expr {$lane(d1) - 0.17}] [expr {$y + 3.16}] [expr {$sink(xl) + 0.2}] [expr {$y + 3.39}]
stack3 $lane(d1) [expr {$y + 3.32}]
set y [sink_y 2]
jog $sink(xl) $y $lane(gate)
stack3 $lane(gate) $y

# vss lane onto the top tap strip
stack3 $lane(vss) [expr {[sink_y 0] + 4.25}]

# ------------------------------------------------------------------
# Mr and Mo
# ------------------------------------------------------------------
# Each stack of four is two segments of two fingers, in the rows D Mr Mo
# Mo Mr D, so that the two share a centroid. Mr's segments join on the
# right, Mo's on the left. n-tap strips run between the rows.

proc rep_y {row} { expr {$::rep(y) - $row * 11.0} }
set rep(roles) {D R O O R D}
set rep(xl) [strip $rep(x) 2 12.0 0]
set rep(xr) [strip $rep(x) 2 12.0 2]

for {set row 0} {$row < 6} {incr row} {
    set y [rep_y $row]
    place $unit(replica) $rep(x) $y
    set bar [gate_bar $rep(x) $y 2 12.0 9.0 p 1]
    tap nsd [expr {$rep(xl) - 4.5}] [expr {$y + 5.25}] [expr {$rep(xr) + 4.5}] [expr {$y + 5.75}]
    switch [lindex $rep(roles) $row] {
        D {
            rect m1 [expr {$rep(xl) - 0.115}] [expr {$y + 4.4}] [expr {$rep(xr) + 0.115}] [expr {$y + 4.935}]
            set tap [expr {$row == 0 ? $y + 5.5 : $y - 5.5}]
            vline m1 $rep(x) [expr {$y + 4.6}] $tap 0.17
        }
        R { via1_at [expr {$rep(x) - 6.0}] $bar }
        O { via1_at [expr {$rep(x) + 6.0}] $bar }
    }
}
tap nsd [expr {$rep(xl) - 4.5}] [expr {[rep_y 5] - 5.75}] [expr {$rep(xr) + 4.5}] [expr {[rep_y 5] - 5.25}]
tap nsd [expr {$rep(xl) - 4.5}] [expr {[rep_y 5] - 5.75}] [expr {$rep(xl) - 4.0}] [expr {[rep_y 0] + 5.75}]
tap nsd [expr {$rep(xr) + 4.0}] [expr {[rep_y 5] - 5.75}] [expr {$rep(xr) + 4.5}] [expr {[rep_y 0] + 5.75}]
rect nwell [expr {$rep(xl) - 5.0}] [expr {[rep_y 5] - 6.25}] [expr {$rep(xr) + 5.0}] [expr {[rep_y 0] + 6.25}]

proc rep_end {row side x} {
    set y [rep_y $row]
    set strip [expr {$side < 0 ? $::rep(xl) : $::rep(xr)}]
    jog $strip $y $x
}

# Mr: vdd, rows 1 and 4 joined on the right, rrep
rep_end 1 1 [expr {$rep(xr) + 1.0}]
rep_end 4 1 [expr {$rep(xr) + 1.0}]
via1_at [expr {$rep(xr) + 1.0}] [rep_y 1]
via1_at [expr {$rep(xr) + 1.0}] [rep_y 4]
vline m2 [expr {$rep(xr) + 1.0}] [rep_y 1] [rep_y 4] 0.17
rep_end 1 -1 [expr {$rep(xl) - 2.0}]
vline m1 [expr {$rep(xl) - 2.0}] [rep_y 1] [expr {[rep_y 1] + 5.5}] 0.17
rep_end 4 -1 [expr {$rep(xl) - 3.0}]
set rep(rrep) [list [expr {$rep(xl) - 3.0}] [rep_y 4]]

# Mo: vdd, rows 2 and 3 joined on the left, iped
rep_end 2 -1 [expr {$rep(xl) - 1.0}]
rep_end 3 -1 [expr {$rep(xl) - 1.0}]
via1_at [expr {$rep(xl) - 1.0}] [rep_y 2]
via1_at [expr {$rep(xl) - 1.0}] [rep_y 3]
vline m2 [expr {$rep(xl) - 1.0}] [rep_y 2] [rep_y 3] 0.17
rep_end 2 1 [expr {$rep(xr) + 2.0}]
vline m1 [expr {$rep(xr) + 2.0}] [rep_y 2] [expr {[rep_y 2] + 5.5}] 0.17
rep_end 3 1 [expr {$rep(xr) + 3.0}]
via1_at [expr {$rep(xr) + 3.0}] [rep_y 3]
set rep(iped) [list [expr {$rep(xr) + 3.0}] [expr {[rep_y 3] + 0.1}]]

# gate lines: Mr's on the left finger, Mo's on the right finger
set x [expr {$rep(x) - 6.0}]
vline m2 $x [expr {[rep_y 4] + 4.82}] [expr {[rep_y 1] + 4.82}] 0.17
set rep(gate_y) [expr {[rep_y 2] - 3.0}]
via2_at $x $rep(gate_y)
rect m3 [expr {$x - 0.25}] [expr {$rep(gate_y) - 0.25}] [expr {$x + 0.25}] [expr {$rep(gate_y) + 0.25}]
via3_at $x $rep(gate_y)
set x [expr {$rep(x) + 6.0}]
vline m2 $x [expr {[rep_y 3] + 4.82}] [expr {[rep_y 2] + 4.82}] 0.17
set rep(gatef_y) [expr {[rep_y 2] - 3.0}]
via2_at $x $rep(gatef_y)

# rrep across the pair on metal4 to its lane
lassign $rep(rrep) x y
stack4 $x $y
hline m4 $x $lane(rrep) $y 0.25
via3_at $lane(rrep) $y

# gate across the pair on metal4 to its lane
hline m4 [expr {$rep(x) - 6.0}] $lane(gate) $rep(gate_y) 0.25
via3_at $lane(gate) $rep(gate_y)

# n-taps on to the pair's n-well
set y [expr {[rep_y 3] + 5.5}]
rect m1 [expr {$pair(right) + 0.8}] [expr {$y - 0.19}] [expr {$rep(xl) - 4.0}] [expr {$y + 0.19}]

# ------------------------------------------------------------------
# MF and MCF
# ------------------------------------------------------------------
# MF is one row of six fingers in series, gates on vdd. MCF is eight
# units of W 50 um, each between two n-tap columns, because a strip of
# 50 um would otherwise lie more than 15 um from any n-tap. All its
# strips go to the columns (vdd), its gates to gatef along the top.

set y $filter(y)
place $unit(filter) 0.0 $y
set bar [gate_bar 0.0 $y 6 16.0 0.42 n 1]
set filter(xl) [strip 0.0 6 16.0 0]
set filter(xr) [strip 0.0 6 16.0 6]
jog $filter(xl) $y $lane(gate)
stack3 $lane(gate) $y
via1_at $lane(vdd) [expr {$bar + 0.05}]
via2_at $lane(vdd) [expr {$bar + 0.05}]
jog $filter(xr) $y $gatef(x)
stack3 $gatef(x) $y

set gatecap(px) 24.0
proc gatecap_x {k} { expr {($k - 3.5) * $::gatecap(px)} }
set y $gatecap(y)
for {set k 0} {$k < 8} {incr k} {
    set x [gatecap_x $k]
    place $unit(gatecap) $x $y
    jog [expr {$x - 10.145}] $y [expr {$x - 11.9}]
    jog [expr {$x + 10.145}] $y [expr {$x + 11.9}]
}
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {[gatecap_x 0] - 12.0 + $k * $gatecap(px)}]
    tap nsd [expr {$x - 0.25}] [expr {$y - 26.4}] [expr {$x + 0.25}] [expr {$y + 24.5}]
}
set gatecap(left)  [expr {[gatecap_x 0] - 12.25}]
set gatecap(right) [expr {[gatecap_x 7] + 12.25}]
tap nsd $gatecap(left) [expr {$y - 26.4}] $gatecap(right) [expr {$y - 25.9}]
rect nwell [expr {$gatecap(left) - 0.5}] [expr {$y - 26.9}] [expr {$gatecap(right) + 0.5}] [expr {$y + 26.2}]
rect m1 [expr {[gatecap_x 0] - 9.98}] [expr {$y + 25.205}] [expr {[gatecap_x 7] + 9.98}] [expr {$y + 25.435}]
stack3 $gatef(x) [expr {$y + 25.32}]
stack3 $lane(vdd) [expr {$y + 24.0}]

# gatef from Mo's gates down the right side to MF and MCF
vline m3 $gatef(x) [expr {$y + 25.32}] $rep(gatef_y) 0.2

# ------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------

vline m3 $lane(tail)  [expr {[pair_y 0] - 6.0}] $bias(y)
vline m3 $lane(c1)    [pair_y 0] [expr {$bias(y) + 5.0}]
vline m3 $lane(c2)    [expr {[pair_y 0] + 6.0}] [expr {$bias(y) + 6.0}]
vline m3 $lane(rrep)  [lindex $rep(rrep) 1] [expr {[pair_y 2] + 11.2}]
vline m3 $lane(ipdac) $track(bottom,ipdac) [expr {[pair_y 2] + 12.2}]
vline m3 $lane(vdd)   [expr {$gatecap(y) + 24.0}] [expr {$bias(y) - 2.75}]
vline m3 $lane(vss)   [expr {[sink_y 0] + 4.25}] [expr {$bias(y) + 1.32}]
vline m3 $lane(d1)    [sink_y 1] [expr {$bias(y) + 7.0}]
vline m3 $lane(gate)  $filter(y) [expr {$bias(y) + 8.0}]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

for {set bit 0} {$bit < 6} {incr bit} {
    port_label p$bit m1 {*}$input($bit)
}
port_label i0    m1 {*}$strap(i0)
port_label vfix  m3 {*}$strap(vfix)
port_label vdd   m3 $lane(vdd) [expr {$bias(y) - 6.0}]
port_label vss   m3 $lane(vss) [expr {$bias(y) - 6.0}]
port_label ipdac m3 $lane(ipdac) [pair_y 1]
port_label rrep  m3 $lane(rrep) [pair_y 1]
port_label ibp   m2 {*}$bias(ibp)
port_label iped  m2 {*}$rep(iped)

end_cell ped_dac
