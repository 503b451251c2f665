# ------------------------------------------------------------------
# ota.tcl  device rows, taps and routing of the analog leaves
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Rows of single-finger units
# ------------------------------------------------------------------
# A row is a string of letters, one a unit, placed at a pitch from x0
# with the gates up. nets gives each letter its {left right gate}
# nets and D is a dummy, tied whole to the rail. A source on the rail
# runs straight down to the ring's lower strip on metal1. Every other
# source or drain net has a metal2 band across the row, given in bands
# as {low high} from the row's y, and each gate net a level in gates:
# 0 runs over the gate pads, 1 and 2 above them on metal1 risers.
# The ring of taps around the row is drawn with it.
# Under L 1 um the gate vias are lifted 0.35 um off the pads and the
# stripe vias grow their metal1 only along the stripe, because metal1
# grown all round would come within 0.14 um of the next stripe.

proc mos_row {name def type w l x0 y pitch order nets bands gates} {
    upvar #0 row row

    # unit geometry of the kit's generator, gate contact on top
    set offset [dict get {p 0.18 n 0.155} $type]
    set padgap [dict get {p 0.205 n 0.16} $type]
    set low  [expr {-$w / 2.0 - $offset}]
    set high [expr {$w / 2.0 - $offset}]
    set pad  [expr {$high + $padgap + 0.115}]
    set half [expr {$l / 2.0}]
    set stripe [expr {$half + 0.145}]
    set count [string length $order]
    set lift   [expr {$l < 1.0 ? 0.35 : 0.0}]
    set margin [expr {$l < 1.0 ? 0.0 : 0.04}]
    set levels 0
    dict for {net level} $gates { set levels [expr {max($levels, $level)}] }

    # ring: inner edges 0.6 from the diffusion and the top gate band
    set x1 [expr {$x0 - $half - 0.29 - 0.6}]
    set x2 [expr {$x0 + ($count - 1) * $pitch + $half + 0.29 + 0.6}]
    set y1 [expr {$y + $low - 0.6}]
    set y2 [expr {$y + $pad + $lift + 0.7 * $levels + 0.19 + 0.6}]
    set rail [expr {$y1 - 0.25}]
    ring [dict get {p nsd n psd} $type] $x1 $y1 $x2 $y2

    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        place $def $x $y
        set letter [string index $order $k]
        if {$letter eq "D"} {
            rect m1 [expr {$x - $stripe - 0.115}] [expr {$y + $high - 0.1}] \
                [expr {$x + $stripe + 0.115}] [expr {$y + $pad + 0.115}]
            rect m1 [expr {$x - $stripe - 0.115}] $rail [expr {$x - $stripe + 0.115}] [expr {$y + $low + 0.1}]
            continue
        }
        lassign [dict get $nets $letter] left right gate
        foreach net [list $left $right] side {-1 1} {
            set sx [expr {$x + $side * $stripe}]
            if {$net eq "rail"} {
                rect m1 [expr {$sx - 0.115}] $rail [expr {$sx + 0.115}] [expr {$y + $low + 0.1}]
            } else {
                lassign [dict get $bands $net] blow bhigh
                set vlow  [expr {max($blow, $low) + 0.05}]
                set vhigh [expr {min($bhigh, $high) - 0.05}]
                via via1 [expr {$sx - 0.13}] [expr {$y + $vlow}] [expr {$sx + 0.13}] [expr {$y + $vhigh}] $margin
                rect m1 [expr {$sx - 0.13}] [expr {$y + $vlow - 0.06}] [expr {$sx + 0.13}] [expr {$y + $vhigh + 0.06}]
            }
        }
        set level [dict get $gates $gate]
        set gy [expr {$y + $pad + $lift + 0.7 * $level}]
        if {$gy > $y + $pad} {
            rect m1 [expr {$x - 0.2}] [expr {$y + $pad - 0.1}] [expr {$x + 0.2}] [expr {$gy + 0.17}]
        }
        via via1 [expr {$x - 0.13}] [expr {$gy - 0.13}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
    }

    # bands and gate lines across the row
    set row($name,x1) $x1
    set row($name,x2) $x2
    set row($name,y1) $y1
    set row($name,y2) $y2
    dict for {net band} $bands {
        lassign $band blow bhigh
        set row($name,$net) [list [expr {$y + $blow}] [expr {$y + $bhigh}]]
        rect m2 $x1 [expr {$y + $blow}] $x2 [expr {$y + $bhigh}]
    }
    dict for {net level} $gates {
        set gy [expr {$y + $pad + $lift + 0.7 * $level}]
        set row($name,gate,$net) [list [expr {$gy - 0.19}] [expr {$gy + 0.19}]]
        rect m2 $x1 [expr {$gy - 0.19}] $x2 [expr {$gy + 0.19}]
    }
}

# ------------------------------------------------------------------
# Taps and routing
# ------------------------------------------------------------------

# A ring of taps 0.5 wide whose inner edges are the box
proc ring {diffusion x1 y1 x2 y2} {
    set a [expr {$x1 - 0.5}]
    set b [expr {$y1 - 0.5}]
    set c [expr {$x2 + 0.5}]
    set d [expr {$y2 + 0.5}]
    tap $diffusion $a $b $c $y1
    tap $diffusion $a $y2 $c $d
    tap $diffusion $a $b $x1 $d
    tap $diffusion $x2 $b $c $d
}

# A via2 from a band (or gate line, with gate) of a row to a metal3
# column at x, the band carried out to x if it stops short
proc tie {name net x {kind band}} {
    upvar #0 row row
    set key [expr {$kind eq "gate" ? "$name,gate,$net" : "$name,$net"}]
    lassign $row($key) low high
    if {$x < $row($name,x1) + 0.4} {
        rect m2 [expr {$x - 0.4}] $low $row($name,x1) $high
    }
    if {$x > $row($name,x2) - 0.4} {
        rect m2 $row($name,x2) $low [expr {$x + 0.4}] $high
    }
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {min(($high - $low) / 2.0 - 0.05, 1.0)}]
    via via2 [expr {$x - 0.2}] [expr {$middle - $half}] [expr {$x + 0.2}] [expr {$middle + $half}]
}

# A metal3 column 0.8 wide
proc column {x y1 y2} {
    rect m3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
}

# the middle of a band of a row
proc band_y {name net {kind band}} {
    upvar #0 row row
    set key [expr {$kind eq "gate" ? "$name,gate,$net" : "$name,$net"}]
    lassign $row($key) low high
    expr {($low + $high) / 2.0}
}

# ------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------
# Units at a pitch from the centre x0 y0 of unit (0, 0). plate is the
# half size of the bottom plate {x y} and contact the top plate
# contact {left right half-height}, from the unit's centre. The bottom
# plates are bridged on metal3 to their neighbours, and the top plate
# contacts of each column are linked on metal4 across the gaps.
# mim_join runs a metal4 line along one gap to join the columns.

proc mim_array {def x0 y0 pitch cols rows plate contact} {
    lassign $plate hx hy
    lassign $contact cx1 cx2 cy
    for {set i 0} {$i < $cols} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set u [expr {$x0 + $i * $pitch}]
            set v [expr {$y0 + $j * $pitch}]
            place $def $u $v
            if {$i < $cols - 1} {
                rect m3 [expr {$u + $hx - 0.1}] [expr {$v - 4.0}] [expr {$u + $pitch - $hx + 0.1}] [expr {$v + 4.0}]
            }
            if {$j < $rows - 1} {
                rect m3 [expr {$u - 4.0}] [expr {$v + $hy - 0.1}] [expr {$u + 4.0}] [expr {$v + $pitch - $hy + 0.1}]
                rect m4 [expr {$u + $cx1 + 0.2}] [expr {$v + $cy - 0.1}] [expr {$u + $cx2 - 0.2}] [expr {$v + $pitch - $cy + 0.1}]
            }
        }
    }
}

# a metal4 line 1 um wide along the gap above row j, from x1 to x2
proc mim_join {y0 pitch j x1 x2} {
    set y [expr {$y0 + ($j + 0.5) * $pitch}]
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
