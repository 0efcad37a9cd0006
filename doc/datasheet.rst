Deltacharge headstage datasheet
===============================

Deltacharge is one channel of a planar ion-channel sensor on SKY130. It holds
the sensor electrode at a command voltage and measures the cell current with a
capacitive-feedback integrator and correlated double sampling (CDS). The
channel is built for 1.0 pA rms of input-referred noise at 10 kS/s over plus or
minus 500 pA (n = 1) and plus or minus 50 pA (n = 10). A 1 pF range widens the
full scale five times for larger cells and seal tests.

Design
------

A folded-cascode integrator with a PMOS input pair (ota_fc) clamps the input
pin in at vcmd and integrates the cell current on C_F = 200 fF of MIM. Its
reset switch is a T-switch. Two transmission gates in series short C_F during
reset, and while they are open a third gate holds their midpoint at vcmd. The
gate next to the integration node then sees almost no voltage across it, and
the leakage of the outer gate flows into the vcmd line rather than into C_F.
That inner gate sits in wells of its own tied to the midpoint (its PMOS in an
n-well, its NMOS in an isolated p-well over a deep n-well at vdd), so its
junctions on in also see only the clamp offset.

In the 1 pF range a range switch joins C_X (800 fF, four units of C_F's own
MIM drawn round it) across C_F. C_X hangs between two switched nodes: y, which
an NMOS gate joins to in, and x, which a transmission gate joins to vint. In the
200 fF range both are held at vcmd, so vint's swing draws no charge through
C_X. The y gate sits in an isolated p-well tied to y over a deep n-well on
vcmd, so its junctions on in see only the clamp offset in either range.

An inverting switched-capacitor post-amplifier (ota_post with C1 = 1 pF and
C2 = 1 pF or 100 fF) applies the gain n of 1 or 10. Two sample-and-hold stages
(a transmission gate, C_H = 4 pF and a two-stage Miller buffer, ota_miller)
hold the output just after reset (V_i) and 80 us later (V_f). A beta
multiplier (bias_gen) supplies every bias current and vref = 0.5 V, and a
SystemVerilog sequencer, synthesised and routed on the kit's standard cells,
drives the phases from the 200 kHz clock.

The cell current is

   I_in = (C_F / n) (V_f - V_i) / dt,   with dt = 80 us,

where C_F is 200 fF or 1 pF as range1p selects.

.. list-table::
   :header-rows: 1

   * - Range
     - C_F
     - Full scale at n = 1
     - Full scale at n = 10
   * - 200 fF (range1p = 0)
     - 200 fF
     - plus or minus 500 pA
     - plus or minus 50 pA
   * - 1 pF (range1p = 1)
     - 1 pF
     - plus or minus 2.5 nA
     - plus or minus 250 pA

CDS removes the reset charge, the offsets and the low-frequency noise of every
stage up to the post-amplifier, because they are the same in both samples.

.. code-block:: text

     sensor          integrator_core               postamp                  sample_hold x2
    +--------+ in  +----------------------+ vint +--------------------+ vpost +---------+ vi
    | R_S C_S+-----+ ota_fc, C_F, tswitch +------+ C1, C2, ota_post   +---+---+ S/H i   +----
    | C_M R_M|     | clamps in at vcmd    |      | gain n = 1 or 10   |   |   +---------+
    +--------+     +---+----------+-------+      +---+----------+-----+   |   +---------+ vf
                  vcmd +          + rst_int       vref+          + rst_post+---+ S/H f   +----
                                                                    gain      +---------+
    clk, rst_n, gain10, range1p --> sequencer --> rst_int, rst_post, gain, range, trk_i, trk_f, valid
    bias_gen --> bias currents for every amplifier, vref = 0.5 V

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - analog input
     - Sensor electrode and integration node
   * - vcmd
     - analog input
     - Command voltage, 0.7 V nominal, 0.65 to 0.75 V at every corner
   * - clk
     - digital input
     - 200 kHz frame clock
   * - rst_n
     - digital input
     - Sequencer reset, active low
   * - gain10
     - digital input
     - 0 selects n = 1 (plus or minus 500 pA), 1 selects n = 10 (plus or minus 50 pA)
   * - range1p
     - digital input
     - 0 selects C_F = 200 fF, 1 selects C_F = 1 pF (five times the full scale)
   * - vi, vf
     - analog output
     - Held samples, vref plus or minus 0.26 V, each drives 2 pF
   * - valid
     - digital output
     - High while vi and vf hold the same frame

Frame timing
------------

Each frame is 20 cycles of the 200 kHz clock (100 us). The sequencer changes its
phase outputs only on rising clock edges, so both hold instants come from
identical flip-flops and dt is exactly 16 clock periods. The range bit is the
one exception: it changes on the falling edge in cycle 0, 2.5 us from either
edge of rst_int, so that C_X is joined or parked while both stages are in reset
and is reset with C_F.

.. list-table::
   :header-rows: 1

   * - Cycle
     - rst_int
     - rst_post
     - trk_i
     - trk_f
     - valid
     - What happens
   * - 0
     - 1
     - 1
     - 0
     - 0
     - done
     - Both stages reset, range1p is registered on the falling edge and gain10 at the end of the cycle
   * - 1
     - 0
     - 1
     - 0
     - 0
     - done
     - Integration starts, the post-amplifier absorbs the integrator's reset pedestal
   * - 2
     - 0
     - 0
     - 1
     - 0
     - 0
     - Post-amplifier released, S/H i tracks and holds V_i at 15 us
   * - 3 to 17
     - 0
     - 0
     - 0
     - 0
     - 0
     - Integration
   * - 18
     - 0
     - 0
     - 0
     - 1
     - 0
     - S/H f tracks and holds V_f at 95 us
   * - 19
     - 0
     - 0
     - 0
     - 0
     - done
     - V_i and V_f of this frame are valid until 110 us

The flag done is set when V_f is held at the end of cycle 18 and cleared by
rst_n, so valid never rises over samples from two different frames or from
none. While rst_n is low the sequencer holds cycle 0, with both stages in reset
and valid low. The release of rst_n is synchronised, and the count starts on
the second rising clock edge after it.

Results
-------

The table below is written by ``make results`` (``python3 -m
deltacharge.results``) from the report of the sign-off run ``signoff run
signoff/headstage.toml`` and its per-corner values, so it always gives the
figures of one run. In every bench that holds the integrator core the core is
simulated as its extraction, and the bias generator, post-amplifier,
sample-and-holds and the wiring between blocks as schematics with estimated
wire loads. The sequencer is simulated as the kit's transistor netlists of its
routed cells. The Netlist column gives what signoff records for the run, which
is "schematic" whenever any block in the bench is a schematic, so it reads
"schematic" for benches that hold the extracted core too. A row given at one
corner is specified at that corner only. The text below names the run behind
every other figure.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, resistors and capacitors low).

.. include:: results.rst

The rows for recovery, the n = 10 frames and their nonlinearity, the offset
between the held samples, power-up, supply ripple and the leakage spread are
the project's own. The n = 10 nonlinearity depends on the order of the frames.
With the same currents in an order that alternates in sign, it fails the 0.3 %
row at ff_hot and reads higher at tt. The sequencer's rows are judged once,
because the flow times the kit's own slow and fast Liberty corners.

The drawn core has its own sign-off, ``signoff run
signoff/integrator_core.toml`` of 2026-12-23 on the current drawing. It passes
Magic's DRC, the kit's KLayout DRC, LVS in netgen and its planted layout fault,
and its reset loop on the extraction has 62.8, 67.3 and 57.9 deg of phase
margin in the 200 fF range and 63.1, 67.5 and 58.3 deg in the 1 pF range
(core_pm, at least 55 deg) at tt, ss_cold and ff_hot. The core is 194.8 by
199.2 um.

Three frames
~~~~~~~~~~~~

.. image:: frames_tt.png

The plot shows vint, vpost, vi and vf of the frames bench at tt (``make
frames``, extracted core), with 0, +100 pA and -300 pA in three successive
frames at n = 1. In the clean-clone sign-off run the CDS reader recovers
-1.163, 97.171 and -296.423 pA, so the 100 pA and -300 pA frames read 1.67%
and 1.58% low after the zero frame is subtracted. The zero frame's own reading
(-1.16 pA) carries the reset pedestal on vint and the S/H offset, and the
subtraction removes both. The T-switch has no charge-injection dummies now,
and the zero frame reads the same as with them (-1.158 pA in the run before),
because the post-amplifier absorbs the integrator's pedestal before V_i is
held. At tt the extraction adds 3.11 fF between in and vint to C_F, most of
which is the tool fault listed in signoff/pending, and that is most of the
error. At the other corners the error is C_F's MIM tolerance (227 fF at ss_cold
and 175 fF at ff_hot, against the 200 fF that the reader divides by).

Noise
~~~~~

The noise bench runs .noise at n = 10 in the integration phase and in the
reset phase, weights each output spectrum at vpost with the CDS transfer
4 sin^2(pi f dt), and adds the noise of the two held samples (kT/C_H of the
sampling gate and the buffer's output noise over the whole band). The reset
phase's noise is frozen on C_F and C2 before V_i is held, so CDS removes it.
It is printed beside the row figure, with the sum of both phases as Kim et al.
add them ("Performance Comparison of Low Current Measurement Systems for
Biomedical Applications", Section II.C).

.. list-table::
   :header-rows: 1

   * - Figure (pA rms, .noise estimate, extracted core, clean-clone sign-off run)
     - tt
     - ss_cold
     - ff_hot
   * - Integration phase, noise_int_pa
     - 0.177
     - 0.169
     - 0.188
   * - One held sample, noise_sample_pa
     - 0.047
     - 0.042
     - 0.052
   * - Row figure, noise_pa
     - 0.189
     - 0.179
     - 0.202
   * - The same referred through the nominal C_F/n, noise_nominal_pa
     - 0.185
     - 0.155
     - 0.223
   * - Measured C_F/n, noise_cf_per_n_ff
     - 20.43 fF
     - 23.14 fF
     - 18.12 fF
   * - Reset phase, removed by CDS, noise_reset_pa
     - 0.092
     - 0.093
     - 0.091
   * - Both phases summed, noise_sum_pa
     - 0.200
     - 0.193
     - 0.209

In the 1 pF range (noise_1pf, same run) the reader multiplies every voltage at
vpost by five times the C_F, so the post-amplifier's and the held samples'
noise, which do not change with the range, are referred five times larger,
while the sampled amplifier noise grows less, because (1 + C_in/C_F) falls.

.. list-table::
   :header-rows: 1

   * - 1 pF range at n = 10 (pA rms, .noise estimate, extracted core, clean-clone sign-off run)
     - tt
     - ss_cold
     - ff_hot
   * - Integration phase, noise_int_pa
     - 0.512
     - 0.514
     - 0.500
   * - One held sample, noise_sample_pa
     - 0.236
     - 0.212
     - 0.264
   * - Row figure, noise_pa (noise_1pf, at most 1 pA)
     - 0.611
     - 0.595
     - 0.624
   * - Command source's share, noise_cmd_pa
     - 0.202
     - 0.193
     - 0.187
   * - Measured C_F/n, noise_cf_per_n_ff
     - 102.75 fF
     - 116.29 fF
     - 91.19 fF

.. image:: noise_spectra_tt.png

The plot is written by ``make noise-plot`` from ``signoff sim
signoff/headstage.toml noise --corner tt`` on the current design (extracted
core, with the command source). The
peak near 200 Hz is the bench's operating-point fixture, 10 Gohm across the
integrator and the post-amplifier, where the CDS weight is below 2e-3. On the
earlier bench, with the bath tied to vcmd, 84% of the integration phase's
CDS-weighted noise power lay between 1 kHz and 1 MHz and 0.6% below 1 kHz.
That split was not worked out again with the command source.

The seeded transient check of this estimate (design review, case S5) drove
eight runs of seven frames with a trrandom source sized from the integrator
amplifier's white noise, at tt and ff_hot (``make noise-transient`` of
2026-12-23, extracted core). The rms of the recovered currents was 1.17 and
1.09 times the prediction from that source's spectrum through the .ac transfer
to vpost and the CDS weight, inside the 20% that the check allows. This
supports the transfer and the CDS weighting that the estimate uses. It cannot
show that the reset phase cancels, because for this source the reset phase
would add only 7%, which 48 frames cannot resolve.

Channel model
~~~~~~~~~~~~~

The channel model (deltacharge/model.py, described in doc/model.rst) predicts
V_f - V_i from parameters that block simulations measure at the corner: C_F and
the input capacitance of the extracted core, ota_fc's open-loop gain, bandwidth
and noise, the leakage at vint 0.2 V either side of vcmd, the clamp offset, the
post-amplifier's gain, pole and noise, and the held-sample error and noise. The
model bench compares it with one transistor frame of the whole channel at
100 pA and n = 1 (row model_agreement above). In the clean-clone sign-off run
the two CDS outputs were:

.. list-table::
   :header-rows: 1

   * - V_f - V_i at 100 pA, n = 1
     - tt
     - ss_cold
     - ff_hot
   * - Model
     - 39.096 mV
     - 34.467 mV
     - 44.583 mV
   * - Transistors (extracted)
     - 39.087 mV
     - 34.463 mV
     - 44.575 mV
   * - Difference, error_pct
     - 0.021%
     - 0.010%
     - 0.019%

The difference that remains is mostly the held-sample error, which the model
takes from a sample-and-hold driven from 1 kohm.

The model's noise parts at n = 10 and 10 kS/s below come from a ``make
model-records`` run made before the holds grew to 4 pF and ota_post's body
moved. doc/model_records.rst holds the rerun on the current design. The last
four rows come from the clean-clone sign-off run.

.. list-table::
   :header-rows: 1

   * - pA rms at n = 10, 10 kS/s
     - tt
     - ss_cold
     - ff_hot
   * - Window on the current noise e_M Y_M (Kim et al., equation 11), model
     - 0.019
     - 0.019
     - 0.021
   * - Sampled voltage term e_M (1 + C_in/C_F), model
     - 0.138
     - 0.129
     - 0.173
   * - Post-amplifier, model
     - 0.066
     - 0.069
     - 0.064
   * - vref, model
     - 0.031
     - 0.028
     - 0.035
   * - One held sample, model
     - 0.050
     - 0.045
     - 0.054
   * - Total, model, record
     - 0.171
     - 0.162
     - 0.203
   * - Total, model, sign-off run (noise_model_total_pa)
     - 0.169
     - 0.161
     - 0.189
   * - noise_pa without the command source's share, .noise estimate
     - 0.173
     - 0.165
     - 0.187
   * - 1 pF range, total, model, sign-off run (noise_model_1pf_total_pa)
     - 0.579
     - 0.562
     - 0.620

The sampled voltage term dominates at every corner, with 65% of the model's
noise power at tt, 64% at ss_cold and 73% at ff_hot. ota_fc's voltage noise
reaches vint as e_M (1 + C_in/C_F), and with C_S = 300 fF at the input that
factor is above 2. V_i and V_f sample it through the chain's bandwidth, so the
integration window does not average it. The window term of equation 11 is
about a tenth of the total. The model has no command source, so it is compared
with noise_pa less the command source's share in quadrature. Both now refer
through the corner's own C_F and n, and on that one basis they agree within 3%
at every corner (0.98, 0.98 and 1.01 in the clean-clone sign-off run). In the
1 pF range no term carries half of the model's noise power: the
post-amplifier, the two held samples and the sampled term each carry about a
quarter to a third (doc/model.rst). The earlier ratios of 0.95, 1.08 and
0.85 compared a model on the corner's C_F with an estimate on the nominal one.

.. image:: model_noise_rate.png

The plot, from the same record, shows both ranges and compares the channel at n = 10 with a
resistive-feedback TIA of R_F = 25 Mohm, the same amplifier noise and the same
sensor, integrated from 1 Hz to half the sample rate. The TIA's 4kT/R_F alone
is 25.7 fA/rtHz at 27 C.

.. list-table::
   :header-rows: 1

   * - pA rms, model, tt
     - 1 kS/s
     - 2 kS/s
     - 5 kS/s
     - 10 kS/s
     - 20 kS/s
   * - Channel, n = 10
     - 0.019
     - 0.037
     - 0.088
     - 0.171
     - 0.332
   * - 25 Mohm TIA
     - 0.618
     - 0.850
     - 1.315
     - 1.843
     - 2.594

At 10 kS/s the TIA gives 1.84 pA, above the specification's 1.0 pA, while the
channel gives 0.17 pA. The channel's noise grows in proportion to the sample
rate, because its voltage noise is referred to the input by C_F/dt, and the
TIA's grows with the square root of the band.

Linearity
~~~~~~~~~

.. image:: model_linearity.png

The plot shows the deviation from the least-squares line as a share of 500 pA
at n = 1, for the model swept over 101 currents and for the five frames of the
linearity bench in the sign-off run. The 101-point sweep is too long for CI,
so it is a model record (``make model-records`` of 2026-12-23). The model
reads 0.014%, 0.010% and 0.057% at tt, ss_cold and ff_hot, and the
transistors 0.011%, 0.003% and 0.037%. The model's only nonlinear term is the
held-sample error, measured with the sample-and-hold driven from a 1 kohm
source rather than from the post-amplifier, and it reads higher than the
transistors for that reason.

Layout
------

.. image:: integrator_core_layout.png

The integrator core (ota_fc, C_F with the four C_X units, the range switch,
the T-switch and the 3 pF load on vint) is drawn from the kit's generated
devices by layout/integrator_core.py, and is 194.8 by 199.2 um. The input pair
is a common-centroid array of eight units (ABBA over BAAB) with dummies. C_F
sits under the single in track amid the four C_X units, which stand on its
diagonals, so the 5 to 1 ratio is common-centroid. doc/integrator_core_layout.rst describes the
floorplan, its departures from the plan and the ports. The plot is written by
``make layout-plot``.

Verification
------------

Every row above is judged by ``signoff run`` in CI, which builds the gm/ID
tables, the routed sequencer and the core's layout from source first. The
planted faults below are patches that signoff applies to a copy of the
project, and each must fail its check.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - startup_kick_gate
     - The bias generator's start-up kick device has its gate on vss
     - bias_startup, 60 us at every corner
   * - buffer_tail_ratio
     - The S/H buffer's tail source is drawn at two reference units. The
       model's held-sample noise, which it takes from the buffer's .noise,
       rises from 0.0495 to 0.0563 pA at tt
     - buffer_pm, 53.5 deg at ff_hot
   * - cf_top_plate_via
     - C_F's top-plate via is left out of the core's layout
     - LVS of the core
   * - valid_through_cycle_2
     - valid stays high in cycle 2, when S/H i already tracks the next frame
     - sequencer_bench

The sequencer's self-checking bench, reset test and flow are described in
doc/sequencer.rst. Each block's shortest bench was also run at the crossings
of the specification's ranges and at the ends of the vcmd range, outside CI
(doc/crossings.rst), and every row held there.


Using the channel
-----------------

Drive clk with a 200 kHz clock and hold rst_n low for at least 200 us after
the supply is up. While rst_n is low, bias_gen bypasses the 12 Mohm resistor of
its vref filter, so vref follows its divider (0.65 Mohm into 22 pF) and
settles to within 0.1 mV about 164 us after the start of a 10 us ramp from zero
at ss_cold and 110 us at ff_hot. Through the filter it would take about 2 ms.
Every bias current is within 5% of its final value 9 us after the ramp starts.
Released after 200 us, the channel's first frame that valid marks (100 pA at
n = 1) reads within 0.007% of the same frame in a settled channel (powerup
bench, extracted core, clean-clone sign-off run: -0.0069% at tt, 0.0059% at
ss_cold and -0.0032% at ff_hot). Read vi and vf while
valid is high, and recover the current as (C_F/n)(V_f - V_i)/dt with
C_F = 200 fF and dt = 80 us.

Subtract a frame taken with no cell current from every later frame, at the same
gain. The two S/H buffers are different amplifiers, so the difference of their
offsets stays in V_f - V_i as a fixed current of up to 8.1 pA at n = 1 and
0.8 pA at n = 10 (mean plus 3 sigma of mismatch). The leakage into the
integration node is set by the clamp offset, not by vint, so the zero frame
removes it. With in 4 mV from vcmd it is at most 0.37 pA at ff_hot on the
extracted core (leakage bench, clean-clone sign-off run), the same as on the
schematic, and 0.62 pA with either junction polarity's saturation current
doubled.

Set gain10 before the frame in which you want the new gain. It is registered in
cycle 0 and only changes while the post-amplifier is in reset, so the frame that
starts after it is measured entirely at the new gain. Every frame starts from
a full reset of both stages, so a frame keeps no memory of the one before. In
the recovery bench a 100 pA frame at n = 1 that follows a frame at n = 10 and a
5 nA overload (a seal that breaks and rails the integrator) differs from an
undisturbed 100 pA frame by at most 0.012%.

Choose the 1 pF range (range1p = 1) for currents beyond plus or minus 500 pA,
such as a large cell or a seal test, and the 200 fF range for everything that
fits it. The 1 pF range reads five times the current for the same V_f - V_i,
so its noise, its supply rejection and the S/H offset, referred to the input,
are five times larger too (rows noise_1pf and supply_ripple_1pf in the table
of results). Recover the current with C_F = 1 pF in that range. C_X is made of
four units of C_F's own MIM drawn round it, so the ratio of the two ranges'
C_F holds to the matching of those units, while both follow the same process
tolerance. Set range1p before the frame in which you want the new range, as
for gain10. The sequencer loads it on the falling clock edge in cycle 0, so
the frame that starts after it is measured entirely in the new range, and
C_X is reset with C_F. Take a zero frame in each range, because the zero
frame's reading (the S/H offset and the reset pedestal) is a voltage that the
reader refers through each range's own C_F. The frames_1pf bench runs two
frames in the 200 fF range, five in the 1 pF range up to plus and minus 2.5
nA, and a 100 pA frame in the 200 fF range again, which reads within the
recovery_range row of the undisturbed 100 pA frame.

C_F is untrimmed. The kit's MIM tolerance puts it between 175 fF (ff_hot) and
227 fF (ss_cold), so the gain of an untrimmed channel is known to about 14%.
Calibrate it with a known current or a known charge if you need the absolute
scale. Nonlinearity, noise and leakage do not depend on that trim.

Keep vcmd within 0.65 to 0.75 V. At the fast, hot corners the folding node of
ota_fc sits highest, so the low end of vcmd with +500 pA leaves the output
cascode the least headroom (0.064% nonlinearity there, in the crossing runs).

Drive vcmd from a source with at most 20 nV/rtHz of white noise, a 1/f corner
at or below 1 kHz and an output impedance of at most 1 kohm. The sensor's bath
is not tied to vcmd, so the source's noise reaches vint as e_c (1 + C_in/C_F)
and adds to the amplifier's own, and the 2 pF of decoupling on vcmd does not
filter it inside the CDS band. A precision reference behind a low-noise buffer
meets this. With such a source the noise bench gives the figures below, and
at twice its density (40 nV/rtHz white) the channel still meets the 0.5 pA
stretch row.

.. list-table::
   :header-rows: 1

   * - Noise at n = 10 (pA rms, .noise estimate, extracted core, clean-clone sign-off run)
     - tt
     - ss_cold
     - ff_hot
   * - noise_pa, with the command source
     - 0.189
     - 0.179
     - 0.202
   * - Command source's share, noise_cmd_pa
     - 0.077
     - 0.071
     - 0.077
   * - At twice the source's density, noise_cmd2x_pa
     - 0.232
     - 0.217
     - 0.242

Supply ripple reaches V_f - V_i whenever it moves between the two holds, so
CDS passes it with the weight |2 sin(pi f dt)|, which peaks at 6.25 kHz and
stays near 2 above it for a ripple of arbitrary phase. Its main paths are the
S/H buffers' pair, whose gate-to-body capacitance puts part of vdd on the hold
node beside C_H, and the integrator core. The supply bench gives the worst
input-referred current over 10 Hz to 10 MHz for 10 mV peak on vdd at n = 10
(row supply_ripple, at most 1 pA, in the table above). A ripple at a multiple
of the 10 kHz frame rate lands at the same phase in every frame, and the zero
frame removes it. In a transient at tt with 10 mV at 6.25 kHz, phased for the
largest weight and without the zero frame (``make supply-transient``,
extracted core), the ripple moved a 25 pA frame at n = 10 by -0.53 pA, where
the .ac figure at 6.25 kHz on the same extraction is 0.48 pA.

Limits
------

- The noise figure is an estimate from .noise with the CDS transfer applied in
  numpy, not a clocked noise analysis. ngspice has no periodic noise analysis,
  and its devices are silent in transient. The integration phase has no DC
  operating point of its own, so the noise bench holds it with 10 Gohm
  resistors whose poles (80 and 160 Hz) sit where the CDS weight is below
  2e-3.
- The noise is referred to the input through the transfer from the cell
  current to vpost at 2 kHz, taken in the same run, so it follows the corner's
  C_F and n. The fixture's poles make that transfer read about 0.4% low, which
  raises the figure by as much. noise_nominal_pa is referred through
  C_F = 200 fF and n = 10 instead.
- In the 1 pF range, 10 mV of supply ripple reads as several pA at n = 10,
  over the project's own 1 pA row (supply_ripple_1pf, listed in
  signoff/pending). The held sample follows vdd through the S/H buffer's
  input pair, and the 1 pF range refers that five times larger. Supply the
  channel from a regulator whose ripple is well below 10 mV in the CDS band if
  you use that range.
- The benches carry the y gate's deep n-well junction as its zero-bias
  capacitance, not as the kit's pw2dn diode (signoff/pending).
- C_F is untrimmed, as above.
- The offset between the two S/H buffers is not removed by CDS and needs the
  zero frame.
- Only the integrator core is drawn. The bias generator, post-amplifier,
  sample-and-holds and the wiring between blocks are simulated as schematics
  with estimated wire loads. The sequencer is simulated as the kit's
  transistor netlists of the routed cells, without the routing's parasitics.
- The figures cover the corners tt, ss_cold and ff_hot of the specification and
  the crossings of its ranges. Mismatch is run at tt only, with 30 fixed-seed
  samples.
