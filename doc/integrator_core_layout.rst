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
units (ABBA over BAAB) with a dummy at each row end. Its sources meet on one
met1 strap between the rows, over the n-tap that ties the pair's own well to
tail. The pair's cascodes and their replica share that well below the pair.
The folding sinks follow as AB over BA, with their degeneration resistors to
the left, then the NMOS cascodes (ABBA), the PMOS cascodes (ABBA) and the two
loads inside an n-well ring at vdd, and at the far end the tail source, the
bias mirror, the reference branches and their resistor strings. The bias
lines of the references climb a met2 bus on the right of the OTA.

The in net is one met3 track from the pin on the left edge over the pair's
gates to the T-switch's inner gates. C_F (9.85 by 9.85 um) sits under that
track between the pair and the T-switch, with its top plate raised to the
track on met4 and its bottom plate joined to vint. The T-switch is one row of
devices under a channel of met3 tracks, with its in devices at the end next to
C_F and its delay resistors and capacitors beyond the row. Its two groups of
PMOS each have an n-well ring at vdd. The four load units
are at the far right, and a p-tap ring at vss surrounds the whole core.

Departures from the floorplan
-----------------------------

The two PMOS loads stand side by side (A B) rather than interdigitated. Each is
a single 6 um finger, and splitting it into two 3 um fingers would put the
extracted devices in another model bin than the schematic's.

The in net is not alone over its whole length. Inside the pair, its legs to
the lower row's end units run 1.2 um from the vcmd legs and cross the vcmd
track twice (met3 over met2), and near the T-switch the in track passes 1.2 um
above the switch's first tracks (series_n, series_p and mid) for about 6 um.
The extraction puts 61 fF on in in all, of which 4.3 fF is to vint.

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
   * - vcmd, ota_out, ib, vdd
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
     - 30595 um2 (153.6 by 199.2 um)
     - the same run
   * - core_pm, at least 55 deg
     - 62.5 (tt), 66.6 (ss_cold), 57.6 (ff_hot)
     - `signoff sim signoff/integrator_core.toml core_loop --corner NAME`

The same bench on the schematic (`--schematic`) gives 63.7, 67.6 and 58.8 deg.

Equivalent descriptions
-----------------------

Long poly resistors are drawn as series segments, and the cell files list them
the same way: the self-bias resistor as two segments of 22.015 um, the drop
resistor as two of 17.015 um, and each delay resistor of the T-switch as four
of 24.275 um. The segment lengths keep the total, heads included, equal to the
single resistor's at tt. The large MOSFETs are drawn as several parallel
devices (the sinks and cascodes in halves, the tail source in two halves),
which LVS merges, so their schematic lines are unchanged.
