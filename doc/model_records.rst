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
     - 38.854
     - 38.846
     - 0.022
   * - ss_cold
     - 34.279
     - 34.275
     - 0.010
   * - ff_hot
     - 44.268
     - 44.251
     - 0.040

Linearity
---------

The model is read at the linearity bench's five currents (-500, -250, 0, 250 and 500 pA at n = 1) as the CDS reader reads a frame, and both columns are the bench's nonlinearity: the largest deviation from the least-squares line through the five points, as a share of 500 pA (model_linearity.csv holds each point). The plot also shows the model over 101 currents, each against its own line, for its shape only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 5 currents (%)
     - Transistors, 5 frames (%)
   * - tt
     - 0.0058
     - 0.0090
   * - ss_cold
     - 0.0030
     - 0.0027
   * - ff_hot
     - 0.0281
     - 0.0686

.. image:: model_linearity.png

Noise against the .noise estimate
---------------------------------

Both columns are at n = 10 and 10 kS/s in pA rms. The model's window term is Kim et al.'s equation 11 on the admittance at in (the sensor's with the core's and the wire's capacitance beside C_S) over 5 kHz, and is part of the sampled term, so the model's total adds the sampled, post-amplifier, vref, two held-sample and leakage shot terms. The estimate is the noise bench's noise_pa, with its integration phase and one held sample beside it.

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
     - .noise integration
     - .noise one sample
     - .noise total
     - Model / .noise
     - Dominant term
   * - tt
     - 0.0336
     - 0.1375
     - 0.0683
     - 0.0293
     - 0.0471
     - 0.0001
     - 0.1699
     - 0.1780
     - 0.0472
     - 0.1901
     - 0.89
     - sampled (66%)
   * - ss_cold
     - 0.0337
     - 0.1302
     - 0.0698
     - 0.0264
     - 0.0424
     - 0.0001
     - 0.1616
     - 0.1698
     - 0.0425
     - 0.1801
     - 0.90
     - sampled (65%)
   * - ff_hot
     - 0.0391
     - 0.1571
     - 0.0687
     - 0.0338
     - 0.0526
     - 0.0001
     - 0.1899
     - 0.1888
     - 0.0528
     - 0.2030
     - 0.94
     - sampled (68%)

Noise against sample rate
-------------------------

The channel runs at n = 10 with dt at 80% of the frame. The TIA has R_F = 25 Mohm, the same amplifier noise (ota_fc's in the integration loop) and the same sensor, over a band of half the sample rate from 1 Hz, with the core's and the wire's capacitance at its input. Figures are in pA rms (model_noise_rate.csv holds every rate).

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
     - 0.021
     - 0.676
   * - 2
     - 0.037
     - 0.849
     - 0.035
     - 0.787
     - 0.041
     - 0.929
   * - 5
     - 0.088
     - 1.315
     - 0.084
     - 1.213
     - 0.098
     - 1.437
   * - 10
     - 0.170
     - 1.843
     - 0.162
     - 1.698
     - 0.190
     - 2.015
   * - 20
     - 0.330
     - 2.595
     - 0.313
     - 2.387
     - 0.369
     - 2.835

.. image:: model_noise_rate.png
