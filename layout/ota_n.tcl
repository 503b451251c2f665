# ------------------------------------------------------------------
# ota_n.tcl  drawn layout of the pole-zero stage OTA
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/ota.tcl
begin_cell ota_n

set unit(pair)   [unit sky130_fd_pr__pfet_01v8_lvt w 20 l 2 nf 1 guard 0 botc 0]
set unit(source) [unit sky130_fd_pr__pfet_01v8     w 12 l 2 nf 1 guard 0 botc 0]
set unit(mirror) [unit sky130_fd_pr__nfet_01v8_lvt w 3  l 6 nf 1 guard 0 botc 0]
set unit(ref)    [unit sky130_fd_pr__nfet_01v8     w 4  l 2 nf 1 guard 0 botc 0]
set unit(rz)     [unit sky130_fd_pr__res_high_po_0p35 l 20]
set unit(cc)     [unit sky130_fd_pr__cap_mim_m3_1 w 22 l 22 ccov 20]

# ------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------
# Every row sits in its own ring of taps. The input pair is four
# W 20 units a side in the common-centroid order ABBAABBA, the mirror
# XM5/XM6 two units a side as ABBA, both with a dummy at each end.
# The source row holds XM10 (R), the four XM2 units (T) and the seven
# XM8 units (O) of one size, the tail units spread about its middle.

# second stage XM7
mos_row second $unit(mirror) n 3 6 4.39 3.0 7.0 DOOOOOOOD \
    {O {rail out d2}} \
    {out {-1.6 1.15}} \
    {d2 0}

# reference XM1 (I) and XM9 (P)
mos_row ref $unit(ref) n 4 2 2.39 10.0 3.0 DIPID \
    {I {rail ibn ibn} P {rail pb ibn}} \
    {ibn {-2.1 -1.0} pb {0.3 1.4}} \
    {ibn 0}

# mirror XM5 (A) and XM6 (B)
mos_row mirror $unit(mirror) n 3 6 22.17 10.0 7.0 DABBAD \
    {A {rail d1 d1} B {rail d2 d1}} \
    {d1 {-1.6 -0.9} d2 {0.45 1.15}} \
    {d1 0}

# input pair XM3 (A) and XM4 (B)
mos_row pair $unit(pair) p 20 2 10.0 26.08 3.0 DABBAABBAD \
    {A {tail d1 inn} B {tail d2 inp}} \
    {tail {-9.8 -6.8} d1 {-5.0 -2.0} d2 {-0.2 2.8}} \
    {inn 0 inp 1}

# sources XM10 (R), XM2 (T) and XM8 (O)
mos_row source $unit(source) p 12 2 2.39 46.0 3.0 DTOOTOROOTOOTD \
    {R {rail pb pb} T {rail tail pb} O {rail out pb}} \
    {out {-5.8 -3.4} tail {-2.6 -0.2} pb {0.6 3.0}} \
    {pb 0}

rect nwell -0.3 14.5 44.1 53.73

# rings joined on metal1: vss below, vdd above
rect m1 16.5 8.0 18.0 12.0
rect m1 30.0 5.6 32.0 7.5
rect m1 5.0 5.6 6.0 7.0
rect m1 20.0 38.0 22.0 39.0

# ------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------
# XCC's bottom plate is out, its top plate cz. XRZ stands to its
# right, d2 at its lower end and cz at its upper end.

set cc(x) 59.0
set cc(y) 30.0
place $unit(cc) $cc(x) $cc(y)

set rz(x) 74.0
set rz(y) 30.0
place $unit(rz) $rz(x) $rz(y)

# cz over the top of XCC to its top plate
stack_via $rz(x) [expr {$rz(y) + 10.5}] m4
rect m4 [expr {$rz(x) - 0.4}] [expr {$rz(y) + 10.2}] [expr {$rz(x) + 0.4}] [expr {$cc(y) + 13.0}]
rect m4 [expr {$cc(x) - 1.4}] [expr {$cc(y) + 12.2}] [expr {$rz(x) + 0.4}] [expr {$cc(y) + 13.0}]
rect m4 [expr {$cc(x) - 1.4}] [expr {$cc(y) + 10.0}] [expr {$cc(x) - 0.6}] [expr {$cc(y) + 13.0}]

# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------

# tail
column 10.0 [expr {[band_y pair tail] - 1.5}] [expr {[band_y source tail] + 1.1}]
tie pair tail 10.0
tie source tail 10.0
port_label tail m3 10.0 [band_y pair tail]

# pb
column 6.0 [expr {[band_y ref pb] - 0.6}] [expr {[band_y source pb gate] + 0.3}]
tie ref pb 6.0
tie source pb 6.0
tie source pb 6.0 gate

# d1
column 20.0 [expr {[band_y mirror d1] - 0.4}] [expr {[band_y pair d1] + 1.5}]
tie mirror d1 20.0
tie mirror d1 20.0 gate
tie pair d1 20.0

# d2, and on metal4 under XCC to the lower end of XRZ
set low 14.4
column 36.0 [expr {[band_y second d2 gate] - 0.4}] [expr {[band_y pair d2] + 1.5}]
tie second d2 36.0 gate
tie mirror d2 36.0
tie pair d2 36.0
via via3 35.8 [expr {$low - 0.2}] 36.2 [expr {$low + 0.2}]
rect m4 35.6 [expr {$low - 0.4}] [expr {$rz(x) + 0.4}] [expr {$low + 0.4}]
stack_via $rz(x) $low m4
rect m1 [expr {$rz(x) - 0.2}] [expr {$low - 0.2}] [expr {$rz(x) + 0.2}] [expr {$rz(y) - 10.5}]

# out, and across to the bottom plate of XCC
column 42.0 [expr {[band_y second out] - 1.4}] [expr {[band_y source out] + 1.2}]
tie second out 42.0
tie source out 42.0
rect m3 41.6 [expr {$cc(y) - 0.5}] [expr {$cc(x) - 11.5}] [expr {$cc(y) + 0.5}]

# ibn
column 3.0 [expr {[band_y ref ibn] - 0.6}] [expr {[band_y ref ibn gate] + 0.3}]
tie ref ibn 3.0
tie ref ibn 3.0 gate

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label inp m2 12.0 [band_y pair inp gate]
port_label inn m2 12.0 [band_y pair inn gate]
port_label out m3 42.0 $cc(y)
port_label ibn m3 3.0 [band_y ref ibn]
port_label vdd m1 0.25 50.0
port_label vss m1 0.25 3.0

end_cell ota_n
