.. Written by python3 -m deltacharge.model_records; do not edit.

Model records
=============

These records were written on 2026-12-23 from the runs of ``make model-records``, at tt, ss_cold, ff_hot:

::

   make model-records
   signoff sim --corner tt,ss_cold,ff_hot -j 1 --out build/model_records/model signoff/headstage.toml model
   signoff sim --corner tt,ss_cold,ff_hot -j 2 --out build/model_records/noise signoff/headstage.toml noise
   signoff sim --corner tt,ss_cold,ff_hot -j 2 --out build/model_records/linearity signoff/headstage.toml linearity

The model's parameters come from block simulations of the corner, and those simulate the integrator core's extraction and the other blocks' schematics. The transistor figures come from the model bench's frame, the noise bench (a .noise estimate) and the linearity bench, on the same netlists.

Agreement at 100 pA
-------------------

The model bench compares the model's CDS output for 100 pA at n = 1 with one transistor frame. The specification allows 2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (%)
   * - tt
     - 38.916
     - 38.883
     - 0.086
   * - ss_cold
     - 34.319
     - 34.302
     - 0.049
   * - ff_hot
     - 44.898
     - 44.870
     - 0.063

Linearity
---------

The model was swept over 101 currents from -500 to +500 pA at n = 1 and read as the CDS reader does. The deviation is taken from the least-squares line, as a share of 500 pA. The transistor column is the linearity bench's five frames (model_linearity.csv holds the sweep).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 101 points (%)
     - Transistors, 5 frames (%)
   * - tt
     - 0.0139
     - 0.0104
   * - ss_cold
     - 0.0097
     - 0.0029
   * - ff_hot
     - 0.0569
     - 0.0369

.. image:: model_linearity.png

Noise against the .noise estimate
---------------------------------

Both columns are at n = 10 and 10 kS/s in pA rms. The model's window term is Kim et al.'s equation 11 on the sensor's admittance over 5 kHz, and is part of the sampled term, so the model's total adds the sampled, post-amplifier, vref and two held-sample terms. The estimate is the noise bench's noise_pa, with its integration phase and one held sample beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Sampled
     - Post-amplifier
     - vref
     - One sample
     - Model total
     - .noise integration
     - .noise one sample
     - .noise total
     - Model / .noise
     - Dominant term
   * - tt
     - 0.0185
     - 0.1379
     - 0.0661
     - 0.0312
     - 0.0495
     - 0.1711
     - 0.1656
     - 0.0484
     - 0.1792
     - 0.95
     - sampled (65%)
   * - ss_cold
     - 0.0189
     - 0.1293
     - 0.0687
     - 0.0282
     - 0.0451
     - 0.1622
     - 0.1390
     - 0.0389
     - 0.1495
     - 1.08
     - sampled (64%)
   * - ff_hot
     - 0.0207
     - 0.1728
     - 0.0636
     - 0.0351
     - 0.0543
     - 0.2026
     - 0.2230
     - 0.0604
     - 0.2388
     - 0.85
     - sampled (73%)

Noise against sample rate
-------------------------

The channel runs at n = 10 with dt at 80% of the frame. The TIA has R_F = 25 Mohm, the same amplifier noise (ota_fc's in the integration loop) and the same sensor, over a band of half the sample rate from 1 Hz. Figures are in pA rms (model_noise_rate.csv holds every rate).

.. list-table::
   :header-rows: 1

   * - Rate (kS/s)
     - Channel, tt
     - TIA, tt
     - Channel, ss_cold
     - TIA, ss_cold
     - Channel, ff_hot
     - TIA, ff_hot
   * - 1
     - 0.019
     - 0.618
     - 0.018
     - 0.575
     - 0.022
     - 0.676
   * - 2
     - 0.037
     - 0.850
     - 0.035
     - 0.787
     - 0.043
     - 0.929
   * - 5
     - 0.088
     - 1.315
     - 0.084
     - 1.213
     - 0.104
     - 1.437
   * - 10
     - 0.171
     - 1.843
     - 0.162
     - 1.697
     - 0.203
     - 2.015
   * - 20
     - 0.332
     - 2.594
     - 0.314
     - 2.386
     - 0.396
     - 2.834

.. image:: model_noise_rate.png
