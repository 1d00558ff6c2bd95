CPU time of the benches
=======================

The command benches report the CPU time of their own ngspice runs in their logs. The figures
below are those reports at the typical corner from the clean-clone CI run of commit 0e17452 on
2026-12-23, with the drawn core simulated from its merged extraction. The decks without such a
report were timed once by hand with `time signoff sim signoff/hoyden_pa.toml BENCH --corner tt
--samples 0` while the design was closed, and those runs were not kept. Every ngspice run is one
thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time at tt
   * - compression_modes
     - in each of the seven modes an AC point, an 11-step coarse staircase and the 13-step sweep,
       then back-off points in modes 1 and 7
     - 18 min 50 s (226 s coarse, 819 s sweep, 85 s back-off; CI run)
   * - whole
     - 2.37 us of the whole amplifier with its sequencer, and a 301 ns reference of modes 1 and 7
     - 11 min 47 s (521 s transient, 186 s reference; CI run)
   * - stress
     - in each of the seven modes an 11-step coarse staircase, then 40 cycles at the compression
       point and 40 cycles 5 dB past it with every stress probe saved
     - about 4 min (by hand, power stage from its schematic)
   * - compression_m7, compression_m1
     - an AC point, the coarse staircase and the 13-step sweep of one mode
     - 2 min 23 s and 2 min 21 s (CI run)
   * - model
     - in each of the seven modes an AC point, the coarse staircase and a 7-step fine staircase
       for the fit, then the sweeps of compression_m7 and compression_m1; the model in Icarus
       takes under a second
     - 10 min 19 s (345 s for the fit, 274 s for the compared sweeps; from its own log under
       `signoff sim` at tt, commit dc0a18a), and 10 min 33 s at ss_hot and 10 min 59 s at ff_cold
   * - sparams, steps, banks, bias_startup, bank_settle
     - AC runs of the modes and states, the banks, and the bias ramps
     - under a minute each (by hand)

The whole CI run took less than 23 minutes of wall time on 8 cores, of which the models
configuration's rows took 21 minutes. The load-pull (`make loadpull`) ran 28 compression
staircases on 4 parallel jobs in about 15 minutes of wall time on 2026-12-23, and
doc/loadpull.rst gives its CPU time.
