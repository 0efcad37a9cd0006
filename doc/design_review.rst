Design review
=============

The design review of the channel plan reported the faults R1 to R6, each with a
failing case worked by hand from the kit's model files. A later reading of the
plan gave the cases P1 to P3. The table keeps each case, its fix and the test or
run that covers it, and says what the project has run for it.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The integration phase has no DC operating point. The simulator's gmin
       across the inner T-switch junctions and a 1 Tohm sensor push vint out of
       the amplifier's range, and the post-amplifier's summing node has no DC
       path, so .noise would run through saturated stages.
     - high
     - 10 Gohm silent resistors across in and vint and across the post-amplifier's
       summing node and output, gmin 1e-15, sensor bath at vcmd. The
       post-amplifier brings its summing node out as port sum.
     - The noise bench's post script fails unless vint and the post-amplifier
       output sit within 20 mV of vcmd and vref. The unit tests
       ``test_operating_point_out_of_range_refused`` and
       ``test_post_script_fails_on_bad_operating_point`` feed it an
       out-of-range operating point and expect a failure. Status: covered. The noise bench passed its operating-point check at tt, ss_cold and ff_hot in the sign-off run of 2026-12-23 (extracted core).
   * - R2
     - A ratio of node voltages against the vcmd stimulus counts the input pair's
       gate capacitance as a forward path and reads up to 18 degrees high.
     - high
     - The core brings the amplifier output out as port ota_out, joined to vint
       at the top level, and Tian's probe sits between them.
     - integrator_loop with Tian's probe at both gains. Status: covered. integrator_loop uses Tian's probe between ota_out and vint. One schematic run outside CI put the node-ratio method beside it: at n = 1 the ratio read 74.3, 78.4 and 70.3 degrees at tt, ss_cold and ff_hot, where the probe read 67.8, 71.6 and 63.0, so the ratio reads 6.5 to 7.3 degrees high.
   * - R3
     - The gm that the noise budget needs crosses over near 20 MHz into C1 alone,
       close to the pole of the switch resistance with the input capacitance,
       which leaves under 55 degrees at ss_cold.
     - high
     - About 3 pF of MIM load on vint, GBW between 8 and 12 MHz, switch
       resistance at most 10 kohm at ss_cold.
     - integrator_pm row at every corner, at n = 1 and n = 10. Status: met on the extracted core. The sign-off run of 2026-12-23 gives 60.7 to 69.9 degrees over the three corners, and the core's own row core_pm gives 57.6 to 66.7 degrees with the core alone.
   * - R4
     - At the default gmin the leakage bench would report about 1.1 pA at
       ff_hot, half of it a simulator artefact.
     - medium
     - gmin 1e-15 and abstol 1e-16 in the leakage bench, with a second run at
       1e-16 whose difference is added to the figure. Inner-gate junctions
       balanced, or its wells tied to vcmd.
     - leakage and leakage_stretch rows at ff_hot. Status: met on the extracted core. 1.05 pA at ff_hot in the sign-off run of 2026-12-23 (0.033 pA on the schematic), under the 2 pA stretch row. The difference is an extraction artefact: Magic gives each charge-injection dummy on in the whole net's junction area on top of its own (3.05 um2 of n+ and 4.57 um2 of p+ extracted, 1.74 and 2.61 um2 drawn), so the schematic's areas stand in for the drawn ones (design notes, "Pair dummies on the gate nets"). With the inner gate in wells on mid, the leakage bench reads 0.570 pA at ff_hot on the schematic and 1.244 pA on the extraction.
   * - R5
     - valid rose in cycle 1 after every rst_n release, and after a mid-frame
       reset it covered V_f of one frame and V_i of the next. A reader trusting
       it recovers -325 pA for a cell that carries +100 pA.
     - high
     - A done flag, set when V_f is held at the end of cycle 18 and cleared by
       rst_n. valid is done in cycles 19, 0 and 1.
     - The frames bench reads currents only while valid is high, and the
       sequencer_bench row checks the valid rule in every cycle. Status: built
       in the RTL and used by the frames bench. A transistor-level run of the
       synthesised sequencer outside CI (two frames and a mid-frame reset at
       tt, ss_cold and ff_hot) showed valid first rising at cycle 19 after each
       release. The self-checking bench (sequencer_bench, 0 failures on
       2026-12-23) compares valid with a model of the frame table in every
       cycle, across rst_n releases and mid-frame resets, and the planted
       fault valid_through_cycle_2, which keeps valid high in cycle 2, fails
       it.
   * - R6
     - With the passives low, ss transistors at 1.62 V and -20 C, vcmd = 0.6 V
       and +500 pA at n = 1, vint falls below the amplifier's output floor.
     - medium
     - vint swing budgeted as vcmd plus or minus 0.26 V, output floor 0.30 V at
       ss_cold, usable vcmd 0.65 to 0.75 V.
     - The crossing run at ss, 1.62 V, -20 C with the passives low, vcmd 0.65 V
       and plus and minus 500 pA, recorded when the corners are closed, and the
       nonlinearity row at ss_cold. Status: met. The crossing run r6 of make crossings of 2026-12-23 gave 0.0053% with 70.7 dB of amplifier gain at vint = 0.39 V (see "Crossings of the specification's ranges", Results). The nonlinearity row is met at ss_cold on the extracted core.
   * - P1
     - At n = 10 the idle 9 Cu, if switched only on its virtual-ground side,
       joins vpost to vref. vref sits behind a filter below 1 kHz, so within a
       frame it follows vpost by about 31% while C2 returns only 9% to the
       summing node. The net feedback is positive and the output rails once the
       post-amplifier is released.
     - high
     - The idle 9 Cu is disconnected on both plates and both plates are parked
       at vref. A whole-channel transient at n = 10 with vref from bias_gen.
     - fixed. Both plates of the idle 9 Cu are parked at vref. The frames_n10 bench runs the whole channel at n = 10 with vref from bias_gen at every corner, under the project's own row function_n10 (at most 20%). A scratch copy with the idle units switched on the summing side only gave a gain of 19.3 instead of 10 in a transient, while postamp_loop stayed at 72.8 degrees, because vref carries about 22 pF.
   * - P2
     - A beta multiplier that never starts can pass a start-up bench that
       compares the ramped current with its own final value, since both sit at
       the leakage level.
     - high
     - The reference current is taken from the conducting operating point at
       the same corner, and the bench fails unless the ramped current comes
       within 5% of it.
     - fixed. The start-up bench takes its reference from the conducting operating point and refuses a reference near zero current. A current that never comes within 5% is given the whole 60 us window. The planted fault startup_kick_gate, a kick device with its gate on vss, reads 60 us at every corner and fails the bias_startup row.
   * - P3
     - The post-amplifier's loop was checked only with the reset switch open.
       In reset the feedback factor is 1 and the loop closes through the reset
       switch into C1 and the input pair, where an unbounded switch resistance
       costs about 20 degrees.
     - high
     - The reset phase, with the reset switch closed and C1 driven from the
       integrator side, at n = 1 and n = 10, is among the cases of which
       postamp_loop prints the worst margin.
     - fixed. postamp_loop prints the worst of six cases, including the reset phase at n = 1 and n = 10 with C1 driven through 2 kohm. The reset phase at n = 1 was the worst case on the first cut, 79.9 degrees at ff_hot. With the post-amplifier's own amplifier every case is at least 93.5 degrees in the sign-off run of 2026-12-23.

Budget corrections that were not faults: the flicker corner of a 100 um2 lvt
pair is nearer 16 kHz than 5 kHz, the post-amplifier's bandwidth at n = 10 is
250 to 450 kHz, and vref must be filtered below 1 kHz for CDS to remove its kT/C
noise.

Second round: the quieter channel, the crossings and the drawn core
-------------------------------------------------------------------

The plan for the second step (the noise figure as CDS sees it, a slower and
quieter post-amplifier, the crossings, the recovery and core_loop benches, and
the core's layout) was read against the specification, the plan and the landed
circuit. No simulation was part of that reading. It gave the cases S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - A recovery bench judged against the nominal C_F is 15% off at ss_cold
       and 13% at ff_hot from the tolerance alone, and a first frame of
       100 pA at n = 10 puts V_f above the S/H buffer's input range.
     - high
     - Five frames (0 and 100 pA at n = 1, 30 pA at n = 10, 5 nA at n = 1,
       100 pA at n = 1), the last judged against the undisturbed 100 pA frame
       of the same run after the zero frame is subtracted.
     - recovery at every corner, a row of the project's own (at most 3%), and
       one scratch run without the 5 nA frame. Status: met on the extracted
       core at every corner in the sign-off run of 2026-12-23 (0.003% at tt, 0.011% at ss_cold, 0.010% at ff_hot). The scratch run at tt without the overload frame read
       0.064% (schematic). vint rails at 0.025 V in the overload frame and is
       back at vcmd when the next reset opens.
   * - S2
     - At ff_hot with vcmd = 0.65 V, +500 pA takes vint to 0.39 V while the
       folding node sits at 0.33 V, so the output cascode has about 60 mV and
       the gain may fall far enough to put nonlinearity near the row.
     - medium
     - Linearity runs at the fast corners with vcmd 0.65 V and +500 pA, and at
       ss_cold with vcmd 0.75 V and -500 pA, with the amplifier's gain at the
       end of the swing recorded.
     - linearity at ff_hot and at ff, 1.62 V, 85 C with vcmd 0.65 V and
       +500 pA, and at ss_cold with vcmd 0.75 V and -500 pA, with the
       amplifier's open-loop gain at the end of the swing from the ota_gain
       bench. Status: run, inside the row. The run make crossings of 2026-12-23
       (extracted core) gave 0.045% at ff_hot with vcmd 0.65 V and 0.064% at
       ff, 1.62 V, 85 C with vcmd 0.65 V, with 45.4 and 47.7 dB of gain at
       vint = 0.39 V, and 0.0031% at ss_cold with vcmd 0.75 V. The NMOS
       cascode bias and the vcmd range were left as they are.
   * - S3
     - V_i and V_f pass through two different buffers, so the difference of
       their offsets stays in V_f - V_i. About 3.9 mV between them is 9.8 pA at
       n = 1 referred to the input.
     - medium
     - The claim that CDS removes every offset is narrowed to the stages
       before the S/H. A bench prints the offset between the two samples as an
       input current, and the zero-frame subtraction removes it.
     - sample_offset, a row of the project's own (within 10 pA at n = 1, 3 sigma
       of 30 fixed-seed samples). Status: met. The S/H buffers' pair and load
       mirror were enlarged (design notes, "Offset between the two
       sample-and-hold buffers"). The sign-off run of 2026-12-23 gives 8.1 pA
       at n = 1, 0.8 pA at n = 10, against 11.7 pA at 1 sigma before. The
       README states the offset and the zero-frame subtraction that removes
       it.
   * - S4
     - Once the core is drawn, LVS reads a core schematic that uses ota_fc and
       tswitch without defining them. Under a layout fault only nets labelled
       in the top cell can be probed, so a bench that checks series_n, hold_n
       or mid would stop on a missing vector rather than on its figure.
     - medium
     - make joins the three schematics into the one that LVS reads, and the
       switch nets are labelled in the core's top cell.
     - `signoff extract` and `signoff run signoff/integrator_core.toml`
       match the layout against the joined schematic. The top cell labels the
       switch nets as xreset/series_n, xreset/hold_n and xreset/mid, which the
       extracted netlist keeps as the benches' probe names also when the
       layout does not match (a run of a probe deck on a copy with the rst
       track cut). The planted layout fault cf_top_plate_via fails LVS.
       Status: covered.
   * - S5
     - A transient cross-check of the noise estimate as forty frames in one
       process takes about an hour of CPU and pins the rms only to about 11%,
       while the two readings it must tell apart differ by 32%.
     - medium
     - Eight seeded runs of seven frames in parallel, the first frame of each
       dropped, at tt and ff_hot, outside CI.
     - ``make noise-transient`` of 2026-12-23, at tt and ff_hot, extracted
       core with the other blocks as schematics. Status: agrees within 20% at
       both corners. A seeded trrandom source in series with the core's vcmd
       input, held for 50 ns per step and sized from the core amplifier's
       input-referred white noise in .noise (13.54 nV/rtHz at tt,
       13.14 nV/rtHz at ff_hot, at 1 MHz), drives eight runs of seven frames
       at n = 10 with the phases from bench sources. With the first frame of
       each run dropped, 48 frames remain, and 42 degrees of freedom once the
       mean of each frame index is removed. The rms of the recovered currents
       is 0.0616 pA at tt (95% interval 0.0508 to 0.0783 pA) against
       0.0527 pA predicted from the integration-phase transfer to vpost, a
       ratio of 1.17, and 0.0714 pA at ff_hot (0.0588 to 0.0907 pA) against
       0.0658 pA, a ratio of 1.09. The prediction includes the source's sinc
       roll-off, which lowers it by 0.5% at tt and 0.8% at ff_hot. Adding the
       reset phase would predict 0.0566 and 0.0697 pA, only 7% and 6% more
       for this source, and both readings lie inside the intervals, so the
       run confirms the transfer and the CDS weighting but cannot tell the
       two readings apart. That would take over a thousand frames. Both
       corners use the same eight seeds, so their ratios are not independent.

Found when the first landing was read:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Status
   * - The noise figure added the reset phase through the integration phase's
       CDS weight (0.745 pA at ff_hot, where the integration phase gives
       0.57 pA). The reset phase is frozen on C_F and C2 before V_i is held,
       so it cancels in V_f - V_i.
     - noise_pa is the integration phase plus the two held samples (kT/C_H
       and the buffer's output noise, independent in V_i and V_f). The reset
       phase and the sum of both phases are printed beside it as
       noise_reset_pa and noise_sum_pa.
     - fixed. The noise post script's unit tests check the held sample's
       kT/C_H against its known answer and the combination with unequal terms
       in both orders. In the sign-off run of 2026-12-23 the reset phase is
       0.091 pA at tt, printed beside the row's 0.179 pA.
   * - The post-amplifier sets the noise: 0.40 of 0.47 pA at tt, 67% of the
       CDS-weighted power in ota_miller's load mirror, three quarters of it
       flicker.
     - A quieter post-amplifier with its own amplifier and a slower n = 10
       loop.
     - fixed. The post-amplifier has its own amplifier, ota_post, with a
       112 um2 load mirror at gm/ID 12, twice the pair's gm and a 10.2 pF
       Miller capacitor that puts its n = 10 bandwidth near 100 kHz. The
       integration phase fell from 0.41 to 0.57 pA to 0.14 to 0.22 pA over
       the corners, and noise_pa is at most 0.239 pA (ff_hot, extracted core),
       so the stretch row is met at the second of the recorded attempts
       (design notes, "Post-amplifier").
   * - The README gave 0.548 pA as the tt noise, which was the ss_cold figure.
     - Every figure quoted in the README names its corner and run.
     - fixed.
   * - The untrimmed error at ff_hot was 14.8% where C_F's area tolerance
       explains 12.4 points.
     - None needed. The MIM edge term brings C_F to 174.6 fF at the low
       corner, which explains 14.5 points (design notes, "Untrimmed error at
       the corners").
     - explained.

Third round: the landed channel, its drawn core and its model
--------------------------------------------------------------

The landed channel, its drawn core and its model were read again as at a design
review, and the plan that answers them was read once more against the circuit
and the kit's model files. That gave the cases T1 to T9 in the landed channel and
U1 to U5 in the plan. The table gives the test or run that now covers each case
and its status. Runs named ``signoff sim`` simulate the integrator core as its
extraction unless the text says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - T1
     - The leakage into in was two opposite junction currents cancelling
       (about 3 pA each at ff_hot), and the kit gives junction saturation
       currents no corner spread.
     - high
     - The inner gate's PMOS in an n-well of its own and its NMOS in an
       isolated p-well over a deep n-well at vdd, both wells on mid.
     - leakage bench with in at vcmd and 4 mV either side, printing each
       polarity and spread_pa, under the row leakage_spread (at most 2 pA,
       ff_hot). Met: spread_pa 1.93 pA extracted, 0.88 pA with the drawn
       junction areas. The aims of 0.5 pA (leak_pa) and 1 pA (spread_pa) at
       ff_hot are missed on the extraction and listed in signoff/pending.
       The deep n-well diode's earlier 2.4 uA is explained in the design
       notes ("Deep n-well diode").
   * - T2
     - Magic gives each shorted dummy on in the whole net's junction area on
       top of its own, so the extracted 1.05 pA was an artefact.
     - high
     - A 'tool:' row in signoff/pending with the drawn-area figure standing
       in, the dummies kept, and the notes, R4 and the datasheet corrected.
     - layout/junctions.py prints the drawn area on in, and the leakage bench
       with --schematic gives the figure with the drawn areas. Open as
       extraction_shared_junction in signoff/pending.
   * - T3
     - vref settled 2 ms after power-up while every bench started settled.
     - high
     - bias_gen bypasses its filter resistor while rst_n is low, and rst_n
       stays low at least 200 us after the supply is up.
     - powerup bench and row (within 1% at every corner): -0.0054, 0.0018
       and -0.0011% at tt, ss_cold and ff_hot. A scratch copy without the
       bypass read 296.9% at tt and fails the row (design notes, "Power-up
       without the bypass").
   * - T4
     - The noise bench tied the bath to vcmd, so the command source's noise
       cancelled.
     - high
     - The bath on its own node and vcmd from a stated source (20 nV/rtHz
       white, 1/f corner at 1 kHz, 1 kohm), stated in the datasheet.
     - noise bench under the noise rows, printing noise_cmd_pa and
       noise_cmd2x_pa. Met at every corner.
   * - T5
     - Three of the OTA's substrate taps had no contact to metal.
     - high
     - Every tap contacted to metal and strapped to a supply.
     - tests/test_taps.py (KLayout connectivity on the core's GDS), which
       failed on the earlier drawing (recorded in the layout notes) and
       passes on the new one.
   * - T6
     - The noise row referred the CDS noise through the nominal C_F and n.
     - medium
     - The noise bench measures the transfer from the cell current to vpost
       in the same run and refers through it.
     - noise bench, noise_pa beside noise_nominal_pa. Met. On one basis the
       model's total and the estimate less the command source agree within
       2% in the sign-off run (datasheet, "Channel model").
   * - T7
     - Supply rejection was never run.
     - medium
     - ota_post's pair body on its common source and C_H of 4 pF. The
       buffers' bodies stay on vdd (case U2).
     - supply bench and row supply_ripple (at most 1 pA at every corner).
       Met in the clean-clone sign-off run: 0.83, 0.95 and 0.71 pA at tt,
       ss_cold and ff_hot.
   * - T8
     - At ff, 1.62 V, 85 C with the passives low and vcmd 0.75 V, vint
       reaches the top of the output swing at -500 pA.
     - medium
     - The crossing ff_low_supply_vcmd_high joins the crossings.
     - ``signoff sim crossings/crossings.toml linearity`` and ``ota_gain`` at
       that crossing: 0.12% nonlinearity (at most 0.3%) and 68.9 and
       62.6 dB of open-loop gain at the low and high ends of vint. No change
       was needed.
   * - T9
     - The model left the amplifier's capacitance out of Y_M, compared 101
       points with five, and three documents gave different figures.
     - medium
     - Y_M + s C_amp in the window and resistive terms, five currents, the
       leakage's shot noise and the S/H offset in the model, and tables
       written from the sign-off report.
     - tests/test_model.py (C_S = x with C_amp = 0 equals C_S = 0 with
       C_amp = x, shot noise and offset by hand, model_agreement failing at
       3%), tests/test_results.py, and make model-records rerun on the
       current design (doc/model_records.rst).
   * - U1
     - Wells on one terminal of the post-amplifier's reset gate or of a
       sample gate forward-bias a junction while the gate is open.
     - high
     - Those gates keep balanced standard wells and are judged by their
       spread.
     - gate_leakage bench at every corner: the reset gate's spread refers to
       0.41 pA at ff_hot (schematic). Its conversion to a T-switch with a
       driven midpoint is not built and is listed in signoff/pending.
   * - U2
     - Tying the S/H buffers' bodies to their common source repeats the
       recorded loss of gain at a 0.24 V input.
     - high
     - The buffers' bodies stay on vdd; only ota_post's pair, whose inputs
       sit at vref, takes its body on the common source.
     - postamp_loop, buffer_loop, linearity and frames_n10 in the sign-off.
   * - U3
     - The added benches as first planned would take CI past 48 minutes.
     - high
     - Five currents in frames_n10, power-up against a second transient in
       the same deck, supply rejection by .ac with one transient outside CI.
     - The run-time notes (doc/run_time.rst) give each bench's CPU minutes
       at each corner in the clean-clone run: 19 min of wall time and
       135 CPU minutes on 8 cores.
   * - U4
     - A supply transient at 10 kHz cannot fail, because the zero frame
       removes a ripple at the frame rate.
     - medium
     - The worst current over frequency from .ac with the CDS weight, and a
       transient at 6.25 kHz without the zero frame.
     - supply bench (peak near 6.3 kHz and above); make supply-transient at
       tt read -0.53 pA against 0.48 pA from the .ac figure at 6.25 kHz
       (same extraction).
   * - U5
     - In the 1 pF range the y gate's deep n-well would couple vdd into in.
     - medium
     - The y gate's deep n-well on vcmd or none.
     - The y gate's isolated p-well sits over a deep n-well on vcmd, so in the
       1 pF range it faces vcmd, not vdd. supply_1pf carries the p-well's
       junction capacitance to vcmd, since the kit's pw2dn diode leaves
       ngspice's operating point singular (signoff/pending).

Of the lesser findings, ota_out now leaves the core beside vint, the input
pair's dummies sit on the units' rows and the sink degeneration resistors have
dummies (layout notes, core sign-off and frames at tt after each step). LVS
does not compare dummies whose terminals share one net, which signoff/pending
lists with its stand-in.

Found after the 1 pF range landed:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Status
   * - A channel run (core extracted, other blocks schematic) at n = 10 with
       frames 0, 50, -50, 25 and -25 pA read 0.366 % at ff_hot, 0.207 % at tt.
     - The row names its ascending order; the datasheet notes it.
     - documented

Changes to the architecture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case that drove it
     - Test that covers it
   * - postamp and sample_hold bring their amplifier outputs out as port
       amp_out, which the top level joins to vpost and to vi or vf, as the core
       does with ota_out.
     - Without a port, the loop could only be broken for Tian's probe by a 0 V
       source inside the block, an ideal source inside the IP.
     - postamp_loop and buffer_loop place the probe between amp_out and the
       output node.
   * - The start-up row is judged against the conducting operating point at
       the same corner, not against the ramped current's own final value.
     - Case P2 above.
     - startup bench and the planted fault startup_kick_gate.
   * - A whole-channel transient at n = 10 joins the benches, with a row of the
       project's own.
     - Case P1 above.
     - frames_n10 and the row function_n10.
   * - The whole-channel benches run with reltol = 1e-4.
     - At the default tolerance the kit's flip-flops gained or lost clock edges
       in the transistor-level sequencer.
     - frames, frames_n10, linearity and power, through their shared fixture.
   * - The post-amplifier has its own amplifier, ota_post, with a larger load
       mirror, twice the pair's gm and a Miller capacitor that sets its n = 10
       bandwidth near 100 kHz. ota_miller stays in the sample-and-hold
       buffers.
     - The post-amplifier set the channel's noise (0.40 of 0.47 pA at tt),
       while the buffers need their faster loop.
     - noise and noise_stretch rows, postamp_loop, frames_n10 and linearity.
   * - The sample-and-hold buffers have a 720 um2 pair, a 288 um2 load mirror
       and a 2.4 pF Miller capacitor.
     - Case S3, and a buffer margin of 24 degrees at ff_hot with the larger
       devices and the old 0.8 pF.
     - sample_offset and buffer_loop.
   * - The noise row's figure is the integration phase plus the two held
       samples. The reset phase and the sum of both phases are printed
       beside it.
     - The first landing's figure counted the reset phase, which CDS removes.
     - noise bench and its post script's unit tests.
   * - The integrator core is drawn, and every channel bench simulates its
       extraction. The core's schematics lose their estimated wire loads, its
       input pair is eight repeated units with four dummies, and its long
       resistors are series segments as drawn. LVS reads the three schematics
       joined by make.
     - Case S4, and the specification's requirement that the core be drawn
       and re-simulated extracted.
     - signoff/integrator_core.toml (DRC, LVS, core_pm and the planted fault
       cf_top_plate_via), and every row of the channel's configuration.
   * - C_F's top plate is contacted over a fifth of its area.
     - With full contact the extraction put 10.5 fF between in and vint, and
       the three-frame bench read 4.98% at tt against the specification's 3%.
     - function_typical on the extracted core.
   * - Recovery and sample_offset join the channel's benches as rows of the
       project's own, and every bench takes vcmd from the parameter vcmd_dc.
     - Cases S1 and S3, and the crossing runs at the ends of the vcmd range.
     - recovery and sample_offset rows, and make crossings.
   * - The T-switch's inner gate sits in wells on mid: its PMOS in an n-well
       of its own and its NMOS in an isolated p-well over a deep n-well at vdd.
     - Case T1 above.
     - leakage bench and the row leakage_spread.
   * - bias_gen bypasses its vref filter while rst_n is low, and the channel's
       rst_n must stay low at least 200 us after the supply is up.
     - Case T3 above.
     - powerup bench and row, and the scratch run without the bypass.
   * - ota_post's input pair has its body on its common source, and C_H is
       4 pF.
     - Case T7: 3.2 pA of input-referred current for 10 mV of supply ripple.
     - supply bench and row supply_ripple; postamp_loop and buffer_loop.
   * - The noise bench's bath is on its own node and vcmd comes from a stated
       command source.
     - Case T4 above.
     - noise bench under the noise rows.
   * - A digital input range1p selects C_F = 200 fF or 1 pF. C_X (four C_F
       units) hangs between y, joined to in by the y gate, and x, joined to
       vint by a transmission gate, and both are held at vcmd in the 200 fF
       range. The sequencer registers range1p and drives the core's range port.
     - The specification's later work names the range. Full scale becomes plus
       or minus 2.5 nA at n = 1.
     - frames_1pf (function_1pf_typical, function_1pf_corners,
       nonlinearity_1pf, recovery_range), noise_1pf, supply_1pf, and both
       ranges in integrator_loop and core_loop.
   * - The y gate and the y hold gate are NMOS alone, the y gate 2 um wide, in
       an isolated p-well on y over a deep n-well on vcmd.
     - Built like the T-switch's inner gate (a 6 um NMOS and a 4.5 um PMOS),
       the y gate's NMOS coupled vdd into in through its gate in the 1 pF
       range: 2.37 pA at tt from the range switch's drivers alone (scratch
       supply runs, design notes). A PMOS on in has its gate on vdd in the
       200 fF range.
     - supply_1pf and supply; the loop benches in both ranges.
   * - The sequencer loads range on the falling clock edge in cycle 0, from a
       load flag set on the rising edge before it.
     - Loaded with gain at the end of cycle 0, a range change reached the
       range gates on the edge on which rst_int falls, so C_X was switched as
       the integrator's reset opened.
     - The sequencer's self-checking bench, which checks that range changes
       only at a falling edge with both stages in reset, and its planted cases
       (tests/test_sequencer_bench.py).
   * - The T-switch's charge-injection dummies are removed from in (case V3 of
       the fourth round, taken with the 1 pF range).
     - The first y gate added about a quarter to the junction area on in,
       which by that proportion takes leakage_spread (1.929 of 2 pA at
       ff_hot, extracted, with the dummies) past its limit. The estimate was
       not simulated. Magic also counted the in net's junction area again on
       each dummy (case T2).
     - leakage and leakage_spread rows, and the frames bench's zero frame,
       which carries the pedestal that CDS and the zero frame remove.
