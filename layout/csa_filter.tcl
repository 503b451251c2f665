# ------------------------------------------------------------------
# csa_filter.tcl  drawn layout of the CSA bias line filters
# ------------------------------------------------------------------

source layout/lib.tcl
begin_cell csa_filter

set guard {viagl 90 viagr 90 viagt 100 viagb 100}
set unit(rbp) [unit sky130_fd_pr__res_high_po_0p35 l 100 nx 102 {*}$guard]
set unit(rbn) [unit sky130_fd_pr__res_high_po_0p35 l 100 nx 82 {*}$guard]
set unit(rcn) [unit sky130_fd_pr__res_high_po_0p35 l 100 nx 42 {*}$guard]
set unit(mim) [unit sky130_fd_pr__cap_mim_m3_1 w 35 l 35 wmax 35 lmax 35]
set unit(ncap) [unit sky130_fd_pr__nfet_01v8 w 50 l 20 nf 1 guard 0 topc 0 botc 1]
set unit(pcap) [unit sky130_fd_pr__pfet_01v8 w 50 l 20 nf 1 guard 0 botc 0]

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Resistor strings on the left, RBP above RBN and RCN. The MIM array
# sits bottom right, the gate capacitors above it. The MIM units of
# 35 um are past the generator's own limit of 30 um, which the wmax
# and lmax arguments lift; the deck's limit is 40 um.

set res(pitch)  0.83
set res(half)   52.91
set rbn(x)      37.62
set rcn(x)      91.26
set rbp(x)      45.92
set row(low)    [expr {3.0 + $res(half)}]
set row(high)   [expr {$row(low) + 2 * $res(half) + 4.0}]

set spine(x)    111.0
set mim(x0)     130.43
set mim(p)      37.5
set mim(rows)   {23.2 59.4 95.6}
set fet(x0)     125.0
set fet(p)      22.0

# lines between the blocks
set line(ccn)   {1.5 2.5}
set line(cbn)   {114.6 115.6}
set line(low)   2.0
set line(gap)   110.0
set line(top)   219.5
set via(vbnf)   115.1

# ------------------------------------------------------------------
# Resistor strings
# ------------------------------------------------------------------
# Each string is one row of identical L 100 units with a dummy at each
# end, joined in series at alternate ends. Both ends of a string leave
# on metal2 over the guard ring, on the side given.

proc res_x {cx count k} {
    expr {$cx + ($k - ($count - 1) / 2.0) * $::res(pitch)}
}

# returns the x of the first and last real unit
proc res_string {def cx cy count ends} {
    place $def $cx $cy
    set top    [expr {$cy + 49.945}]
    set bottom [expr {$cy - 52.05}]

    # dummies tied to the ring at both ends
    foreach k [list 0 [expr {$count - 1}]] {
        set x [res_x $cx $count $k]
        rect m1 [expr {$x - 0.125}] [expr {$cy + 51.5}] [expr {$x + 0.125}] [expr {$cy + 52.6}]
        rect m1 [expr {$x - 0.125}] [expr {$cy - 52.6}] [expr {$x + 0.125}] [expr {$cy - 51.5}]
    }

    # series joins, alternately at the far and the near side
    set last [expr {$count - 2}]
    for {set k 1} {$k < $last} {incr k} {
        set far [expr {$k % 2 == 1}]
        set side [expr {($ends eq "bottom") == $far ? 1 : -1}]
        set y [expr {$cy + $side * 51.0}]
        rect m1 [expr {[res_x $cx $count $k] - 0.125}] [expr {$y - 0.7}] \
            [expr {[res_x $cx $count [expr {$k + 1}]] + 0.125}] [expr {$y + 0.7}]
    }

    # ends
    set sign [expr {$ends eq "top" ? 1 : -1}]
    set y [expr {$cy + $sign * 51.0}]
    set xs {}
    foreach k [list 1 $last] {
        set x [res_x $cx $count $k]
        rect m1 [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend xs $x
    }
    return $xs
}

lassign [res_string $unit(rbp) $rbp(x) $row(high) 102 top]    rbp(in) rbp(out)
lassign [res_string $unit(rbn) $rbn(x) $row(low)  82  top]    rbn(in) rbn(out)
lassign [res_string $unit(rcn) $rcn(x) $row(low)  42  bottom] rcn(in) rcn(out)

# leads from the string ends
proc lead {x y1 y2} {
    rect m2 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.2}]
}
set end(high) [expr {$row(high) + 51.0}]
set end(low)  [expr {$row(low) + 51.0}]
set end(foot) [expr {$row(low) - 51.0}]

# ibp and vbpf over the top
lead $rbp(in)  $end(high) $line(top)
lead $rbp(out) $end(high) $line(top)
rect m2 0.5 [expr {$line(top) - 0.2}] [expr {$rbp(in) + 0.17}] [expr {$line(top) + 0.2}]
rect m2 [expr {$rbp(out) - 0.17}] [expr {$line(top) - 0.2}] [expr {$fet(x0) + 0.2}] [expr {$line(top) + 0.2}]

# ibn and vbnf through the gap between the rows
lead $rbn(in)  $end(low) $line(gap)
lead $rbn(out) $end(low) $line(gap)
rect m2 0.5 [expr {$line(gap) - 0.2}] [expr {$rbn(in) + 0.17}] [expr {$line(gap) + 0.2}]
set x 109.8
rect m2 [expr {$rbn(out) - 0.17}] [expr {$line(gap) - 0.2}] [expr {$x + 0.2}] [expr {$line(gap) + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$line(gap) - 0.2}] [expr {$x + 0.2}] [expr {$via(vbnf) + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$via(vbnf) - 0.2}] [expr {$fet(x0) + 0.2}] [expr {$via(vbnf) + 0.2}]

# vcasn and vcasnf under the bottom
lead $rcn(in)  $end(foot) $line(low)
lead $rcn(out) $end(foot) $line(low)
rect m2 0.5 [expr {$line(low) - 0.2}] [expr {$rcn(in) + 0.17}] [expr {$line(low) + 0.2}]
rect m2 [expr {$rcn(out) - 0.17}] [expr {$line(low) - 0.2}] 115.3 [expr {$line(low) + 0.2}]
via via2 114.8 1.8 115.2 2.2
via via3 114.8 1.8 115.2 2.2

# ------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------
# 4 x 3 units: the top row is CBN (vbnf), the two lower rows CCN
# (vcasnf). The bottom plates are one metal3 sheet on vss. The top
# plates of a column are joined across the gap, CCN to a line under
# the array and CBN to a line over it.

set cols 4
for {set c 0} {$c < $cols} {incr c} {
    set u [expr {$mim(x0) + $c * $mim(p)}]
    foreach v $mim(rows) {
        place $unit(mim) $u $v
    }
    lassign $mim(rows) v0 v1 v2
    rect m4 [expr {$u - 10.0}] [expr {$v0 + 17.0}] [expr {$u + 10.0}] [expr {$v1 - 17.0}]
    rect m4 [expr {$u - 5.0}] [lindex $line(ccn) 0] [expr {$u + 5.0}] [expr {$v0 - 17.0}]
    rect m4 [expr {$u - 5.0}] [expr {$v2 + 17.0}] [expr {$u + 5.0}] [lindex $line(cbn) 1]
}
set mim(left)  [expr {$mim(x0) - 18.43}]
set mim(right) [expr {$mim(x0) + ($cols - 1) * $mim(p) + 18.43}]
rect m3 $mim(left) [expr {[lindex $mim(rows) 0] - 17.7}] $mim(right) [expr {[lindex $mim(rows) end] + 17.7}]
rect m4 113.0 [lindex $line(ccn) 0] $mim(right) [lindex $line(ccn) 1]
rect m4 113.0 [lindex $line(cbn) 0] $mim(right) [lindex $line(cbn) 1]

# ------------------------------------------------------------------
# Gate capacitors
# ------------------------------------------------------------------
# Six MCBN units with their gates down towards the CBN line, and six
# MCBP units above in one n-well with their gates up. A tap strip sits
# between units, because the 50 um channels would otherwise break the
# latch-up distance. Sources, drains and taps of a row are one net.

set ncap(low)  117.0
set ncap(high) [expr {$ncap(low) + 50.0}]
set ncap(y)    [expr {$ncap(low) + 24.845}]
set pcap(low)  168.0
set pcap(high) [expr {$pcap(low) + 50.0}]
set pcap(y)    [expr {$pcap(low) + 25.18}]

proc fet_x {k} { expr {$::fet(x0) + $k * $::fet(p)} }

# The source of a unit reaches its drain only through the channel, so
# the strips between units are also joined on metal2 along the row.
proc cap_row {def y low high diffusion} {
    for {set k 0} {$k < 6} {incr k} {
        place $def [fet_x $k] $y
    }
    for {set k -1} {$k < 6} {incr k} {
        set x [expr {[fet_x $k] + $::fet(p) / 2.0}]
        tap $diffusion [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        set x1 [expr {$k < 0 ? $x - 0.25 : [fet_x $k] + 10.03}]
        set x2 [expr {$k > 4 ? $x + 0.25 : [fet_x [expr {$k + 1}]] - 10.03}]
        rect m1 $x1 $low $x2 $high
        via via1 [expr {$x - 0.13}] [expr {$y - 1.0}] [expr {$x + 0.13}] [expr {$y + 1.0}]
    }
    set x1 [expr {[fet_x -1] + $::fet(p) / 2.0 - 0.17}]
    set x2 [expr {[fet_x 5] + $::fet(p) / 2.0 + 0.17}]
    rect m2 $x1 [expr {$y - 1.04}] $x2 [expr {$y + 1.04}]
}

cap_row $unit(ncap) $ncap(y) $ncap(low) $ncap(high) psd
cap_row $unit(pcap) $pcap(y) $pcap(low) $pcap(high) nsd
rect nwell [expr {[fet_x 0] - 12.5}] [expr {$pcap(low) - 0.4}] [expr {[fet_x 5] + 12.5}] [expr {$pcap(high) + 1.0}]

# gate lines
set gate(n) [expr {$ncap(low) - 0.39}]
set gate(p) [expr {$pcap(high) + 0.205}]
rect m1 [expr {[fet_x 0] - 9.98}] $gate(n) [expr {[fet_x 5] + 9.98}] [expr {$gate(n) + 0.23}]
rect m1 [expr {[fet_x 0] - 9.98}] $gate(p) [expr {[fet_x 5] + 9.98}] [expr {$gate(p) + 0.23}]

# vbnf: gate line down to the CBN line
set x $fet(x0)
rect m1 [expr {$x - 0.2}] [expr {$via(vbnf) - 0.2}] [expr {$x + 0.2}] [expr {$gate(n) + 0.23}]
stack_via $x $via(vbnf) m4

# vbpf: gate line up to the lead of RBP
rect m1 [expr {$x - 0.2}] $gate(p) [expr {$x + 0.2}] [expr {$line(top) + 0.2}]
via via1 [expr {$x - 0.13}] [expr {$line(top) - 0.13}] [expr {$x + 0.13}] [expr {$line(top) + 0.13}]

# ------------------------------------------------------------------
# vss
# ------------------------------------------------------------------
# A metal3 spine left of the MIM array, joined to the array's plate
# sheet, the three guard rings and the MCBN taps.

rect m3 $spine(x) 3.5 $mim(left) 160.0

proc to_spine {x y} {
    set s [expr {$::spine(x) + 0.5}]
    rect m1 [expr {min($x, $s - 0.24)}] [expr {$y - 0.3}] [expr {max($x, $s + 0.24)}] [expr {$y + 0.3}]
    via via1 [expr {$s - 0.2}] [expr {$y - 0.2}] [expr {$s + 0.2}] [expr {$y + 0.2}]
    via via2 [expr {$s - 0.2}] [expr {$y - 0.2}] [expr {$s + 0.2}] [expr {$y + 0.2}]
}

set ring(rcn) [expr {$rcn(x) + 20.5 * $res(pitch) + 0.6}]
set ring(rbp) [expr {$rbp(x) + 50.5 * $res(pitch) + 0.6}]
to_spine $ring(rcn) 60.0
to_spine $ring(rcn) 30.0
to_spine $ring(rbp) 150.0
to_spine [expr {[fet_x 0] - 11.0}] 140.0

# RBN ring to RCN ring
set x1 [expr {$rbn(x) + 40.5 * $res(pitch) + 0.6}]
set x2 [expr {$rcn(x) - 20.5 * $res(pitch) - 0.6}]
foreach y {20.0 55.0 90.0} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label ibp    m2 1.0 $line(top)
port_label ibn    m2 1.0 $line(gap)
port_label vcasn  m2 1.0 $line(low)
port_label vbpf   m1 [fet_x 3] [expr {$gate(p) + 0.115}]
port_label vbnf   m4 [fet_x 3] [expr {[lindex $line(cbn) 0] + 0.5}]
port_label vcasnf m4 [fet_x 3] [expr {[lindex $line(ccn) 0] + 0.5}]
port_label vdd    m1 [expr {[fet_x 0] - 11.0}] [expr {$pcap(low) + 25.0}]
port_label vss    m3 [expr {$spine(x) + 0.5}] 80.0

end_cell csa_filter
