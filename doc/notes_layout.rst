==============
Layout notes
==============

Every leaf of the channel is drawn by its own Magic Tcl script in layout/,
from the kit's device generators and the shared procedures of
layout/lib.tcl, and passes its own sign-off configuration (section 7).
The charge amplifier core is described first.

1 Core floorplan
================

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
which layout/extract.tcl makes with Magic in `make layout`, as it does for
every other leaf (section 7). It merges parallel units of one size into
one device with M, so the 512 array units, the 142 shorted array dummies
and the other repeated units become 307 devices in all instead of 1,069.
It leaves out capacitors under 0.1 fF, which in the core are 636 of 1,020
and 9.8 fF of 9,234 fF. Each merged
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

6 Other leaves
==============

Each leaf script sources layout/lib.tcl, draws into a folder of its own
under build/layout and writes build/layout/CELL.gds. The OTAs and the
sample-and-hold share the device-row procedures of layout/procs/ota.tcl,
and the three trimmed strings share layout/procs/trim_string.tcl. The table
below gives each leaf's size, from the bounding box that the LVS check
reports, and its devices as the LVS matched them.

============ =============== ========== =================================
Leaf         Size (um)       Area (um2) Devices matched (drawn units)
============ =============== ========== =================================
csa          246.0 x 251.2   61,798     268 (1,069)
csa_filter   260.9 x 218.2   56,920     234 (250)
ped_dac      225.1 x 233.2   52,480     133 (169)
sallen_key   173.5 x 298.3   51,746     99 (140)
bias         215.2 x 178.5   38,412     49 (194)
ota_p        247.0 x 153.3   37,852     23 (98)
sample_hold  214.0 x 73.3    15,674     15 (56)
pz_feedback  55.3 x 109.0    6,024      28 (30)
ota_n        75.3 x 53.6     4,034      12 (46)
ped_replica  33.7 x 65.8     2,219      24 (26), placed twice
injection    41.3 x 15.1     624        9 (12)
============ =============== ========== =================================

The leaves add up to 330,000 um2 (0.33 mm2), with ped_replica counted
twice. This is the silicon of the leaves alone. The channel's top, which
places them and routes the nets between them, is not drawn yet, so the
channel's benches keep the estimated loads of those nets in
spice/channel.spice.

Figures 2 to 11 show the leaves, each scaled to its own figure, rendered by
tools/plots/layout.py from their GDS.

.. figure:: img/ota_n_layout.png
   :width: 40%

   Figure 2. ota_n.

.. figure:: img/ota_p_layout.png
   :width: 40%

   Figure 3. ota_p.

.. figure:: img/sample_hold_layout.png
   :width: 40%

   Figure 4. sample_hold.

.. figure:: img/bias_layout.png
   :width: 40%

   Figure 5. bias.

.. figure:: img/injection_layout.png
   :width: 40%

   Figure 6. injection.

.. figure:: img/csa_filter_layout.png
   :width: 40%

   Figure 7. csa_filter.

.. figure:: img/ped_dac_layout.png
   :width: 40%

   Figure 8. ped_dac.

.. figure:: img/pz_feedback_layout.png
   :width: 40%

   Figure 9. pz_feedback.

.. figure:: img/sallen_key_layout.png
   :width: 40%

   Figure 10. sallen_key: the C1 and C2 array above the two strings and their gates.

.. figure:: img/ped_replica_layout.png
   :width: 40%

   Figure 11. ped_replica.

6.1 OTAs
--------

Every row of units sits in its own ring of taps, n-taps on vdd and p-taps
on vss. Sources on a supply run straight down to the ring on metal1. The
other sources, drains and gates meet metal2 bands across the row, and
metal3 columns join the bands between rows. Shorted dummies are tied
wholly to the ring, so the LVS drops them. In the MIM arrays the bottom
plates are bridged on metal3 and the top-plate contacts are linked on
metal4 through the gaps.

In ota_n the input pair XM3/XM4 is four W 20 um units a side in the order
D ABBAABBA D, the mirror XM5/XM6 is D ABBA D of W 3 um units, and XM7 is
seven units between dummies. XM10, XM2 and XM8 are one row of identical
W 12 um L 2 um units, D T O O T O R O O T O O T D (R = XM10, T = XM2,
O = XM8), so that the tail and the output source share a centroid with
their reference.

In ota_p the pair is four W 10 um units a side (D ABBAABBA D). XM5 and
XM6 are each split into two W 2 um units (D ABBA D), and XM7 is four
units between dummies. The source row D O T O R O T O D is symmetric about
XM1. The bias filter XRF is ten L 100 um units in one generator array
beside the six W 25 um units of XMCF. XCC is 4 x 4 units of 22 um, XCL
6 x 5 and XCB 2 x 2 of 17.32 um.

6.2 Sample-and-hold
-------------------

Each switch is drawn around its dummy: MNS as two W 1 um units on either
side of MND (D S M S D) and MPS as two W 2 um units on either side of MPD,
so that each dummy sees the same edges as the switch it cancels. The ch
band lies lowest in each switch row, under the in band, with the hold gate
lines on top and the ch and hold columns on opposite sides of the rows.
CH is one 2 x 2 array of 22.4 um units. The follower MSF is two W 10 um
units in an n-well of its own on out. MBD and MCS are D ABBA D of W 4 um
L 8 um units, and XRF is twenty L 50 um units in series.

6.3 Bias
--------

Each mirror unit is a two-device stack, an upper device over a lower one
with their inner stripes joined across the junction, and every row has a
column pitch of 13.2 um with two dummies at each end. The beta multiplier
is a 4 x 9 array of stacks. The four MP1 stacks sit at columns 4 and 6 of
the two middle rows, symmetric about both axes, so MP1 and the 32 MP2
stacks share a centroid and hold the ratio of 8. The core rows lie between
the output rows: MCSA below, MOTA, MINJ and the MPED chain above. MN3 and
MN4 are common-centroid in two rows (3A 4A 4B 3B over 4C 3C 3D 4D). The
MPDAC chain of 13 runs as a serpentine in the bottom row pair. R1 is 12
generator segments of W 4 um and L 95 um in series, in a guard ring of its
own. The drawn stack midpoints carry 4 to 42 fF of extracted wiring, and
the estimated loads of 10 fF that the schematic held for the zero-bias
start at ff_hot were removed (Bias and injection cells, design notes,
section 4).

6.4 Injection and bias filters
------------------------------

The injection cell has no precision pair. The inverter and transmission
gate sit at the left edge where inj enters, the three sink units are
stacked beside the four XMREF units, and Cinj is at the right. Its top
plate (in) leaves upward on metal4 for about 5 um, over a vss metal3 plane
and between two vss metal4 lines, about 31 um from inj.

In csa_filter each resistor string is one row of identical L 100 um units
from the kit generator, joined in series at alternate ends, with a dummy at
each end, inside the generator's guard ring. The strings hold 100, 80 and
40 units. The MIM units form a 4 x 3 array, CBN in the top row and CCN in
the two rows below, on one vss metal3 sheet. The MOS gate capacitors are
rows of six W 50 um units with a tap strip between units for the latch-up
distance, and a metal2 line joins the tap strips of each row.

6.5 Pedestal DAC
----------------

The 63 string units and two dummies at each end are one row of 67
identical L 20.6 um units. The unit at site p from the centre belongs to
bit 5 minus the number of trailing zeros of p, so every bit is symmetric
about the centre unit, and each bit's units are chained on one metal2
track per side. M1 and M2 sit on a 3 x 3 grid with three dummies, one of
each per row and column, so both centroids fall on the centre. M3 and M4
are three five-finger segments each, interdigitated row by row between
two dummy rows. Mr and Mo are in the row D Mr Mo Mo Mr D, and MBD and MT in
D A B B A D. MCF is eight separate W 50 um units, each between n-tap
columns, because one eight-finger device would leave its inner stripes more
than 15 um from an n-tap.

6.6 Trimmed passives
--------------------

Each trimmed string is drawn at the lengths of its netlist. Segment 0 is
the generator's own four-finger snake and segments 1 to 7 are single
upright bodies, with a dummy body at each end and a p-tap ring around the
string. Every segment keeps exactly one contact head, as its length was
computed, because splitting a segment into units would add about 959 ohm a
head and move the tap ratios. The transmission gates lie in one pfet row
and one nfet row under the string, and each tap comes down on its own
metal2 line. The LVS merges each string's segments in series and compares
the length within 1 %, so a segment drawn at a wrong length fails it.

ped_replica is drawn so that two copies abut: its vss strips run the full
height on both sides, and two copies placed 32.99 um apart share one strip
and pass both DRC decks. The four Cfb units of pz_feedback use the csa's
Cf unit with its top-plate contact over 20 % of the plate. In sallen_key,
C1 and C2 share one 8 x 11 array of identical units inside a full ring of
dummies. Its core rows alternate C1 and C2 (five rows and four rows, six
units a row), so both centroids fall on the centre row, and the three spare
core sites are placed symmetrically as dummies. The a and b lines run over
metal3 on out, so that their wiring capacitance adds to C1 or to out
rather than to C2's ground.

7 Leaf sign-off figures and the channel's netlists
==================================================

Each leaf has a configuration signoff/CELL.toml of kind analog at the
channel's three corners (signoff/common/leaf.toml), with one row on the
leaf alone. Its run checks DRC in the KLayout deck and in Magic's full
rules, LVS and the capacitance-only extraction, and simulates the row on
that extraction. The rows are given in the table below.

============ ============================================== ============
Leaf         Row                                            Limit
============ ============================================== ============
ota_n        loop phase margin in the PZ stage, with the    at least
             channel's Rfb, Cfb, Cpz and shaper input as    45 deg
             ideal passives
ota_p        loop phase margin as the Sallen-Key follower,  at least
             with the sample-and-hold in track mode         45 deg
sample_hold  hold pedestal referred to the input, at the    at most
             shaper baseline and 0.2 V above it             0.2 mV
injection    charge into in at vtest = 0.5 V against Cinj   at most 3 %
             times 0.5 V at the same corner
bias         every output within 1 % of its final current   at most
             after a 100 us supply ramp and from the        50 us
             zero-current state
csa_filter   highest -3 dB corner of the three bias filters at most
                                                            3 kHz
ped_dac      DNL over the 64 codes, ideal reference         at most
             currents in place of the bias cell             0.5 LSB
pz_feedback  error of Rfb Cfb at any code against the       at most 1 %
             designed scale, relative to code 4
sallen_key   error of R1/R2 at any code against 3.0         at most 1 %
ped_replica  error of the string's resistance at any code   at most 1 %
             against the designed scale, relative to code 4
============ ============================================== ============

The leaves' runs in the clean-clone CI of commit 5db7243 gave the figures
below, each on the leaf's own extraction. Every run ended in SIGNOFF PASS
with no DRC violation in either deck and an LVS match.

============ ============ ======== ======== ========
Leaf         Unit         tt       ss_cold  ff_hot
============ ============ ======== ======== ========
ota_n        deg          66.7     75.5     58.5
ota_p        deg          73.9     75.8     71.4
sample_hold  mV           0.043    0.036    0.053
injection    %            0.88     0.42     1.96
bias         us           6.40     5.94     5.80
csa_filter   kHz          1.91     1.60     2.36
ped_dac      LSB          0.041    0.038    0.056
pz_feedback  %            0.46     0.46     0.48
sallen_key   %            0.11     0.09     0.21
ped_replica  %            0.065    0.033    0.090
============ ============ ======== ======== ========

The sample_hold configuration also holds the planted layout fault
layout_hold_cap_open, which leaves out the via3 that takes ch down to the
top plates of CH, so that CH floats apart from the switch and the
follower. Its LVS check catches it, as the core's catches
layout_cpz_riser_open.

The limits of the OTA margins and of the bias start-up are the channel's
own rows. The pedestal limit is 0.1 % of the 0.2 V swing at out for
300 fC. The injection cell is judged against its own Cinj because the kit
moves the MIM value by about 11 % between its capacitor corners, and the
test mode's 3 % is the tolerance. The filter corner of 3 kHz keeps the
bias reference noise more than 30 dB down where the CR-RC2 response peaks
(about 130 kHz). The four ratio rows catch a unit left out or drawn at the
wrong length at every corner, because the sheet resistance and the MIM
value cancel in them. The sallen_key row is the resistor ratio rather than
C1 R1 / (4 C2 R2), whose error against the designed 0.988 is already 1.5 %
on the schematic (tap-gate junctions and string capacitance) and 1.9 to
2.4 % on the extraction, and whose effect on the pulse the channel's
peaking and pulse-pair rows judge.

The channel's configuration simulates every leaf from its merged
extraction (layout/extract.tcl, run by `make layout` for each leaf and
followed by umbcsa/extraction.py), not from signoff's own extraction of
the leaf. The merged netlists hold one device for each group of parallel
units of one size, each with mult equal to its M, and leave out capacitors
under 0.1 fF. Across the ten leaves other than the core those are 858 of
2,315 capacitors and 16 fF of 13.7 pF. The table gives the device counts.

============ ========= ===================== ==================
Leaf         Schematic signoff's extraction  Merged extraction
============ ========= ===================== ==================
bias         49        194                   68
csa_filter   234       250                   240
ped_dac      133       168                   140
sallen_key   99        140                   140
ota_p        23        98                    74
sample_hold  15        56                    48
pz_feedback  28        30                    30
ped_replica  24        26                    26
ota_n        12        46                    16
injection    9         12                    9
============ ========= ===================== ==================

The MIM units are not merged, because Magic merges only transistors.
signoff checks in the channel's run that each merged netlist matches its
schematic and holds at least half of the capacitance that Magic finds.

8 Leaf layout failures met
==========================

OTA d2 short. In ota_p the metal2 of a stack via on the pair's ring touched
the end of the d2 band and shorted d2 to vdd in the LVS. The stack now sits
at the ring's corner, below the bands.

Mistyped riser. The ibp riser of sample_hold was a rectangle about 105 um
wide that covered the gate_filtered stack and shorted the two nets. The
rectangle was corrected.

MIM clearance. A metal3 column ended 0.2 um from a MIM in sample_hold
(capm.11, met3.2, met3.3d), and in one of the trimmed passives a metal3
line came within 1.34 um of a MIM (capm.11). The column was raised and the
array moved.

Tap slivers. Two driver tap rings of sample_hold overlapped and left
0.05 um slivers (li.3, met1.2), a 0.4 um tap strip of the injection cell got
no contact and floated, and guard rings with contacts along all four sides
collided at the corners (mcon.2). The rings now share one strip, the strip
is 0.5 um wide and the ring sides carry contacts over 90 % of their length.

Short-channel stripe vias. On L 0.15 um devices the stripe vias could not
grow metal1 all round (via.5a), so metal1 now extends 0.06 um along the
stripe.

Plate capacitance. Magic counts metal4 over a MIM plate as capacitance
between the plates. The first Cfb used a full top-plate contact and added
110 fF from pz to pzo (4.5 % on Rfb Cfb), and the injection cell's 20 %
cover added 3.1 fF to Cinj (2.4 % of its charge at ff_hot). Cfb now uses
the csa's 20 % contact (30 fF), and Cinj a 10 % contact (2.3 fF, 1.96 %).

Wells joined only through the well. The MOS capacitors of csa_filter had
source and drain joined only through the channel and the well, which the
LVS refuses. A metal2 line along each row now joins every tap strip.

Grid slivers. Widths such as 8.694 um and 8.032 um in the bias cell snap to
the 5 nm grid and left 4 nm gaps at the stack joins, which split midpoint
nets and gave metal1 notches. The joins now overlap the stripes by 0.3 um.

Open ends. The p2_mid stacks of the bias cell were not tied at first,
because the midpoint lookup searched only the upper tracks. R1's vdd end
stopped 0.06 um short of its n-tap strip, two n-wells of ped_dac floated
for the same reason, and the ipdac track of ped_dac had a gap between its
string part and its lane. Each was closed.

Snake length. The extracted length of the generator's snake jumps by
0.3 um when its l lies on the 5 nm grid, so the trimmed strings round l to
0.01 um, which is also the grid of their netlists.

Varactor. An n-tap row overlapped the bottom gate poly of MCF in ped_dac,
and Magic extracted eight cap_var_lvt devices. The row was moved clear.

Small pads. The spare gate pads of small devices were under the metal1
minimum area, and both stripes of the W 0.42 um devices left at one height
too close together. The pads were grown and the jogs stop at the stripe's
edge.

Simulation time. The first whole run of the channel's configuration on
signoff's own extraction of every leaf ran its transient benches at 2.5
to 3 times their CPU time in the CI of commit 3a68858 (model 47.6 against
19.5 CPU minutes, inl 32.2 against 10.4, summed from the run files), so it
was stopped. In direct ngspice runs of the recovery deck at tt, four at
once, the leaves from their schematics took 38.2 s, the merged extraction
with every capacitor 56.1 s and the merged extraction without the
capacitors under 0.1 fF 46.9 s, with the same residual to four digits
(0.1296 %). The channel now simulates the last.

Floating metal. The first merged extraction of ped_dac held a metal1
island that reaches no device, with three coupling capacitors and no DC
path, and every operating point of the channel went singular at that
node. umbcsa/extraction.py now leaves out capacitors on nets that no
device or port reaches, and reports them (one in ped_dac).

9 The channel on its drawn leaves
=================================

The table below gives every row of the channel's configuration at the
three corners, first with the leaves other than the core simulated from
their schematics (clean-clone CI of commit 3a68858) and then with every
leaf from its merged extraction (clean-clone CI of commit 5db7243). Each
cell holds the two figures in that order. The second run also carries
the step caps of section 6 of the bench notes (Benches, design notes),
which moved the gain by 0.04 % and the INL by 0.001 % at tt. The sequencer
rows, which
simulate no circuit, gave the same figures in both runs. Every row holds
in both.

==========================================================  =============  =============  =============
Row                                                         tt             ss_cold        ff_hot
==========================================================  =============  =============  =============
ENC at 100 pF and 2 nA, shaper output                       1125 / 1126    1029 / 1032    1206 / 1206
ENC, stretch                                                1125 / 1126    1029 / 1032    1206 / 1206
Peaking time                                                3.04 / 3.09    3.62 / 3.68    2.47 / 2.51
INL, 0 to 300 fC, held                                      0.086 / 0.076  0.037 / 0.037  0.137 / 0.124
CSA loop phase margin, channel                              92.3 / 92.4    92.3 / 92.4    92.3 / 92.5
Baseline sigma, 30 samples                                  4.52 / 4.72
Test mode against external charge                           0.026 / 0.014  0.076 / 0.099  0.005 / 0.006
Power                                                       0.882 / 0.882
Return 20 us after 300 fC, stretch                          0.13 / 0.13    0.10 / 0.09    0.11 / 0.11
Conversion gain, 100 fC held                                0.666 / 0.654  0.591 / 0.581  0.757 / 0.740
PZ stage loop phase margin                                  71.2 / 68.0    79.1 / 75.8    63.2 / 60.3
Shaper loop phase margin                                    73.3 / 72.6    76.4 / 75.8    70.3 / 69.5
Bias start-up, ramp and zero-current                        2.9 / 2.9      3.0 / 3.1      2.7 / 2.7
Power at every corner                                       0.882 / 0.882  0.654 / 0.655  1.133 / 1.134
ENC at the held output, track mode                          1127 / 1129    1033 / 1036    1205 / 1206
Test kept during a pulse against one kept during the guard  0.11 / 0.11    0.09 / 0.09    0.08 / 0.09
Plate return from 1.5 V                                     109 / 111      134 / 137      79 / 81
Plate return from 0.5 V                                     43.5 / 44.3    51.7 / 52.6    32.7 / 33.4
CSA loop gain at 10 Hz                                      81.3 / 81.3    81.3 / 81.3    79.5 / 79.5
Second of two 100 fC pulses 15 us apart                     0.15 / 0.18    0.19 / 0.16    0.21 / 0.15
Peaking time at the trimmed code                            3.04 / 3.09    3.11 / 2.94    2.98 / 3.04
Second of two pulses, at the trimmed code                   0.15 / 0.18    0.20 / 0.16    0.18 / 0.21
Pole-zero residual 20 us after 300 fC, 30 samples           0.18 / 0.18
ota_n least Vds - Vdsat                                     226 / 225      208 / 208      245 / 245
ota_p least Vds - Vdsat                                     343 / 342      217 / 217      405 / 404
Room of the baselines over the eight tau codes                             69 / 69        162 / 162
Pedestal DAC DNL                                            0.035 / 0.041  0.031 / 0.037  0.049 / 0.055
Baseline sigma after the pedestal trim, 30 samples          0.24 / 0.24
Input charge per mV of vdd_in, 1 kHz to 1 MHz               1.43 / 1.46    1.63 / 1.65    1.45 / 1.43
Input charge per mV of vdd, 1 kHz to 1 MHz                  0.102 / 0.118  0.114 / 0.131  0.100 / 0.115
Model against transistors, held 100 fC                      0.78 / 0.99    1.38 / 1.78    0.89 / 0.95
Model against transistors, trimmed code                     0.74 / 1.00    0.41 / 0.51    0.90 / 1.06
==========================================================  =============  =============  =============

The extraction moves the figures by little. The peaking time rises by
0.04 to 0.06 us at every corner (3.68 us at ss_cold, against the limit of
3.75 us), and the tau trim search now takes code 1 at ss_cold where it
took code 2 (codes 4 and 6 at tt and ff_hot as before). The PZ loop's
margin falls by about 3 deg, the gain by 1.5 to 2.2 % and the baseline
sigma rises from 4.52 to 4.72 mV. The model's agreement moves from 1.38 to
1.78 % at worst, against its limit of 3 %. These shifts were not traced
to single nets.
