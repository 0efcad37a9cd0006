Crossings of the specification's ranges
=======================================

The channel is signed off at three corners (tt, ss_cold and ff_hot), where the
slow transistors meet the low supply, the cold end and the high passives, and
the fast ones the opposite. The specification's ranges also allow the other
combinations. Each block's shortest bench is run at six of these crossings, and
the whole channel's linearity at the ends of the command-voltage range. These
runs live outside CI in their own configuration, ``crossings/crossings.toml``,
whose rows carry the specification's limits, so that ``signoff sim`` judges
each figure. The table below copies its verdicts.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - vcmd
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -20 C
     - high
     - 0.7 V
   * - ss_hot_low_supply
     - ss
     - 1.62 V
     - 85 C
     - high
     - 0.7 V
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - 0.7 V
   * - ff_cold_high_supply
     - ff
     - 1.98 V
     - -20 C
     - low
     - 0.7 V
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -20 C
     - low
     - 0.7 V
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
     - 0.7 V
   * - r6
     - ss
     - 1.62 V
     - -20 C
     - low
     - 0.65 V
   * - ff_hot_vcmd_low
     - ff
     - 1.98 V
     - 85 C
     - low
     - 0.65 V
   * - ff_low_supply_vcmd_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - 0.65 V
   * - ss_cold_vcmd_high
     - ss
     - 1.62 V
     - -20 C
     - high
     - 0.75 V

The corner r6 is case R6 of the design review, where the smallest C_F and the
slow output stage meet the low end of vcmd. Every bench that sets vcmd takes it
from the parameter vcmd_dc (0.7 V unless a corner sets it).

Running the crossings
---------------------

Run every bench of the table, two simulations at a time, and write the table::

    make crossings

Each run is ``signoff sim crossings/crossings.toml BENCH --corner CORNER``, with
its log, deck and figures under ``build/crossings/BENCH/CORNER/``. The table is
written to ``doc/crossings_table.rst`` by ``python3 -m deltacharge.crossings``,
which reads each run's ``spec/values.csv`` and ``spec/table.md``. A bench that
fails stays in the table as "bench failed", and the command then exits with an
error.

Besides the blocks' benches, ``benches/ota_gain.sp`` gives the integrator
amplifier's open-loop gain at 0.1 Hz with its output held at vcmd - 0.26 V and
vcmd + 0.26 V, the ends of the vint swing for +500 pA and -500 pA at n = 1 with
the smallest C_F. The specification gives no limit for it.

Linearity runs at ff_hot_low_supply, which has the smallest C_F and the lowest
amplifier gain at the ends of vint of the six crossings (60.8 dB), at r6 and at
the three ends of the vcmd range. The linearity bench drives -500, -250, 0,
250 and 500 pA, so each run covers both signs of full scale.

Results
-------

The figures come from the run ``make crossings CROSSING_JOBS=6`` that finished
on 2026-12-23. Every bench that holds the integrator core (integrator_loop,
startup, offset, leakage, noise and linearity) simulates its extraction, and
the other blocks are simulated as schematics. signoff tags such a run
"schematic", because not every block in it is extracted. postamp_loop and
buffer_loop hold no part of the core, and ota_gain simulates ota_fc's
schematic alone. The noise figure is the .noise estimate with the CDS transfer
applied. clamp_offset is the offset without mismatch at the crossing, held to
the limit that the specification puts on the mean plus or minus 3 sigma.

.. include:: crossings_table.rst

Every row is met at every crossing, so no block is broken there and no crossing
joins the channel's configuration. The smallest margins are these:

- Nonlinearity is 0.077% at ff_hot_low_supply (vcmd 0.7 V), and 0.045% and
  0.064% at ff_hot_vcmd_low and ff_low_supply_vcmd_low, against the
  specification's 0.3%. The amplifier's gain at vint = 0.39 V falls to
  45.4 dB and 47.7 dB in those two cases, because the folding node sits
  highest at the fast, hot corners and leaves the output cascode little
  headroom. The low end of vcmd at the fast corners is therefore the nearest
  any case comes to a limit, and the NMOS cascode bias was left as it is.
- At r6 the nonlinearity is 0.0053%, with 70.7 dB of gain at vint = 0.39 V, so
  the low end of vcmd holds at the slow, cold corner with the smallest C_F.
- At ss_cold_vcmd_high (vint up to 1.01 V) the nonlinearity is 0.0031% with
  74.2 dB of gain.
- The integrator's phase margin is lowest at ff_hot_low_supply, 59.9 degrees
  against the specification's 55, and the buffer's 61.7 degrees there.
- Noise is highest at ff_hot_low_supply, 0.231 pA against the specification's
  1.0 pA and the stretch row's 0.5 pA.
- Leakage is 1.03 to 1.05 pA at every hot crossing, against 10 pA.
