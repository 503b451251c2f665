# ------------------------------------------------------------------
# bias.tcl  drawn layout of the beta-multiplier bias cell
# ------------------------------------------------------------------

source layout/lib.tcl
begin_cell bias

# ------------------------------------------------------------------
# Device units
# ------------------------------------------------------------------
# Every MOS is one generated device. Upper devices of a row pair have
# their gate contact on top, lower devices at the bottom, so that the
# two rows face each other with their source and drain stripes.

proc device {kind w l face} {
    global devices
    set key $kind,$w,$l,$face
    if {![info exists devices($key)]} {
        set contacts [expr {$face eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set devices($key) [unit sky130_fd_pr__${kind}_01v8 w $w l $l nf 1 guard 0 {*}$contacts]
    }
    return $devices($key)
}

# diffusion offset of the generator's origin, and gate contact gap
proc offset {kind} { expr {$kind eq "pfet" ? 0.18 : 0.155} }
proc gap {kind}    { expr {$kind eq "pfet" ? 0.205 : 0.16} }
proc stripe {l}    { expr {$l / 2.0 + 0.145} }
proc gate_half {l} { expr {$l / 2.0 - 0.02} }

# an upper device with its diffusion from y up, a lower one from y down
proc upper {kind w l x y} {
    place [device $kind $w $l up] $x [expr {$y + $w / 2.0 + [offset $kind]}]
}
proc lower {kind w l x y} {
    place [device $kind $w $l down] $x [expr {$y - $w / 2.0 - [offset $kind]}]
}

# via1 on a source or drain stripe
proc stripe_via {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# join the facing stripes of two neighbours (centres x1 < x2)
proc bridge {l x1 x2 low high} {
    set s [stripe $l]
    rect m1 [expr {$x1 + $s - 0.115}] $low [expr {$x2 - $s + 0.115}] $high
}

# tie a gate contact to both stripes of its device
proc tie_gate {kind w l x y side} {
    set g [gap $kind]
    if {$side eq "up"} {
        set low  [expr {$y + $w - 0.3}]
        set high [expr {$y + $w + $g + 0.23}]
    } else {
        set low  [expr {$y - $w - $g - 0.23}]
        set high [expr {$y - $w + 0.3}]
    }
    foreach sign {-1 1} {
        set edge  [expr {$x + $sign * ($l / 2.0 + 0.26)}]
        set inner [expr {$x + $sign * ($l / 2.0 - 0.02)}]
        rect m1 [expr {min($edge, $inner)}] $low [expr {max($edge, $inner)}] $high
    }
}

# via from a gate line to metal2 at x, the pad kept off the diffusion
proc gate_via {x low side} {
    if {$side eq "up"} {
        set y1 $low
    } else {
        set y1 [expr {$low + 0.23 - 0.34}]
    }
    rect m1 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] [expr {$y1 + 0.34}]
    via via1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.30}]
    return [expr {$y1 + 0.17}]
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Spines on metal3 down the left side, the PMOS block above the NMOS
# blocks, R1 right of the core rows. Columns of L 12 units are 13.2 um
# apart.

set spine(vdd)   1.0
set spine(vss)   3.0
set spine(pbias) 5.0
set spine(nbias) 7.0
set spine(kside) 157.5
set spine(p2mid) 159.5
set edge(left)   0.2

set pitch 13.2
proc column {c} { expr {15.8 + $c * $::pitch} }
set array(left)  9.0
set array(right) [expr {[column 10] + 7.0}]
set edge(right)  [expr {[column 11] + 9.0}]

foreach net {vdd vss pbias nbias kside p2mid} {
    set reach($net,low)  1e9
    set reach($net,high) -1e9
}
proc reach {net y} {
    set ::reach($net,low)  [expr {min($::reach($net,low), $y - 0.5)}]
    set ::reach($net,high) [expr {max($::reach($net,high), $y + 0.5)}]
}

# metal2 from x to a spine, with via2 on it
proc to_spine {net x y {half 0.25}} {
    set s $::spine($net)
    rect m2 [expr {min($x, $s) - 0.3}] [expr {$y - $half}] [expr {max($x, $s) + 0.3}] [expr {$y + $half}]
    via via2 [expr {$s - 0.15}] [expr {$y - 0.15}] [expr {$s + 0.15}] [expr {$y + 0.15}]
    reach $net $y
}

# metal1 from x to a spine, with via1 and via2 on it
proc m1_to_spine {net x y {half 0.25}} {
    set s $::spine($net)
    rect m1 [expr {min($x, $s) - 0.3}] [expr {$y - $half}] [expr {max($x, $s) + 0.3}] [expr {$y + $half}]
    via via1 [expr {$s - 0.13}] [expr {$y - 0.13}] [expr {$s + 0.13}] [expr {$y + 0.13}]
    via via2 [expr {$s - 0.15}] [expr {$y - 0.15}] [expr {$s + 0.15}] [expr {$y + 0.15}]
    reach $net $y
}

# metal2 from x to the left or right edge, where the port is labelled
proc to_port {net x y side {half 0.25}} {
    if {$side eq "left"} {
        rect m2 $::edge(left) [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
        port_label $net m2 [expr {$::edge(left) + 0.3}] $y
    } else {
        rect m2 [expr {$x - 0.3}] [expr {$y - $half}] $::edge(right) [expr {$y + $half}]
        port_label $net m2 [expr {$::edge(right) - 0.3}] $y
    }
}

# a tap strip across the blocks, tied to its spine on metal1
proc tap_strip {diffusion net x1 x2 y} {
    tap $diffusion $x1 $y $x2 [expr {$y + 0.5}]
    m1_to_spine $net $x1 [expr {$y + 0.25}] 0.19
}

# ------------------------------------------------------------------
# Row pairs
# ------------------------------------------------------------------
# A row pair is a row of upper (A) devices over a row of lower (B)
# devices. Each column gives the widths of its two devices and the
# nets of their stripes (al ar bl br). mid joins the right stripes
# across the junction. Nets leave on metal2 tracks over the A or B
# diffusion. A dummy column has every terminal tied to the tie net.
# The gates of each row meet on a common metal1 line; it returns the
# span and bottom of each line.

proc stack {c wa wb al mid bl} {
    dict create x [column $c] wa $wa wb $wb al $al ar $mid mid $mid bl $bl
}
proc dummy {c wa {wb {}}} {
    if {$wb eq {}} { set wb $wa }
    dict create x [column $c] wa $wa wb $wb dummy 1
}

proc track_a {yj junction t {base 0.7}} { expr {$yj + $junction / 2.0 + $base + 1.2 * $t} }
proc track_b {yj junction t {base 0.7}} { expr {$yj - $junction / 2.0 - $base - 1.2 * $t} }

proc row_pair {kind l yj junction columns tracks_a tracks_b tie} {
    set ya [expr {$yj + $junction / 2.0}]
    set yb [expr {$yj - $junction / 2.0}]
    set s  [stripe $l]
    set used {}
    set top(a) 0
    set top(b) 0
    set gates(a) {}
    set gates(b) {}

    foreach col $columns {
        set x  [dict get $col x]
        set wa [dict get $col wa]
        set wb [dict get $col wb]
        if {$wa > 0} { upper $kind $wa $l $x $ya }
        if {$wb > 0} { lower $kind $wb $l $x $yb }

        if {[dict exists $col dummy]} {
            if {$wa > 0} { tie_gate $kind $wa $l $x $ya up }
            if {$wb > 0} { tie_gate $kind $wb $l $x $yb down }
            if {$wa > 0 && $wb > 0} {
                foreach sign {-1 1} {
                    set xs [expr {$x + $sign * $s}]
                    rect m1 [expr {$xs - 0.115}] [expr {$yb - 0.3}] [expr {$xs + 0.115}] [expr {$ya + 0.3}]
                }
            }
            if {[dict exists $tracks_b $tie] && $wb > 0} {
                set y [dict get $tracks_b $tie]
            } elseif {[dict exists $tracks_a $tie]} {
                set y [dict get $tracks_a $tie]
            } else {
                continue
            }
            stripe_via [expr {$x - $s}] $y
            lappend used $tie [expr {$x - $s}] $y
            continue
        }

        if {[dict exists $col mid] && $wa > 0 && $wb > 0} {
            rect m1 [expr {$x + $s - 0.115}] [expr {$yb - 0.3}] [expr {$x + $s + 0.115}] [expr {$ya + 0.3}]
        }
        foreach {key sign tracks} [list al -1 $tracks_a ar 1 $tracks_a bl -1 $tracks_b br 1 $tracks_b] {
            if {![dict exists $col $key]} { continue }
            set net [dict get $col $key]
            # a joined middle may leave over either row
            if {$key eq "ar" && [dict exists $col mid] && ![dict exists $tracks $net]} {
                set tracks $tracks_b
            }
            if {![dict exists $tracks $net]} { continue }
            set y [dict get $tracks $net]
            set xs [expr {$x + $sign * $s}]
            stripe_via $xs $y
            lappend used $net $xs $y
        }
        foreach row {a b} w [list $wa $wb] {
            if {$w > 0} {
                set top($row) [expr {max($top($row), $w)}]
                lappend gates($row) $x $w
            }
        }
    }

    # tracks, each over the span of its vias
    set spans [dict create]
    foreach {net x y} $used {
        set key $net,$y
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] x1 x2
            dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    dict for {key span} $spans {
        lassign [split $key ,] net y
        lassign $span x1 x2
        rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x2 + 0.3}] [expr {$y + 0.25}]
    }

    # common gate lines, each lower gate contact filled up to its line
    set g [gap $kind]
    set h [gate_half $l]
    set lines {}
    foreach row {a b} {
        if {$gates($row) eq {}} {
            lappend lines {} {}
            continue
        }
        set xs [lmap {x w} $gates($row) {set x}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $h}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $h}]
        if {$row eq "a"} {
            set low [expr {$ya + $top(a) + $g}]
            rect m1 $x1 $low $x2 [expr {$low + 0.23}]
            foreach {x w} $gates(a) {
                rect m1 [expr {$x - $h}] [expr {$ya + $w + $g}] [expr {$x + $h}] [expr {$low + 0.23}]
            }
        } else {
            set low [expr {$yb - $top(b) - $g - 0.23}]
            rect m1 $x1 $low $x2 [expr {$low + 0.23}]
            foreach {x w} $gates(b) {
                rect m1 [expr {$x - $h}] $low [expr {$x + $h}] [expr {$yb - $w - $g}]
            }
        }
        lappend lines [list $x1 $x2] $low
    }
    return $lines
}

# both gate lines of a row pair to a spine, from their left ends
proc gates_to_spine {net lines {half 0.17}} {
    lassign $lines span_a low_a span_b low_b
    foreach span [list $span_a $span_b] low [list $low_a $low_b] side {up down} {
        if {$span eq {}} { continue }
        set x [expr {[lindex $span 0] + 0.5}]
        to_spine $net $x [gate_via $x $low $side] $half
    }
}

# ------------------------------------------------------------------
# NMOS core mirror
# ------------------------------------------------------------------
# MN3 and MN4, four W 20 devices each, common-centroid in two rows:
# 3A 4A 4B 3B over 4C 3C 3D 4D, with a dummy at each end. A substrate
# tap and the two cross-row lines (n4_m2, n3_m2) run in the junction.

set s [stripe 12]
set y0 0.5
tap_strip psd vss $array(left) $edge(right) $y0

set core(junction) 3.0
set core(yj) [expr {$y0 + 0.5 + 0.45 + 0.39 + 20.0 + $core(junction) / 2.0}]
set core(ya) [expr {$core(yj) + 1.5}]
set core(yb) [expr {$core(yj) - 1.5}]
set ta [dict create \
    nbias  [track_a $core(yj) 3.0 0 1.2] \
    pbias  [track_a $core(yj) 3.0 1 1.2] \
    n3_mid [track_a $core(yj) 3.0 2 1.2]]
set tb [dict create \
    vss    [track_b $core(yj) 3.0 0 1.2] \
    n4_m3  [track_b $core(yj) 3.0 1 1.2]]
set cols [list \
    [dummy 0 20] \
    [dict create x [column 1] wa 20 wb 20 al nbias ar n3_mid br n4_m3] \
    [dict create x [column 2] wa 20 wb 20 al pbias] \
    [dict create x [column 3] wa 20 wb 20 br vss] \
    [dict create x [column 4] wa 20 wb 20 al n3_mid bl n4_m3 br vss] \
    [dummy 5 20]]
set core(gates) [row_pair nfet 12 $core(yj) $core(junction) $cols $ta $tb vss]

# n4_mid and n3_m3 join neighbours directly
bridge 12 [column 2] [column 3] $core(ya) [expr {$core(ya) + 20.0}]
bridge 12 [column 2] [column 3] [expr {$core(yb) - 20.0}] $core(yb)

# junction: tap, n4_m2 above it, n3_m2 below it
tap psd [expr {[column 0] - 6.0}] [expr {$core(yj) - 0.25}] [expr {[column 5] + 6.35}] [expr {$core(yj) + 0.25}]
m1_to_spine vss [expr {[column 0] - 6.0}] $core(yj) 0.19
set line(n4_m2) [expr {$core(yj) + 0.85}]
set line(n3_m2) [expr {$core(yj) - 0.85}]
foreach {net xa xb} [list \
        n4_m2 [expr {[column 3] + $s}] [expr {[column 1] - $s}] \
        n3_m2 [expr {[column 4] + $s}] [expr {[column 2] - $s}]] {
    set y $line($net)
    stripe_via $xa [expr {$core(ya) + 0.3}]
    stripe_via $xb [expr {$core(yb) - 0.3}]
    rect m2 [expr {$xa - 0.17}] [expr {$y - 0.2}] [expr {$xa + 0.17}] [expr {$core(ya) + 0.47}]
    rect m2 [expr {$xb - 0.17}] [expr {$core(yb) - 0.47}] [expr {$xb + 0.17}] [expr {$y + 0.2}]
    rect m2 [expr {min($xa, $xb) - 0.17}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.17}] [expr {$y + 0.2}]
}

to_spine nbias [expr {[column 1] - $s}] [dict get $ta nbias]
to_spine pbias [expr {[column 2] - $s}] [dict get $ta pbias]
to_spine vss   [expr {[column 0] - $s}] [dict get $tb vss]
gates_to_spine nbias $core(gates)

set core(top) [expr {$core(ya) + 20.0 + 0.39}]
set y1 [expr {$core(top) + 0.45}]
tap_strip psd vss $array(left) $edge(right) $y1

# ------------------------------------------------------------------
# NMOS outputs
# ------------------------------------------------------------------
# MNCSA (two stacks), MNOTA and MNSH right of the core, their lower
# gate line level with the core's. The outputs leave to the right edge.

set out(junction) 1.0
set out(yb) [expr {$core(yb) - 20.0 + 8.696}]
set out(yj) [expr {$out(yb) + 0.5}]
set ta [dict create \
    ibp_csa     [track_a $out(yj) 1.0 0] \
    ibp_otap    [track_a $out(yj) 1.0 1] \
    ibp_sh      [track_a $out(yj) 1.0 2] \
    ibp_csa_mid [track_a $out(yj) 1.0 3]]
set tb [dict create vss [track_b $out(yj) 1.0 0]]
set cols [list \
    [dummy 6 8.696] \
    [stack 7  8.696 8.696 ibp_csa  ibp_csa_mid  vss] \
    [stack 8  8.696 8.696 ibp_csa  ibp_csa_mid  vss] \
    [stack 9  8.694 8.694 ibp_otap ibp_otap_mid vss] \
    [stack 10 8.694 8.694 ibp_sh   ibp_sh_mid   vss] \
    [dummy 11 8.694]]
set out(gates) [row_pair nfet 12 $out(yj) $out(junction) $cols $ta $tb vss]
lassign $out(gates) span_a low_a span_b low_b

foreach net {ibp_csa ibp_otap ibp_sh} c {8 9 10} {
    to_port $net [expr {[column $c] - $s}] [dict get $ta $net] right
}
to_spine vss [expr {[column 6] - $s}] [dict get $tb vss]

# the lower gate line joins the core's on metal2; the upper one comes
# down to it on metal3 past the right dummy
set x [expr {[lindex $span_b 0] + 0.5}]
set y [gate_via $x $low_b down]
rect m2 [expr {[lindex [lindex $core(gates) 2] 0] + 0.2}] [expr {$y - 0.17}] [expr {$x + 0.3}] [expr {$y + 0.17}]
set strap [expr {[column 11] + 7.0}]
foreach span [list $span_a $span_b] low [list $low_a $low_b] side {up down} {
    set x [expr {[lindex $span 1] - 0.5}]
    set y [gate_via $x $low $side]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.17}] [expr {$strap + 0.3}] [expr {$y + 0.17}]
    via via2 [expr {$strap - 0.15}] [expr {$y - 0.15}] [expr {$strap + 0.15}] [expr {$y + 0.15}]
    lappend strap_ys $y
}
rect m3 [expr {$strap - 0.3}] [expr {[lindex $strap_ys 1] - 0.3}] [expr {$strap + 0.3}] [expr {[lindex $strap_ys 0] + 0.3}]

set out(top) [expr {$out(yj) + 0.5 + 8.696 + 0.39}]
set y2 [expr {$out(top) + 0.45}]
tap psd [expr {[column 6] - 6.6}] $y2 [expr {[column 11] + 6.6}] [expr {$y2 + 0.5}]
rect m1 [expr {[column 6] - 7.0}] $y2 [expr {[column 6] - 6.4}] [expr {$y1 + 0.3}]

# ------------------------------------------------------------------
# MNPED chain and start-up devices
# ------------------------------------------------------------------
# The four MNPED units in a row under the top tap strip, joined end to
# end. MS and MSD sit above the outputs, under MSU of the PMOS block.

set ped(w)  1.1
set ped(yb) [expr {$y1 - 0.45}]
foreach c {6 7 8 9 10 11} {
    lower nfet $ped(w) 12 [column $c] $ped(yb)
}
set ped(low) [expr {$ped(yb) - $ped(w)}]
foreach c {6 7 8 9 10} {
    if {$c == 6} { continue }
    bridge 12 [column $c] [column [expr {$c + 1}]] $ped(low) $ped(yb)
}
foreach c {6 11} {
    tie_gate nfet $ped(w) 12 [column $c] $ped(yb) down
    rect m1 [expr {[column $c] - $s - 0.115}] $ped(low) [expr {[column $c] - $s + 0.115}] [expr {$y1 + 0.2}]
}
rect m1 [expr {[column 10] + $s - 0.115}] $ped(low) [expr {[column 10] + $s + 0.115}] [expr {$y1 + 0.2}]

# gate line, to nbias over the core block
set g [gap nfet]
set h [gate_half 12]
set ped(gate) [expr {$ped(low) - $g - 0.23}]
rect m1 [expr {[column 7] - $h}] $ped(gate) [expr {[column 10] + $h}] [expr {$ped(gate) + 0.23}]
set x [expr {[column 7] - $h + 0.5}]
to_spine nbias $x [gate_via $x $ped(gate) down] 0.17

# ibp_ped from the first unit to the right edge
set y [expr {$ped(low) + $ped(w) / 2.0}]
stripe_via [expr {[column 7] - $s}] $y
to_port ibp_ped [expr {[column 7] - $s}] $y right 0.17

# MSD and MS: sources down to the tap under them
set st(ms)  [expr {[column 9] + 2.4}]
set st(msd) [expr {[column 9] - 3.6}]
set st(y)   [expr {$y2 + 0.5 + 0.45}]
upper nfet 0.42 1 $st(ms) $st(y)
upper nfet 1 1 $st(msd) $st(y)
foreach x [list $st(ms) $st(msd)] {
    rect m1 [expr {$x - 0.76}] [expr {$y2 + 0.2}] [expr {$x - 0.53}] $st(y)
}

# pbias from the MS drain, up and over the core block
set x [expr {$st(ms) + 0.645}]
set y [expr {$st(y) + 0.21}]
stripe_via $x $y
set ms(pbias) [expr {$core(ya) + 10.0}]
rect m2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$ms(pbias) + 0.17}]
to_spine pbias $x $ms(pbias) 0.17

# nbias on the MSD gate, down to the outputs' upper gate line
set x $st(msd)
set y [gate_via $x [expr {$st(y) + 1.0 + 0.16}] up]
set y_out [gate_via $x $low_a up]
rect m2 [expr {$x - 0.17}] [expr {$y_out - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
set st(nbias) $x

# start: MSD drain and MS gate on metal2, a metal3 riser to MSU
set st(riser) [expr {$st(msd) + 2.7}]
set x [expr {$st(msd) + 0.645}]
stripe_via $x [expr {$st(y) + 0.5}]
rect m2 [expr {$x - 0.17}] [expr {$st(y) + 0.33}] [expr {$st(riser) + 0.3}] [expr {$st(y) + 0.67}]
set y [gate_via $st(ms) [expr {$st(y) + 0.42 + 0.16}] up]
rect m2 [expr {$st(riser) - 0.3}] [expr {$y - 0.17}] [expr {$st(ms) + 0.17}] [expr {$y + 0.17}]
via via2 [expr {$st(riser) - 0.15}] [expr {$st(y) + 0.35}] [expr {$st(riser) + 0.15}] [expr {$st(y) + 0.65}]

# ------------------------------------------------------------------
# PMOS block
# ------------------------------------------------------------------
# One n-well on vdd. From the bottom: the MPDAC chain with MSU, the
# MCSA row, the four core rows and the row of smaller outputs. An
# n-tap strip runs between row pairs.

set p0 [expr {$y1 + 1.3}]
set tap_y [list $p0]
set gl(h) [gap pfet]

# B gate line bottom to junction, junction to the next B gate line
proc junction_above {cursor wb} { expr {$cursor + 0.23 + $::gl(h) + $wb + 0.5} }
proc next_cursor {yj wa} {
    set tap [expr {$yj + 0.5 + $wa + $::gl(h) + 0.23 + 0.45}]
    lappend ::tap_y $tap
    expr {$tap + 0.5 + 0.45}
}
set cursor [expr {$p0 + 0.5 + 0.45}]
set s [stripe 12]

# MPDAC: 7 units left to right in the upper row, down at column 7 and
# 6 units back in the lower row; ipdac leaves from column 2
set w 0.42
set dac(yj) [junction_above $cursor $w]
set cols [list [dummy 0 $w] [dict create x [column 1] wa $w wb 0]]
for {set c 2} {$c <= 6} {incr c} {
    lappend cols [dict create x [column $c] wa $w wb $w]
}
lappend cols [dict create x [column 7] wa $w wb $w mid 1] [dummy 8 $w]
set dac(gates) [row_pair pfet 12 $dac(yj) 1.0 $cols {} {} vdd]
set ya [expr {$dac(yj) + 0.5}]
set yb [expr {$dac(yj) - 0.5}]
for {set c 0} {$c < 7} {incr c} {
    bridge 12 [column $c] [column [expr {$c + 1}]] $ya [expr {$ya + $w}]
    if {$c >= 2} {
        bridge 12 [column $c] [column [expr {$c + 1}]] [expr {$yb - $w}] $yb
    }
}
m1_to_spine vdd [expr {[column 0] - $s}] [expr {$ya + $w / 2.0}] 0.17
gates_to_spine pbias $dac(gates)
stripe_via [expr {[column 2] - $s}] [expr {$yb - 0.21}]
to_port ipdac [expr {[column 2] - $s}] [expr {$yb - 0.21}] left 0.17

# MSU in the lower row right of the chain: source to the dummy and up
# to the n-tap, gate to nbias and drain to start on the risers
set msu(x) [column 9]
set msu(s) 5.145
lower pfet 0.42 10 $msu(x) $yb
rect m1 [expr {[column 8] + $s - 0.115}] [expr {$yb - $w}] [expr {$msu(x) - $msu(s) + 0.115}] $yb
set dac(top) [next_cursor $dac(yj) $w]
rect m1 [expr {$msu(x) - $msu(s) - 0.115}] [expr {$yb - $w}] [expr {$msu(x) - $msu(s) + 0.115}] [expr {[lindex $tap_y end] + 0.2}]

set x [expr {$msu(x) + $msu(s)}]
stripe_via $x [expr {$yb - 0.21}]
rect m2 [expr {$st(riser) - 0.3}] [expr {$yb - 0.38}] [expr {$x + 0.17}] [expr {$yb - 0.04}]
via via2 [expr {$st(riser) - 0.15}] [expr {$yb - 0.36}] [expr {$st(riser) + 0.15}] [expr {$yb - 0.06}]
rect m3 [expr {$st(riser) - 0.3}] [expr {$st(y) + 0.2}] [expr {$st(riser) + 0.3}] [expr {$yb + 0.1}]

set nriser [expr {$st(nbias) - 2.0}]
set low [expr {$yb - $w - $gl(h) - 0.23}]
set x [expr {$msu(x) - 4.5}]
set y [gate_via $x $low down]
rect m2 [expr {$nriser - 0.3}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
via via2 [expr {$nriser - 0.15}] [expr {$y - 0.15}] [expr {$nriser + 0.15}] [expr {$y + 0.15}]
set y_msd [expr {$st(y) + 1.16 + 0.17}]
rect m3 [expr {$nriser - 0.3}] [expr {$y_msd - 0.3}] [expr {$nriser + 0.3}] [expr {$y + 0.3}]
via via2 [expr {$nriser - 0.15}] [expr {$y_msd - 0.15}] [expr {$nriser + 0.15}] [expr {$y_msd + 0.15}]
rect m2 [expr {$nriser - 0.3}] [expr {$y_msd - 0.17}] [expr {$st(nbias) + 0.17}] [expr {$y_msd + 0.17}]

set cursor $dac(top)

# MCSA: seven stacks of W 9.54 with two dummies at each end
set w 9.54
set yj [junction_above $cursor $w]
set ta [dict create vdd [track_a $yj 1.0 0] ibn_csa_mid [track_a $yj 1.0 1]]
set tb [dict create ibn_csa [track_b $yj 1.0 0]]
set cols [list [dummy 0 $w] [dummy 1 $w]]
for {set c 2} {$c <= 8} {incr c} {
    lappend cols [stack $c $w $w vdd ibn_csa_mid ibn_csa]
}
lappend cols [dummy 9 $w] [dummy 10 $w]
gates_to_spine pbias [row_pair pfet 12 $yj 1.0 $cols $ta $tb vdd]
to_spine vdd [expr {[column 0] - $s}] [dict get $ta vdd]
to_port ibn_csa [expr {[column 2] - $s}] [dict get $tb ibn_csa] left
set cursor [next_cursor $yj $w]

# core rows: MP2 everywhere but columns 4 and 6 of the two middle rows,
# which hold the four MP1 stacks about the centre of the 4 x 9 array
set w 9.0
foreach rp {4 3 2 1} {
    set yj [junction_above $cursor $w]
    set core_yj($rp) $yj
    set ta [dict create vdd [track_a $yj 1.0 0] kside [track_a $yj 1.0 1] p1_mid [track_a $yj 1.0 2]]
    set tb [dict create p2_mid [track_b $yj 1.0 0] nbias [track_b $yj 1.0 1] pbias [track_b $yj 1.0 2]]
    set cols [list [dummy 0 $w]]
    for {set c 1} {$c <= 9} {incr c} {
        if {($rp == 2 || $rp == 3) && ($c == 4 || $c == 6)} {
            lappend cols [stack $c $w $w vdd p1_mid pbias]
        } else {
            lappend cols [stack $c $w $w kside p2_mid nbias]
        }
    }
    lappend cols [dummy 10 $w]
    gates_to_spine pbias [row_pair pfet 12 $yj 1.0 $cols $ta $tb vdd]
    to_spine vdd   [expr {[column 0] - $s}] [dict get $ta vdd]
    to_spine kside [expr {[column 9] - $s}] [dict get $ta kside]
    to_spine p2mid [expr {[column 9] + $s}] [dict get $tb p2_mid]
    to_spine nbias [expr {[column 1] - $s}] [dict get $tb nbias]
    if {$rp == 2 || $rp == 3} {
        to_spine pbias [expr {[column 4] - $s}] [dict get $tb pbias]
        set p1_track($rp) [dict get $ta p1_mid]
    }
    set cursor [next_cursor $yj $w]
}

# p1_mid of the two middle rows joined on metal3
set x [column 5]
foreach rp {2 3} {
    via via2 [expr {$x - 0.15}] [expr {$p1_track($rp) - 0.15}] [expr {$x + 0.15}] [expr {$p1_track($rp) + 0.15}]
}
rect m3 [expr {$x - 0.3}] [expr {$p1_track(3) - 0.3}] [expr {$x + 0.3}] [expr {$p1_track(2) + 0.3}]

# smaller outputs: MOTA x4, MINJ, and the MPED chain in two columns
# (upper MPEDA over MPEDB, then MPEDD over MPEDC)
set yj [junction_above $cursor 8.032]
set ta [dict create vdd [track_a $yj 1.0 0] ibn_otan_mid [track_a $yj 1.0 1] iped [track_a $yj 1.0 2]]
set tb [dict create ibn_otan [track_b $yj 1.0 0] ibn_inj [track_b $yj 1.0 1] iped_m2 [track_b $yj 1.0 2]]
set cols [list [dummy 0 7.836] [dummy 1 7.836]]
for {set c 2} {$c <= 5} {incr c} {
    lappend cols [stack $c 7.836 7.836 vdd ibn_otan_mid ibn_otan]
}
lappend cols [stack 6 6.186 6.186 vdd ibn_inj_mid ibn_inj]
lappend cols [stack 7 8.032 8.032 vdd iped_mid iped_m2]
lappend cols [stack 8 8.032 8.032 iped iped_m3 iped_m2]
lappend cols [dummy 9 7.836] [dummy 10 7.836]
gates_to_spine pbias [row_pair pfet 12 $yj 1.0 $cols $ta $tb vdd]
to_spine vdd [expr {[column 0] - $s}] [dict get $ta vdd]
to_port iped     [expr {[column 8] - $s}] [dict get $ta iped] left
to_port ibn_otan [expr {[column 2] - $s}] [dict get $tb ibn_otan] left
to_port ibn_inj  [expr {[column 6] - $s}] [dict get $tb ibn_inj] left
set cursor [next_cursor $yj 8.032]

# n-taps and the well
foreach y $tap_y {
    tap_strip nsd vdd $array(left) $array(right) $y
}
set top [expr {[lindex $tap_y end] + 0.5}]
rect nwell 8.2 [expr {$p0 - 0.4}] [expr {$array(right) + 0.6}] [expr {$top + 0.4}]

# ------------------------------------------------------------------
# R1
# ------------------------------------------------------------------
# Twelve series segments of W 4 and L 95 from the kit's generator, in
# its own substrate guard ring beside the core rows. Both ends are at
# the top: kside to its spine, vdd to the top n-tap strip.

set r(nx) 12
set r(x)  [expr {$spine(p2mid) + 3.0 + 26.5}]
set r(y)  [expr {($core_yj(4) + $core_yj(1)) / 2.0}]
place [unit sky130_fd_pr__res_generic_nd w 4 l 95 nx $r(nx) viagl 90 viagr 90 viagt 100 viagb 100] $r(x) $r(y)
proc r_x {k} { expr {$::r(x) + ($k - ($::r(nx) - 1) / 2.0) * 4.3} }
set pad(top) [expr {$r(y) + 47.77}]
set pad(bot) [expr {$r(y) - 47.77}]
for {set k 0} {$k < $r(nx) - 1} {incr k} {
    set y [expr {$k % 2 == 0 ? $pad(bot) : $pad(top)}]
    rect m1 [expr {[r_x $k] - 2.0}] [expr {$y - 0.2}] [expr {[r_x [expr {$k + 1}]] + 2.0}] [expr {$y + 0.2}]
}

# kside end, over the ring to the kside track of the top core row
set x [r_x 0]
stripe_via $x $pad(top)
set ky [track_a $core_yj(1) 1.0 1]
rect m2 [expr {$x - 0.17}] [expr {$pad(top) - 0.17}] [expr {$x + 0.17}] [expr {$ky + 0.25}]
to_spine kside $x $ky

# vdd end, up to the top n-tap strip
set x [r_x [expr {$r(nx) - 1}]]
stripe_via $x $pad(top)
set ty [expr {[lindex $tap_y end] + 0.25}]
rect m2 [expr {$x - 0.17}] [expr {$pad(top) - 0.17}] [expr {$x + 0.17}] [expr {$ty + 0.17}]
rect m1 [expr {$array(right) - 1.0}] [expr {$ty - 0.19}] [expr {$x + 0.17}] [expr {$ty + 0.19}]
stripe_via $x $ty

# ring to the NMOS top tap strip
set x [expr {$r(x) - 23.0}]
rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$r(y) - 48.3}]

# ------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------

foreach net {vdd vss pbias nbias kside p2mid} {
    set x $spine($net)
    rect m3 [expr {$x - 0.5}] $reach($net,low) [expr {$x + 0.5}] $reach($net,high)
}
port_label vdd m3 $spine(vdd) [expr {$p0 + 10.0}]
port_label vss m3 $spine(vss) [expr {$y0 + 10.0}]

# inner nets that the start-up benches probe
foreach net {pbias nbias} {
    port_label $net m3 $spine($net) [expr {($reach($net,low) + $reach($net,high)) / 2.0}]
}

end_cell bias
