Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. They worked concrete cases through it and reported the faults below, each with its
failing case. A second reading of the plan and the specification added two more cases (the last
two rows). The fix of each is in the circuit, logic or bench named, and the last column gives
the run that covers it and its result at the typical corner, from the schematic, in the run
of `signoff run signoff/hoyden_pa.toml` that CI made on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result at tt
   * - Mode 1 with the off units' gates grounded puts six coupling capacitors on the driver
       node, which then resonates near 0.9 GHz and loses 24 to 36 dB
     - serious
     - An off unit keeps its gate AC-coupled and only the DC end of its bias resistor moves to
       vss. The driver tank is tuned near mode 4 with a loaded Q near 3.
     - sparams gain per mode and steps gain per state: gain 9.2 dB in mode 1 to 23.6 dB in mode 7, and 8.5 to 22.9 dB in every bias-on intermediate state
   * - Off-unit bias resistors into grounded gates drain vbias_pa below threshold
     - serious
     - The top of each unit's gate bias resistor is switched between vbias_pa and vss by its
       cell enable, so no gate draws DC in any state.
     - sparams vbias_pa per mode: 0.770 V in all seven modes
   * - Off bank switches see more than 1.98 V to their body, or forward-bias a junction, at
       ff_cold past compression
     - serious
     - Each level of each switch stack sits in its own p-well over its own deep n-well, and
       gates, bodies and source/drain nodes are held at 0 V DC through large poly resistors,
       so every terminal follows the swing. The pw2dn and ps2dn diodes are in the netlist.
     - stress off_switch_v_max and junction_forward_v_max over every mode: 0.58 V (limit 1.98 V) and 0.28 V
   * - Power devices overstressed with a fixed cascode gate
     - serious
     - The cascode gate is fed through 1.4 kohm and bypassed by a finite MIM with a series
       resistor, so it follows part of the drain swing.
     - stress power_vds_max, power_vgd_max and power_vgs_max: 2.41 V, 2.44 V and 2.48 V, above 1.98 V, so still open and listed in signoff/pending
   * - The sequencer stalls at (weight 1, cap mode 7) when mode 7 is taken and mode 1 returns
       within the wait
     - serious
     - While the weight is above the target it steps down; otherwise the target's codes are
       applied if they differ, 8 clocks pass, and the weight steps up.
     - Icarus testbench (reversals, a change in each wait, mode 0 and reset mid-step, weight
       at or below cap mode on every clock): passes
   * - Mode 7 match loss near 1.4 dB and a series branch that could not reach the load
     - serious
     - The series branch is the mode 7 L-match (Lser 1.55 nH behind a 40 pF block), C1 is
       mostly fixed, and the load-pull counts the network's loss.
     - sparams match_loss per mode and compression_m7: match loss 1.07 to 1.11 dB, mode 7 compression point 15.10 dBm at 35.3% PAE
   * - Mode 1 compression short at ss_hot under the unit current of mode 7's load line
     - serious
     - Mode 1 is set by the unit's current at the driver's largest gate swing, and its
       budget counts the drain-node loss and C2's off residual.
     - compression_m1: 15.12 dBm at 28.4% PAE
   * - The whole run does not fit in 1.5 us
     - minor
     - The whole run lasts about 2.2 us with a settled window after each state.
     - whole: 2.37 us, gains 9.99, 23.45 and 9.99 dB
   * - Bias-off states of mode 0 and reset were not counted
     - minor
     - steps takes all 35 states that are not modes, the 7 bias-off states included.
     - steps mu_min: 1.043
   * - A compression point may not settle within its 40 cycles
     - minor
     - Each unit's gate bias time constant is about 2 ns, the 13 points run as one
       staircase, and a step whose supply current moves by more than 1% between cycles 21 to
       30 and 31 to 40 is an error.
     - compression benches, every step checked: every step settled
   * - The model's 0.5 dB agreement is unprotected
     - minor
     - The AM-AM curve gets an expansion term and its coarse sweep points near the knee.
     - not built yet (the model is listed in signoff/pending)
   * - CI time
     - minor
     - Staircase sweeps, one thread a run, benches side by side.
     - CPU time of each bench at tt in the CPU time record: 21 min for whole, 2.5 min for each compression bench
   * - The tool notes said cap_mim_m3_1 has no plate resistance
     - minor
     - The notes were corrected. The kit models that signoff loads (the combined library)
       have a pure capacitor for the MIM after all, so the bank Q here comes from the
       switches alone, as the bank netlists say.
     - banks q_min: 26.2
   * - The whole run judged only mode 7, so a cell order reversed between RTL and core, or a
       stale bank-code table, passed every row
     - serious
     - Every bench takes its bank codes from the RTL table (build/bank_codes.spice is made
       by running the RTL in Icarus). whole runs its own reference of modes 1 and 7, held by
       DC levels in the core's own cell order under the same -15 dBm tone, and the project
       row whole_agreement holds the largest difference to 0.5 dB.
     - whole gain_error_max_db: 0.008 dB
   * - Nothing required the banks to settle within the sequencer's 8-clock wait
     - serious
     - Gate, body and source/drain bias resistors are sized for about 22 ns on the gates, and
       the project row bank_settle holds the settling time to 80 ns at every corner.
     - bank_settle settle_ns_max: 45 ns (limit 80 ns)
