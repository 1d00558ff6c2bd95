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

The sweep and back-off passes of the compression benches now run at an 8 ps largest step, not
the 4 ps of the runs above. On the CI decks of commit ec86516, run by hand, that took 28 to 43%
less CPU time for one sweep, and benches/compression.py gives what it moves in the figures.

ngspice now solves with KLU in place of its default Sparse 1.3, and the model bench places its
compared sweeps on the coarse passes of its own fit instead of running those passes twice. Both
leave every figure as it was. The table gives paired runs at tt on 2026-12-25, side by side on
this machine while it was loaded, so that the absolute times are high. The compression_m7 row
is `signoff sim` of commit cd11a9a without and with the KLU option, and the model row compares
cd11a9a with the option against bf4d4d1. The whole rows are the decks of a `signoff sim`
run of whole_wake at cd11a9a, cut short and run by hand with and without the option.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - compression_m7, KLU
     - 278 s (96 s coarse, 183 s sweep)
     - 203 and 207 s in two runs, the same figures to six digits
   * - model, KLU in both, the coarse passes reused
     - 1530 s
     - 1396 s, the same figures, with no second coarse pass (177 s before)
   * - first 400 ns of the whole_wake transient, KLU, by hand
     - 257 s
     - 228 s, rf_out within 1.5 uV
   * - 10 ns of the mode 7 reference, KLU, by hand
     - 8.4 to 9.1 s
     - 6.9 to 7.0 s, rf_out within 1 nV

The device evaluation is most of every run. The 18 control buffers (an inv_1 and an inv_4 for
each line) are 180 of the amplifier's transistors, and in the mode 7 reference with them replaced
by wires 10 ns took 3.1 s against 7.2 s (the same hand-run reference deck). They stay as they
are: an inv_1 in place of the inv_4 on the bank lines cut compression_m7 at tt by a quarter, but
it let bank_settle at ss_hot grow from 43.4 to 69.2 ns against its 80 ns (`signoff sim` on copies
of cd11a9a with KLU, with and without the smaller inverter). Nor does a whole bench wait for its transient before it
starts the reference. That would save whole_wake's reference (197 s at tt), whose transient stops
at the restart, but whole_high at ff_cold, run that way with `signoff sim` at commit 5d94de4, ran
past the bench's 60-minute time-out on this machine, where its transient alone took about 52
minutes.

The rows above predate the redrawn core, on which every run is slower. In the clean-clone CI
run of commit bf4d4d1 here, which was stopped after 92 minutes (Design failures, CI past its time
limit), the whole bench took 2194 s of transient and 500 s of reference at tt (2130 and 487 s at
ss_hot, 2690 and 552 s at ff_cold), compression_modes 2575 s at tt and compression_m7 324 s, with
up to 16 ngspice runs on the 8 cores.

The whole CI run of commit c3e6a1e took 44 minutes of wall time on 8 cores while sharing them.
The load-pull (`make loadpull`) ran 28 compression staircases on 4 parallel jobs in about 15
minutes of wall time on 2026-12-23, and doc/loadpull.rst gives its CPU time.
