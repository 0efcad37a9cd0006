Channel model
=============

The channel model predicts the CDS output of the channel for a cell current and
the noise that the channel adds, from parameters that block simulations measure
at one corner. It lives in ``deltacharge/model.py``. You use it where a
transistor run would take too long, as in the noise against sample rate of the
model records, and you can use its noise equations on another amplifier from the
command line.

The model bench (``model`` in ``signoff/headstage.toml``) runs the block
simulations at a corner, feeds their results to the model and compares the
model's CDS output with one transistor frame of the whole channel at 100 pA and
n = 1. The specification allows the two to differ by 2% at every corner.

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
and 0.25 pA at n = 10.

The CDS reader recovers I = (C_F/n)(V_f - V_i)/dt with the nominal C_F of
200 fF, so the current that it reports at a corner differs from the cell current
by C_F's tolerance, as it does on the transistors.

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
because it leaves out the sampled voltage, which dominates.

The shot term takes I as the larger magnitude of the two measured leakage
currents. These are net currents into in, so where two opposite junction
currents cancel, the shot noise on the die is larger than the model's.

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
   * - C_F
     - model_core
     - .ac at 10 kHz with vint driven and in held at vcmd, from the current into in
   * - Core's C_in
     - model_core
     - .ac at 10 kHz with in driven and vint held, less C_F. C_S, C_M and 5 fF
       of wire are added to it
   * - Leakage
     - model_core
     - .op of the integration phase with in at vcmd and vint 0.2 V either
       side, gmin 1e-15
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
gain of the model beside the transistors', the model's noise terms at n = 10 and
10 kS/s (noise_model_*_pa, the shot term as noise_model_shot_pa), and error_pct,
the difference of the two CDS outputs as a share of the transistors'. The row
model_agreement holds error_pct to 2%. A unit test feeds the bench a transistor
frame 3% away from the model (2.91% and 3.09%, above the row) and checks that
the bench prints that figure. A failed simulation, a missing or unreadable
output or a noise fit that misses its spectrum by more than 25% stops the bench
with an error. One corner takes about two minutes, most of it in the frame.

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

In the runs of ``make model-records`` on 2026-12-23, with parameters from the
integrator core's extraction and the other blocks' schematics, the model's CDS
output for 100 pA at n = 1 was 0.086%, 0.049% and 0.063% from the transistors'
at tt, ss_cold and ff_hot. Its noise at n = 10 and 10 kS/s was 0.171, 0.162 and
0.203 pA against the noise bench's .noise estimates of 0.179, 0.150 and
0.239 pA. At every corner the sampled voltage term carries most of the model's
noise power (64 to 73%). The model's totals are 0.95, 1.08 and 0.85 times the
estimates, but the two stand on different bases. The estimate refers its output
noise to the input with the nominal C_F and n, and the model with the corner's
own, so the ratios are not a measure of the model's error.

The records of those runs come from an earlier form of the model, which took the
window term on the sensor's Y_M alone, had no shot term and judged the model's
linearity over 101 points, and they have not been rerun. The tt parameters
of those runs are kept as a test case, and the present model gives with them a
window term of 0.033 pA (0.019 pA in the record), a shot term of 0.0024 pA for the
measured leakage of 2.8 fA, an unchanged total of 0.171 pA, and an unchanged CDS
output of 38.916 mV. ss_cold and ff_hot were not recomputed.

The vint step and the post-amplifier gain of the model match the frame's to
0.01% at every corner, and the held samples account for the rest. At tt the
model's held-sample term adds 0.068 mV to the 100 pA frame, where the frame
itself shows 0.035 mV, and that difference is the whole 0.086%. The held-sample
error is the model's only nonlinear term. Read at the linearity bench's five
currents with the tt parameters above, the model's nonlinearity is 0.0085%,
against 0.010% from the bench's five frames at tt in the same runs. e_H is
measured with the S/H driven from a 1 kohm source rather than from the
post-amplifier's output, and whether that changes its slope has not been
tested.

Records
-------

``make model-records`` runs the model bench, the noise bench and the linearity
bench at tt, ss_cold and ff_hot, then writes ``doc/model_records.rst`` with
``deltacharge.model_records``. The record holds the agreement at 100 pA, the
model's nonlinearity at the linearity bench's five currents beside the bench's
own, judged the same way (``model_linearity.csv`` holds each point, and
``model_linearity.png`` also draws the model over 101 currents for its shape),
the model's noise terms with the leakage's shot term beside the
.noise estimate with the dominant term, and the noise of the channel and of the
25 Mohm TIA from 1 to 20 kS/s (``model_noise_rate.csv`` and ``.png``). Every
figure there says which run made it.
