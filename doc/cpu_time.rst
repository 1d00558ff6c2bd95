CPU time of the benches
=======================

The command benches report the CPU time of their own ngspice runs in their logs. The figures
below are those reports at the typical corner from the clean-clone CI run of commit c3e6a1e on
2026-12-23, with the drawn core simulated from its extraction. That run shared the machine with
`make crossings` for most of its length, which lengthens wall time but not the CPU time of a
run. The decks without such a report were timed once by hand with `time signoff sim
signoff/hoyden_pa.toml BENCH --corner tt --samples 0` while the design was closed, and those
runs were not kept. Every ngspice run is one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time at tt
   * - compression_modes
     - in each of the seven modes an AC point, an 11-step coarse staircase and the 13-step sweep,
       then back-off points in modes 1 and 7
     - 28 min 42 s (374 s coarse, 1205 s sweep, 143 s back-off)
   * - whole
     - 2.37 us of the whole amplifier with its sequencer, and a 301 ns reference of modes 1 and 7
     - 18 min 30 s (783 s transient, 327 s reference)
   * - whole_high
     - 2.77 us from mode 3 to 7 and back, and the reference of modes 3 and 7
     - 23 min 4 s (1076 s transient, 308 s reference), single run
   * - whole_wake
     - 3.33 us from mode 7 to 0 and back, and the reference of mode 7
     - no figure, the transient stops at the restart (see Design failures)
   * - model
     - in each of the seven modes an AC point, the coarse staircase and a 7-step fine staircase
       for the fit, then the sweeps of compression_m7 and compression_m1; the model in Icarus
       takes under a second
     - 14 min 34 s (437 s for the fit, 437 s for the compared sweeps)
   * - compression_m7, compression_m1
     - an AC point, the coarse staircase and the 13-step sweep of one mode
     - 3 min 48 s and 3 min 33 s
   * - stress
     - in each of the seven modes an 8-step coarse staircase, then 8-cycle steps (0.25 dB in
       mode 7, 0.5 dB in the others) from 3 dB under its guess of the knee to 6.5 dB over it, with
       every stress probe saved
     - 5 min 0 s of analysis (signoff sim at commit 7529a4d; 300 s at ss_hot and 321 s at
       ff_cold)
   * - sparams, steps, banks, bias_startup, bank_settle
     - AC runs of the modes and states, the banks, and the bias ramps
     - under a minute each (by hand)
   * - sequencer_flow
     - the OpenROAD flow of the sequencer on two threads
     - about 1 min 22 s (73.5 s user and 8.9 s system in one run of signoff sim sequencer_flow outside CI)

The rows marked as single runs come from `signoff sim` at tt on branch wt-steps, with the
thermometer-coded banks. There the whole bench itself took 20 min 39 s (877 s transient, 362 s
reference).

The whole CI run of commit c3e6a1e took 44 minutes of wall time on 8 cores while sharing them.
The load-pull (`make loadpull`) ran 28 compression staircases on 4 parallel jobs in about 15
minutes of wall time on 2026-12-23, and doc/loadpull.rst gives its CPU time.
