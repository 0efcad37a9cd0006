.. Written by python3 -m deltacharge.model_records; do not edit.

Model records
=============

These records were written on 2026-12-23 from the runs of these commands, at tt, ss_cold, ff_hot:

::

   signoff sim signoff/headstage.toml model --corner tt --schematic --out /work/runs/model/tt
   signoff sim signoff/headstage.toml model --corner ss_cold,ff_hot -j 1 --schematic --out /work/runs/model/records/model
   ln -s /work/runs/model/tt/spec/model/tt /work/runs/model/records/model/spec/model/tt
   python3 -m deltacharge.model_records /work/runs/model/records --out doc --corners tt,ss_cold,ff_hot --without linearity --without noise

The model's parameters come from block simulations of the corner, and those simulate the schematics of every block. The transistor figures come from the model bench's frame, on the same netlists.

Agreement at 100 pA
-------------------

The model bench compares the model's CDS output for 100 pA at n = 1 in the 200 fF range with one transistor frame. The specification allows 2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (%)
   * - tt
     - 39.706
     - 39.697
     - 0.022
   * - ss_cold
     - 34.940
     - 34.937
     - 0.011
   * - ff_hot
     - 45.381
     - 45.372
     - 0.020

Linearity
---------

These records were written without runs of the linearity bench, so they hold no linearity figures, and model_linearity.csv and model_linearity.png are not from these runs.

Noise terms
-----------

The model's terms are at n = 10 and 10 kS/s in pA rms. These records were written without runs of the noise benches, so no .noise estimate stands beside them. The model's window term is Kim et al.'s equation 11 on the admittance at in (the sensor's with the core's and the wire's capacitance beside C_S) over 5 kHz, and is part of the sampled term, so the model's total adds the sampled, post-amplifier, vref, two held-sample and leakage shot terms.

In the 200 fF range:

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Sampled
     - Post-amplifier
     - vref
     - One sample
     - Leakage shot
     - Model total
     - Dominant term
   * - tt
     - 0.0315
     - 0.1325
     - 0.0668
     - 0.0286
     - 0.0461
     - 0.0000
     - 0.1646
     - sampled (65%)
   * - ss_cold
     - 0.0310
     - 0.1235
     - 0.0685
     - 0.0259
     - 0.0416
     - 0.0001
     - 0.1551
     - sampled (63%)
   * - ff_hot
     - 0.0368
     - 0.1513
     - 0.0670
     - 0.0330
     - 0.0513
     - 0.0001
     - 0.1837
     - sampled (68%)

In the 1 pF range:

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Sampled
     - Post-amplifier
     - vref
     - One sample
     - Leakage shot
     - Model total
     - Dominant term
   * - tt
     - 0.0339
     - 0.2940
     - 0.3341
     - 0.1432
     - 0.2303
     - 0.0000
     - 0.5698
     - post (34%)
   * - ss_cold
     - 0.0338
     - 0.2904
     - 0.3426
     - 0.1297
     - 0.2078
     - 0.0001
     - 0.5522
     - post (39%)
   * - ff_hot
     - 0.0390
     - 0.3127
     - 0.3350
     - 0.1650
     - 0.2565
     - 0.0001
     - 0.6073
     - post (30%)

Noise against sample rate
-------------------------

The channel runs at n = 10 in each range with dt at 80% of the frame. The TIA has R_F = 25 Mohm, the same amplifier noise (ota_fc's in the integration loop) and the same sensor, over a band of half the sample rate from 1 Hz, with the core's and the wire's capacitance of the 200 fF range at its input. Figures are in pA rms (model_noise_rate.csv holds every rate).

.. list-table::
   :header-rows: 1

   * - Rate (kS/s)
     - 200 fF, tt
     - 1 pF, tt
     - TIA, tt
     - 200 fF, ss_cold
     - 1 pF, ss_cold
     - TIA, ss_cold
     - 200 fF, ff_hot
     - 1 pF, ff_hot
     - TIA, ff_hot
   * - 1
     - 0.018
     - 0.066
     - 0.622
     - 0.018
     - 0.065
     - 0.578
     - 0.020
     - 0.070
     - 0.682
   * - 2
     - 0.036
     - 0.126
     - 0.853
     - 0.034
     - 0.123
     - 0.789
     - 0.039
     - 0.135
     - 0.934
   * - 5
     - 0.085
     - 0.296
     - 1.318
     - 0.080
     - 0.288
     - 1.215
     - 0.095
     - 0.316
     - 1.441
   * - 10
     - 0.165
     - 0.570
     - 1.846
     - 0.155
     - 0.552
     - 1.699
     - 0.184
     - 0.607
     - 2.018
   * - 20
     - 0.320
     - 1.105
     - 2.597
     - 0.300
     - 1.068
     - 2.388
     - 0.357
     - 1.177
     - 2.838

.. image:: model_noise_rate.png
