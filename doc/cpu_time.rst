CPU time of the benches
=======================

Each bench was run once at the typical corner with `time signoff sim signoff/hoyden_pa.toml
BENCH --corner tt --samples 0` on 2026-12-22, all nine side by side on an 8-core machine, with
the bank codes of the load-pull table. The figure is the user time of the command, which
includes signoff's own work and the kit's model files. Every ngspice run is one thread. Runs that
share the machine are slower per core, so these figures are an upper bound for a quiet machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time
   * - whole
     - 2.37 us of the whole amplifier with its sequencer, and a 301 ns reference of modes 1 and 7
     - 21 min 0 s
   * - compression_modes
     - seven 13-step staircases of 40 cycles
     - 20 min 12 s
   * - compression_m7
     - one 13-step staircase
     - 2 min 24 s
   * - compression_m1
     - one 13-step staircase
     - 2 min 37 s
   * - stress
     - 28.7 ns past compression in each of the seven modes
     - 2 min 43 s
   * - bank_settle
     - code edges of both banks, on and off
     - 42 s
   * - steps
     - S-parameters of every intermediate state of the sequencer
     - 30 s
   * - sparams
     - S-parameters of the seven modes
     - 14 s
   * - banks
     - AC and stress runs of both banks
     - 12 s

The whole figure is the sum of the two ngspice runs (932 s and 328 s) that the bench itself
reported in the CI run of 2026-12-22, because its reference was lengthened after the timed runs.
The compression_modes figure comes from a run whose post-processing stopped, because the first
knee point of one mode was already past compression with the drive levels of that time. The
simulation itself ran to its end, and the drive levels have since been moved.

The load-pull (`make loadpull`) is a make target only. Its last run, which made the committed
table, took 1 h 31 min of wall time on 5 parallel jobs on 2026-12-22; its CPU time was not
recorded.
