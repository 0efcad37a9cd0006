Run time
========

The clean-clone run of ``.ci/run`` on 2026-12-23 (commit d222fd9, empty HOME,
8 cores, nothing else running) took 19 min 6 s of wall time and 135 CPU
minutes (8080 s user and 57 s system time from ``/usr/bin/time``). Both
configurations ended in SIGNOFF PASS. A second clean-clone run on commit
d2f7216, with the core's lesser layout findings drawn, took 19 min 15 s and
8057 s of user time, also with SIGNOFF PASS for both. The table comes from the
first run. The channel's sign-off runs with 16 jobs,
so the long benches share the cores from the start.

The table gives the CPU minutes of each bench's ngspice processes at each
corner in that run. They were read from /proc every 2 s while the run went on,
so a process that lived under 2 s is missed and every figure can be up to 2 s
low. Benches that solve only operating points or .ac sweeps (leakage,
gate_leakage, offset and sample_offset with their 30 mismatch samples,
integrator_loop, postamp_loop, buffer_loop, startup, noise and supply) take
under 0.1 CPU minute a corner each.

.. list-table::
   :header-rows: 1

   * - Bench (CPU minutes)
     - tt
     - ss_cold
     - ff_hot
     - Transient
   * - frames
     - 6.09
     - 6.80
     - 6.09
     - three frames
   * - frames_n10
     - 8.82
     - 9.61
     - 8.74
     - five frames
   * - linearity
     - 8.93
     - 9.59
     - 8.82
     - five frames
   * - recovery
     - 8.88
     - 9.57
     - 8.89
     - five frames
   * - powerup
     - 6.59
     - 7.18
     - 6.83
     - power-up and one frame, then the same frame settled
   * - model
     - 2.05
     - 2.51
     - 2.20
     - one frame and the block decks
   * - power
     - 2.37
     -
     -
     - one frame, tt only
   * - planted faults (startup_kick_gate, buffer_tail_ratio)
     - 0.03
     - 0.03
     - 0.03
     - operating points and .ac
   * - every ngspice process of the run
     - 131.6 in all
     -
     -
     -

A whole-channel frame costs about 1.8 to 2 CPU minutes here, because every
frame bench ran beside fifteen others on 8 cores. The run's CPU time is
dominated by the five transient benches (about 120 of the 132 minutes), so a
bench that adds a frame a corner adds about 6 CPU minutes. The supply bench
checks supply rejection by .ac in seconds, and its one transient at 6.25 kHz
(``make supply-transient``) is left out of CI.
