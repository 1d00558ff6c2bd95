CPU time of the benches
=======================

CI runs every bench of the models configuration at three corners, with 8 mismatch samples of
compression_m7 and compression_m1 at tt, then the three planted faults, while the core
configuration runs beside it. The project's CI passed commit fd6ec98 in 6213 s, and its runs of
two later commits with less work, cd11a9a and d15cd2f, ran past the limit of 7200 s and printed
no report. Unless those runs met a fault that no run here has shown, the CI machine's speed
varies by half again or more from run to run, and the work has to leave room for the slow end. `make test` prints the core count and the start
and end times of the sign-off, so that the next overrun shows at least how long the sign-off ran.

The clean-clone run of commit 56908f6 here (8 cores, nothing else running) took 58.6 minutes:
1.7 minutes of set-up, build and tests, then 3192 s of spec check and 223 s of faults, with the
core configuration beside them. Its processes used 392 CPU-minutes. The command benches report
the CPU time of their own ngspice runs in their logs, and that run gave, for each corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time, tt / ss_hot / ff_cold
   * - whole_high
     - 2.77 us from mode 3 to 7 and back, and the reference of modes 3 and 7
     - 1398 / 1405 / 1496 s
   * - whole
     - 2.37 us from mode 1 to 7 and back, and the reference of modes 1 and 7
     - 1265 / 1236 / 1379 s
   * - whole_wake
     - 3.33 us from mode 7 to 0 and back, which stops at the restart after 2.23 us, and the
       reference of mode 7
     - no report, since the transient fails; 11 minutes of wall time at ss_hot and at ff_cold,
       run side by side on their own
   * - compression_modes
     - in each of the seven modes an AC point, an 11-step coarse staircase and the 13-step
       sweep, then back-off points in modes 1 and 7
     - 1259 / 1245 / 1226 s
   * - model
     - in each of the seven modes an AC point, the coarse staircase and a 7-step fine staircase
       for the fit, and the sweeps of modes 1 and 7 on the fit's own coarse passes
     - 1065 / 1126 / 1108 s
   * - compression_m7, compression_m1
     - an AC point, a coarse staircase and the 13-step sweep of one mode
     - 129 to 174 s a run, 22 runs with the mismatch samples
   * - stress
     - in each of the seven modes an 8-step coarse staircase, then 8-cycle steps up to 6.5 dB
       past the knee, with every stress probe saved
     - about 10 minutes of wall time a corner

The whole runs are nearly half of the work, and the compression staircases another two fifths.
Since that run, compression_m7 and compression_m1 place their sweep on a knee guessed from the AC
gain instead of a coarse staircase, which cut a run from 126 s to 78 s of CPU time alone
(`signoff sim` at three corners, commit 97468b9), with OCP1dB within 0.013 dB and PAE within
0.02 points. The clean-clone run of commit 510df43, with that change, still took 65.6 minutes
(spec check 3583 s, faults 260 s), and compression_modes, which did not change, took 7 to 11%
more CPU time than in the first run, so this machine's own spread from run to run is larger than
the cut. The sign-off ends with the whole runs, which start last since their rows come after the
specification's, and whole_high at ff_cold was the last to end in both runs.

A run shares the machine with up to 20 others in CI. Four, eight and sixteen copies of one deck
(30 ns of the whole bench's tt reference as `signoff sim` wrote it for the benches of commit
56908f6, run by hand with ngspice on 2026-12-25) ended side by side in the wall time of 3.6, 5.2
and 5.4 runs alone, so the machine gives about
five cores' worth of work at full load whatever the number of runs, and a run's CPU time there is
1.2 to 2 times its time alone. A bench can thus take four times as long as it does alone, and
the time-outs in signoff/hoyden_pa.toml allow for that. The spec check is bound by its work: a
simulation of the schedule, made by hand from the CPU times of the run of 56908f6, gives the same
length for 8, 16 or 24 benches at once, so `-j` is left at signoff's default.

Levers taken, each with no figure moved beyond the figures above:

- ngspice solves with KLU in place of Sparse 1.3 (compression_m7 at tt 203 s against 278 s with
  the same figures to six digits, on a loaded machine at commit cd11a9a).
- The sweeps and back-off points run at an 8 ps largest step instead of 4 ps
  (benches/compression.py gives what that moved).
- The model bench reuses its coarse passes for the compared sweeps and fits four modes at once,
  and the planted driver slip is judged at tt alone, so the faults after every other check rerun
  the model bench once, in about four minutes.
- The core configuration runs beside the models configuration.

Levers measured and not taken:

- The 18 control buffers (an inv_1 and an inv_4 for each line) are 180 of the amplifier's
  transistors and about half of every run. 10 ns of the mode 7 reference took 3.1 s with them as
  wires against 7.2 s (by hand on the deck of commit cd11a9a), and the kit's four-finger inv_4
  drawn as one device of four times the width cut the analysis of 10 ns of the reference of modes
  1 and 7 from 6.1 to 4.2 s (by hand on the deck above). An inv_1 in place of the inv_4 on the
  bank lines cut compression_m7 by a quarter but let bank_settle at ss_hot grow from 43.4 to
  69.2 ns against its 80 ns (`signoff sim` on copies of cd11a9a with KLU). The buffers stay as
  they are.
- ngspice's bypass option cut compression_m7 at tt from 172 to 159 s but moved OCP1dB by 0.023 dB
  and PAE by 0.10 points (`signoff sim` with and without it on the code of 56908f6). A reltol of
  2e-3 or 3e-3 left the Newton iterations where they were (3077 against 3050 and 3047 in 10 ns
  of the reference of modes 1 and 7, by hand on the deck above).
- A whole bench that waits for its transient before it starts the reference would spare
  whole_wake's reference, but whole_high at ff_cold, run that way with `signoff sim` at commit
  5d94de4, ran past its 60-minute time-out.
- One run of modes 1, 7, 3, 7 and 1 in place of whole and whole_high would save about a fifth of
  their transient time, but as one 4.19 us transient it would be the longest run by far, and the
  schedule simulation gave it under a minute of gain in about 50.
