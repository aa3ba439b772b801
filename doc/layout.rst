CTLE layout, SKY130
===================

The layout is drawn by ``layout/sky130/ctle.tcl`` (with the row drawing of
``layout/sky130/devices.tcl``) from ``design/sky130/ctle.sizes.toml``.
``make layout`` runs it in Magic and writes ``build/layout/ctle.gds``. The
sign-off run checks it for DRC and LVS, extracts it, and runs every bench on
the extracted netlist.

Floorplan
---------

The block is a stack of rows, mirror-symmetric about x = 0 and centred there.
From top to bottom:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Supply
     - vdd port (metal4) in the middle, a metal4 trunk to the mean position
       of each half's taps, and a metal3 strap the taps hang from
   * - Loads
     - RD1 and RD2 units with a dummy unit (RDD) at each end, at one pitch
       of 7 um
   * - Output buses
     - outn and outp (metal2) between two vss shields
   * - Source buses
     - s1 and s2 (metal2 and metal3) between two vss shields
   * - Pair row
     - M1 and M2 in units of four fingers, with a dummy unit at each end and
       one in the middle
   * - Input buses
     - inp and inn (metal2) between two vss shields
   * - Tail buses
     - the tail drains of s1 and s2 (metal2)
   * - Tail row
     - M3 and M4 in units of two fingers around the bias diode M5, with a
       dummy finger at each end, on one island
   * - Guard ring
     - p-tap on vss around every transistor
   * - RS
     - the degeneration resistor, lying across the block with its s1 pad on
       the left and its s2 pad on the right
   * - MIM array
     - CS units in two columns over a split metal1 shield

The source lines (metal3) run down from the source buses, s1 on the left
and s2 on the right, past the tail buses (which they feed) to RS and the
MIM array.

Input pair
----------

Each unit of the pair is an island of four fingers with its sources at both
ends, so every unit has the same diffusion length and the same neighbours
at the same gap. The units of M1 (A) and M2 (B) follow the order ABBABAAB,
repeated along the row. Within each group of eight, both devices have their
centroid and their second moment of x on the group's centre, so a linear
and a quadratic gradient across the row are both cancelled. The mirror
image of the row about x = 0 swaps A and B, so any wiring drawn as a mirror
image gives both devices the same paths. A dummy unit on vss sits at each
end of the row and one in the middle. The end units therefore have the
same neighbours as the inner ones, and the middle dummy leaves room for
the bus crossovers. Each dummy unit joins its gates, sources and drains at
its gate strap. The end units reach the guard ring along their straps, and
the middle unit drops a metal1 stub from the centre of its strap to the
vss shield under the row.

The pair's finger count must be a multiple of 16, so that both devices
fill whole groups of eight units. The sizer searches only such counts.

Loads
-----

RD1 and RD2 follow the same order, ABBABAAB, at one pitch, with a dummy at
each end, so every unit sees a neighbour on both sides. The mirror image
swaps RD1 and RD2, as it swaps the pair's devices, so both outputs have the
same bus between their loads and their drains. Each neighbouring RD1 and
RD2 share one supply tap midway between them.

Buses and crossovers
--------------------

Each pair of buses (outputs, sources, inputs and tails) runs as two tracks
with a vss shield on either side, so both nets see the same shield and each
other. The stacking still gives one net the lower track, and its stripes,
stubs and vias are shorter than the other net's. Left alone, this gives
the two half circuits different series resistance to every device. On the
interleaved layout with e69b661's sizes, the extracted block's common-mode
figure was -38 dB at ff_0_1p89v_high (limit -40 dB), and -50.9 dB when
extracted without resistance.

The output, input and tail buses therefore cross over above the middle
dummy units. Each net runs on the lower track in one half of the row and on
the upper track in the other. One net steps between the tracks in the
bus's own metal, the other in the metal above it, through a row of cuts at
each end.

The source buses are not crossed over. They carry the tail current out to
the source lines, and a crossover passes half of one net's current through
the jog's cuts. With the source buses crossed over as well (e69b661's
sizes), the systematic offset of the extracted block was 0.70 to 0.76 mV at
every corner, and 0.03 to 0.05 mV without that crossover. Without
it, the stacking leaves B's source stripes 1.5 um longer than A's, about
0.8 ohm more to each B finger, which the figures below include.

Source network
--------------

The source nodes carry the degeneration current at high frequency, so
their wiring capacitance adds to CS without following its corners. The
layout keeps it down in three ways:

- The source buses are metal2 and metal3 only, 0.9 um high with 0.6 um to
  each other and to their shields. The previous three layers at 0.3 um
  gave more than twice the coupling (29.7 against 13.0 fF per 100 um, in
  Magic's extraction of two buses drawn alone).
- The MIM top plates are contacted by a metal4 strip along their upper and
  lower edges, not by metal4 over the whole plate. Magic counts metal4
  over the bottom plate as coupling even where the top plate lies between
  them: 26.6 fF for a 17.25 um unit covered whole, against 6.5 fF for the
  strips, in Magic's extraction of a two-unit array drawn alone.
- The split metal1 shield under the bottom plate covers the array's
  footprint only, each half tied to its node at the feed.

RS lies across the block below the ring, so that both source lines reach
their pads along mirror images of each other.

Checks
------

``signoff run signoff/ctle_sky130.toml`` checks DRC and LVS (with sizes)
and simulates the extracted block. LVS drops a device whose terminals all
share one net, so a dummy left floating still matches. ``make
check-dummies`` therefore reads the extracted netlist and fails unless
every dummy finger of the pair and tail rows and every dummy load unit has
all its terminals on vss, and as many of them as the schematic. ``make
gradient`` computes the input
offset of threshold gradients across the pair row, as described below, and
``tests/test_gradient.py`` holds the built layout to its limits.

Gradient study
--------------

The sign-off's Monte Carlo draws random mismatch only, so the input offset
of a threshold gradient is computed from the finger positions as drawn.
``python3 -m tayfin.gradient`` extracts the pair's fingers from the GDS with
Magic and takes each gate's centre. Every finger carries the same gm, so
the input-referred offset of a set of threshold shifts is the mean shift
of the M1 fingers less that of the M2 fingers. Two gradients are laid over
the row:

- linear, 1 mV per 100 um from the row centre;
- quadratic, a parabola through the row centre that reaches 1 mV at the
  row ends (the fingers farthest from the centre).

The new arrangement must keep the centroid difference within one finger
pitch, and the quadratic offset at a tenth of the old arrangement's or
less. The old arrangement (A of 48 fingers, B of 96, A of 48, from the
layout script at d3c5e4a) is kept in ``tests/cases/pair_fingers_d3c5e4a.csv``.

The table is from ``make gradient`` on the signed-off block:

===========  =======  ==========  ==========  =============  =============  ========  ===========
Arrangement  Fingers  Pitch (um)  Centroid    Moment A       Moment B       Linear    Quadratic
                                  diff. (um)  (um2)          (um2)          (mV)      (mV)
===========  =======  ==========  ==========  =============  =============  ========  ===========
old          96       0.440       0.000       1117.3         157.2          0.0000    +0.5143
new          96       0.440       0.000       1327.8         1327.8         0.0000    0.0000
===========  =======  ==========  ==========  =============  =============  ========  ===========

Fingers are per device, the moments are the mean of (x - centre)^2 over each
device's fingers, and the offsets are M1 less M2. Both limits are met: the
centroids coincide, and the quadratic offset is zero, against a limit of
0.0514 mV. The new row is longer (its ends lie 62 um from the centre against
43 um), so a gradient fixed in mV per um gives it more spread, but the
arrangement cancels the linear and the quadratic term exactly. A cubic term
is not cancelled.

``python3 -m tayfin.gradient simulate`` holds the old arrangement's
quadratic case against an ngspice simulation of the block's schematic
with every pair finger as its own instance, each with a voltage source in
series with its gate holding its threshold shift. The input that zeroes
the differential output is found by a sweep of 0.25 mV steps. It gives
+0.51413 mV against the study's +0.51434 mV (-0.04 %, limit 10 %). The same
run shifts every M1 finger by 1 mV as a check of sign and scale, and gets
+1.00000 mV. ``tests/test_gradient.py`` runs it, and also fails the
comparison on a doubled and on a negated figure.

Figures of the drawn block
--------------------------

The figures below are from the extracted netlist of the signed-off block
(``signoff extract signoff/ctle_sky130.toml``, read by ``tayfin.parasitics``)
and from its sign-off run, beside those of the previous block (e69b661,
pair A48-B96-A48, loads grouped above their pair units).

Wiring capacitance of the source nodes in fF. A half circuit counts the
coupling to the mirror node twice, as a differential signal sees it, and
takes the larger side:

=====================================  ========  ========
Coupling                               e69b661   Now
=====================================  ========  ========
s1 to s2                               118.0     80.7
s1 to vss                              100.5     95.6
s2 to vss                              98.3      97.2
s1 to outn (its own drain)             62.6      70.8
s2 to outp (its own drain)             64.0      71.4
s1 or s2 to the other nets             17.9      18.8
Source node, half circuit              417.1     348.4
Output node, half circuit              129.0     155.7
=====================================  ========  ========

Of the 118 fF between s1 and s2 on e69b661, 53 fF was metal4 over the MIM
bottom plates (Magic's extraction of the two-unit array drawn alone, both
ways). What remains between them is the MIM strips, the split
shield (each half lies under the other node's plate), the two source buses
side by side, and the source stripes of each device, which pass under the
other device's bus on their way to their own. The coupling to the drains
grew, because the source stripes now cross wider gaps to reach their buses
and the units of four fingers have more source strips. The output wiring
grew with the longer pair row.

Systematic offset (``offset_systematic``, the block without mismatch) and
common-mode figure (``common_mode``) at every corner:

====================  ====================  ===================
Corner                Offset (mV)           Common mode (dB)
====================  ====================  ===================
tt_27                 0.086                 -48.0
tt_0                  0.084                 -47.9
tt_85                 0.090                 -48.1
ss_0                  0.091                 -46.4
ss_85                 0.097                 -46.6
ff_0                  0.080                 -49.9
ff_85                 0.086                 -50.1
ff_0_1p89v_high       0.077                 -45.3
ff_0_1p71v_high       0.079                 -45.6
ff_85_1p71v_high      0.086                 -46.1
ff_85_1p89v_high      0.084                 -45.8
ss_0_1p89v_high       0.089                 -46.2
ss_85_1p89v_high      0.096                 -46.4
tt_27_1p8v_high       0.086                 -46.0
ss_85_1p71v_low       0.096                 -51.2
====================  ====================  ===================

The offset row's limit is 0.5 mV; the layout's own design target is
0.15 mV, held at every corner by a ``[[goal]]`` of
``signoff/ctle_sky130.toml``. On e69b661 the offset was 0.482 mV at
ss_85_1p71v_low. The common-mode limit is -40 dB; e69b661 gave -44.7 dB at
ff_0_1p89v_high.

The common-mode figure comes from the resistance of the wiring as Magic
reduces it. Extracted with capacitance only, the block gives -51.3 dB at
ff_0_1p89v_high. Magic does not extract one GDS the same way twice: the
resistor networks keep their size, but device terminals land on different
nodes, and seven runs of ``signoff sim signoff/ctle_sky130.toml cm`` gave
-45.3 to -46.1 dB at ff_0_1p89v_high on this layout.

The gap between the schematic's and the extracted block's peaking at every
corner is in the user guide "CTLE sizer": -0.36 to +0.44 dB, against
-0.06 to +0.65 dB on e69b661.
