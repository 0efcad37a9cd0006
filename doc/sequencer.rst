Sequencer
=========

The sequencer (rtl/sequencer.sv) is a 5-bit frame counter with registered
outputs. The kit's stock OpenROAD flow places and routes it, and the channel's
benches simulate the routed gates as the kit's transistor netlists. Two command
benches of the channel's configuration check it. sequencer_bench simulates the
RTL in Icarus, and sequencer_flow times the routed block and counts its routing
violations.

Ports
-----

The ports are listed in the order of the module and of the converted
subcircuit, which appends vdd and vss.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 200 kHz frame clock
   * - rst_n
     - input
     - Reset, active low, asserted at once and released on clk
   * - gain10
     - input
     - Gain select, 0 for n = 1 and 1 for n = 10
   * - range1p
     - input
     - Range select, 0 for C_F = 200 fF and 1 for C_F = 1 pF
   * - rst_int
     - output
     - Integrator reset, high in cycle 0
   * - rst_post
     - output
     - Post-amplifier reset, high in cycles 0 and 1
   * - gain
     - output
     - Registered gain10, to the post-amplifier's gain switches
   * - range
     - output
     - Registered range1p, loaded in the middle of cycle 0, to the core's range gates
   * - trk_i
     - output
     - S/H i tracks in cycle 2
   * - trk_f
     - output
     - S/H f tracks in cycle 18
   * - valid
     - output
     - High in cycles 19, 0 and 1 once a V_f has been held since the last reset

The gain and range bits
-----------------------

gain is loaded from gain10 on every rising edge while rst_n is low and on the
edge that ends cycle 0. On that edge rst_int falls and rst_post stays high, so
a new gain takes effect while the post-amplifier is still in reset.

range is loaded from range1p on the falling edge in the middle of cycle 0, so
it changes 2.5 us after rst_int rises and 2.5 us before it falls, with both
stages in reset. The T-switch must reset the charge of C_X with that of C_F. A
range change on the edge that ends cycle 0 would connect or park C_X at the
instant the integrator's reset opens, and C_X would keep its charge. The
falling edge takes its enable from a flip-flop (range_load) that is set on
each rising edge that begins a period in reset or in cycle 0. Change range1p
well before the falling edge of cycle 0 (2.5 us after the frame starts), for
example in cycle 19, to have it take effect in that frame. A change near that
edge can be taken a frame late.

.. list-table::
   :header-rows: 1

   * - Change of the input
     - gain takes it
     - range takes it
   * - cycle 19, or cycle 0 before its falling edge
     - at the end of cycle 0
     - in the middle of cycle 0
   * - cycle 0 after its falling edge
     - at the end of cycle 0
     - in the middle of the next frame's cycle 0
   * - cycles 1 to 18
     - at the end of the next cycle 0
     - in the middle of the next cycle 0
   * - while rst_n is low
     - on the next rising edge
     - on the next falling edge, except as below

The sequencer holds cycle 0 while rst_n is low, so range is also loaded on
every falling edge in reset and in the release. Because range_load is set only
on a rising edge, a reset asserted between a rising edge and the falling edge
after it loads range on the falling edge of the next period, more than 5 us
after rst_int rises.

Neither bit has an asynchronous clear, because a clear at the assertion of
rst_n would change it on the same instant as both resets rise. rst_n enters
both load conditions directly, so gain is known from the first rising edge in
reset and range from the falling edge after it. range drives the core's range
gates through the core's own local inverters, and the flow leaves it
unbuffered like the other outputs.

Self-checking bench
-------------------

benches/sequencer/sequencer_tb.sv drives rtl/sequencer.sv with a 200 kHz clock
and compares every output with a reference model twice in every cycle, once in
each clock phase. The model is written from the architecture's frame table, not
from the RTL. It keeps the frame cycle, a flag for a held V_f and its own gain
bit, and decodes the outputs from a copy of the table. Inputs change only at
fixed offsets that keep clear of both clock edges and of the sample points, so
the simulation has no races.

The bench checks these rules:

- Each output follows its row of the frame table in cycles 0 to 19.
- gain follows gain10 only when loaded on the rising edge that ends cycle 0, or
  on an edge while rst_n is low. A change of gain10 in any other cycle waits
  for the next frame.
- range follows range1p only when loaded on a falling edge in a period that
  began in cycle 0 or in reset.
- Apart from the model, range may change only on a falling edge of clk at
  which rst_int and rst_post have both been high since the last rising edge,
  and both must stay high to the next rising edge. The bench checks each change
  of range as it happens. gain may change only between two samples of which the
  first saw rst_post high.
- When rst_n falls, the outputs return to cycle 0 at once, with both resets
  high and trk_i, trk_f and valid low. The bench also checks them 1 ns after
  each assertion.
- After rst_n rises, the count starts on the second rising edge, because the
  release passes a rising-edge stage and then a falling-edge stage.
- valid is high only in cycles 19, 0 and 1, and only once a V_f has been held
  at the end of cycle 18 since the last reset. After every release, including
  one after a reset in mid-frame, valid stays low until that first hold.

The directed part changes gain10 and range1p in reset, together and apart,
toggles range1p in each clock phase of every cycle over two frames, and then
changes the range between frames with gain10 and without it. It also changes
both inputs after the falling edge of cycle 0, where gain is loaded at once
and range waits a frame. It asserts rst_n in cycles 19, 1 and 18, in both
clock phases, and as a 0.5 us pulse between two edges, and once in the high
phase of cycle 12 with a change of range1p pending from cycle 10, which the
reset loads one period later. A random part of 6000 cycles
follows, in which gain10 and range1p each toggle in a quarter of the cycles and
rst_n is pulsed in about one cycle in 200. The seed is fixed at 1, and you can
give another with ``+seed=N``.

The bench counts the valid samples, gain loads, held gain changes, mid-frame
resets and releases, the range loads (and those in reset), the range loads
deferred after an assertion, the held range changes, and the loads that change
both bits, only the range and only the gain. It also records the
half-cycles in which range1p moved and those in which a move was held past the
next falling edge. It fails if a count is zero, if range1p did not move in each
of the 40 half-cycles, or if a move was not held in each of them apart from
the high phase of cycle 0 and the low phase of cycle 19, whose moves the next
falling edge loads.

Note that a single-stage release (active_n taken from the first stage) behaves
the same in a simulation without delays. Only the flow's timing sees the
difference, as the recovery and removal checks of the half-period path from the
falling-edge stage.

Reset test
----------

benches/sequencer/sequencer_reset_tb.sv powers the sequencer up three times,
with every flip-flop at x, and checks every 100 ns that no output is x or z.
gain10 and range1p toggle on periods of their own throughout.

.. list-table::
   :header-rows: 1

   * - Power-up
     - rst_n
     - First clock edge
   * - held low, clock low first
     - low from time zero
     - rising
   * - held low, clock high first
     - low from time zero
     - falling
   * - asserted at 100 ns
     - x, then low at 100 ns
     - rising

gain must be known from the first rising edge, range from the falling edge
after it, and the other outputs from the fall of rst_n. A level held low from
time zero gives the simulator no edge, so those outputs may stay x until the
first falling edge after the first rising edge, when the synchroniser clears
them. Each power-up then releases rst_n,
runs 40 cycles, resets for two cycles in mid-frame and runs on, 60 cycles in
all.

Running the benches
-------------------

Run both benches from the project's root with::

   python3 -m deltacharge.sequencer_bench

The script compiles each bench with ``iverilog -g2012``, runs it with vvp and
prints ``failures = N``, the sum over both benches. A missing simulator, a
compile error, an input of the sequencer that a bench leaves floating, a bench
that stops before its result line or one that made no checks gives an error
and no figure. The script works in ``$SIGNOFF_DIR`` under signoff, else in
build/sequencer/bench.

The planted fault valid_through_cycle_2 (tests/faults/) keeps valid high in
cycle 2, when S/H i already tracks the next frame's V_i. With the patch applied
to a copy of the RTL, the script printed ``failures = 586``, all from the
self-checking bench. The tests of the script apply seven planted range faults
from tests/cases/sequencer/ to a copy of the RTL in the same way. Loading range
on every falling edge, in the middle of cycle 1, from gain10, with an
asynchronous clear, with gain on the rising edge that ends cycle 0 (the
earlier design), or on every falling edge while rst_n is low (so just after an
assertion in the high phase) fails the self-checking bench. Setting range_load
without rst_n fails the reset test.

Place and route
---------------

``make sequencer`` runs the stock flow ($FLOW_HOME, platform sky130hd) on
flow/sequencer/config.mk and flow/sequencer/constraint.sdc in
build/sequencer/flow. It then converts the routed netlist (6_final.v) into
build/sequencer/sequencer.spice with deltacharge.netlist, in the port order
that the channel's top level uses. ORFS does not track its own configuration,
so a change to the RTL, the configuration or the SDC starts the flow afresh. A
run takes 1 to 1.5 min with NUM_CORES=2.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners
     - slow (sky130_fd_sc_hd__ss_100C_1v60), fast (sky130_fd_sc_hd__ff_n40C_1v95)
   * - Clock
     - clk, 5000 ns, rising at 0 and falling at 2500 ns
   * - Derate
     - 0.95 early and 1.05 late, on every delay
   * - Input and output delay
     - 1000 ns, a fifth of the period
   * - Input transition, output load
     - 1.2 ns, 10 fF
   * - HOLD_SLACK_MARGIN
     - 0.2 ns
   * - Die, core
     - 60 by 60 um, core from 5 to 55 um

The kit ships slow Liberty at 1.60 V and fast Liberty at 1.95 V. Of those, the
hot slow file and the cold fast file gave this block the smaller slacks.

The benches drive clk through 1 kohm, and an earlier netlist with that slow
edge on every clock pin let flip-flops act a cycle early. In the routed netlist
the clock tree's root buffer (clkbuf_0_clk, a clkbuf_8) is the only load on
clk, and the converter's ``--single-load clk`` stops the build if a later run
puts anything else there. The flow leaves the other ports unbuffered
(DONT_BUFFER_PORTS = 1), because its port buffers made every whole-channel
bench about a sixth slower (design notes, "Routed sequencer in the channel
benches"), and the platform keeps the lpflow cells out. 6_final.v leaves out
the tap and fill cells, and the converter would keep any tap, fill, decap or
diode cell that it held. The routed gates are simulated without their wiring
capacitance.

The gain and range flip-flops are xgain__DFFE_PP_ and xrange__DFFE_NP_ in
build/sequencer/sequencer.spice, each a sky130_fd_sc_hd__edfxtp_1. The range
flip-flop takes the falling edge through a local inverter on a leaf of the
clock tree, and its enable is xrange_load__DFF_P_ (a sky130_fd_sc_hd__dfxtp_1).
The slave latch of either bit is the node pair a_1591_413# (the inverse of Q)
and a_791_264# (equal to Q), so a bench can start either bit by .ic on those
nodes. For example, a_1591_413# at vdd and a_791_264# at 0 start the bit at 0.
The names come from the flow's synthesis and the kit's cell, and a test under
tests/ checks them in the built netlist.

Timing and routing figures
--------------------------

Run the timing and the count with::

   python3 -m deltacharge.flow

The script runs ``make sequencer-timing``. make reruns the flow only when its
sources are newer than the routed netlist, so after ``make all`` (as in CI) no
second flow is run. flow/sequencer/timing.tcl then reads 6_final.odb, both
Liberty corners, the source SDC and the routed parasitics (6_final.spef),
propagates the clock and writes build/sequencer/flow/timing.rpt. The report
holds the worst setup and hold path of each corner over every path group, with
recovery and removal included. The script fails if check_setup reports an
unconstrained endpoint, a missing clock, a loop or a generated-clock problem.

setup_slack_ns and hold_slack_ns are the smaller of the two corners. violations
is the DRC count after the last detailed-routing iteration plus the nets with
antenna violations after routing, both read from 5_2_route.log. The DRC report
5_route_drc.rpt must list as many violations as the log counts.

Figures
-------

Every figure below comes from runs of 2026-12-23 on the RTL that loads range
on the falling edge, after a fresh ``make sequencer``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command and source
   * - sequencer_bench.failures
     - 0
     - ``signoff sim signoff/headstage.toml sequencer_bench``, RTL, 12991
       checks in the self-checking bench and 62095 in the reset test
   * - sequencer_flow.setup_slack_ns
     - 1497.97
     - ``signoff sim signoff/headstage.toml sequencer_flow``, routed layout,
       slow corner, from range's flip-flop on the falling edge to the range
       output (1499.19 at the fast corner)
   * - sequencer_flow.hold_slack_ns
     - 0.279
     - same run, fast corner, into done's flip-flop (0.880 at the slow corner)
   * - sequencer_flow.violations
     - 0
     - same run, 0 DRC violations and 0 antenna nets

The channel's own figures with the routed sequencer are those of the sign-off
run in the datasheet, which was made with the sequencer before the range bit. With the port buffers still in the routed netlist,
frames at tt read 2.1702% and recovery 0.0004%, and with the earlier
netlist of a plain Yosys synthesis (no placement) in its place frames read
2.1712%.
