Deltacharge headstage datasheet
===============================

Deltacharge is one channel of a planar ion-channel sensor on SKY130. It holds
the sensor electrode at a command voltage and measures the cell current with a
capacitive-feedback integrator and correlated double sampling (CDS). The
channel is built for 1.0 pA rms of input-referred noise at 10 kS/s over plus or
minus 500 pA (n = 1) and plus or minus 50 pA (n = 10).

Design
------

A folded-cascode integrator with a PMOS input pair (ota_fc) clamps the input
pin in at vcmd and integrates the cell current on C_F = 200 fF of MIM. Its
reset switch is a T-switch. Two transmission gates in series short C_F during
reset, and while they are open a third gate holds their midpoint at vcmd. The
gate next to the integration node then sees almost no voltage across it, and
the leakage of the outer gate flows into the vcmd line rather than into C_F.

An inverting switched-capacitor post-amplifier (ota_post with C1 = 1 pF and
C2 = 1 pF or 100 fF) applies the gain n of 1 or 10. Two sample-and-hold stages
(a transmission gate, C_H = 1 pF and a two-stage Miller buffer, ota_miller)
hold the output just after reset (V_i) and 80 us later (V_f). A beta
multiplier (bias_gen) supplies every bias current and vref = 0.5 V, and a
SystemVerilog sequencer, synthesised and routed on the kit's standard cells,
drives the phases from the 200 kHz clock.

The cell current is

   I_in = (C_F / n) (V_f - V_i) / dt,   with dt = 80 us.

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
    clk, rst_n, gain10 --> sequencer --> rst_int, rst_post, gain, trk_i, trk_f, valid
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
   * - vi, vf
     - analog output
     - Held samples, vref plus or minus 0.26 V, each drives 2 pF
   * - valid
     - digital output
     - High while vi and vf hold the same frame

Frame timing
------------

Each frame is 20 cycles of the 200 kHz clock (100 us). The sequencer changes its
outputs only on rising clock edges, so both hold instants come from identical
flip-flops and dt is exactly 16 clock periods.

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
     - Both stages reset, gain10 is registered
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
and valid low. The release of rst_n is synchronised and takes effect on the
second clock edge after it.

RESULTS_PLACEHOLDER

Using the channel
-----------------

Drive clk with a 200 kHz clock and hold rst_n low for at least one clock
period after the supply is up. The bias generator settles within 9 us of a
10 us supply ramp at every corner, so the first frame after that release is
good. Read vi and vf while valid is high, and recover the current as
(C_F/n)(V_f - V_i)/dt with C_F = 200 fF and dt = 80 us.

Subtract a frame taken with no cell current from every later frame, at the same
gain. The two S/H buffers are different amplifiers, so the difference of their
offsets stays in V_f - V_i as a fixed current of up to 8.1 pA at n = 1 and
0.8 pA at n = 10 (mean plus 3 sigma of mismatch). The zero frame also removes
the leakage that the integration node collects at rest.

Set gain10 before the frame in which you want the new gain. It is registered in
cycle 0 and only changes while the post-amplifier is in reset, so the frame that
starts after it is measured entirely at the new gain. The first frame after a
change and the first frame after an overload (a seal that breaks and rails the
integrator) are already within 3% of an undisturbed frame, because every frame
starts from a full reset of both stages.

C_F is untrimmed. The kit's MIM tolerance puts it between 175 fF (ff_hot) and
227 fF (ss_cold), so the gain of an untrimmed channel is known to about 14%.
Calibrate it with a known current or a known charge if you need the absolute
scale. Nonlinearity, noise and leakage do not depend on that trim.

Keep vcmd within 0.65 to 0.75 V. At the fast, hot corners the folding node of
ota_fc sits highest, so the low end of vcmd with +500 pA leaves the output
cascode the least headroom (0.064% nonlinearity there, in the crossing runs).

Limits
------

- The noise figure is an estimate from .noise with the CDS transfer applied in
  numpy, not a clocked noise analysis. ngspice has no periodic noise analysis,
  and its devices are silent in transient. The integration phase has no DC
  operating point of its own, so the noise bench holds it with 10 Gohm
  resistors whose poles (80 and 160 Hz) sit where the CDS weight is below
  2e-3.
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
