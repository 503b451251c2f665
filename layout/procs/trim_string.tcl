# ------------------------------------------------------------------
# trim_string.tcl  trimmed res_high_po string with its tap gates
# ------------------------------------------------------------------
# A string is drawn in a frame of its own: x as in the cell, and v the
# distance from the string's aligned ends towards its gate rows, which
# lie on the side given by dir (-1 below the string, 1 above it).
#
# Segment 0 is the generator's snake of four fingers, segments 1 to 7
# single bodies, all upright, with a dummy body at each end. Every
# segment keeps exactly one contact head, as in the netlist, because a
# split segment would add 959 ohm a head and move the tap ratios.
# Taps 0, 2, 4 and 6 join on the gate side, 1, 3, 5 and 7 on the far
# side; each tap comes down on metal2 to its own transmission gate.

set trim(pitch) 3.0
set trim(fingers) 4

# The generator's snake extracts 3.77 um short of four times its l,
# which must lie on the 0.01 um grid (on 0.005 it jumps by 0.3 um)
proc trim_snake_l {length} {
    expr {round(($length + 3.77) / 4.0 * 100.0) / 100.0}
}

# distance from the aligned ends to the far side of the gate rows
proc trim_depth {wn wp} {
    expr {3.2 + $wp + 1.4 + $wn + 1.35}
}

proc trim_unit {key args} {
    global trim
    if {![info exists trim(unit,$key)]} {
        set trim(unit,$key) [unit {*}$args]
    }
    return $trim(unit,$key)
}

# ------------------------------------------------------------------
# Frame helpers
# ------------------------------------------------------------------

proc trim_y {v} {
    expr {$::trim(y0) + $::trim(dir) * $v}
}

proc trim_rect {layer x1 v1 x2 v2} {
    set a [trim_y $v1]
    set b [trim_y $v2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc trim_via {type x1 v1 x2 v2 {margin {}}} {
    set a [trim_y $v1]
    set b [trim_y $v2]
    via $type $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}] $margin
}

proc trim_tap {diffusion x1 v1 x2 v2} {
    set a [trim_y $v1]
    set b [trim_y $v2]
    tap $diffusion $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# via1 and via2 stacked on one centre, landing on metal3
proc trim_via12 {x v} {
    trim_via via1 [expr {$x - 0.13}] [expr {$v - 0.13}] [expr {$x + 0.13}] [expr {$v + 0.13}]
    trim_via via2 [expr {$x - 0.14}] [expr {$v - 0.14}] [expr {$x + 0.14}] [expr {$v + 0.14}] 0.06
}

# one upright body, its contact head on the gate side at v = 0
proc trim_body {length xc} {
    set def [trim_unit body,$length sky130_fd_pr__res_high_po_0p35 l $length nx 1 guard 0]
    place $def $xc [trim_y [expr {-($length / 2.0 + 2.08)}]]
}

# ------------------------------------------------------------------
# String and gates
# ------------------------------------------------------------------
# name      array that receives the places of the ends, gates and rails
# x0 y0     left end of the aligned segment ends
# lengths   the eight segment lengths in um, from end a
# wn wp     widths of the tap gates

proc trim_string {name x0 y0 dir lengths wn wp} {
    global trim
    upvar #0 $name s
    set trim(y0)  $y0
    set trim(dir) $dir
    set pitch $trim(pitch)

    set resistor sky130_fd_pr__res_high_po_0p35
    set snake_l [trim_snake_l [lindex $lengths 0]]
    set half [expr {($trim(fingers) - 1) * 0.415}]

    # x places: left dummy, snake, segments 1..7, right dummy
    set dummy_left [expr {$x0 + 2.0}]
    set xs [expr {$dummy_left + $pitch + $half}]
    set snake_end [expr {$xs + $half}]
    set x(0) $snake_end
    for {set k 1} {$k < 8} {incr k} {
        set x($k) [expr {$snake_end + $k * $pitch}]
    }
    set dummy_right [expr {$x(7) + $pitch}]
    for {set k 0} {$k < 8} {incr k} {
        set link($k) [expr {$snake_end + ($k + 0.5) * $pitch}]
        set centre($k) [expr {$link($k) + 0.9}]
    }

    # heights, from the aligned ends to the far end of each body
    set height(0) $snake_l
    set far_end $snake_l
    for {set k 1} {$k < 8} {incr k} {
        set height($k) [expr {[lindex $lengths $k] + 4.16}]
        set far_end [expr {max($far_end, $height($k))}]
    }

    # snake, ends towards the gates
    set def [trim_unit snake,$snake_l $resistor l $snake_l nx $trim(fingers) snake 1 guard 0]
    place $def $xs [trim_y [expr {-$snake_l / 2.0}]]
    if {$dir > 0} { upsidedown }
    foreach end [list [expr {$xs - $half}] $snake_end] {
        trim_rect viali [expr {$end - 0.095}] -2.075 [expr {$end + 0.095}] -0.085
        trim_rect m1 [expr {$end - 0.125}] -2.135 [expr {$end + 0.125}] -0.03
    }

    # single bodies and the two dummies
    for {set k 1} {$k < 8} {incr k} {
        trim_body [lindex $lengths $k] $x($k)
    }
    set dummy_length(left) [expr {$snake_l - 4.16}]
    set dummy_length(right) [lindex $lengths 7]
    trim_body $dummy_length(left) $dummy_left
    trim_body $dummy_length(right) $dummy_right

    # near links (taps 0, 2, 4, 6) and far links (1, 3, 5, 7)
    for {set k 0} {$k < 8} {incr k} {
        set m $link($k)
        if {$k % 2 == 0} {
            trim_rect m1 [expr {$x($k) - 0.125}] -0.43 [expr {$x([expr {$k + 1}]) + 0.125}] -0.03
            trim_via via1 [expr {$m - 0.13}] -0.36 [expr {$m + 0.13}] -0.10
            set top -0.23
        } else {
            if {$k < 7} {
                set other [expr {$k + 1}]
                set reach [expr {max($height($k), $height($other))}]
                set right [expr {$x($other) + 0.125}]
            } else {
                set other $k
                set reach $height($k)
                set right [expr {$m + 0.17}]
            }
            set bar [expr {-$reach + 0.03}]
            trim_rect m1 [expr {$x($k) - 0.125}] $bar $right [expr {$bar + 0.4}]
            foreach j [list $k $other] {
                trim_rect m1 [expr {$x($j) - 0.125}] $bar [expr {$x($j) + 0.125}] [expr {-$height($j) + 2.0}]
            }
            trim_via via1 [expr {$m - 0.13}] [expr {$bar + 0.07}] [expr {$m + 0.13}] [expr {$bar + 0.33}]
            set top [expr {$bar + 0.2}]
        }
        set s(tap_top,$k) $top
    }

    # end a, brought onto metal2
    set xa [expr {$xs - $half}]
    trim_via via1 [expr {$xa - 0.13}] -0.36 [expr {$xa + 0.13}] -0.10
    set s(a_x) $xa
    set s(a_y) [trim_y -0.38]

    # guard ring of p-taps; the side strips run on past the gate rows
    set left  [expr {$x0}]
    set right [expr {$dummy_right + 2.0}]
    set v_far [expr {-$far_end - 0.6}]
    trim_tap psd $left 0.6 $right 1.1
    trim_tap psd $left [expr {$v_far - 0.5}] $right $v_far

    # dummies tied to the ring at both ends
    foreach xd [list $dummy_left $dummy_right] length [list $dummy_length(left) $dummy_length(right)] {
        trim_rect m1 [expr {$xd - 0.125}] -0.1 [expr {$xd + 0.125}] 0.7
        trim_rect m1 [expr {$xd - 0.125}] [expr {-$length - 4.0}] [expr {$xd + 0.125}] [expr {$v_far - 0.1}]
    }

    # ------------------------------------------------------------------
    # Gate rows: pfets in an n-well, then nfets
    # ------------------------------------------------------------------
    set v_p0 3.2
    set v_p  [expr {$v_p0 + $wp / 2.0}]
    set v_n0 [expr {$v_p0 + $wp + 1.4}]
    set v_n  [expr {$v_n0 + $wn / 2.0}]
    set v_end [trim_depth $wn $wp]

    set well_left  [expr {$link(0) - 1.0}]
    set well_right [expr {$link(7) + 1.9}]
    trim_rect nwell $well_left 1.6 $well_right [expr {$v_p0 + $wp + 0.7}]
    trim_tap nsd [expr {$well_left + 0.2}] 1.85 [expr {$well_right - 0.2}] 2.35
    trim_tap psd $left [expr {$v_end - 0.5}] $right $v_end

    trim_tap psd $left [expr {$v_far - 0.5}] [expr {$left + 0.5}] $v_end
    trim_tap psd [expr {$right - 0.5}] [expr {$v_far - 0.5}] $right $v_end

    set pfet [trim_unit pfet,$wp sky130_fd_pr__pfet_01v8 w $wp l 0.15 nf 1 guard 0]
    set nfet [trim_unit nfet,$wn sky130_fd_pr__nfet_01v8 w $wn l 0.15 nf 1 guard 0]

    foreach row {p n} def [list $pfet $nfet] vc [list $v_p $v_n] w [list $wp $wn] {
        set v_tap [expr {$vc - $w / 4.0}]
        set v_b   [expr {$vc + $w / 4.0}]
        for {set k 0} {$k < 8} {incr k} {
            set c $centre($k)
            place $def $c [trim_y $vc]
            trim_rect m1 [expr {$link($k) - 0.17}] [expr {$v_tap - 0.17}] [expr {$c - 0.105}] [expr {$v_tap + 0.17}]
            trim_via via1 [expr {$link($k) - 0.13}] [expr {$v_tap - 0.13}] [expr {$link($k) + 0.13}] [expr {$v_tap + 0.13}]
            trim_via12 [expr {$c + 0.22}] $v_b
        }
        trim_rect m3 [expr {$link(0)}] [expr {$v_b - 0.2}] [expr {$link(7) + 2.6}] [expr {$v_b + 0.2}]
        set s(b_$row) $v_b
        set s(b_${row}_y) [trim_y $v_b]
        set s(tap_$row) $v_tap
    }

    # tap lines from the links down to the nfets
    for {set k 0} {$k < 8} {incr k} {
        trim_rect m2 [expr {$link($k) - 0.17}] $s(tap_top,$k) [expr {$link($k) + 0.17}] [expr {$s(tap_n) + 0.17}]
    }

    # common end b joins the two rows on metal3
    set xb [expr {$link(7) + 2.4}]
    trim_rect m3 [expr {$xb - 0.2}] [expr {$s(b_p) - 0.2}] [expr {$xb + 0.2}] [expr {$s(b_n) + 0.2}]
    set s(b_x) $xb
    set s(b_y) [trim_y [expr {($s(b_p) + $s(b_n)) / 2.0}]]

    # gate pads on metal2: s on the nfet's far contact, sb on the
    # pfet's near one; the other two contacts are given as well
    for {set k 0} {$k < 8} {incr k} {
        set c $centre($k)
        set s(x,$k) $c
        set v [expr {$v_n0 + $wn + 0.33}]
        trim_via via1 [expr {$c - 0.13}] [expr {$v - 0.13}] [expr {$c + 0.13}] [expr {$v + 0.13}]
        set s(s_y,$k) [trim_y [expr {$v + 0.15}]]
        set s(s_via,$k) [trim_y $v]
        set v [expr {$v_p0 - 0.375}]
        trim_via via1 [expr {$c - 0.13}] [expr {$v - 0.13}] [expr {$c + 0.13}] [expr {$v + 0.13}]
        set s(sb_y,$k) [trim_y [expr {$v - 0.15}]]
        trim_rect m1 [expr {$c - 0.17}] [expr {$v_p0 + $wp + 0.205}] [expr {$c + 0.17}] [expr {$v_p0 + $wp + 0.545}]
        trim_rect m1 [expr {$c - 0.17}] [expr {$v_n0 - 0.5}] [expr {$c + 0.17}] [expr {$v_n0 - 0.16}]
    }
    set s(sb_far) [trim_y [expr {$v_p0 + $wp + 0.375}]]
    set s(s_near) [trim_y [expr {$v_n0 - 0.33}]]

    # rails and outline; the labels sit on the bare metal1 beside the
    # contacts
    set s(vdd_x) [expr {$well_left + 1.0}]
    set s(vdd_y) [trim_y 1.94]
    set s(vss_x) [expr {$left + 0.09}]
    set s(vss_y) [trim_y 0.85]
    set s(rail_y)    [trim_y 2.1]
    set s(rail_left) [expr {$well_left + 0.26}]
    set s(link0) $link(0)
    set s(left)  $left
    set s(right) $right
    set s(far)   [trim_y [expr {$v_far - 0.5}]]
    set s(far_strip) [trim_y [expr {$v_far - 0.25}]]
    set s(end)   [trim_y $v_end]
}
