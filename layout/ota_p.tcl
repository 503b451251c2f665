# ------------------------------------------------------------------
# ota_p.tcl  drawn layout of the shaper OTA
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/ota.tcl
begin_cell ota_p

set unit(pair)   [unit sky130_fd_pr__pfet_01v8_lvt w 10 l 1  nf 1 guard 0 botc 0]
set unit(source) [unit sky130_fd_pr__pfet_01v8     w 4  l 2  nf 1 guard 0 botc 0]
set unit(gate)   [unit sky130_fd_pr__pfet_01v8     w 25 l 20 nf 1 guard 0 botc 0]
set unit(mirror) [unit sky130_fd_pr__nfet_01v8_lvt w 2  l 6  nf 1 guard 0 botc 0]
set unit(second) [unit sky130_fd_pr__nfet_01v8_lvt w 4  l 6  nf 1 guard 0 botc 0]
set unit(rz)     [unit sky130_fd_pr__res_high_po_0p35 l 2]
set unit(rf)     [unit sky130_fd_pr__res_high_po_0p35 l 100 nx 10 viagb 100]
set unit(cc)     [unit sky130_fd_pr__cap_mim_m3_1 w 22    l 22    ccov 20]
set unit(mim)    [unit sky130_fd_pr__cap_mim_m3_1 w 17.32 l 17.32 ccov 20]

# unit plates and top plate contacts, from the generator
set plate(cc)    {11.93 11.2}
set contact(cc)  {-2.895 1.435 10.805}
set plate(mim)   {9.59 8.86}
set contact(mim) {-2.425 0.965 8.465}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# XCL (6 x 5) and XCC (4 x 4) along the bottom, XRF on the right. Over
# them from the left: the MCF row, XCB (2 x 2) and the device rows.

set cl(x) 11.0
set cl(y) 11.0
set cc(x) 146.0
set cc(y) 13.0
set cb(x) 143.0
set cb(y) 119.0
set rf(x) 242.0
set rf(y) 53.0
set rz(x) 234.0
set rz(y) 119.0

# ------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------
# Each row sits in its own ring of taps. The input pair is four W 10
# units a side in the common-centroid order ABBAABBA, and the mirror
# splits XM5 and XM6 into two W 2 units a side as ABBA, each row with
# a dummy at either end. The source row holds XM1 (R) in the middle,
# the two XM2 units (T) and the four XM8 units (O) of one size about
# it. MCF is six W 25 units of its L 20.

# second stage XM7
mos_row second $unit(second) n 4 6 190.39 113.5 7.0 DOOOOD \
    {O {rail out d2}} \
    {out {-2.1 1.6}} \
    {d2 0}

# mirror XM5 (A) and XM6 (B)
mos_row mirror $unit(mirror) n 2 6 190.39 120.2 7.0 DABBAD \
    {A {rail d1 d1} B {rail d2 d1}} \
    {d1 {-1.1 -0.6} d2 {-0.05 0.7}} \
    {d1 0}

# input pair XM3 (A) and XM4 (B)
mos_row pair $unit(pair) p 10 1 198.0 130.2 2.2 DABBAABBAD \
    {A {tail d1 inn} B {tail d2 inp}} \
    {tail {-4.9 -3.3} d1 {-2.6 -1.0} d2 {-0.3 1.3}} \
    {inn 0 inp 1}

# sources XM1 (R), XM2 (T) and XM8 (O)
mos_row source $unit(source) p 4 2 195.89 141.1 3.0 DOTOROTOD \
    {R {rail ibp ibp} T {rail tail ibpf} O {rail out ibpf}} \
    {out {-2.1 -1.3} tail {-0.9 -0.1} ibp {0.3 1.1}} \
    {ibpf 0 ibp 1}

# gate capacitor MCF
mos_row gate $unit(gate) p 25 20 11.39 122.8 21.0 MMMMMM \
    {M {rail rail ibpf}} \
    {} \
    {ibpf 0}

rect nwell 193.2 123.6 222.6 145.55
rect nwell -0.3 108.7 128.1 137.05

# rings joined on metal1
rect m1 187.0 116.6 188.0 118.2
rect m1 197.0 137.0 198.0 138.1

# ------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------
# XCL: top plates out, bottom plates vss. XCC: top plates cz, bottom
# plates out. XCB: top plates vdd, bottom plates ibp.

mim_array $unit(mim) $cl(x) $cl(y) 22.0 6 5 $plate(mim) $contact(mim)
mim_array $unit(cc)  $cc(x) $cc(y) 26.0 4 4 $plate(cc)  $contact(cc)
mim_array $unit(mim) $cb(x) $cb(y) 22.0 2 2 $plate(mim) $contact(mim)

# out: XCL top plates along their lowest gap, into a stub off XCC
mim_join $cl(y) 22.0 0 [expr {$cl(x) - 2.4}] 132.0
rect m3 131.3 21.5 [expr {$cc(x) - 11.5}] 22.5
via via3 131.55 21.8 131.95 22.2

# cz: XCC top plates along the gap over its third row
mim_join $cc(y) 26.0 2 [expr {$cc(x) - 2.7}] [expr {$cc(x) + 78.0 + 1.3}]

# vss: XCL bottom plates to the ring of XM7
rect m3 [expr {$cl(x) + 110.0}] 106.5 188.5 107.5
rect m3 187.5 106.5 188.5 110.9
stack_via 188.0 110.5 m3

# vdd: the ring of MCF, XCB top plates and the ring of the pair
# It drops to the corner of the pair's ring, under the bands.
rect m4 127.3 129.5 190.5 130.5
rect m4 189.5 123.65 190.5 130.5
rect m4 189.5 123.65 196.6 124.65
stack_via 127.53 130.0 m4
stack_via 196.36 124.15 m4

# ibp: XCB bottom plates to the ibp column
rect m3 [expr {$cb(x) + 31.5}] 140.6 195.4 141.4

# ------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------
# XRF is ten L 100 units in series, joined at alternate ends so that
# both ends of the string lie at the top: ibp on unit 0, ibpf on
# unit 9. XRZ joins d2 below to cz above.

place $unit(rf) $rf(x) $rf(y)
proc rf_x {k} { expr {$::rf(x) - 3.735 + 0.83 * $k} }
for {set k 0} {$k < 9} {incr k} {
    set y [expr {$k % 2 == 0 ? $rf(y) - 51.8 : $rf(y) + 51.2}]
    rect m1 [expr {[rf_x $k] - 0.125}] $y [expr {[rf_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.6}]
}
set rf(top) [expr {$rf(y) + 51.0}]

place $unit(rz) $rz(x) $rz(y)

# d2 on metal2 between the rows of XM7 and the mirror
rect m2 214.6 117.2 [expr {$rz(x) + 0.3}] 117.6
via via2 214.8 117.26 215.2 117.54
via via1 [expr {$rz(x) - 0.13}] 117.27 [expr {$rz(x) + 0.13}] 117.53

# cz from the top of XRZ down to the top right unit of XCC
stack_via $rz(x) [expr {$rz(y) + 2.5}] m4
rect m4 [expr {$rz(x) - 0.4}] 103.0 [expr {$rz(x) + 0.4}] [expr {$rz(y) + 2.9}]
rect m4 222.5 103.0 [expr {$rz(x) + 0.4}] 103.8
rect m4 222.5 101.0 223.5 103.8

# ibp from unit 0 up and over on metal2 to the ibp column
set x [rf_x 0]
stack_via $x $rf(top) m3
rect m3 [expr {$x - 0.4}] [expr {$rf(top) - 0.4}] [expr {$x + 0.4}] 147.9
via via2 [expr {$x - 0.2}] 147.36 [expr {$x + 0.2}] 147.64
rect m2 194.6 147.1 [expr {$x + 0.4}] 147.9
via via2 194.8 147.36 195.2 147.64

# ibpf from unit 9 up to a metal4 line over the rows
set x [rf_x 9]
stack_via $x $rf(top) m4
rect m4 [expr {$x - 0.4}] [expr {$rf(top) - 0.4}] [expr {$x + 0.4}] 153.4
rect m4 119.6 152.6 [expr {$x + 0.4}] 153.4

# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------

# tail
column 198.5 [expr {[band_y pair tail] - 1.1}] [expr {[band_y source tail] + 0.6}]
tie pair tail 198.5
tie source tail 198.5
port_label tail m3 198.5 [band_y pair tail]

# d1
column 201.0 [expr {[band_y mirror d1] - 0.4}] [expr {[band_y pair d1] + 1.1}]
tie mirror d1 201.0
tie mirror d1 201.0 gate
tie pair d1 201.0

# d2
column 215.0 [expr {[band_y second d2 gate] - 0.4}] [expr {[band_y pair d2] + 1.1}]
tie second d2 215.0 gate
tie mirror d2 215.0
tie pair d2 215.0

# out, down into the top right unit of XCC
column 221.0 100.0 [expr {[band_y source out] + 0.6}]
tie second out 221.0
tie source out 221.0

# ibp
column 195.0 140.6 147.9
tie source ibp 195.0
tie source ibp 195.0 gate

# ibpf drops from the metal4 line
foreach {x name} {205.0 source 120.0 gate} {
    column $x [expr {[band_y $name ibpf gate] - 0.4}] 153.4
    tie $name ibpf $x gate
    via via3 [expr {$x - 0.2}] 152.8 [expr {$x + 0.2}] 153.2
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label inp m2 200.0 [band_y pair inp gate]
port_label inn m2 200.0 [band_y pair inn gate]
port_label out m3 221.0 105.0
port_label ibp m3 195.0 144.0
port_label vdd m1 [expr {$row(source,x1) - 0.25}] 141.0
port_label vss m1 [expr {$row(second,x1) - 0.25}] 113.5

end_cell ota_p
