# ------------------------------------------------------------------
# injection.tcl  drawn layout of the test charge injection cell
# ------------------------------------------------------------------

source layout/lib.tcl
begin_cell injection

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

set unit(ninv)   [unit $nfet w 0.42 l 0.15 nf 1 guard 0 botc 0]
set unit(pinv)   [unit $pfet w 1    l 0.15 nf 1 guard 0 topc 0 botc 1]
set unit(ref)    [unit $nfet w 2    l 1    nf 1 guard 0 botc 0]
set unit(sink)   [unit $nfet w 0.42 l 16   nf 1 guard 0 botc 0]
set unit(cinj)   [unit sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85 ccov 10]

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Logic and switch on the left with inj entering at the left edge, the
# sink stack in the middle, Cinj on the right with in leaving at the
# top right, about 30 um from inj.

set width    41.0
set height   15.0
set logic(n) 9.0
set logic(p) 11.0
set inv(x)   2.0
set sw(x)    6.0
set sink(x)  18.0
set sink(rows) {6.0 4.0 2.0}
set ref(xs)  {1.5 3.5 5.5 7.5}
set ref(y)   2.0
set mim(x)   34.0
set mim(y)   6.6

# ------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------

tap psd 0.0 0.0 $width 0.5
tap psd 0.5 7.5 8.5 8.0
rect m1 0.0 0.0 0.4 8.0
rect m1 0.0 7.5 8.5 8.0

rect nwell 0.0 10.0 9.0 13.8
tap nsd 0.5 13.0 8.5 13.5

# vss up the right edge and over the input lead
rect m1 [expr {$width - 0.4}] 0.0 $width $height
rect m1 28.0 [expr {$height - 0.4}] $width $height

# ------------------------------------------------------------------
# Inverter and transmission gate
# ------------------------------------------------------------------
# The NMOS gate contacts face up and the PMOS ones down, so that each
# gate pair meets in the gap between the rows.

foreach x [list $inv(x) $sw(x)] {
    place $unit(ninv) $x $logic(n)
    place $unit(pinv) $x $logic(p)
}

# device edges used below
set n(lo) [expr {$logic(n) - 0.365}]
set n(hi) [expr {$logic(n) + 0.055}]
set p(lo) [expr {$logic(p) - 0.320}]
set p(hi) [expr {$logic(p) + 0.680}]

# inj: MIN and MIP gates, li across to the MTN gate, in from the left edge
set x $inv(x)
rect m1 [expr {$x - 0.145}] [expr {$n(hi) + 0.16}] [expr {$x + 0.145}] [expr {$p(lo) - 0.205}]
rect li [expr {$x - 0.085}] [expr {$n(hi) + 0.19}] [expr {$sw(x) + 0.085}] [expr {$n(hi) + 0.36}]
rect m1 0.2 9.7 [expr {$x + 0.145}] 10.0
rect m1 [expr {$sw(x) - 0.145}] [expr {$n(hi) + 0.16}] [expr {$sw(x) + 0.145}] [expr {$n(hi) + 0.56}]

# inj_b: the two drains, then over to the MTP gate
rect m1 [expr {$x + 0.105}] $n(lo) [expr {$x + 0.85}] $n(hi)
rect m1 [expr {$x + 0.105}] $p(lo) [expr {$x + 0.85}] $p(hi)
rect m1 [expr {$x + 0.60}] $n(lo) [expr {$x + 0.85}] $p(hi)
rect m1 [expr {$x + 0.60}] [expr {$p(lo) - 0.435}] [expr {$sw(x) + 0.145}] [expr {$p(lo) - 0.205}]

# sources to the rails
rect m1 [expr {$x - 0.335}] 7.8 [expr {$x - 0.105}] $n(lo)
rect m1 [expr {$x - 0.335}] $p(hi) [expr {$x - 0.105}] 13.2

# vtest on the left stripes of MTN and MTP, joined on metal2
set x $sw(x)
set vtest(x) [expr {$x - 1.2}]
foreach {low high} [list $n(lo) $n(hi) $p(lo) $p(hi)] {
    rect m1 [expr {$vtest(x) - 0.2}] $low [expr {$x - 0.105}] $high
}
via via1 [expr {$vtest(x) - 0.13}] [expr {$n(lo) + 0.08}] [expr {$vtest(x) + 0.13}] [expr {$n(hi) - 0.08}]
via via1 [expr {$vtest(x) - 0.13}] [expr {$p(lo) + 0.37}] [expr {$vtest(x) + 0.13}] [expr {$p(hi) - 0.37}]
rect m2 [expr {$vtest(x) - 0.17}] [expr {$n(lo) + 0.04}] [expr {$vtest(x) + 0.17}] [expr {$p(hi) - 0.33}]

# plate on the right stripes, then on metal2 to the sink and Cinj
set plate(x) [expr {$x + 1.275}]
foreach {low high} [list $n(lo) $n(hi) $p(lo) $p(hi)] {
    rect m1 [expr {$x + 0.105}] $low [expr {$plate(x) + 0.125}] $high
}
rect m1 [expr {$plate(x) - 0.125}] $n(lo) [expr {$plate(x) + 0.125}] $p(hi)
set plate(y) 9.775
via via1 [expr {$plate(x) - 0.13}] [expr {$plate(y) - 0.13}] [expr {$plate(x) + 0.13}] [expr {$plate(y) + 0.13}]
port_label plate m2 $plate(x) $plate(y)

# ------------------------------------------------------------------
# Sink stack and its reference
# ------------------------------------------------------------------
# MSKA, MSKB and MSKC one above the other, joined at alternate ends

foreach y $sink(rows) {
    place $unit(sink) $sink(x) $y
}
lassign $sink(rows) ya yb yc
set left  [expr {$sink(x) - 8.145}]
set right [expr {$sink(x) + 8.145}]

# sink_mid on the left, sink_low on the right
foreach y [list $ya $yb] {
    rect m1 [expr {$left - 0.8}] [expr {$y - 0.365}] [expr {$left + 0.115}] [expr {$y + 0.055}]
}
rect m1 [expr {$left - 0.8}] [expr {$yb - 0.365}] [expr {$left - 0.55}] [expr {$ya + 0.055}]
foreach y [list $yb $yc] {
    rect m1 [expr {$right - 0.115}] [expr {$y - 0.365}] [expr {$right + 0.8}] [expr {$y + 0.055}]
}
rect m1 [expr {$right + 0.55}] [expr {$yc - 0.365}] [expr {$right + 0.8}] [expr {$yb + 0.055}]

# MSKC source to the rail
rect m1 [expr {$left - 0.115}] 0.3 [expr {$left + 0.115}] [expr {$yc - 0.365}]

# ibn: the gates of the three joined in the middle
rect m1 [expr {$sink(x) - 0.15}] [expr {$yc + 0.215}] [expr {$sink(x) + 0.15}] [expr {$ya + 0.445}]

# MREF, four diode units
foreach x $ref(xs) {
    place $unit(ref) $x $ref(y)
    rect m1 [expr {$x - 0.76}] 0.3 [expr {$x - 0.53}] [expr {$ref(y) - 1.155}]
    rect m1 [expr {$x + 0.53}] [expr {$ref(y) + 0.845}] [expr {$x + 0.76}] [expr {$ref(y) + 1.235}]
}
set ibn(y) [expr {$ref(y) + 1.005}]
rect m1 [expr {[lindex $ref(xs) 0] - 0.48}] $ibn(y) [expr {$sink(x) + 0.15}] [expr {$ibn(y) + 0.23}]

# plate from the MSKA drain up to the switch line and Cinj
set x [expr {$right + 1.2}]
rect m1 [expr {$right - 0.115}] [expr {$ya - 0.365}] [expr {$x + 0.25}] [expr {$ya + 0.055}]
via via1 [expr {$x - 0.13}] [expr {$ya - 0.285}] [expr {$x + 0.13}] [expr {$ya - 0.025}]
rect m2 [expr {$x - 0.17}] [expr {$ya - 0.325}] [expr {$x + 0.17}] [expr {$plate(y) + 0.17}]
rect m2 [expr {$plate(x) - 0.17}] [expr {$plate(y) - 0.17}] [expr {$x + 0.17}] [expr {$plate(y) + 0.17}]
via via2 [expr {$x - 0.14}] [expr {$plate(y) - 0.14}] [expr {$x + 0.14}] [expr {$plate(y) + 0.14}]
rect m3 [expr {$x - 0.3}] [expr {$plate(y) - 0.3}] [expr {$mim(x) - 5.5}] [expr {$plate(y) + 0.3}]

# ------------------------------------------------------------------
# Cinj
# ------------------------------------------------------------------
# in is the top plate. Its lead leaves upwards between two vss lines on
# metal4, over a vss plane on metal3, away from the plate's own lead.
# The top plate contact covers 10 % of the plate, because Magic counts
# metal4 over the plate as wiring capacitance to the bottom plate, which
# adds to Cinj (2.3 fF at this cover, 3.1 fF at 20 %).

place $unit(cinj) $mim(x) $mim(y)

set lead(x) [expr {$mim(x) - 0.7}]
rect m4 [expr {$lead(x) - 0.4}] [expr {$mim(y) + 3.0}] [expr {$lead(x) + 0.4}] $height
set shield(y) [expr {$mim(y) + 6.3}]
rect m3 [expr {$lead(x) - 3.0}] $shield(y) [expr {$lead(x) + 3.0}] $height
foreach side {-1 1} {
    set x [expr {$lead(x) + 2.2 * $side}]
    rect m4 [expr {$x - 0.4}] $shield(y) [expr {$x + 0.4}] $height
    via via3 [expr {$x - 0.2}] [expr {$shield(y) + 0.3}] [expr {$x + 0.2}] [expr {$height - 1.0}]
    via via2 [expr {$x - 0.15}] [expr {$height - 0.35}] [expr {$x + 0.15}] [expr {$height - 0.05}]
    via via1 [expr {$x - 0.13}] [expr {$height - 0.33}] [expr {$x + 0.13}] [expr {$height - 0.07}]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label in    m4 $lead(x) [expr {$height - 0.5}]
port_label vtest m2 $vtest(x) 10.0
port_label inj   m1 0.5 9.85
port_label ibn   m1 [expr {$sink(x) - 2.0}] [expr {$ibn(y) + 0.115}]
port_label vdd   m1 1.0 13.25
port_label vss   m1 0.2 4.0

end_cell injection
