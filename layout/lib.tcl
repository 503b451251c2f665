# ------------------------------------------------------------------
# lib.tcl  drawing procedures shared by the leaf scripts
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Cell start and end
# ------------------------------------------------------------------
# Each leaf is drawn in a folder of its own under build/layout, emptied
# first because Magic would read an old .mag of the same name back in.
# Its GDS goes to build/layout/NAME.gds.

proc begin_cell {name} {
    file delete -force build/layout/$name
    file mkdir build/layout/$name
    cd build/layout/$name
    drc off
    load $name -force
}

proc end_cell {name} {
    select top cell
    save $name
    writeall force
    gds write ../$name.gds
    quit -noprompt
}

# ------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------
# Coordinates are in um. Every value is snapped to the 5 nm grid.

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A contact area with both of its metals grown around it
proc via {type x1 y1 x2 y2 {margin {}}} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    if {$margin eq {}} {
        set margin [dict get {mcon 0.06 via1 0.04 via2 0.05 via3 0.05} $type]
    }
    foreach layer $metals {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stacked vias from metal1 up to the given metal, centred on x y
proc stack_via {x y top {size 0.4}} {
    set half [expr {$size / 2.0}]
    foreach type {via1 via2 via3} metal {m2 m3 m4} {
        via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$metal eq $top} { return }
    }
}

# A well or substrate tap; the box is the diffusion, the contact row sits inside it
proc tap {diffusion x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set cx1 [expr {$x1 + 0.12}]
    set cy1 [expr {$y1 + 0.12}]
    set cx2 [expr {$x2 - 0.12}]
    set cy2 [expr {$y2 - 0.12}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect m1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
    rect mcon $cx1 $cy1 $cx2 $cy2
}

# via1 on the source and drain stripes of a multi-finger device: the even
# stripes reach up between y offsets in even, the odd ones down in odd
proc stripe_vias {x y fingers first pitch even odd} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$x + $first + $pitch * $k}]
        lassign [expr {$k % 2 == 0 ? $even : $odd}] low high
        via via1 [expr {$stripe - 0.13}] [expr {$y + $low}] [expr {$stripe + 0.13}] [expr {$y + $high}]
    }
}

# An inner net that a bench probes is labelled the same way, so that
# the channel's extraction keeps its schematic name.
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# ------------------------------------------------------------------
# Device units
# ------------------------------------------------------------------
# Each unit is drawn once by the kit's generator and placed by its
# origin, which is the centre of the generator's drawing.

proc unit {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device unit_probe {*}$args
    select cell unit_probe
    set def [instance list celldef unit_probe]
    delete
    return $def
}

proc place {def x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
}
