Design notes
============

Each entry records a failure met while the blocks were designed, its cause and
the fix. Figures come from schematic simulations of the block named.

Miller amplifier
----------------

Input headroom at low inputs
   With the input pair's body tied to its common source, an input near 0.24 V
   gave an open-loop gain of 22.8 dB at ff_hot and 41 dB at tt, and 65 dB at
   mid-range at ff_hot. The lvt pair's source-gate voltage is only about 0.33 V
   at ff_hot, against 0.65 V on the NMOS load mirror, so the pair was left with
   0.19 V or less across it. The pair's body now goes to vdd, which raises its
   source-gate voltage by about 0.24 V at low inputs and costs 35 mV of tail
   headroom at the top of the range at ss_cold. The load mirror moved to a gm/ID
   of 20 (W = 6 um) and the pair to L = 3 um.

Bandwidth at ss_cold with the bias generator's current
   The unity-gain bandwidth was 4.3 to 4.7 MHz at ss_cold, under the 5 MHz
   target, because the bias generator supplies only 3.8 uA there. The Miller
   capacitor went from 1 pF to 0.8 pF and the zero resistor to 24 kohm. The
   bandwidth is now at least 5.3 MHz with at least 66.8 degrees of margin.

Offset between the two sample-and-hold buffers
   CDS does not remove the difference between the two buffers' offsets, because
   V_i and V_f pass through different amplifiers. With the first cut's pair
   (135 um2 each) and load mirror (6 um2 each), the sample_offset bench gave
   4.44 mV sigma between vf and vi over 30 mismatch samples at tt, which is
   11.1 pA at n = 1 and -34.1 pA at mean minus 3 sigma. A scratch copy with only
   the load mirror 16 times larger gave 2.01 mV, so the load mirror carried most
   of it. The pair is now W = 120 um, L = 6 um (720 um2) and the load mirror
   W = 36 um, L = 8 um (288 um2). The load mirror stays near gm/ID 20, because
   its VGS sets the pair's drain, and at a 0.24 V input at ff_hot the pair keeps
   0.24 V of source-drain voltage against a VDSAT of 0.11 V. sample_offset now
   gives 1.05 mV sigma at tt, and 8.2, 8.1 and 8.0 pA at 3 sigma at n = 1
   (ss_cold, tt, ff_hot, 30 samples each).

Phase margin with the larger devices
   With the larger devices and the first cut's 0.8 pF Miller capacitor the
   buffer's margin at ff_hot fell from 66 to 24 degrees (pair 540 um2, load
   mirror 96 um2). In scratch copies the larger load mirror alone gave
   50.5 degrees and the larger pair alone 37.8. The Miller capacitor is now two
   1.2 pF units, which puts the crossover at 1.6 to 3.4 MHz over the corners,
   and the margin is at least 64.2 degrees.

Post-amplifier
--------------

Noise at n = 10 on the first cut
   The post-amplifier used ota_miller, and the integration-phase noise estimate
   (noise_int_pa) was 0.41, 0.47 and 0.57 pA at ss_cold, tt and ff_hot. Weighting
   each device's .noise contribution by the CDS transfer put 67% of the power at
   tt in the amplifier's two load-mirror devices (6 um2 at gm/ID 20), three
   quarters of it flicker noise. The n = 10 loop crossed over near 560 kHz, and
   61% of the power lay above 100 kHz. The post-amplifier now has an amplifier
   of its own, ota_post, so that the sample-and-hold buffers keep their faster
   compensation.

Attempt 1, ota_post with a long load mirror
   The tail current doubles to 10 uA, and the pair (W = 56 um, L = 1 um) runs at
   gm/ID 17, for about twice the first cut's gm. The load mirror is W = 6 um,
   L = 8 um at gm/ID 8, the output device has the load mirror's current density
   (W = 9 um, L = 8 um), and a 10.2 pF Miller capacitor puts the n = 10 crossover
   at 77, 103 and 131 kHz (ss_cold, tt, ff_hot). noise_int_pa fell to 0.137,
   0.163 and 0.213 pA, and postamp_loop gave at least 85.5 degrees. linearity
   at ff_hot, however, rose to 0.169% (0.017% on the first cut, in the sign-off
   run of 2026-12-22), because the output device's VDSAT there was 0.29 V,
   above the 0.24 V at the low end of vpost's range.

Attempt 2, output device out of triode
   The load mirror went to W = 14 um, L = 8 um (gm/ID 12, 112 um2), which keeps
   its flicker noise referred to the input about the same, since that follows
   gm squared over area. The output device is now W = 6.8 um, L = 2 um at
   gm/ID 14, whose VGS matches the load mirror's, so vpost sits within 1.2 mV
   of vref at the noise bench's operating point at every corner. Its VDSAT at
   ff_hot is 0.17 V. The results are in the table below. The post-amplifier's
   own devices now carry 20% of the CDS-weighted power at tt, against 73% on
   the first cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - noise_int_pa (pA)
     - 0.136
     - 0.164
     - 0.220
   * - n = 10 crossover (kHz)
     - 78
     - 105
     - 142
   * - postamp_loop (deg)
     - 93.5
     - 93.9
     - 94.1
   * - linearity (%)
     - 0.003
     - 0.011
     - 0.036
   * - frames_n10 (%)
     - 12.3
     - 0.26
     - 14.3

The figures come from ``signoff sim signoff/headstage.toml BENCH --corner
CORNER`` on the schematic. With the first cut's post-amplifier and the new
buffers, linearity at ff_hot reads 0.026%, so part of the remaining rise comes
from the buffers.

Bias noise at ff_hot
   After attempt 2, 29% of the CDS-weighted power at ff_hot (22% at tt) comes
   from bias_gen's xunit, and another 11% from its xtop and xdiode. Scratch
   decks that fed the post-amplifier from an ideal bias current, or its vref
   input from an ideal source, left the share unchanged, so it reaches vpost
   through ibfc and the integrator core.

Transmission gate
-----------------

Summing-node leakage at ff_hot
   postamp_loop failed its operating-point check at ff_hot, with vpost 48 mV away
   from vref in the 10 Gohm fixture. The noise bench's 20 mV check would have
   failed the same way. Each terminal of the gate leaked a net 1.2 pA, because
   the lvt NMOS junction leaks 1.39 pA and the lvt PMOS junction only 0.18 pA.
   The pass PMOS is now a pfet_01v8 of W = 4.3 um, whose junction leakage
   cancels the NMOS's (0.06 pA net), and vpost now sits within 1 mV of vref.
   The on-resistance at 0.76 V and ss_cold rose from 2.23 to 2.42 kohm.

Folded-cascode amplifier
------------------------

Open-loop gain stuck at 65 to 70 dB
   An input pair of L = 0.5 um has a gm/gds of only 10 to 20, which shunts the
   folding node. The pair is now cascoded, with the cascode gate set from the
   common source through a replica and a 36 kohm drop, which leaves the pair
   0.15 to 0.21 V of source-drain voltage.

White noise near 19 nV/rtHz
   The folding current sinks sat at the edge of triode with a high gm. They now
   have 4.4 kohm of source degeneration and a proper drain-source voltage, for
   about 14 nV/rtHz.

Sink flicker noise at 10 kHz
   Each sink gave 20.5 nV/rtHz at 10 kHz. The sinks became W = 56 um, L = 4 um,
   for 10.9 nV/rtHz each and 25 nV/rtHz for the amplifier at 10 kHz. The
   amplifier's own phase margin fell by about 2.5 degrees.

PMOS cascode bias
   A separate bias branch left the PMOS loads in triode at tt, or wasted 0.15 V
   at ss_cold. A self-biased cascode mirror with a 46 kohm resistor replaced it
   and removed one branch.

Folding node at ff_hot
   One long diode set the NMOS cascode gate and did not track the sinks, so the
   folding node rose to 0.39 V at ff_hot and the gain at a 0.45 V output fell to
   50 dB. A denser diode above an eight-unit copy of the degeneration drop now
   holds the folding node at 0.23, 0.27 and 0.33 V (ss_cold, tt, ff_hot). The
   gain at 0.45 V at ff_hot is 61 dB.

Model bins with nf
   ngspice picks the model bin from the total width when nf is used, so W = 7 um
   with nf = 7 and L = 4 um stopped on a negative Pclm and skewed the mirror
   ratios. Fingers are at least 7 um wide, or nf = 1.

Follower without its load
   The amplifier as a bare unity-gain follower, with no load on its output,
   oscillates. The start-up bench first loaded the bias generator this way and
   read a current 11% away from the operating point. The amplifier is only
   used inside the integrator core, with C_F, the T-switch and the 3 pF load,
   so that bench now loads ibfc with the core in reset.

T-switch
--------

Inner-gate resistance at ss_cold
   With vcmd at 0.75 V, the standard NMOS lost too much to the body effect and
   the PMOS was off, which gave 12.3 kohm. The NMOS is now an lvt device, for
   3.8 kohm.

Pedestal
   The pedestal on vint was 6.7 to 8 mV. Half-size dummy devices on in bring it
   under 0.4 mV.

Inner-gate wells at vcmd
   With the inner gate's wells tied to vcmd and the kit's deep n-well diode in
   place, 2.4 uA flowed from vcmd into the switch. The current disappeared
   without the diode, and its cause was not found. The inner gate keeps standard
   wells, and its PMOS is 1.5 times wider to balance the junction leakages,
   which leaves +0.03 pA at ff_hot.

Deep n-well diode
   The kit's pw2dn subcircuit takes the p-well as its first port (anode) and
   the deep n-well as its second (cathode), with area and perimeter in um and
   defaults of 1. A scratch deck at tt, 27 C and 0.7 V (combined models, gmin
   1e-18) gives these currents.

   .. list-table::
      :header-rows: 1

      * - Size
        - p-well 0.7 V above the deep n-well
        - deep n-well 0.7 V above the p-well
      * - default, area 1 um2 and perimeter 1 um
        - 1.07 uA
        - 0.015 fA
      * - drawn isolated p-well, 30.1 um2 and 22.1 um
        - 34 uA
        - 0.39 fA

   Only a forward-biased diode reaches microamps, so the 2.4 uA met with the
   wells on vcmd came from a diode forward-biased by about 0.7 V. The p-well
   sat at vcmd and the cathode near vss, either because the deep n-well node
   was not tied to vdd or because the ports were taken the other way round.
   The deck of that attempt was not kept, so the cause is inferred from the size of the current. Give the
   diode the drawn area and perimeter and put its second port on the deep
   n-well's supply.

   The redrawn T-switch's isolated p-well (mid) faces a deep n-well on vdd.
   mid is held at vcmd while the switch is open and sits near vcmd in reset,
   so the junction is reversed by vdd - vcmd, from 0.87 V (ss_cold, vcmd
   0.75 V) to 1.33 V (ff_hot, vcmd 0.65 V), at every corner. It then carries
   0.67 pA at ff, 85 C and under 1 aA at ss, -20 C, from vdd into mid, which
   the hold gate passes to vcmd. Note that it is forward-biased while vdd is
   below vcmd, for example when vcmd is applied before the supply. Magic does
   not extract this diode, and the benches do not carry it.

Leakage at the clamp offset
   With the inner gate in wells on mid, every junction on in sees in - mid,
   and the two polarities add. With in 4 mV from vcmd the leakage bench at
   ff_hot reads 0.570 pA on the schematic (0.306 pA n+ and 0.264 pA p+) and
   0.876 pA with either polarity doubled, against an aim of 0.5 and 1 pA. The
   extraction reads 1.244 and 1.929 pA because of the dummies' counted-again
   junction area. The dummies carry about half of the drawn junction area on
   in and stay there, because CDS removes their pedestal. At tt the bench
   reads 0.0015 pA.

Pedestal with the inner gate on mid
   With the inner gate in wells on mid, the step on vint at the release of
   reset (vint 4 us after the release minus vint 0.1 us before it, no cell
   current, the core with bias_gen and ota_out joined to vint, tt) reads as
   below. The deck was a scratch copy of the leakage bench's run with a reset
   pulse, run by hand with ngspice.

   .. list-table::
      :header-rows: 1

      * - vcmd
        - schematic
        - extracted
      * - 0.65 V
        - -2.25 mV
        - +12.41 mV
      * - 0.70 V
        - -3.25 mV
        - +9.97 mV
      * - 0.75 V
        - -4.35 mV
        - +7.45 mV

   Both exceed the 0.4 mV recorded with standard wells, and the extraction
   differs from the schematic in size and sign, so coupling from the drawn
   gate nets is the first suspect. The pedestal is constant within a frame
   and is removed by CDS. It has not yet been shown in the frames bench.

Open gates of the post-amplifier and the sample-and-hold
   The post-amplifier's reset gate and the two sample gates are the same
   tgate, with balanced standard wells. The gate_leakage bench holds the
   protected node at vref (0.5 V) and the far terminal 0.26 V either side,
   with both gates open (``signoff sim signoff/headstage.toml gate_leakage
   --corner CORNER --schematic``). A current into the protected node is
   referred to the input as I C_F / (n C) over the frame, with C = C_2 for the
   reset gate (1 pF at n = 1, 100 fF at n = 10) and C = C_H for a sample gate.
   The figures below were taken with C_H of 1 pF; at today's 4 pF a sample
   gate's referred figures are a quarter of them.

   .. list-table::
      :header-rows: 1

      * - Corner
        - current into the node
        - spread
        - spread at the input, reset gate
        - spread at the input, sample gate at n = 1
      * - tt
        - 0.014 pA
        - 0.018 pA
        - 0.004 pA
        - 0.004 pA
      * - ff_hot
        - 0.663 pA
        - 2.056 pA
        - 0.411 pA
        - 0.411 pA

   At ff_hot the junctions carry -1.39 pA (n+) and +1.32 pA (p+), which
   nearly cancel, and the open channel adds 0.36 pA either way with the far
   terminal. The referred spread is beyond the 0.3 pA allowed for these
   gates, so each should become a T-switch with its midpoint driven to the
   protected node's potential while open. That change has not been made.

Bias generator
--------------

False start-up state
   The first start-up kick went into the core node and held a false stable
   state at ss_cold, with the core 0.12 V low and 0.16 uA on each output. The
   kick now pulls the PMOS gate to vss through a weak device.

Model error at long L
   A pfet_01v8 of W = 0.42 um and L = 20 um stops BSIM4 at ss with a negative
   Pclm. Three devices of L = 8 um in series are used instead.

Bleed current
   The start-up bleed took 1.4 uA, about 10% of the block's current. Three
   L = 8 um devices in series bring it to 0.46 uA.

Sequencer
---------

Gain change at reset
   Clearing gain asynchronously changed it at the same instant rst_post rose.
   The gain flip-flop has no clear and loads gain10 in cycle 0 instead.

Clock edge
   1 kohm of source resistance driving 13 clock pins made flip-flops act a cycle
   early or on the falling edge. Synthesis inserted a clkbuf_4, and in the
   routed netlist the clock tree's root clkbuf_8 is clk's only load. The
   netlist converter refuses a netlist in which clk drives more than one pin.

Reset release
   The synchronised release reached the other flip-flops about 0.4 ns after the
   rising edge, against a removal time of 0.30 to 0.44 ns, and the count started
   one cycle early. The second synchroniser stage now uses the falling edge.

Simulator tolerance
   At ngspice's default reltol of 1e-3 the kit's flip-flops lost or gained clock
   edges, and trtol = 1 alone still failed at ff_hot. Every whole-channel bench
   sets reltol to 1e-4, which matched a run at 1e-5. The sequencer then costs
   about 14 s of CPU per 100 us frame at tt.

Low-power cells
   abc picked a low-power isolation cell, which the kit's netlists do not model
   as logic. Synthesis excludes the lpflow cells.

Channel
-------

Untrimmed error at the corners
   The three-frame bench read 14.8% at ff_hot in the sign-off run of
   2026-12-22 (schematic), where the area term of C_F's tolerance alone
   (-11%) explains 12.4 points. The rest is the MIM edge term. The kit's model
   computes C = c_a (w + dw)(l + dw), with c_a of 2.0, 1.78 and 2.23 fF/um2 and
   dw of 0.15, 0.055 and 0.245 um at the typical, low and high corners. For
   C_F (9.85 um square) that gives 200.0, 174.6 and 227.3 fF, so a reader that
   divides by the nominal 200 fF reads 14.5% high at ff_hot and 12.0% low at
   ss_cold. The last 0.3 point at ff_hot is of the size of the integrator's
   gain error (1 + C_in/C_F)/A0, which is 0.1 to 0.5% for C_in/C_F near 4 and
   an open-loop gain between 75 and 61 dB over vint's swing. No run has
   separated it. The C1/C2 ratio of the post-amplifier does not contribute at n = 1,
   because both are ten equal units. Nothing was changed: the channel is
   meant to be read with a trimmed C_F, and the row for every corner allows
   the tolerance.

Supply ripple through CDS
   The first run of the supply bench (tt, core extracted from the earlier
   drawing) gave 3.23 pA for 10 mV peak on vdd, against the project's row of
   1 pA, and 5.30 pA with the core's schematic. Runs with one block at a time
   on a ripple-free supply (scratch copies of the bench, tt, schematic core)
   put about 0.78 V of vpost per volt of supply on the post-amplifier, 0.20 V
   on the integrator core and 0.51 V on the held V_i at 6.3 kHz. The two
   large terms share one cause. A PMOS pair in moderate inversion with its
   body on vdd keeps a large share of its gate capacitance to the body, so
   ota_post's pair put about 0.1 pF from vdd onto sum, where the 100 fF
   feedback unit turns it into vpost, and the buffer pair puts about 1 pF
   onto the hold node beside C_H. A ripple that moves between the two holds
   stays in V_f - V_i, so the matched buffers do not cancel it, as was first
   assumed; only a ripple that is still at the moment of reading cancels.
   ota_post's pair body now goes to its common source (its inputs sit at
   vref, so it keeps its headroom), which took the post-amplifier's share to
   0.04 V/V and the figure to 2.32 pA. C_H went from 1 pF to 4 pF, which
   holds the hold node's share near 0.2, and the figure to 0.83, 0.95 and
   0.71 pA at tt, ss_cold and ff_hot on the new extraction. C_H of 6 and 8 pF
   gave 0.92 and 1.11 pA at ss_cold in scratch copies, because the held term
   then no longer offsets part of the core's term, which now sets the figure
   above 100 kHz. The core's share comes from the T-switch's gate drivers,
   whose high level is vdd and which reach in through the on dummy's gate,
   and from ota_fc's own supply rejection. The buffers' bodies stay on vdd
   (input headroom, above). The margin at ss_cold is 5%. postamp_loop
   (92.5 deg) and buffer_loop (64.2 deg) were rerun at ss_cold and ff_hot
   with these changes.

Integrator core layout
----------------------

Resistor length in LVS
   The 100 um delay resistors, the 45 um self-bias resistor and the 35 um drop
   resistor are too long to draw straight, so they are drawn as series
   segments. LVS merges the segments and compares their summed length, and
   each segment's heads add about 720 ohm, so a drawn total of the schematic's
   length would read 2 to 3% high. The cell files now list the segments, each
   a little shorter (for example four of 24.275 um for 100 um), which keeps the
   resistance equal at tt. core_loop on the schematic still gives 63.7, 67.6
   and 58.8 deg at tt, ss_cold and ff_hot.

Pair dummies on the gate nets
   The first drawing ran each end unit's gate strap on met1 past the row's
   end, across the dummy's strips, so the four dummies sat on in and vcmd
   instead of tail. LVS drops shorted dummies on both sides, so the match
   held, but the leakage bench read 4.03 pA at ff_hot on the extraction
   (`signoff sim signoff/headstage.toml leakage --corner ff_hot`),
   because the dummies' p+ diffusions on in face their well at tail. The end
   units now reach their legs on met2 and met3 over the dummies, whose strips
   join the tail strap. The leakage fell to 1.05 pA at ff_hot. The rest above
   the schematic's 0.03 pA is an extraction artefact, not a larger drawn
   junction. Magic gives each charge-injection dummy, whose source and drain
   are both on in, the whole in net's diffusion on one terminal on top of its
   own. The extracted netlist carried 3.05 um2 of n+ and 4.57 um2 of p+ on in,
   where the GDS holds 1.74 and 2.61 um2, exactly the schematic's. The
   schematic's areas therefore stand in for the drawn ones. With the inner
   gate in wells on mid, the leakage bench at ff_hot reads 0.570 pA (spread
   0.876 pA) on the schematic and 1.244 pA (spread 1.929 pA) on the
   extraction (``signoff sim signoff/headstage.toml leakage --corner ff_hot``,
   with and without ``--schematic``).

Feedback capacitance in the extraction
   With the extracted core the three-frame bench read 4.98% at tt
   (`signoff sim signoff/headstage.toml frames --corner tt`), against
   0.13% on the schematic and the specification's 3%. Magic's extraction put
   10.5 fF between in and vint beside C_F's own 200 fF, 9.2 fF of it between
   the top plate's met4 and the bottom plate. A lone C_F extracted the same
   9.2 fF at full top-plate contact, 4.6 fF at 40% and 3.0 fF at 20%
   (`signoff extract` of a scratch cell holding C_F alone), so the
   term scales with the met4 area over the plate. Magic's sky130 rules count
   met4 over the MIM as met4 over metal3, although the capm top plate lies
   between them, so most of it is taken to be an extraction artefact. C_F is
   now contacted over a fifth of its top plate (the generator's ccov of 20),
   which leaves 4.3 fF between in and vint in the extraction, and its drawn
   size is unchanged.

MIM plate contacts
   The first contacts to the T-switch's delay capacitors put a met3 via 0.5 um
   from the bottom plate, where the kit's deck asks for 1.2 um (capm.2b_a) and
   Magic for 1.34 um from the top plate (capm.11). The top plates now reach out
   on met4 for 1.6 um before they drop to met3, and C_F's top plate rises to
   the in track the same way.

First-cut targets still missed
------------------------------

These targets of the block plan are not rows of the specification. Each is
missed on the schematic, and the channel's rows are met in spite of it.

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - Result
     - Reason
   * - ota_fc
     - white noise at most 12 nV/rtHz
     - 13.2 to 14.3 nV/rtHz at 1 MHz
     - The sinks carry the pair's current as well as their branch current,
       and the 0.30 V output floor leaves them little headroom. The channel's
       whole noise estimate is at most 0.239 pA (ff_hot, extracted core), so
       the target was not pursued.
   * - ota_fc
     - GBW 8 to 12 MHz into 4 pF
     - 6.5 MHz at ss_cold, 12.1 MHz at ff_hot (into MIM)
     - The bias generator's current spreads from 7.8 to 14.3 uA over the
       corners. With 10 uA at each corner the bandwidth stays inside the window.
   * - ota_fc
     - output 0.30 to 1.25 V at ss_cold
     - 0.35 to 1.15 V with at least 67 dB of gain
     - The channel uses 0.39 to 1.01 V.
   * - ota_fc
     - input pair gm/ID near 22
     - 18.3 at tt, 150 um2 per device
     - A cascoded pair of L = 0.5 um was chosen for the gain.
   * - ota_miller
     - GBW at least 5 MHz
     - unity-gain crossover 1.6 to 3.4 MHz in buffer_loop
     - The 2.4 pF Miller capacitor holds the margin with the larger pair and
       load mirror that the offset between the two buffers needs. A buffer
       only follows its hold node, and the 15 us between the hold of V_f and
       the end of valid are many time constants.
   * - postamp
     - 15 uA
     - 22.5 uA at tt
     - ota_post draws 5 uA in its reference, 10 uA in its tail and 7.5 uA in
       its output stage, because the pair's gm was doubled for noise. The
       channel's power at tt is 246.5 uW.
   * - ota_miller
     - 15 to 20 uA
     - 13.0 uA at ss_cold, 24.4 uA at ff_hot
     - The amplifier draws 3.5 times its reference, which follows the bias
       generator's spread.
   * - sequencer
     - junction areas on every MOSFET
     - none in the kit's standard-cell netlists
     - The cells are simulated as the kit's own netlists, so their junction
       capacitance and switching power are somewhat low.

Transient check of the noise estimate
-------------------------------------

Seeds of the transient runs
   signoff writes .option seed=1 into every deck it runs and refuses a deck
   that calls setseed, because a deck there is one sample. trrandom draws from
   that generator, so every run under signoff sim repeats one sequence. The
   first seed of each corner is a signoff sim run of noise_transient, and the
   other seven rerun its assembled deck in ngspice with only the .option seed
   line changed, so all eight share the corner's models and the extracted core.

Repeated time points in the transient
   The first run of ``make noise-transient`` stopped in the post script with
   "time must rise". Every step of the source is a breakpoint, and the time
   steps just after it go down to about 1e-17 s, which the nine digits that
   wrdata writes by default cannot resolve. Rounded to nine digits, one run's
   95,000 time points hold 584 repeats. The deck now sets numdgt to 17.

Routed sequencer in the channel benches
   The routed netlist first held eight port buffers (clkdlybuf4s15_1) that the
   flow adds on every input and output. Three runs of the power bench at tt,
   side by side on 2026-12-23, took 2 min 31 s with the netlist of a plain
   Yosys synthesis, 3 min 55 s with the routed netlist and its port buffers,
   and 3 min 23 s with the routed netlist of DONT_BUFFER_PORTS = 1, which the
   flow now uses. Power read 246.51 to 246.56 uW. The frames bench at tt, in
   two runs side by side, took 5 min 41 s with the synthesised netlist and
   7 min 36 s with the routed one, the same ratio of 1.34, and read 2.1712%
   and 2.1711%. The cause of that ratio is not traced. In single runs under
   other loads, a clock tree of one root buffer and a netlist without half
   adders were no faster. The whole of CI on a clean clone took 28 min 33 s
   with the routed netlist.

Channel model
-------------

The runs below are the model bench's own decks, composed with the sign-off
header and netlist of the corner (the integrator core's extraction and the
other blocks' schematics), and run one at a time outside ``signoff``. The
bench itself is ``signoff sim signoff/headstage.toml model --corner CORNER``.

Frame at the default gmin
   The first transistor frame gave 39.155 mV for 100 pA at n = 1 at tt, while
   the model's vint step, 38.86 mV, left it 0.7% short. At ngspice's default
   gmin of 1e-12 S the reset switch's junctions put about 0.4 pA into in, as
   the leakage bench found, and the summing node's junctions took 0.65% off
   the post-amplifier's gain in a ramp run of the post-amplifier alone. The
   frame and the post-amplifier's ramp now run at a gmin of 1e-15, and the ramp
   at a reltol of 1e-4 as in the frame, which moved its gain from 1.00012 to
   0.99956.

Gain bit at start-up
   With gmin lowered, the frame's post-amplifier gain read 1.0023 against
   0.99956 in the ramp run. The sequencer's gain flip-flop has no reset and
   came out of the operating point at n = 10. Its change to n = 1 in the first
   cycle kicked vref by 0.22 mV, and vref's filter (240 us at tt) was still
   recovering during the frame. A nodeset on the flip-flop was lost in gmin
   stepping, so the frame deck now sets the slave latch by .ic and fails
   unless the gain bit starts low. The frame's gain is then 0.99956, and the
   model is 0.086% from the transistors at tt.

ota_fc's noise measured open loop
   ota_fc's input noise was first taken with in grounded by 1 F and the loop
   closed by a 1 GH choke, which gave 13.2 nV/rtHz white at tt, and the
   model's noise was 0.124 pA against the noise bench's 0.179 pA. In the
   integration loop, vint carries 1.5 times more noise than that density times
   1 + C_in/C_F, and a run with 300 fF more on in showed that only about
   13 nV/rtHz of it scales with C_in. The rest enters in through the input
   pair's capacitance to its common source, which a grounded in hides. The
   core's noise is now taken at vint in the integration loop with the sensor,
   divided by 1 + C_in/C_F (20.5 nV/rtHz white at tt), and the model then
   gives 0.171 pA at tt.

Amplifier noise through vref
   ota_post and ota_miller were first driven from vref, and the white and
   flicker fit missed their input noise by 79% and 66%, because vref carries
   about 470 nV/rtHz of its filter resistor's noise below 600 Hz. The
   post-amplifier's noise is now taken with its reference from a quiet source,
   and vref's noise is a term of its own, fitted with its filter's pole.

Channel benches at the default gmin
   The model's frame runs at a gmin of 1e-15 and starts the gain bit at n = 1,
   and the channel benches (frames, linearity, frames_n10, recovery, power) do
   neither. Scratch runs of frames at tt on 2026-12-23 (extracted core) gave
   2.1711% at the default gmin, 2.1857% with a gmin of 1e-15 in the channel
   fixture, and 2.1133% with the gain bit also started at n = 1. The lower
   gmin doubled the run's CPU time (10 min 18 s against about 5 min), so the
   channel benches stay at the default gmin, and their figures carry these few
   hundredths of a percent.

Length of the channel's sign-off
   The clean-clone CI runs of 2026-12-23 took 28 min 33 s and 31 min 21 s. In
   the second, the channel's sign-off took 28 min 38 s of it. signoff starts
   benches in the order of their rows, and the rows of the project's own come
   last. frames_n10 started 5 to 11 minutes in and recovery 14 minutes in, and
   recovery's three corners ran alone for the last 8 minutes. The CPU time of
   the whole run (169 min over 8 cores) allows about 21 minutes. make signoff
   now runs the channel's sign-off with 16 jobs, so every long bench starts at
   once and the runs share the cores.

Power-up and the command source
-------------------------------

Charge of the vref bypass at release
   The bypass was first drawn at W/L = 0.42/0.5. A scratch bench of bias_gen
   alone with the 2 pF decoupling on vref gave 15.4 kohm of on-resistance at
   ss_cold and 8.3 kohm at ff_hot, and a step of 21 uV (0.47 fC) at ss_cold and
   49 uV (1.09 fC) at ff_hot on vref when rst_n was released, where about 0.3 fC
   had been expected. At the minimum length of 0.15 um the same bench gave
   9.9 and 2.9 kohm, and 9 and 21 uV (0.21 and 0.45 fC), so the bypass now has
   that length. vref still settles to within 0.1 mV 164 us (ss_cold) and 110 us
   (ff_hot) after the start of a 10 us supply ramp, because the divider, not
   the bypass, sets the time constant.

First clock edge from an operating point
   The gain register has no reset, so at an operating point it can rest at
   n = 10. The first clock edge loads n = 1, which moves the post-amplifier's
   switched units and pulls vref down by about 0.22 mV (powerup at tt, the run
   from the operating point). A channel bench that releases rst_n 7 us after
   its start leaves the bypass too little time to take this out, so vref
   then drifts back through the 12 Mohm filter by about 40 uV over the first
   frame, which is about 0.2% of 100 pA at n = 1. The first draft of the
   power-up bench used such a run as its reference and read -0.17% at tt for
   that reason alone. Its reference run now keeps rst_n low for 57 us. frames,
   linearity, frames_n10, recovery and power still release at 7 us, so their
   first frame carries this drift.

Power-up without the bypass
   A scratch run of powerup at tt (extracted core) with a copy of bias_gen
   that lacks the bypass transistor (``signoff sim`` of a scratch configuration
   that names the copy as bias_gen's schematic) read 388.3 pA in the first frame
   against 97.85 pA settled, an error of 296.9%, so the powerup row fails
   without the bypass. With the bypass the row reads -0.0054% at tt, 0.0018% at
   ss_cold and -0.0011% at ff_hot.

Noise of the command source
   The noise bench tied the sensor's bath to vcmd, so the command source's
   noise cancelled. With the bath on ground and vcmd driven by 20 nV/rtHz
   white, a 1/f corner at 1 kHz and 1 kohm, noise_pa at tt went from 0.179 to
   0.196 pA when referred through the nominal C_F and n, and the source
   carries 0.081 pA of it. The bench now also refers the noise through the
   transfer from the cell current to vpost that it measures at 2 kHz: C_F/n
   reads 20.54 fF at tt, 23.26 fF at ss_cold and 18.04 fF at ff_hot, which
   raises noise_pa at ss_cold by 16% over the nominal referral (0.189 against
   0.162 pA) and lowers it at ff_hot by 10% (0.234 against 0.259 pA).

Integrator core layout, wells on mid
------------------------------------

T-switch wells behind the schematic
   Once the inner gate's bodies moved to mid in the cell file, LVS of the core
   failed (`signoff extract signoff/integrator_core.toml integrator_core`):
   the layout still put the inner PMOS in an n-well ring at vdd and the inner
   NMOS on the substrate. The inner PMOS now has an n-well of its own whose
   ring is on the mid track, and the inner NMOS sits in an isolated p-well
   (p-tap ring on mid) over a deep n-well whose n-well band and ring are at
   vdd. The core then matched and `signoff run signoff/integrator_core.toml`
   gave SIGNOFF PASS.

Isolated p-well ring spacing
   The first p-tap ring sat 0.5 um from the NMOS devices' outlines, which left
   0.125 um of met1 between the ring and the first device's gate landing
   (m1.2 in the kit's deck, met1.2 in Magic's). The ring now sits 0.6 um away,
   which still keeps the p-well under the devices joined to the ring's.

Taps without metal
   Three of the OTA's substrate taps were li islands, which Magic's latch-up
   rule counts although they tie nothing. The tap check of layout/taps.py
   found them on that drawing, with the pair's well tap, whose tail net had no
   label. Every tap now carries met1 and a strap to the vss spine, and the
   pair's strap is labelled xota/tail. The first strap of the sinks' gap tap
   went up to met3 through a via stack at its left end, whose met2 landing
   shorted both sinks' source lines to vss (LVS lost the two degeneration
   resistors). That tap now reaches the cascode row tap on met2 past the sinks'
   right end, where no source line runs.

Connectivity through a MIM
   The first connectivity scripts joined in and vint, and vint and vss,
   because the via3 over a MIM's top plate was taken to join met3 to met4.
   The scripts now leave the capm area out of met3, so a top plate's via
   reaches only its met4.

C_F's top-plate contact and the coupling to vint
   The extraction of this drawing puts 4.38 fF between in and vint beside C_F
   (Cw9 in build/extracted/integrator_core.spice), most of it Magic counting
   the met4 over C_F's top plate as coupling to the bottom plate. The three-
   frame bench read 2.2154% at tt on the extracted core (`signoff sim
   signoff/headstage.toml frames --corner tt`), and 0.0770% when that
   capacitor was removed from a scratch copy of the run's cells.spice and the
   deck was run by hand with ngspice, so the whole 4.38 fF moves
   function_typical by about 2.1 points. The plate carries at most a few nA,
   so the current sets no size on its contact. The contact covers a fifth of
   the plate (the generator's ccov of 20) only to shrink this extraction term,
   which a fuller contact would raise to about 9 fF without any change on
   silicon.

Integrator core layout, lesser findings
---------------------------------------

Pair dummies off the units' rows
   Magic's generator puts a device's origin at the middle of its gate poly,
   which reaches out to the gate contacts, not at the middle of its diffusion. A unit with its gate contacts on top has its diffusion 0.18 um
   below its origin, and the dummy, with its gate contact at the bottom, 0.18
   um above. The dummies were shifted by 0.36 um to make up for this, but in
   the wrong direction, so their diffusion sat 0.72 um off the units' own in
   both rows. The shift now has the other sign, and the diffusion of every
   device in a row spans the same 15 um in y.

Dummies hidden from LVS
   The degeneration dummies are resistors with both heads and the body on
   vss, like the pair's dummies, whose terminals all sit on tail. The LVS
   comparison of `signoff extract signoff/integrator_core.toml
   integrator_core` drops such devices on both sides, so a copy of the core
   drawn without the resistor dummies still matched the cell file that lists
   them (76 devices on each side, with and without). The extracted netlist
   does list the two resistors with every terminal on vss, and that is the
   check used here.

No room for the right-hand degeneration dummy
   At the resistors' pitch of 2.7 um, a dummy right of xdegen_a would have
   overlapped the sinks' outer diffusion. The two resistors moved 2.7 um to
   the left, and the source lines grew by the same length on met2.

The 1 pF range
--------------

Supply ripple through the y gate's gate
   The first range switch built its y gate like the T-switch's inner gate, a
   6 um lvt NMOS and a 4.5 um PMOS on in. In the 1 pF range the NMOS conducts
   with its gate on range_t, which sits at vdd, so its gate capacitance
   (about 9 fF with the overlaps) couples the supply ripple straight into the
   summing node. The supply bench in the 1 pF range, with each block's supply
   rippled alone in a scratch copy, put 2.37 pA at 6.3 kHz on the range
   switch's inverters (tt, schematic). A PMOS on in has the same fault in the
   200 fF range, where its gate sits at vdd while it is off. The y gate and
   the y hold gate are now NMOS alone, the y gate 2 um wide, so no device with
   its gate at vdd has more than about 3 fF over in. The 1 pF range's loop
   margins barely moved (integration phase, scratch .ac at ss_cold: 72.7 deg
   before, 72.3 deg after).

Supply ripple through the held sample in the 1 pF range
   The same scratch runs split the rest of the 1 pF range's supply figure
   (4.85 pA at tt) by block. The sample-and-hold supply alone gives 5.3 pA,
   because the held buffer's output follows vdd by 0.21 V/V at 6.3 kHz through
   its 720 um2 pair's gate-to-body capacitance beside C_H. The path does not
   change with the range, but the reader multiplies it by C_F/n, so the 1 pF
   range refers it five times larger (the 200 fF range reads 1.05 pA for the
   same path). A scratch copy of ota_miller with the pair's body on its common
   source read 1.74 pA with the first y gate and 0.46 pA with the NMOS y gate
   (supply_1pf, tt). That change repeats the recorded loss of gain at a 0.24 V
   input (Miller amplifier, input headroom at low inputs), so it is not taken
   here; the buffer's input stage has to change with it. supply_ripple_1pf
   stays in signoff/pending with these attempts.

The kit's deep n-well diode in the operating point
   With the kit's pw2dn subcircuit between y and vcmd, the supply bench in the
   1 pF range failed gmin and source stepping at every operating point and
   fell back on ngspice's transient operating point, which took minutes for
   each analysis. In the 200 fF range, where the hold gate ties y to vcmd, it
   converged and read 0.857 pA at tt against 0.849 pA without it. A deck of the
   diode alone behind 1 Mohm from 0.7 V gave a singular matrix at its anode. At
   zero bias the junction is only its capacitance, so the benches carry that
   capacitance from the same kit parameters (sw_pw_dnw_cj and
   sw_func_pw_dnw_cj) at the drawn area and perimeter, and say so. The diode
   itself is listed in signoff/pending.

A bench node inside the core
   The first supply fixture tied the p-well's capacitance to xcore.xrange.y,
   which ngspice took as a new node, so the operating point was singular.
   y is a net of integrator_core that the range switch reaches through a
   port, and its name in the flattened deck is xcore.y.

Range change at the integrator's release
   The first sequencer loaded range with gain at the end of cycle 0, so a range
   change reached the range gates on the edge on which rst_int falls, and C_X
   was joined or parked as the integrator's reset opened. The sequencer now
   loads range on the falling clock edge in cycle 0, 2.5 us from either edge
   of rst_int, through a load flag set on the rising edge before it. A load
   enabled on that falling edge alone took a change just after rst_n was
   asserted between a rising and a falling edge, before rst_int had been high
   for half a period. The sequencer's bench checks the rule, and both earlier
   loads are planted cases in its tests.

Junction count on in without the dummies
   With the T-switch's charge-injection dummies removed, no device on in has
   its source and drain on one net, and the leakage bench at ff_hot reads
   0.374 pA (leak_pa) and 0.622 pA (spread_pa) on the extracted core, the same
   to three digits as on the schematic (``signoff sim`` of the leakage bench,
   with and without --schematic). The drawn areas on in equal the schematic's
   (tests/test_drawn_junctions.py). Magic's count of a shared net's junctions
   no longer moves a figure, so that item is off the pending list. The aims of
   0.5 pA and 1 pA for the two figures at ff_hot are met by the same run, with
   in held at 4 mV from vcmd.


Clamp offset after the range switch joined the core
   In the clean-clone sign-off run with the range switch in place, the clamp
   offset's mean plus and minus 3 sigma over 30 fixed-seed samples reads
   -5.14 and 4.81 mV, against -2.96 and 2.97 mV in the run before, inside the
   specification's 8 mV. The core in reset adds no new path from the range
   switch to in at DC (the y gate is open and its wells sit at the clamp
   offset), and the cause of the wider spread was not traced. The new sigma
   (1.66 mV) is near the 1.8 mV that the plan's offset budget gives for the
   input pair and the folding devices, where the earlier 0.99 mV was under it.
