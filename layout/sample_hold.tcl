# ------------------------------------------------------------------
# sample_hold.tcl  drawn layout of the sample-and-hold and follower
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/ota.tcl
begin_cell sample_hold

set unit(nswitch)  [unit sky130_fd_pr__nfet_01v8     w 1    l 0.15 nf 1 guard 0 botc 0]
set unit(pswitch)  [unit sky130_fd_pr__pfet_01v8_lvt w 2    l 0.35 nf 1 guard 0 botc 0]
set unit(pinv)     [unit sky130_fd_pr__pfet_01v8     w 1.68 l 0.15 nf 1 guard 0 botc 0]
set unit(ninv)     [unit sky130_fd_pr__nfet_01v8     w 0.84 l 0.15 nf 1 guard 0 botc 0]
set unit(follower) [unit sky130_fd_pr__pfet_01v8_lvt w 10   l 0.5  nf 1 guard 0 botc 0]
set unit(mirror)   [unit sky130_fd_pr__pfet_01v8_lvt w 4    l 8    nf 1 guard 0 botc 0]
set unit(rf)       [unit sky130_fd_pr__res_high_po_0p35 l 50 nx 20 viagb 100]
set unit(mim)      [unit sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4 ccov 20]

set plate   {12.13 11.4}
set contact {-2.935 1.475 11.005}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The MIM arrays along the bottom, XCF, XCO and CH (XC1) from the
# left, with XRF at the far left. The follower, the switch and its
# phase drivers sit over CH, the mirror MBD/MCS over XCO.

set rf(x)  10.0
set rf(y)  28.0
set cf(x)  35.0
set co(x)  92.0
set ch(x)  176.0
set mim(y) 13.0

# ------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------
# XCF: top plates gate_filtered, bottom plates vdd. XCO: top plates
# out. XC1: top plates ch. XCO and XC1 share their bottom plates on
# vss, bridged across the gap between them.

mim_array $unit(mim) $cf(x) $mim(y) 27.0 2 2 $plate $contact
mim_array $unit(mim) $co(x) $mim(y) 27.0 3 2 $plate $contact
mim_array $unit(mim) $ch(x) $mim(y) 27.0 2 2 $plate $contact

foreach x [list $cf(x) $co(x) $ch(x)] cols {2 3 2} {
    mim_join $mim(y) 27.0 0 [expr {$x - 2.7}] [expr {$x + 27.0 * ($cols - 1) + 1.3}]
}
foreach v [list $mim(y) [expr {$mim(y) + 27.0}]] {
    rect m3 [expr {$co(x) + 54.0 + 12.0}] [expr {$v - 4.0}] [expr {$ch(x) - 12.0}] [expr {$v + 4.0}]
}

# ------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------
# Each row sits in its own ring of taps. The switch rows hold MNS and
# MPS as two units each about their half-size dummy (S M S), so the
# dummy sees the same edges as the switch. Their ch band lies lowest,
# under the in band, with the gate lines on top. The follower has a
# well of its own on out. MBD (A) and MCS (B) are two W 4 units a
# side in the order ABBA, with a dummy at each end.

mos_row nswitch $unit(nswitch) n 1 0.15 172.965 57.5 1.3 DSMSD \
    {S {in ch hold_b} M {ch ch hold_d}} \
    {ch {-0.65 -0.25} in {-0.1 0.3}} \
    {hold_b 0 hold_d 1}

mos_row pswitch $unit(pswitch) p 2 0.35 173.065 63.88 1.4 DSMSD \
    {S {in ch hold_d} M {ch ch hold_b}} \
    {ch {-1.1 -0.5} in {-0.3 0.4}} \
    {hold_d 0 hold_b 1}

# phase drivers: MP1 (A) and MP2 (B) over MN1 and MN2
mos_row pinv $unit(pinv) p 1.68 0.15 185.5 63.88 2.43 AB \
    {A {rail hold_b hold} B {rail hold_d hold_b}} \
    {hold_b {-0.95 -0.45} hold_d {-0.3 0.2}} \
    {hold 0 hold_b 1}
mos_row ninv1 $unit(ninv) n 0.84 0.15 185.5 57.5 3.0 A \
    {A {rail hold_b hold}} \
    {hold_b {-0.55 -0.05}} \
    {hold 0}
mos_row ninv2 $unit(ninv) n 0.84 0.15 187.93 57.5 3.0 B \
    {B {rail hold_d hold_b}} \
    {hold_d {-0.55 -0.05}} \
    {hold_b 0}

# follower MSF, its source and well on out
mos_row follower $unit(follower) p 10 0.5 166.36 62.1 1.5 SS \
    {S {rail vss ch}} \
    {vss {-4.8 -1.0}} \
    {ch 0}

# mirror MBD (A) and MCS (B)
mos_row mirror $unit(mirror) p 4 8 111.0 59.0 9.2 DABBAD \
    {A {rail ibp ibp} B {rail out gate_filtered}} \
    {ibp {-2.1 -1.2} out {-0.8 0.1}} \
    {ibp 0 gate_filtered 1}

rect nwell 171.2 61.3 [expr {$row(pinv,x2) + 0.8}] [expr {$row(pswitch,y2) + 0.8}]
rect nwell [expr {$row(follower,x1) - 0.8}] [expr {$row(follower,y1) - 0.8}] \
    [expr {$row(follower,x2) + 0.8}] [expr {$row(follower,y2) + 0.8}]
rect nwell [expr {$row(mirror,x1) - 0.8}] [expr {$row(mirror,y1) - 0.8}] \
    [expr {$row(mirror,x2) + 0.8}] [expr {$row(mirror,y2) + 0.8}]

# ------------------------------------------------------------------
# Filter resistor
# ------------------------------------------------------------------
# XRF is twenty L 50 units in series, joined at alternate ends so that
# both ends lie at the top: ibp on unit 0, gate_filtered on unit 19.

place $unit(rf) $rf(x) $rf(y)
proc rf_x {k} { expr {$::rf(x) - 7.885 + 0.83 * $k} }
for {set k 0} {$k < 19} {incr k} {
    set y [expr {$k % 2 == 0 ? $rf(y) - 26.8 : $rf(y) + 26.2}]
    rect m1 [expr {[rf_x $k] - 0.125}] $y [expr {[rf_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.6}]
}
set rf(top) [expr {$rf(y) + 26.0}]

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

# ch: switch bands and follower gate to a column, down to CH
set x 170.5
column $x 52.6 [expr {[band_y follower ch gate] + 0.4}]
tie nswitch ch $x
tie pswitch ch $x
tie follower ch $x gate
port_label ch m3 $x [expr {[band_y follower ch gate] - 0.2}]
via via3 [expr {$x - 0.2}] 52.8 [expr {$x + 0.2}] 53.2
rect m4 [expr {$x - 0.4}] 52.6 [expr {$ch(x) - 1.2}] 53.4
rect m4 [expr {$ch(x) - 2.2}] 50.5 [expr {$ch(x) - 1.2}] 53.4

# in
set x 175.565
column $x [expr {[band_y nswitch in] - 0.4}] 70.0
tie nswitch in $x
tie pswitch in $x

# hold_b and hold_d to the switch gates, joined to the drivers on metal4
column 181.0 [expr {[band_y nswitch hold_b gate] - 0.4}] 70.4
tie nswitch hold_b 181.0 gate
tie pswitch hold_b 181.0 gate
column 182.3 [expr {[band_y nswitch hold_d gate] - 0.4}] 71.9
tie nswitch hold_d 182.3 gate
tie pswitch hold_d 182.3 gate
rect m4 180.6 69.6 188.93 70.4
rect m4 181.9 71.1 187.73 71.9
foreach x {181.0 184.9 188.53} {
    via via3 [expr {$x - 0.2}] 69.8 [expr {$x + 0.2}] 70.2
}
foreach x {182.3 187.33} {
    via via3 [expr {$x - 0.2}] 71.3 [expr {$x + 0.2}] 71.7
}

# drivers: drains and gates on columns over their units
column 184.9 [expr {[band_y ninv1 hold_b] - 0.4}] 70.4
tie ninv1 hold_b 184.9
tie pinv hold_b 184.9
column 186.1 [expr {[band_y ninv1 hold gate] - 0.4}] 70.0
tie ninv1 hold 186.1 gate
tie pinv hold 186.1 gate
column 187.33 [expr {[band_y ninv2 hold_d] - 0.4}] 71.9
tie ninv2 hold_d 187.33
tie pinv hold_d 187.33
column 188.53 [expr {[band_y ninv2 hold_b gate] - 0.4}] 70.4
tie ninv2 hold_b 188.53 gate
tie pinv hold_b 188.53 gate

# vss: the follower drain and the switch rings to the XC1 plates
set x 167.0
column $x 51.0 [expr {[band_y follower vss] + 0.6}]
tie follower vss $x
rect m3 177.6 51.0 178.4 56.2
stack_via 178.0 [expr {$row(nswitch,y1) - 0.25}] m3
rect m1 [expr {$row(nswitch,x2) + 0.4}] [expr {$row(nswitch,y1) - 0.5}] \
    [expr {$row(ninv1,x1) - 0.4}] [expr {$row(nswitch,y1) - 0.1}]

# out: MCS drain, the follower's ring and the XCO top plates
set x 160.0
column $x 52.0 69.03
tie mirror out $x
rect m3 159.6 68.23 [expr {$row(follower,x1) - 0.1}] 69.03
stack_via [expr {$row(follower,x1) - 0.25}] [expr {$row(follower,y2) + 0.25}] m3
via via3 [expr {$x - 0.2}] 52.3 [expr {$x + 0.2}] 52.7
rect m4 [expr {$co(x) + 54.0 - 1.4}] 52.0 [expr {$x + 0.4}] 53.0
rect m4 [expr {$co(x) + 54.0 - 1.4}] 50.5 [expr {$co(x) + 54.0 - 0.4}] 53.0

# gate_filtered: XRF unit 19 on metal4 over XCF to the MCS gates
set x [rf_x 19]
stack_via $x $rf(top) m4
rect m4 [expr {$x - 0.4}] 53.6 108.6 54.4
rect m4 [expr {$cf(x) - 1.4}] 50.5 [expr {$cf(x) - 0.4}] 54.4
via via3 108.0 53.8 108.4 54.2
column 108.2 53.6 [expr {[band_y mirror gate_filtered gate] + 0.4}]
tie mirror gate_filtered 108.2 gate

# ibp: XRF unit 0 over to the MBD column
set x [rf_x 0]
stack_via $x $rf(top) m3
rect m3 [expr {$x - 0.4}] [expr {$rf(top) - 0.4}] [expr {$x + 0.4}] 56.0
rect m3 [expr {$x - 0.4}] 55.2 107.4 56.0
column 107.0 55.2 [expr {[band_y mirror ibp gate] + 0.4}]
tie mirror ibp 107.0
tie mirror ibp 107.0 gate

# vdd: XCF bottom plates, the mirror ring and the switch well
set x [expr {$cf(x) + 26.0}]
rect m3 [expr {$x - 0.5}] 51.0 [expr {$x + 0.5}] 52.6
stack_via $x 52.2 m3
rect m1 [expr {$x - 0.3}] 51.9 [expr {$row(mirror,x1) - 0.1}] 52.5
rect m1 [expr {$row(mirror,x1) - 0.5}] 51.9 [expr {$row(mirror,x1) - 0.1}] [expr {$row(mirror,y1) + 0.1}]
set corner [list [expr {$row(mirror,x2) + 0.25}] [expr {$row(mirror,y2) + 0.25}]]
stack_via {*}$corner m4
rect m4 [expr {[lindex $corner 0] - 0.4}] [expr {[lindex $corner 1] - 0.4}] \
    [expr {[lindex $corner 0] + 0.4}] 73.4
rect m4 [expr {[lindex $corner 0] - 0.4}] 72.6 [expr {$row(pswitch,x1) - 0.25 + 0.4}] 73.4
rect m4 [expr {$row(pswitch,x1) - 0.65}] [expr {$row(pswitch,y2)}] [expr {$row(pswitch,x1) + 0.15}] 73.4
stack_via [expr {$row(pswitch,x1) - 0.25}] [expr {$row(pswitch,y2) + 0.25}] m4
rect m1 [expr {$row(pswitch,x2) + 0.4}] [expr {$row(pswitch,y2) + 0.1}] \
    [expr {$row(pinv,x1) - 0.4}] [expr {$row(pswitch,y2) + 0.5}]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label in   m3 175.565 69.5
port_label out  m3 160.0 65.0
port_label hold m3 186.1 69.5
port_label ibp  m3 5.0 55.6
port_label vdd  m1 [expr {$row(pswitch,x1) - 0.25}] 64.0
port_label vss  m1 [expr {$row(nswitch,x1) - 0.25}] 57.5

end_cell sample_hold
