Run time
========

The clean-clone run of ``.ci/run`` on 2026-12-23 (commit 7d88ebf, empty HOME,
8 cores, nothing else running) took 31 min 51 s of wall time and 197 CPU
minutes (11728 s user and 72 s system time from ``/usr/bin/time``). The core's
configuration ended in SIGNOFF PASS and the channel's in SIGNOFF OPEN, with
supply_ripple_1pf the only failing row, as signoff/pending lists it. The
channel's sign-off runs with 16 jobs, so the long benches share the cores from
the start, and its spec group took 1784 s.

The table gives the CPU minutes of each bench's ngspice processes at each
corner in that run. They were read from /proc every 2 s while the run went on,
so a process that lived under 2 s is missed and every figure can be up to 2 s
low. Benches that solve only operating points or .ac sweeps (leakage, offset
and sample_offset with their 30 mismatch samples, integrator_loop,
postamp_loop, buffer_loop, startup, noise, noise_1pf, supply, supply_1pf and
the core's core_loop) take under 0.12 CPU minute a corner each. Every bench
that holds the integrator core simulates its extraction, and the other blocks
are schematics.

.. list-table::
   :header-rows: 1

   * - Bench (CPU minutes)
     - tt
     - ss_cold
     - ff_hot
     - Transient
   * - frames
     - 6.45
     - 7.30
     - 6.61
     - three frames
   * - frames_n10
     - 10.45
     - 11.12
     - 10.48
     - five frames
   * - linearity
     - 10.35
     - 11.35
     - 10.52
     - five frames
   * - recovery
     - 10.65
     - 11.24
     - 10.68
     - five frames
   * - frames_1pf
     - 12.98
     - 12.93
     - 12.35
     - eight frames
   * - powerup
     - 7.24
     - 8.14
     - 7.94
     - power-up and one frame, then the same frame settled
   * - model
     - 2.79
     - 3.21
     - 2.75
     - one frame and the block decks
   * - power
     - 2.82
     -
     -
     - one frame, tt only
   * - planted faults (startup_kick_gate, buffer_tail_ratio)
     - 0.02
     - 0.02
     - 0.02
     - operating points and .ac
   * - every ngspice process of the run
     - 192.0 in all
     -
     -
     -

A whole-channel frame costs about 1.6 to 2.2 CPU minutes here, because the
frame benches ran fourteen at a time on 8 cores. The transient benches carry
about 190 of the 192 minutes. frames_1pf, the longest bench with eight frames
a corner, added 38 CPU minutes, and the five-frame benches each cost about
2 CPU minutes a corner more than in the previous clean-clone run (19 min 6 s
and 135 CPU minutes), which ran them beside fewer others. The wall time is set
by frames_1pf: by the times of their logs, its three corners ended about 8
minutes after the last five-frame bench. The
budget is 250 CPU minutes for the whole of CI and eight frames a bench at a
corner. The supply bench checks supply rejection by .ac in seconds, and its
one transient at 6.25 kHz (``make supply-transient``) is left out of CI.

The clean-clone run on 2026-12-24 (commit f96b770, which changes only
documents after the run above) took 41 min 38 s of wall time and 255 CPU
minutes (15223 s user and 90 s system time from ``/usr/bin/time``), over the
250 CPU-minute budget, with the same verdicts and figures; its spec group took
2320 s. Wall time and CPU time both grew by about 30 %, although no bench,
deck or circuit changed between the two runs and the run was the only work on
the machine; the steal time in /proc/stat after the run was 10 s in all.
A second clean-clone run the same day (commit 821a0a2, documents only again)
took 44 min 7 s and 267 CPU minutes (15924 s user and 86 s system time), and
its spec group 2479 s. Sampled from /proc as above, its ngspice processes took
261 CPU minutes, and each transient bench took 27 to 50 % more at each corner
than the table gives (frames 9.67, 10.17 and 9.76; frames_1pf 17.38, 17.36
and 16.78; frames_n10 14.10, 14.77 and 14.12; powerup 9.99, 10.88 and 10.12 at
tt, ss_cold and ff_hot). The CPU figures in the table therefore hold for the
machine's speed on 2026-12-23 only, and at the speed of the two later runs the
whole of CI exceeds the 250 CPU-minute budget by 2 to 7 %.
