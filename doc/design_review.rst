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
     - sequencer_bench, the testbench around the model (reversals, a change in each wait,
       mode 0 and reset mid-step, one-clock glitches, random sequences from fixed seeds, weight
       at or below cap mode on every clock): 0 failures (clean-clone CI run of commit c3e6a1e)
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
     - model bench: ocp1db_error_m7_db and ocp1db_error_m1_db at most 0.21 dB over the three
       corners (clean-clone CI run of commit c3e6a1e)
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

Review after the first build
----------------------------

The first build was read as a designer reads it, through its netlists, its CI run and the
per-cycle envelope of its whole run. The results column gives each case's figure in the
clean-clone CI run of commit 0e17452 (2026-12-23), at the corner named, with the drawn core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - The modes share one load near 26 to 30 ohm, so mode 1 compresses at mode 7's power
     - serious
     - The banks were recentred for the drawn drain (11 to 27.5 ohm at tt), and the load-pull
       runs AC over the 64 codes, then compression sweeps near each mode's target, keeping the
       compression points rising.
     - compression_modes: rise, spread and back-off PAE at every corner (clean-clone CI run of
       commit c3e6a1e); the back-off PAE ratio, 0.69 to 1.25 against 1.5, is open in
       signoff/pending
   * - Off cells conduct in class C from about -5 dBm of drive
     - serious
     - A source switch under each unit blocks an off cell's current, and every gate keeps its
       bias so the driver's load does not change.
     - stress off_share_pct at 5 dB past compression: 1.3e-4 % at worst (ss_hot)
   * - The bias follows supply and resistor, so the gain spans 13.6 dB over the corners
     - serious
     - A beta-multiplier reference with no resistor (a triode nfet sets its current), fed
       into a replica at the units' density that drives vbias_pa directly.
     - sparams iq_m7: 11.02, 10.07 and 12.50 mA at tt, ss_hot and ff_cold; gain_m7 19.06 to 28.08 dB; bias_startup met
       (clean-clone CI run of commit c3e6a1e); idle current within 8.55 to 14.25 mA at every crossing (doc/crossings.rst)
   * - Weight steps that swap cells drop the output 41 to 55 dB
     - serious
     - The gate bias is never switched, and each unit's source switch crossfades with the
       others. Its gate falls at a limited current and rises through a slow RC, lifted at the
       enable edge and bypassed once past about 0.8 V, so the incoming cell takes over while
       the outgoing one fades.
     - whole step_dip_db 0.90 dB and step_settle_db 0.035 dB at worst (ss_hot, clean-clone CI
       run of commit c3e6a1e)
   * - Power devices overstressed at compression
     - serious
     - The cascode's body is tied to its source in an isolated p-well.
     - stress power_v_max: 1.83, 1.75 and 1.95 V at tt, ss_hot and ff_cold (clean-clone CI run of commit c3e6a1e)
   * - Thin stability margin at ff_cold
     - minor
     - The minimum sat at 10 GHz, where mu equals 1/\|S22\| of a nearly lossless output network
       and \|S12\| is under 1e-4. bank_c2 now reaches rf_out through 0.12 nH with 22 ohm across
       it, and the minimum moved to mode 1 near 7 GHz.
     - sparams and steps mu_min: 1.063 at worst (ss_hot, clean-clone CI run of commit 821c9db)
   * - Mode 1's gain lies about 12 dB under mode 7's
     - serious
     - The gain is budgeted from mode 1, and the driver was widened to 360 um.
     - sparams gain_m1: 9.54 dB at ss_hot (limit 6, clean-clone CI run of commit c3e6a1e)
   * - Cell swaps dip even with a stiff bias node
     - serious
     - Covered by the switch drive above.
     - whole step_dip_db, as above
   * - Off bank junctions forward-biased at high output
     - minor
     - bank_c2's stack widens 1.5 times a level again.
     - stress junction_forward_v_max: 0.36, 0.28 and 0.39 V at tt, ss_hot and ff_cold (clean-clone CI run of commit c3e6a1e)
   * - The driver may not give the gate swing at ss_hot
     - serious
     - The driver is 360 um, and compression is checked at every corner.
     - compression_m1 at ss_hot: 4.36 dBm at 6.6% PAE (limits 2 dBm and 4%) (clean-clone CI run of commit c3e6a1e)

Review of the built departures from the plan
--------------------------------------------

The source switch, the body-tied cascode, the shaped bias, the tapered banks and the wider
driver depart from the plan, so the specification, the plan and these changes were given to one
reviewer who had no part in them. The reviewer worked cases in a scratch copy with the power
stage from its schematic, and added the slow-and-cold corner. Its findings and what became of
them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - The body-tied cascode was not drawn, so the power stage failed LVS
     - serious
     - Each unit's cascode is drawn in its own p-well over one shared deep n-well.
     - signoff run signoff/hoyden_pa_core.toml: LVS matched
   * - The bias does not start at ss and -40 C, and its feeds run out of headroom there
     - serious
     - The kick device pulls pg to vss instead of into ng, so the pfets feed ng until the sense
       device lets go. A release of the start-up on the reference current had been tried first
       and did not start the cell either.
     - bias_startup: start ratio 1 at every corner and crossing (doc/crossings.rst)
   * - Power devices exceed 1.98 V at compression at ff_cold, and no row held it
     - serious
     - The row power_stress was added.
     - stress power_v_max: 1.95 V at ff_cold (clean-clone CI run of commit c3e6a1e), after the replica lost its divider
   * - A cell swap briefly conducts more than the applied codes allow, with an overshoot of about
       3.6 dB for 11 ns at tt and 2.25 V on the cascode for 10 ns at ff_cold at mode 4's
       compression drive
     - serious
     - The switch drive crossfades in transconductance (doc/failures.rst, Overshoot at a cell
       swap), and the row step_overshoot holds the whole run's largest rise above the higher
       settled level of any step at 0.5 dB.
     - whole step_overshoot_db: 0.03 dB at tt, 0.18 dB at ss_hot and 0.24 dB at ff_cold
       (single runs of signoff sim whole on the drawn core)
   * - Bank junctions forward-biased past 0.4 V, and no row held it
     - minor
     - The row junction_forward was added, and the stack tapered.
     - stress junction_forward_v_max: 0.39 V at ff_cold (clean-clone CI run of commit c3e6a1e)
   * - The driver's cascode reaches 1.98 V at compression at ff_cold in mode 1
     - minor
     - Not mended yet; the stress bench does not probe the driver.
     - reviewer's probe only
   * - The mu margin is under 1.05 at ff_cold
     - minor
     - bank_c2 reaches rf_out through 0.12 nH with 22 ohm across it, which damps the output
       above about 5 GHz.
     - sparams and steps: mu at least 1.063 at every corner (clean-clone CI run of commit 821c9db)

The reviewer found no fault in the off cells (zero switch current at compression and 5 dB past
it at tt and ff_cold, at most 1.33 V on an off switch), in the idle current against the replica
at the three CI corners, in the bias settling there, or in the banks' wells.

Review of the drawn core
------------------------

The drawn core was reviewed against the kit's current limits, with Magic's R+C extraction, and
with stress, back-off and mode-change runs on copies of the project. One reviewer then read the
revised plan for the wiring and the mode changes against the sign-off tool's source and the
kit's LEF (the last five rows).

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - The wiring cannot carry the currents: one via cut a level, 0.5 um met2 unit trunks and a
       0.8 um met3 vss line, up to 30 times the kit's limits at 90 C
     - serious
     - Via arrays on every level, met3 and met4 plates over the devices, 12 um vss and drain
       buses strapped in met4 with a pin over every unit, one bit pin a bank cell.
     - doc/wiring.rst, written by the layout script from its own geometry, which stops on any
       path over its limit: the worst path is the power gate's met2 trunk at 0.79 of its limit, and a unit's drain path runs at 0.25 of its cuts' limit
   * - The capacitance-only extraction hides about 25 ohm a unit, and stage_gm falls from 132 to
       28.4 mS with R+C
     - serious
     - The wiring above, and stage_gm simulated with signoff's R+C extraction (parasitics = "rc"
       with no extracted = key). The banks' R+C decks run about 20 minutes a corner, so their rows
       keep the capacitance-only netlist and make rc records them with R+C.
     - stage_gm with R+C: 107.7 mS at tt and 81.0 mS at ss_hot against 90 (127.6 and 93.8 mS with capacitance only), open as a 'tool:' row; bank_q_c2 with R+C 17.1 at ss_hot against 20, open (doc/wiring.rst, make rc and a core run with R+C on every cell, by hand)
   * - Mode 7 stays within 1.98 V for only 0.47 dB past compression at ff_cold, and the stress
       bench reads only the last half of each step, no driver device, no source switch and no
       gate to body
     - serious
     - The stress bench ramps the carrier and reads every cycle, probes the driver, the source
       switches and gate to body in on and off units, and finds mode 7's safe drive in 0.25 dB
       steps. The cascode bypass is 14 um instead of 15 um, which moves part of the drain peak
       from the cascode to the common-source device at ff_cold.
     - stress at every corner in the clean-clone CI run of bf8becb: the largest voltage at each mode's compression point is 1.91 V at tt, 1.83 V at ss_hot and 2.003 V at ff_cold (mode 7's cascode), so power_stress stays open at ff_cold
   * - A 2:1 antenna mismatch overstresses the stage at compression
     - serious
     - Not mended; the swing limiter of the envelope detector is the fix. The stress into 25 and
       100 ohm at every corner is in the datasheet.
     - make stress-mismatch, doc/stress.rst at commit 25cf73c: into 25 ohm the power stage reaches 2.25 V at mode 7's compression point at tt and 2.46 V at ff_cold, and into 100 ohm a bank junction goes 0.45 V forward at ff_cold; stated in the datasheet, not mended
   * - The low modes buy little at back-off
     - minor
     - Mode 1 is current-limited at the highest load the network reaches. backoff_pae keeps its
       three attempts as out_of_reach, and the datasheet gives the best PAE over the modes.
     - compression_modes in the clean-clone CI run of bf8becb: backoff_pae 0.69, 0.21 and 1.16 at tt, ss_hot and ff_cold, open as out of reach; the best mode gives 1.15, 1.22, 1.28 and 1.38 times mode 7's PAE at 3, 6, 10 and 15 dB under its compression point at tt (datasheet, Back-off)
   * - Records older than the circuits they describe
     - minor
     - The README, the datasheet, the loads and the crossings were made again from named runs.
     - doc/crossings.rst made again at commit bf8becb, and doc/loads_*.rst and doc/loadpull.rst, each naming its commit on the same circuits; README and datasheet tables from a named clean-clone run
   * - The planted circuit fault that moves a figure of the model was not built
     - minor
     - The model bench prints the model's own compression points and small-signal gains of modes
       1 and 7, held by four rows, and tests/faults/driver_width.patch draws the driver's gain
       device with half its fingers.
     - on a copy with the slip, single runs of signoff sim model gave the model 4.17, 2.09 and 10.10 dB of gain in mode 1 at tt, ss_hot and ff_cold against 6 dB, so model_gain_m1 fails; the [[fault]] entry reruns the model at tt, where the row model_gain_m1_tt holds it
   * - Code moves with several units on dip the output 0.6 to 1.6 dB
     - serious
     - Each bank's seven cells take registered thermometer lines from the sequencer, so a move only
       adds or only removes cells in each bank.
     - whole_high (modes 3 to 7 and back) in the clean-clone CI run of bf8becb: dip 0.72, 0.91 and 0.52 dB, overshoot 0.10, 0.45 and 0.29 dB at tt, ss_hot and ff_cold, all met; steps mu_min 1.064 at tt, 1.058 at ss_hot and 1.072 at ff_cold. whole (1 to 7 and back) dips 1.02 dB at ss_hot at a cell swap, which is open
   * - The restart after mode 0 stops the simulation
     - serious
     - Not mended. The run stops at the sequencer's bias_en event with the step cut to 1e-23 s,
       and six changes of the run's options and bridges did not carry it past (doc/failures.rst,
       Restart after mode 0).
     - whole_wake at every corner: no figure, its four rows stay open
   * - A bench's clean-up hides the error that ended it
     - minor
     - stop() polls and waits through Popen.
     - tests/test_spice_run.py runs a failing deck beside a finished one and expects its own error: passes
   * - parasitics = "rc" does nothing while extracted = is set
     - serious
     - power_stage has extracted = "" and parasitics = "rc" in the core configuration, and the
       netlist that its row simulates holds 31,762 resistors.
     - stage_gm on signoff's R+C extraction, as above
   * - 50 cuts a level is too few below via2
     - serious
     - A unit's drain path has 312 mcon, 558 via1 and 162 via2 cuts, and its vss path 546 mcon,
       918 via1, 264 via2 and 264 via3 cuts.
     - doc/wiring.rst, as above
   * - The resistance budgets left out the shared rails
     - serious
     - The vss and drain buses are tapped at every unit and strapped in met4.
     - doc/wiring.rst, as above
   * - Break-before-make does not cure a binary code move
     - serious
     - Thermometer code, as above.
     - steps and whole_high, as above
   * - A 3 dB overdrive margin is a gate without its part
     - serious
     - overdrive_margin_m7 is a stretch row, printed and gating nothing, until the swing limiter.
     - overdrive_margin_m7 in the clean-clone CI run of bf8becb: 1.23 dB at tt, 5.78 dB at ss_hot and -0.56 dB at ff_cold
   * - A bond-wired supply without decoupling, or the schematic stage and banks, break the figures
     - serious
     - Datasheet and README: 500 pF at vdd, and figures need the extracted cells
     - hand runs at fd6ec98, in the datasheet
