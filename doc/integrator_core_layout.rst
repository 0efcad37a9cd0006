Integrator core layout
======================

The integrator core (ota_fc, C_F, the four C_X units of the 1 pF range, the
range switch, the T-switch and the 3 pF load) is drawn as one GDS,
build/gds/integrator_core.gds, with top cell integrator_core. Every device is
the kit's own: Magic's sky130 generators (magic::gencell, run headless) write
each distinct device once under build/layout/, and the scripts in layout/
read those cells with gdstk, place copies and draw the wires between them as
straight met1 to met4 segments with the kit's vias.

.. image:: integrator_core_layout.png

The core is 194.8 by 199.2 um (38,824 um2).

Floorplan
---------

The OTA column on the left is unchanged. The input pair sits at its top, as
two rows of four units (ABBA over BAAB) with a dummy at each row end, whose
diffusion lines up with the units' own. Its sources meet on one met1 strap
between the rows, over the n-tap that ties the pair's own well to tail. The
pair's cascodes and their replica share that well below the pair. The folding
sinks follow as AB over BA, with their degeneration resistors to the left
between two dummy resistors of the same size, then the NMOS cascodes (ABBA),
the PMOS cascodes (ABBA) and the two loads inside an n-well ring at vdd, and
at the far end the tail source, the bias mirror, the reference branches and
their resistor strings. The bias lines of the references climb a met2 bus on
the right of the OTA.

The in net is one met3 track at y = 9 um, from the pin on the left edge over
the pair's gates to the in lines of the range switch and the T-switch, which
lie on the same track. The five feedback units sit under it, right of the
pair:

.. code-block:: text

           in track (met3) -------------------------------------
             C_X a      | riser |      C_X b        y  vint vcmd range
                         C_F  -- vint -->           bus columns
             C_X c               C_X d

C_F is at the centre and the four C_X units on its diagonals, 12.71 um apart
in x and 11.25 um in y, so the centroid of C_X falls on C_F's centre in both
directions. All five are the same generated cap_mim_m3_1 (9.85 by 9.85 um,
top-plate contact over a fifth of the plate) in the same orientation, and the
plates of neighbouring units are 1 um apart at their corners. C_F's top plate
rises on a 1 um met4 riser between a and b to the in track, which passes
3.1 um above the upper units. The nets leave the array through the gaps
between the units:

- vint leaves C_F's bottom plate on met3 between b and d to the bus columns.
- y (the C_X top plates) runs on met4 down each column, joins the two columns
  under the array and climbs the first bus column to the range switch's y
  track. Only b's join crosses vint, on met4 over met3.
- x (the C_X bottom plates) joins a to c and c to d plate to plate on met3,
  d to b on met2 under vint, and b to the range switch's x track on met3.

The bus columns between the array and the range switch carry y and vint on
met4, vcmd on met3 and range on met2 up to the range switch's tracks. Under
the rows, vint runs on met4 to the T-switch's vint column, which drops over
the T-switch to the load. vcmd comes from its pin over the OTA's vcmd track,
down beside the pair and under the array on met3 to its bus column, then under
the rows to a met4 riser past the T-switch's right end, which lands on the
T-switch's vcmd track. range comes from its pin down a met3 column at the
right edge and under the rows to its bus column.

The range switch and the T-switch are rows drawn by one shared drawer,
layout/rows.py: the devices stand side by side with their diffusion tops in
line, their gates leave on met1 to the left and every terminal rises on met2
to a met3 track of the channel above, with in going on past the tracks to its
own line. The range switch is mirrored against the T-switch, so that their in
devices meet in the middle: left to right, the range switch's logic PMOS, its
NMOS, then its y gate and y hold gate, both NMOS, in the isolated p-well,
then the T-switch's inner PMOS, inner NMOS, NMOS and PMOS. The
T-switch's delay resistors and capacitors stand above its logic, right of the
in line's end. The four load units are under the T-switch, and a p-tap ring
at vss surrounds the whole core. The OTA's output runs on met4 under the load
to a met3 column near the right edge, and leaves the core 1.5 um below the
vint pin.

Wells and taps
--------------

The inner gate of the T-switch and the y gate of the range switch sit in
wells on their own far node (mid and y), so that every junction on in sees
only the clamp offset. The rows hold these well groups, left to right:

.. list-table::
   :header-rows: 1

   * - Devices
     - Well
     - Tie
   * - xrange_bp, xrange_tp, xxhold_p, xx_p
     - n-well
     - n-tap ring at vdd
   * - xx_n, xxhold_n, xrange_tn, xrange_bn
     - substrate
     - p-tap rail at vss under the row
   * - xyhold_n, xy_n
     - isolated p-well over a deep n-well
     - p-tap ring on y; the deep n-well's n-well band and its n-tap ring on vcmd
   * - xinner_p
     - n-well of its own
     - n-tap ring on mid
   * - xinner_n
     - isolated p-well over a deep n-well
     - p-tap ring on mid; the deep n-well's n-well band and its n-tap ring at vdd
   * - outer, hold and logic NMOS of the T-switch
     - substrate
     - p-tap rail at vss under the row
   * - logic PMOS, xhold_gp, xouter_p
     - n-well
     - n-tap ring at vdd

The y gate's deep n-well and its ring are on vcmd, not vdd: in the 1 pF range
its p-well is on in, and a deep n-well at vdd would couple supply ripple into
the frame through the pw2dn junction. The range switch ends on that deep
n-well, so the T-switch stands 4.6 um further right, past the 4.5 um of
nwell.7 to its n-well on mid. Each deep n-well reaches 1.1 um past its n-well hole on every side,
and the n-well band over its edge reaches 0.45 um beyond it, which meets the
kit's 1.03 um and 0.4 um (nwell.5a, nwell.6). Each p-tap ring sits 0.6 um from
its NMOS devices, so that Magic's p-well under them and under the ring is one
region.

In the range switch, y reaches its devices from below: the sources on y drop
on met2 to the p-tap ring, which takes y from the y track at its left corner.
The y hold gate drops its vcmd terminal to the deep n-well's ring. So no y or
vcmd track crosses an in stub. The y side has no PMOS, because a PMOS on in
would hold its gate at vdd in the 200 fF range and couple supply ripple into
in (design notes, the 1 pF range).

The benches carry the y gate's pw2dn junction by hand, because Magic does not
extract it. The drawn isolated p-well (the deep n-well less its n-well band)
is 4.91 by 5.14 um, 25.24 um2 with a perimeter of 20.10 um, in a deep n-well
of 7.11 by 7.34 um. benches/range_well.spice carries these figures. The T-switch's isolated p-well is 21.37 um2 with a
perimeter of 19.24 um.

Every tap is contacted to met1 and reaches a supply or a well's bias net
through metal. The OTA's three substrate taps (in the sinks' gap, under the
NMOS cascodes and beside the reference branches) are strapped to the vss
spine at the left, the gap tap through the cascode row tap on met2 at the
sinks' right end, because the sinks' source lines cover its left half. The
pair's well is tied to tail, which is labelled xota/tail in the top cell.

layout/taps.py checks this by KLayout connectivity on the flattened GDS, and
tests/test_taps.py runs it on build/gds/integrator_core.gds (a missing GDS
fails). A tap region passes if it reaches, through li and the metals, a net
labelled vdd or vss, or one of the well bias nets xreset/mid, xota/tail,
y and vcmd, and a substrate tap must reach vss. Every n-well and every
isolated p-well must hold a passing tap. On the GDS that this commit builds it
finds 16 tap regions and 9 wells, and every one passes.

The same check on the GDS of an earlier drawing fails, as it must
(`python3 -m layout.taps build/gds/integrator_core.gds` in a clone built at
that drawing, and tests/test_taps.py run there):

.. code-block:: text

   taps: 10 tap regions, 6 tied through metal
   taps: 4 wells checked
   taps: FAIL tap at (11.25, -108.65): reaches no labelled net through metal
   taps: FAIL tap at (11.64, -57.50): reaches no labelled net through metal
   taps: FAIL tap at (11.64, -46.55): reaches no labelled net through metal
   taps: FAIL tap at (11.64, -8.78): reaches no labelled net through metal
   taps: FAIL n-well at (11.64, -13.62): holds no tap tied through metal

The first three are the OTA's li islands. The fourth is the pair's well tap,
whose tail net carried no label in that drawing.

Junctions on in
---------------

layout/junctions.py prints the drawn n+ and p+ source and drain diffusion on
a labelled net. On in it gives 1.86 um2 and 13.24 um of n+ and 2.0475 um2 and
14.74 um of p+, exactly the schematic's: xinner_n's drain and xy_n's middle,
and xinner_p's drain and xy_p's middle. tests/test_drawn_junctions.py holds
these figures and those of vint and y.

The kit's generator puts the two gate contacts of a two-finger device with a
gate under 0.26 um on opposite sides of the diffusion and spaces the gates
wider for them, so the shared middle diffusion is 0.33 um long and the outer
ones 0.31 um, where a one-finger device has 0.29 um. The cell file gives xy_n,
xy_p and xx_n those drawn areas and perimeters (xy_n's middle 0.99 um2 rather
than 0.87). xx_p, with a gate of 0.35 um, keeps 0.29 um, and the cell file now
gives its perimeters as drawn.

Departures from the floorplan
-----------------------------

The two PMOS loads stand side by side (A B) rather than interdigitated. Each is
a single 6 um finger, and splitting it into two 3 um fingers would put the
extracted devices in another model bin than the schematic's.

The in net is not alone over its whole length. Inside the pair, its legs to
the lower row's end units run 1.2 um from the vcmd legs and cross the vcmd
track twice (met3 over met2). In each switch the in stubs rise through the
switch's own channel: the T-switch's series_n, series_p and mid tracks and the
range switch's range_b and range_t tracks cross them, and those gate nets
switch only while the core is in reset. The in track itself has no other
metal within 1.5 um beyond the pair, and nothing crosses it there. Its nearest
neighbours are the upper C_X plates (x), 3.1 um below it over 37 um, and the
T-switch's mid and series_n tracks, 4.9 um and 5.6 um below it over the inner
gate. A KLayout connectivity pass on the GDS gave these distances.

The in track is longer than before (from the pair to the T-switch's inner
gate, about 100 um), because the array, the bus columns and the range switch
now stand between them. The extraction puts 69.2 fF of wiring on in, 20.8 fF
of it to vss, against 62.0 fF and 13.4 fF in the drawing before (extracted by
`signoff extract` against its own schematic). Between
in and vint it puts 3.11 fF (4.38 fF before, most of it the top-plate artefact
below), between in and y 2.70 fF and between in and x 1.01 fF. In the 200 fF
range y and x are parked at vcmd, so their share is load on in; in the 1 pF
range y is in, and x is vint.

C_F's top plate, and therefore every C_X top plate, is contacted over a fifth
of its area (the generator's ccov of 20). With full contact, Magic's
extraction counts the met4 over the plate as 9.2 fF of coupling to the bottom
plate, which moved the three-frame figure at tt from 0.13% to 4.98% (design
notes, "Feedback capacitance in the extraction").

Ports
-----

Every port is a labelled pin on the ring's edge, with the label on the metal's
label purpose and the pin shape on its pin purpose.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
   * - in
     - left
     - met3
   * - vcmd, ib, vdd
     - left
     - met2
   * - vss
     - bottom (the substrate ring)
     - met1
   * - rst
     - right
     - met3
   * - range
     - right, 1.4 um below rst
     - met3
   * - vint
     - right
     - met4
   * - ota_out
     - right, 1.5 um below vint
     - met3

The T-switch's nets series_n, hold_n and mid are also labelled in the top
cell, as xreset/series_n, xreset/hold_n and xreset/mid, and so are the range
switch's y and x tracks, as y and x, which are nets of the core itself
(xcore.y and xcore.x in a bench). The extracted netlist is flat and takes the
schematic's names when the layout matches. When the layout does not match, as
under a layout fault, only labels name the nets: a bench's
v(xcore.xreset.series_n) finds a net labelled xreset/series_n,
xreset_series_n or xreset.series_n, and fails on one labelled series_n alone.
This was found with `signoff sim` of a probe deck on a copy of the layout
whose rst track was cut.

Building and checking
---------------------

`make layout` (part of `make all`) writes the GDS. `make layout-plot` runs
layout/plot.py, which draws doc/integrator_core_layout.png from that GDS.

To check one block while you work on it, point a scratch configuration under
build/ at its GDS (written by `python3 -m layout.ota_fc`,
`python3 -m layout.tswitch` or `python3 -m layout.range_switch`) and its cell
file, and run `signoff extract`. For the whole core, run:

.. code-block:: sh

   signoff extract signoff/integrator_core.toml integrator_core
   signoff run signoff/integrator_core.toml --only drc,lvs
   signoff run signoff/integrator_core.toml
   python3 -m pytest -q tests/test_taps.py tests/test_drawn_junctions.py tests/test_junctions.py

Results
-------

The figures below come from the extracted layout of the GDS that this commit
builds, in `signoff run signoff/integrator_core.toml -j 2`, which gave SIGNOFF
PASS in about 20 s.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no violation
   * - LVS against build/lvs/integrator_core.spice
     - 116 devices and 9 ports match
   * - Area
     - 38824 um2 (194.8 by 199.2 um)
   * - core_pm, at least 55 deg, 200 fF range
     - 62.78 (tt), 67.29 (ss_cold), 57.92 (ff_hot)
   * - core_pm, 1 pF range
     - 63.05 (tt), 67.49 (ss_cold), 58.27 (ff_hot)
   * - Planted fault cf_top_plate_via
     - caught by LVS (port in lacks one cap_mim_m3_1 top plate)
   * - Taps and wells tied through metal
     - 16 of 16 tap regions, 9 of 9 wells

The drawing before this one gave 62.7, 67.2 and 57.8 deg in the 200 fF range.

Every channel bench simulates this extraction. Their figures are in the
datasheet's table of results, from the channel's sign-off run.

Equivalent descriptions
-----------------------

Long poly resistors are drawn as series segments, and the cell files list them
the same way: the self-bias resistor as two segments of 22.015 um, the drop
resistor as two of 17.015 um, and each delay resistor of the T-switch as four
of 24.275 um. The segment lengths keep the total, heads included, equal to the
single resistor's at tt. The large MOSFETs are drawn as several parallel
devices (the sinks and cascodes in halves, the tail source in two halves),
which LVS merges, so their schematic lines are unchanged. Magic extracts each
finger of the range switch's two-finger gates as a device of its own, with
half the shared middle diffusion, and LVS merges them in the same way.

The cell file lists the degeneration dummies as two res_high_po of the
degeneration resistors' size with both ends and the body on vss, so they carry
no current and add no noise. The LVS comparison of `signoff extract` drops a
device whose terminals all sit on one net, on both sides, so its match does
not show these dummies or the pair's four (every terminal on tail). A copy of
the core drawn without the resistor dummies still matched the cell file that
lists them. Check them in the extracted netlist instead, which lists two
sky130_fd_pr__res_high_po_1p41 with every terminal on vss.
