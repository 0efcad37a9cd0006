Integrator core layout
======================

The integrator core (ota_fc, C_F, the T-switch and the 3 pF load) is drawn as
one GDS, build/gds/integrator_core.gds, with top cell integrator_core. Every
device is the kit's own: Magic's sky130 generators (magic::gencell, run
headless) write each distinct device once under build/layout/, and the scripts
in layout/ read those cells with gdstk, place copies and draw the wires between
them as straight met1, met2 and met3 segments with the kit's vias.

Floorplan
---------

The input pair sits at the top left of the OTA column, as two rows of four
units (ABBA over BAAB) with a dummy at each row end, whose diffusion lines up
with the units' own. Its sources meet on one met1 strap between the rows, over
the n-tap that ties the pair's own well to tail. The pair's cascodes and their
replica share that well below the pair. The folding sinks follow as AB over
BA, with their degeneration resistors to the left between two dummy resistors
of the same size, then the NMOS cascodes (ABBA), the PMOS cascodes (ABBA) and
the two loads inside an n-well ring at vdd, and at the far end the tail source, the
bias mirror, the reference branches and their resistor strings. The bias
lines of the references climb a met2 bus on the right of the OTA.

The in net is one met3 track from the pin on the left edge over the pair's
gates to the T-switch's inner gates. C_F (9.85 by 9.85 um) sits under that
track between the pair and the T-switch, with its top plate raised to the
track on met4 and its bottom plate joined to vint. The T-switch is one row of
devices under a channel of met3 tracks, with its in devices at the end next to
C_F and its delay resistors and capacitors beyond the row. The four load units
are at the far right, and a p-tap ring at vss surrounds the whole core. The
OTA's output climbs from its met3 column between the two cascode rows to met4,
crosses the bias bus and runs under the load to a met3 column near the right
edge, so it leaves the core 1.5 um below the vint pin.

Wells and taps
--------------

The T-switch's inner gate sits in wells on mid, so that every junction on in
sees only in - mid. The row holds four well groups, left to right:

.. list-table::
   :header-rows: 1

   * - Devices
     - Well
     - Tie
   * - xdummy_p, xinner_p
     - n-well of their own
     - n-tap ring, contacted to met1, on the mid track
   * - xdummy_n, xinner_n
     - isolated p-well over a deep n-well
     - p-tap ring on mid; the deep n-well's n-well band and its n-tap ring at vdd
   * - outer, hold and logic NMOS
     - substrate
     - p-tap rail at vss under the row
   * - logic PMOS, xhold_gp, xouter_p
     - n-well
     - n-tap ring at vdd

The deep n-well reaches 1.1 um past the n-well hole on every side, and the
n-well band over its edge reaches 0.45 um beyond it, which meets the kit's
1.03 um and 0.4 um (nwell.5a, nwell.6). The inner PMOS's n-well on mid sits
4.6 um from the deep n-well, past the 4.5 um of nwell.7. The p-tap ring sits
0.6 um from the NMOS devices, so that Magic's p-well under them and under the
ring is one region. The wells add no diffusion to in, which holds exactly
the schematic's junctions (see below).

Every tap is contacted to met1 and reaches a supply or a well's bias net
through metal. The OTA's three substrate taps (in the sinks' gap, under the
NMOS cascodes and beside the reference branches) are strapped to the vss
spine at the left, the gap tap through the cascode row tap on met2 at the
sinks' right end, because the sinks' source lines cover its left half. The
pair's well is tied to tail, which is labelled xota/tail in the top cell.

layout/taps.py checks this by KLayout connectivity on the flattened GDS, and
tests/test_taps.py runs it on build/gds/integrator_core.gds (a missing GDS
fails). A tap region passes if it reaches, through li and the metals, a net
labelled vdd or vss, or one of the well bias nets xreset/mid and xota/tail,
and a substrate tap must reach vss. Every n-well and every isolated p-well
must hold a passing tap. On the GDS that this commit builds it finds 12 tap
regions and 6 wells, and every one passes.

The same check on the GDS of the earlier drawing fails, as it must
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
a labelled net. On in it gives 1.74 um2 and 13.74 um of n+ and 2.61 um2 and
19.74 um of p+, exactly the schematic's. Magic's extraction gives each
charge-injection dummy the whole net's area on one terminal beside its own,
so the extracted netlist carries 3.045 um2 of n+ and 4.5675 um2 of p+ on in
(`signoff extract signoff/integrator_core.toml integrator_core`).

Departures from the floorplan
-----------------------------

The two PMOS loads stand side by side (A B) rather than interdigitated. Each is
a single 6 um finger, and splitting it into two 3 um fingers would put the
extracted devices in another model bin than the schematic's.

The in net is not alone over its whole length. Inside the pair, its legs to
the lower row's end units run 1.2 um from the vcmd legs and cross the vcmd
track twice (met3 over met2), and near the T-switch the in track passes 1.2 um
above the switch's first tracks (series_n, series_p and mid) for about 6 um.
The extraction puts 4.38 fF between in and vint.

C_F's top plate is contacted over a fifth of its area (the generator's ccov of
20). With full contact, Magic's extraction counts the met4 over the plate as
9.2 fF of coupling to the bottom plate, which moved the three-frame figure at
tt from 0.13% to 4.98% (design notes, "Feedback capacitance in the
extraction").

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
   * - vint
     - right
     - met4
   * - ota_out
     - right, 1.5 um below vint
     - met3

The T-switch's nets series_n, hold_n and mid are also labelled in the top
cell, as xreset/series_n, xreset/hold_n and xreset/mid. The extracted netlist
is flat and takes the schematic's names when the layout matches. When it does
not, as under a layout fault, only labels name the nets: a bench's
v(xcore.xreset.series_n) finds a net labelled xreset/series_n, xreset_series_n
or xreset.series_n, and fails on one labelled series_n alone. This was found
with `signoff sim` of a probe deck on a copy of the layout whose rst track was
cut.

Building and checking
---------------------

`make layout` (part of `make all`) writes the GDS. `make layout-plot` runs
layout/plot.py, which draws doc/integrator_core_layout.png from that GDS.

To check one block while you work on it, point a scratch configuration under
build/ at its GDS (written by `python3 -m layout.ota_fc` or
`python3 -m layout.tswitch`) and its cell file, and run `signoff extract`. For
the whole core, run:

.. code-block:: sh

   signoff extract signoff/integrator_core.toml integrator_core
   signoff run signoff/integrator_core.toml --only drc,lvs
   signoff sim signoff/integrator_core.toml core_loop --corner tt

Results
-------

The figures below come from the extracted layout, in the runs named, made on
the GDS that this commit builds.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no violation
     - `signoff run signoff/integrator_core.toml --only drc,lvs`
   * - LVS against build/lvs/integrator_core.spice
     - match
     - the same run
   * - Area
     - 32288 um2 (162.1 by 199.2 um)
     - the same run
   * - core_pm, at least 55 deg
     - 62.7 (tt), 67.2 (ss_cold), 57.8 (ff_hot)
     - `signoff run signoff/integrator_core.toml`, which gave SIGNOFF PASS
   * - Planted fault cf_top_plate_via
     - caught by LVS
     - the same run
   * - Taps and wells tied through metal
     - 12 of 12 tap regions, 6 of 6 wells
     - `python3 -m pytest -q tests/test_taps.py`
   * - Three-frame error at tt, at most 3%
     - 2.2737%
     - `signoff sim signoff/headstage.toml frames --corner tt`

The same bench on the schematic (`--schematic`) gave 63.7, 67.6 and 58.8 deg
before the wells moved to mid; it was not run again.

Changes for the lesser layout findings
--------------------------------------

Three lesser findings of the design review's third round were fixed in the
drawing, one at a time. After each change the core was rebuilt and passed
DRC and LVS (`signoff run signoff/integrator_core.toml --only drc,lvs`), and
the three-frame bench was run at tt on the extracted core with the rest of the
channel as schematic (`signoff sim signoff/headstage.toml frames --corner tt`).

.. list-table::
   :header-rows: 1

   * - Change
     - What moved
     - frames error at tt
   * - none (the drawing before these changes)
     - nothing
     - 2.2736%
   * - ota_out leaves the core on the right edge beside vint
     - the output's met2 line to the left edge is gone, and a met4 run and a
       met3 column take it to a met3 pin 1.5 um below the vint pin
     - 2.2736%
   * - pair dummies on the units' rows
     - the four dummies, 0.72 um in y, toward their row's strap
     - 2.2729%
   * - degeneration dummies
     - xdegen_a and xdegen_b 2.7 um to the left, with a dummy at each end of
       the array
     - 2.2737%

The zero-frame reading stayed between -1.1591 and -1.1579 pA in these runs.
Apart from the output's route, the pair's dummies and the degeneration
array, nothing in the floorplan moved, and the core's outline and area are unchanged.

Equivalent descriptions
-----------------------

Long poly resistors are drawn as series segments, and the cell files list them
the same way: the self-bias resistor as two segments of 22.015 um, the drop
resistor as two of 17.015 um, and each delay resistor of the T-switch as four
of 24.275 um. The segment lengths keep the total, heads included, equal to the
single resistor's at tt. The large MOSFETs are drawn as several parallel
devices (the sinks and cascodes in halves, the tail source in two halves),
which LVS merges, so their schematic lines are unchanged.

The cell file lists the degeneration dummies as two res_high_po of the
degeneration resistors' size with both ends and the body on vss, so they carry
no current and add no noise. The LVS comparison of `signoff extract` drops a
device whose terminals all sit on one net, on both sides, so its match does
not show these dummies or the pair's four (every terminal on tail). A copy of the core drawn without the
resistor dummies still matched the cell file that lists them. Check them in
the extracted netlist instead, which lists two sky130_fd_pr__res_high_po_1p41
with every terminal on vss.
