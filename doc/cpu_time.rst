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
     - in each of the seven modes an AC point, an 11-step coarse staircase of 24 cycles and a
       13-step staircase of 40 cycles, then 5 back-off steps in modes 1 and 7
     - 11 min 18 s
   * - compression_m7
     - an AC point, an 11-step coarse staircase and one 13-step staircase
     - 1 min 35 s
   * - compression_m1
     - an AC point, an 11-step coarse staircase and one 13-step staircase
     - 1 min 44 s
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
The three compression figures come from later runs with the placed sweeps, with at most two
simulations at once. The ngspice runs of compression_modes took 138 s for the first passes,
480 s for the sweeps and 61 s for the back-off steps. In compression_m7 the first pass took 25 s
against 69 s for the sweep.

The load-pull (`make loadpull`) is a make target only. Its last run, which made the committed
table, took 1 h 31 min of wall time on 5 parallel jobs on 2026-12-22; its CPU time was not
recorded.
