=================================
Charge amplifier, layout notes
=================================

1 Floorplan
===========

The csa cell is drawn by a Magic Tcl script from the kit's device
generators. Each device or repeated unit is one generated cell, placed by
its centre, and the script draws the wiring, taps and wells around them.
The input array sits on the fold sinks, so that its drain straps run
straight down into the sink rows. The deep n-wells of the feedback stacks
lie to the right of the array, above the MIM capacitors, and the PMOS load
row runs along the bottom. The blocks are listed in the table below.

================== ============================== ================================== ==============
Block              Devices                        Arrangement                        Size (um)
================== ============================== ================================== ==============
Input array        XMIN (512), XMREP (17),        11 rows of 61 pfet 8/0.5 units,    86.0 x 108.4
                   142 dummies                    pitch 1.4 x 9.8 um
Fold sinks         XMSINK (33), XMNREF, XMNB,     3 rows of 13 nfet 20/10 units,     148.2 x 68.4
                   XMNREP, XMNFOL, 2 dummies      pitch 11.4 x 23.0 um
Cascode            XMCN                           6 fingers of W 20 at the end of    14.0 x 20.6
                                                  the middle sink row
Resistors          XRSINK (33), XRREF, XRNB,      one row of 37 units, pitch 0.83    31.5 x 25.5
                   XRNREP, XRNFOL                 um, in a p-tap guard ring
PMOS load          XMPL (12), XMPREF (4),         one row of pfet 10/4 units, pitch  120.1 x 13.7
                   XMPB (4), 2 dummies, XMPC,     5.0 um, XMCNB beside it
                   XMPCB
MIM capacitors     XCF, XCPZ (6), 2 dummies       3 x 3 units, pitch 22 um           66.6 x 61.7
Feedback stacks    XMF, XMZ1..6, XMR1..8,         three deep n-wells, segments of    101.0 x 141.2
                   24 dummy segments, XMFOL,      four L 20 fingers 1.3 um apart
                   XMPR
================== ============================== ================================== ==============

The cell measures 246.0 um by 251.2 um (61,798 um2). Figure 1 shows it.

.. figure:: img/csa_layout.png

   Figure 1. The csa cell: input array top left, feedback stacks top right,
   fold sinks with XMCN in the middle, MIM array middle right, resistors and
   PMOS load at the bottom.

Each stack of 16 fingers in series is four segments of four fingers. The
segments of a stack are joined end to end on metal2, so that both ends of
the stack lie on one side of the well. XMF is drawn mirrored, with its ends
on the right, where its drain leaves for XCF.

The array is wired in each row on metal2 (gates, drains, XMREP drains and
sources) and across the rows on four symmetric groups of metal3 straps. The
fold straps continue down through the three sink rows, which joins the
array drains to the sink drains. in, vdd_in and vref leave on metal4 lines
under the array. The ports are labelled in the top cell as listed below.

========= ======= ==========================================
Port      Metal   Place
========= ======= ==========================================
in        metal4  line under the array, left end
vdd_in    metal4  line under the array, left end
vref      metal4  line under the array, left end
vss       metal1  spine on the left of the sink rows
vbnf      metal3  join of the sink gate lines, left
ibn       metal2  reference gate line of the middle sink row
vcasnf    metal2  gate line of XMCN
out       metal2  drain line of XMCN
vdd       metal1  n-tap rail of the PMOS load
vcasn     metal2  XMPB drain line, left end
vbpf      metal2  XMPL gate line, left end
ibp       metal2  XMPREF and XMPB gate line, left end
pz        metal4  joiner of the XCPZ top plates
fbk       metal3  line from XMF to XCF, right of the MIM array
========= ======= ==========================================

2 Matched groups
================

The 17 XMREP sites, counted in (row, column) from the centre unit of the
9 x 59 core of the array, are (0, 0), (0, 14), (0, 28), (2, 7), (2, 21)
and (4, 14), each with its mirror images in row and column. The sites
(4, 0) and (-4, 0) hold dummies, so that the 531 core sites take the 512
XMIN units and the 17 XMREP units. Both sets are symmetric about both axes
of the array, so XMIN and XMREP share its centre. The other groups are placed in the orders of the next table.

==================== ==========================================================
Group                Order
==================== ==========================================================
Sinks, middle row    D S S S REF NB S REP FOL S S S D, the outer rows 13 S
Resistors            16 S, REF, NB, S, REP, FOL, 16 S
PMOS load            D L L R B L L B R L L L L R B L L B R L L D, then XMPC
                     and XMPCB (L = XMPL, R = XMPREF, B = XMPB)
Mf and Mz well       D Z Z Z F Z Z Z D from the bottom, then XMFOL
Replica wells        D R R R R D, one well below and one above
MIM array            Z Z D over Z F Z over D Z Z
==================== ==========================================================

In the MIM array the six XCPZ units have their centroid on XCF. The bottom
plates (out) are joined on metal3 across the gaps. The top plates are
joined on metal4 in the gaps, as two chains that meet on a joiner left of
the array, and XCF leaves to the right between the rows.

3 Wells and taps
================

The array has one n-well on vdd_in, with an n-tap rail under every row that
also takes the sources. The PMOS load has one n-well on vdd with its own
rail. The feedback stacks sit in three deep n-wells 6.5 um apart, each with
one p-well: XMR1..4 below (vref), XMF, the six XMZ and XMFOL in the middle
(shift) and XMR5..8 above (vref). Their n-well rings merge into bands
between the wells and are tapped to vdd. XMPR sits in the lower band.

Every n-diffusion must lie within 15 um of a p-tap (LU.2 and LU.2.1 in
Magic's full rules). A p-tap strip therefore runs between the stacks and at
both ends of the segments. The strips are tied to their well's source line
at the source end of each stack and through the dummy segments. The
substrate (vss) is tapped by rails under and over the sink rows, by the
guard ring of the resistors and by a tap beside XMCNB.

The dummies are shorted to one net (vdd_in in the array, vss in the sink
rows, vdd in the load row, the well's source net in the stacks, out in the
MIM array), so that the LVS compare drops them. The extracted netlist holds
172 of them.

4 Sign-off figures
==================

The figures below come from the whole sign-off run of the csa
configuration on this layout (signoff 1.6c), which ended in SIGNOFF PASS.

============================== ==========================================
Check                          Result
============================== ==========================================
DRC, KLayout deck              0 violations
DRC, Magic full rules          0 violations
LVS                            match, 268 devices and 14 ports
Wiring capacitance (pex)       9234 fF
csa_core pm_deg, tt            89.29 deg
csa_core pm_deg, ss_cold       88.84 deg
csa_core pm_deg, ff_hot        89.31 deg
Fault layout_cpz_riser_open    caught by LVS
============================== ==========================================

The largest wiring loads of the signal nodes in that netlist are 2228 fF on
fold (1423 fF of it to vdd_in, from the side coupling of the 8 um source and
drain stripes in the array), 767 fF on in and 205 fF on out. Between the
plates of the MIM units the extraction adds 12 fF from fbk to out and
58 fF from pz to out, which add 2.0 % to Cf and 1.6 % to Cpz.

The channel's configuration simulates a second extraction of the same GDS,
which layout/extract.tcl makes with Magic in `make layout`. It keeps every
capacitance (cthresh 0) and merges parallel units into one device with M,
so the 512 array units, the 142 shorted array dummies and the other
repeated units become 307 devices in all instead of 1,069. Each merged
device is then given mult equal to its M (umbcsa/extraction.py, run by
the same make rule), because the kit divides its mismatch terms by
sqrt(l w mult) and draws one value for the whole device. A test
(tests/test_extraction.py) fails on any merged device of the simulated
netlist whose mult is missing or differs from its M. The benches gave
the same figures on both netlists to the printed digits (peaking time,
csa_loop phase margin and loop gain at tt), and the channel bench ran in
66 s at tt against about 150 s on the plain extraction and 38 s on the
schematic.

5 Layout failures met
=====================

Stale cell. The second build drew over the first, because Magic read the
saved csa.mag back when the script loaded the cell. The script now deletes
its output folder before it draws.

Via enclosure. The first DRC gave 16006 errors of via.5a. A via1 of
0.26 um on a source or drain stripe of 0.23 um left metal1 short of the
via's edge. Every via now grows both of its metals around the cut, by
0.04 um for via1 and 0.05 um for via2 and via3 (0.04 um was short of
via2.4a).

Latch-up distance. The segments of 81 um had p-taps only at their ends, and
the top sink row had its tap 20 um below the far end of its channels, which
gave 239 errors of LU.2 and LU.2.1. The p-tap strips between the stacks and
the tap rail over the top sink row were added for this.

Gate vias on a stripe. On XMCN and XMFOL the gate via at the centre of the
device sat over the middle source or drain stripe (met1.2). It was moved to
the centre of a finger.

Small slips. Two metal ends stopped inside a via (met2.5 at the XMFOL
source line, met3.4 at the vcasp riser), a vgf column ended 0.25 um from
its via3 (met3.2), and the metal3 pad of the XMPR gate stack was under
0.24 um2 (met3.6). Each wire was lengthened or enlarged.

Plate capacitance. With the top plate contact over the whole plate, the
extraction gave 32 fF from fbk to out and 180 fF from pz to out, about 5 %
of Cf and Cpz, because Magic takes the metal4 over a plate for wiring
capacitance to the bottom plate. The contact now covers 20 % of the plate.

Shared deep n-well. The first cut split one deep n-well into three p-wells
with n-well strips. Each replica p-well now has a deep n-well of its own,
as the Mf and Mz well has.

Simulation time. On the plain extraction the channel's benches ran about
four times as long as on the schematic. The testmode bench had run over
6 minutes at each corner, and the whole run of the channel's configuration
was still in its spec check after 20 minutes when it was stopped, on the
way past the 30 minutes that CI aims at. The merged
extraction of section 4 brings that down to under twice the schematic.

Merged mismatch. The merged netlist first carried M alone, so each merged
group drew the mismatch of one unit: the input array 22.6 times too wide,
the 17 replica units 4.1 times and the fold sinks 5.7 times. The baseline
sigma and its split were overestimated by it. Every merged device now
carries mult equal to its M, and the test above guards it.
