Channel model
=============

The channel model predicts the CDS output of the channel for a cell current and
the noise that the channel adds, in either range, from parameters that block
simulations measure at one corner. It lives in ``deltacharge/model.py``. You
use it where a transistor run would take too long, as in the noise against
sample rate of the model records, and you can use its noise equations on
another amplifier from the command line.

The model bench (``model`` in ``signoff/headstage.toml``) runs the block
simulations at a corner, feeds their results to the model and compares the
model's CDS output with one transistor frame of the whole channel at 100 pA and
n = 1. The specification allows the two to differ by 2% at every corner.

Ranges
------

The digital input range1p selects C_F. In the 200 fF range (range1p = 0) the
range capacitor C_X has both plates held at vcmd, and in the 1 pF range
(range1p = 1) the range switch joins its 800 fF across C_F, from in to vint.

.. list-table::
   :header-rows: 1

   * - range1p
     - Nominal C_F
     - Full scale at n = 1
     - Full scale at n = 10
   * - 0
     - 200 fF
     - plus or minus 500 pA
     - plus or minus 50 pA
   * - 1
     - 1 pF
     - plus or minus 2.5 nA
     - plus or minus 250 pA

In the model a range is C_F and the core's own capacitance at in, and nothing
else. The bench measures both in each range, and ``Channel.in_range(level)``
gives the channel with that range's pair, so every equation below holds in
either range as written. In the 1 pF range the core's own C_in also holds the
closed y gate and the y node's junctions, among them the y gate's p-well on its
deep n-well. A range1p other than 0 or 1 is refused.

The other parameters are measured in the 200 fF range and serve both. Three
things that change with the range are left out for that reason, and each is
small:

- By hand, ota_fc's unity-gain frequency falls by about 5% in the 1 pF range,
  because C_X in series with C_in adds about 0.2 pF to vint's 4.1 pF load. The
  integrator's closed-loop pole stays near 5 MHz, far above the
  post-amplifier's 100 kHz, so the sampled term moves by much less than 1%.
- The range gates' thermal noise reaches vint through C_X/(C_F + C_X). By hand,
  the y gate's 6 kohm at ss_cold adds under 1% to the 1 pF range's total.
- The leakage is the 200 fF range's. In the 1 pF range the y gate's junctions
  also sit on in, at the clamp offset.

CDS output
----------

In the integration phase the cell current, less what the sensor's shunt R_M
returns to the bath, and the leakage at the integration node charge C_F. The
integrator's finite open-loop gain A0 leaves a share (1 + C_in/C_F)/A0 of that
charge on C_in, the whole capacitance at in other than C_F. Between the two
holds, dt apart, vint falls by::

   dV_int = (I_cell - (vcmd + V_os - V_bath)/R_M + I_leak) dt / (C_F (1 + (1 + C_in/C_F)/A0))

where V_os is the clamp offset. The formula leaves out R_S, which the model
keeps, and which changes the result by R_S/R_M (1e-5).
I_leak is taken on the line through the leakage at vint 0.2 V either side of
vcmd, at vint's mean offset over the window.

The post-amplifier multiplies the step by its gain n, each held sample adds an
error e_H that depends on its level, and the two S/H paths may differ by an
offset V_HO (the V_f path less the V_i path), so::

   V_f - V_i = n dV_int + e_H(V_f) - e_H(V_i) + V_HO

e_H is interpolated between nine levels from 0.2 to 0.8 V. V_i is taken 5 us
after the post-amplifier's release, so its level is vref plus a sixteenth of the
output step.

V_HO is the parameter ``hold_offset`` and defaults to 0 V, because the
schematic's two buffers are identical and carry no mismatch. The model bench
does not measure it. To see what a given offset costs, refer it to the input
with ``model.offset_current`` or the command line's ``--hold-offset``: the
reader turns V_HO into (C_F/n) V_HO/dt, which is 2.5 pA per millivolt at n = 1
and 0.25 pA at n = 10 in the 200 fF range, and five times that in the 1 pF
range.

The CDS reader recovers I = (C_F/n)(V_f - V_i)/dt with the range's nominal C_F
(``Channel.nominal_c_f``), so the current that it reports at a corner differs
from the cell current by C_F's tolerance, as it does on the transistors. For
example, 1 nA at n = 1 in the 1 pF range gives 80 mV on the nominal C_F.

Noise
-----

The model gives the input-referred rms noise at n = 10 as a sum of independent
terms. Each is integrated with the CDS transfer 4 sin^2(pi f dt), where dt is
80% of the frame (80 us at 10 kS/s), and referred to the input by C_F/dt at vint
or C_F/(n dt) at vpost.

.. list-table::
   :header-rows: 1

   * - Term
     - What reaches V_f - V_i
   * - Window
     - The current e_M Y that ota_fc's noise drives into the admittance at in,
       averaged over dt, as in equation 11 of Kim et al., "Performance
       Comparison of Low Current Measurement Systems for Biomedical
       Applications" (Section II.C), over half the sample rate. Y is the
       sensor's Y_M with C_amp, the core's and the wire's capacitance, beside
       C_S
   * - Sampled
     - ota_fc's noise at vint, e_M (1 + C_in/C_F), through the integrator's
       closed-loop pole (its unity-gain frequency times C_F/(C_F + C_in)) and the
       post-amplifier's pole, sampled by V_i and V_f
   * - Post-amplifier
     - The post-amplifier's own noise at its reference input, through its
       noise gain 1 + (C1 + C_sum)/C2 and its pole
   * - vref
     - vref's noise through the same noise gain and pole
   * - Held sample
     - kT/C_H of the sampling gate and the buffer's noise through one pole,
       once in V_i and once in V_f
   * - Leakage shot
     - The one-sided density 2qI of the leakage through the window, which
       gives sqrt(qI/dt)

The sampled term is equation 11 with the whole admittance at in, C_F included,
in place of the sensor's and with the chain's bandwidth in place of half the
sample rate. Since C_in holds C_S, C_M and C_amp, the window term's capacitive
part is already inside the sampled term, and the total does not add the window
term again. Equation 11 on its own gives a few hundredths of a picoampere here,
because it leaves out the sampled voltage, which dominates in the 200 fF range.

The shot term takes I as the larger magnitude of the two measured leakage
currents. These are net currents into in, so where two opposite junction
currents cancel, the shot noise on the die is larger than the model's.

The model has no term for the command source. The noise benches drive vcmd
from a source of 20 nV/rtHz with its bath on a node of its own, so their
estimate carries that source and the model does not.

The range decides which term dominates. The sampled term goes as
C_F + C_in, while the post-amplifier, vref and held-sample terms are referred
through C_F/(n dt) and go as C_F alone. From 200 fF to 1 pF the sampled term
grows by about 2.2 and the others by 5. In the 200 fF range the sampled term
carries 63 to 68% of the noise power at the three corners. In the 1 pF range no
term carries half. The post-amplifier's is the largest at 30 to 39%, the two
held samples carry about a third together and the sampled term about a quarter
(see Results for the runs).

For the resistive-feedback TIA the model gives::

   S_I = (e_M^2 + e_R^2)/R_F^2 + e_M^2 Y_M (Y_M + 2/R_F),   e_R^2 = 4kT R_F

with Y_M from equation 1 of Kim et al. and C_amp beside C_S, as in the window
term. Because Y_M is complex, the amplifier's part is evaluated as
``e_M^2 |1 + Y_M R_F|^2 / R_F^2``, which is their equation 3 over R_F^2 and
equals equation 5 when Y_M is real. The rms figure integrates S_I
from 1 Hz to half the sample rate.

Parameters
----------

The model bench measures each parameter through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the integrator core is its extraction and the other
blocks are their schematics. Each deck is in ``benches/``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is measured
   * - C_F of each range
     - model_core
     - .ac at 10 kHz with vint driven and in held at vcmd, from the current
       into in, once with range1p at 0 and once at 1. A C_F more than 30% from
       its range's nominal stops the bench, because the range switch did not act
   * - Core's C_in of each range
     - model_core
     - .ac at 10 kHz with in driven and vint held, less C_F, in both ranges.
       C_S, C_M and 5 fF of wire are added to it
   * - Leakage
     - model_core
     - .op of the integration phase in the 200 fF range with in at vcmd and
       vint 0.2 V either side, gmin 1e-15
   * - A0, unity-gain frequency
     - model_loop
     - .ac of the core with its loop closed at DC only, through a 1 GH choke,
       and 1 pF of post-amplifier input on vint
   * - Clamp offset, vref
     - model_loop
     - .op of the same circuit, in which the core follows vcmd as in reset
   * - vref noise
     - model_loop
     - .noise at vref, fitted with white and flicker terms through one pole
   * - e_M of ota_fc
     - model_noise
     - .noise at vint in the integration phase with the sensor, divided by
       1 + C_in/C_F, fitted over 1 to 200 kHz
   * - e_H
     - model_hold
     - Transient of one S/H holding each of nine levels from a source of
       1 kohm
   * - n at n = 1
     - model_post
     - Transient of the post-amplifier and both S/H with the frame's phases
       and vint's ramp, read 0.1 us before each hold edge
   * - n, pole and noise gain at n = 10
     - model_post_ac
     - .ac from vint and from the reference input, read at 5 kHz
   * - Post-amplifier noise
     - model_post_ac
     - .noise at vpost with quiet vint and reference, divided by the noise gain
   * - Held-sample noise
     - model_post_ac
     - .noise at a held output, fitted below 100 kHz, with the pole that gives
       the whole band's power

Every deck but model_core runs in the 200 fF range. model_core carries the
y gate's p-well junction to its deep n-well as its zero-bias capacitance from y
to vcmd, at the noise fixture's area and perimeter, because the extraction has
no such device.

The sensor is Table I's whole-cell planar column of Kim et al. (R_M 1 Tohm,
C_M 5 fF, R_S 10 Mohm, C_S 300 fF), vcmd is 0.7 V and C_H is 4 pF. The bench
writes every parameter to ``model_parameters.json`` in its run folder, and
``model.read_parameters`` reads it back.

The transistor frame (model_frame) runs the whole channel with its sequencer at
a gmin of 1e-15 and with the gain bit started at n = 1, because the default
gmin and a gain change at start-up each move the frame by a few tenths of a
percent (see the design notes).

Running the bench
-----------------

Run the bench at one corner from the project's root::

   signoff sim signoff/headstage.toml model --corner tt

It prints each parameter as it is measured, the vint step and post-amplifier
gain of the model beside the transistors', and these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_mv, transistor_mv
     - CDS output for 100 pA at n = 1 in the 200 fF range (mV)
   * - c_f_ff, c_f_1pf_ff
     - Measured C_F of the 200 fF and the 1 pF range (fF)
   * - noise_model_*_pa
     - The model's noise terms and total (noise_model_total_pa) at n = 10 and
       10 kS/s in the 200 fF range (pA rms)
   * - noise_model_1pf_*_pa
     - The same in the 1 pF range (noise_model_1pf_total_pa)
   * - error_pct
     - Difference of the two CDS outputs as a share of the transistors'

Only error_pct is judged, by the row model_agreement, which holds it to 2%. A
unit test feeds the bench a transistor frame 3% away from the model (2.91% and
3.09%, above the row) and checks that the bench prints that figure. A failed
simulation, a missing or unreadable output, a model_core log without either
range's figures or a noise fit that misses its spectrum by more than 25% stops
the bench with an error. One corner takes about two minutes, most of it in the
frame.

Command line
------------

You can apply the noise equations to another amplifier by giving its thermal
and flicker coefficients, e_M^2 = C_TN + C_FN/f. Every other value has a default.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--thermal``
     - required
     - C_TN (V^2/Hz)
   * - ``--flicker``
     - required
     - C_FN (V^2)
   * - ``--exponent``
     - 1
     - Exponent of f in the flicker term
   * - ``--r-m``, ``--c-m``, ``--r-s``, ``--c-s``
     - 1 Tohm, 5 fF, 10 Mohm, 300 fF
     - Sensor
   * - ``--c-amp``
     - 0
     - Amplifier and wiring capacitance at the input, beside C_S in every
       term (F)
   * - ``--c-f``
     - 200 fF
     - Integrator feedback capacitance
   * - ``--r-f``
     - 25 Mohm
     - TIA feedback resistance
   * - ``--rate``
     - 10 kS/s
     - Sample rate, with dt at 80% of the frame
   * - ``--bandwidth``
     - 100 kHz
     - One-pole noise bandwidth of the integrator's readout
   * - ``--temperature``
     - 27 C
     - Temperature of R_F
   * - ``--hold-offset``
     - 0
     - S/H offset (V), printed as the input current that it makes at n = 1
       and n = 10

A missing, negative or unreadable value stops the command with an error. With
the op-amp coefficients that Kim et al. measured (Section II.B)::

   $ python3 -m deltacharge.model --thermal 5.494e-17 --flicker 3.097e-13
   sample rate 10000 S/s, dt 80 us, band 5000 Hz
   capacitive feedback with CDS:
     window on e_M Y_M (Kim et al., equation 11): 0.004132 pA rms
     sampled e_M (1 + C_in/C_F) through CDS:     0.02825 pA rms
   resistive feedback, R_F = 2.5e+07 ohm:
     4kT/R_F alone:                              25.75 fA/rtHz
     S_I over the band:                          1.822 pA rms

Results
-------

The figures below come from the model bench at tt, ss_cold and ff_hot on
2026-12-23, with every block as its schematic (``--schematic``). The commands
are listed in ``doc/model_records.rst``, which was written from the same runs.
The model's CDS output for 100 pA at n = 1 in the 200 fF range was 0.022%,
0.011% and 0.020% from the transistors' at tt, ss_cold and ff_hot. The vint
step of the model matches the frame's to 0.011% or better at every corner, and
the post-amplifier's gain and the held samples account for the rest.

The two ranges' capacitances from model_core in the same runs are:

.. list-table::
   :header-rows: 1

   * - Corner
     - C_F, 200 fF range (fF)
     - Core's C_in (fF)
     - C_F, 1 pF range (fF)
     - Core's C_in (fF)
   * - tt
     - 200.0
     - 185.7
     - 1000.0
     - 223.4
   * - ss_cold
     - 227.3
     - 174.8
     - 1136.3
     - 219.8
   * - ff_hot
     - 174.6
     - 207.0
     - 873.2
     - 237.4

The ratio of the two C_F is 5.000 at every corner, because the schematics carry
no mismatch. The closed y gate and the rest of y add 30 to 45 fF to the core's
C_in in the 1 pF range.

The model's noise at n = 10 and 10 kS/s is given below in pA rms. The 200 fF
range's dominant term is the sampled term and the 1 pF range's is the
post-amplifier's, each with its share of the noise power.

.. list-table::
   :header-rows: 1

   * - Corner
     - 200 fF range
     - Dominant term
     - 1 pF range
     - Dominant term
   * - tt
     - 0.165
     - sampled, 65%
     - 0.570
     - post-amplifier, 34%
   * - ss_cold
     - 0.155
     - sampled, 63%
     - 0.552
     - post-amplifier, 39%
   * - ff_hot
     - 0.184
     - sampled, 68%
     - 0.607
     - post-amplifier, 30%

These runs hold no .noise estimate beside the model. The noise bench, run on the
same design and netlists, failed its 20 mV check of the integration phase's
operating point at every corner, and noise_1pf, which shares its fixture, was
not run. The linearity bench was not run either, so ``model_linearity.csv`` and
``model_linearity.png`` are still those of the last full ``make model-records``,
made on the core's extraction before the range switch was added. At the
linearity bench's five currents they give the model's nonlinearity as 0.0058%,
0.0030% and 0.0281% against 0.0090%, 0.0027% and 0.0686% from the bench's
frames at tt, ss_cold and ff_hot.

The held-sample error is the model's only nonlinear term. e_H is measured with
the S/H driven from a 1 kohm source rather than from the post-amplifier's
output, and whether that changes its slope has not been tested. The tt
parameters of these runs are kept as the model's test case.

Records
-------

``make model-records`` runs the model bench, the noise benches of both ranges
(noise and noise_1pf) and the linearity bench at tt, ss_cold and ff_hot, then
writes ``doc/model_records.rst`` with ``deltacharge.model_records``. The record
holds the agreement at 100 pA, the model's nonlinearity at the linearity bench's
five currents beside the bench's own, judged the same way
(``model_linearity.csv`` holds each point, and ``model_linearity.png`` also
draws the model over 101 currents for its shape), the model's noise terms in
each range beside that range's .noise estimate with the dominant term, and the
noise of the channel in both ranges and of the 25 Mohm TIA from 1 to 20 kS/s
(``model_noise_rate.csv`` and ``.png``). Every figure there says which run made
it.

The linearity bench takes about 9 CPU minutes a corner (see the run-time
notes), most of the full run's time. To write the record from fewer runs, give
``--without linearity`` or ``--without noise`` to ``deltacharge.model_records``.
The record then says which benches it was written without, and
``model_linearity.csv`` and ``.png`` are left as they are.
