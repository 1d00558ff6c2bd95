Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix now in
the design. Unless an entry says otherwise, its figures come from the single-bench run
that showed the failure (`signoff sim signoff/hoyden_pa.toml BENCH --corner tt`), made while
the first cut was built and not kept.

Power stage and bias
--------------------

Replica bias far too strong
   The first replica (two 3 um fingers) set vbias_pa to 0.96 V and 6.8 mA in each unit. Narrow
   fingers of nfet_01v8 carry about a fifth of the current density of the unit's 5 um fingers at
   the same gate voltage, so the ratio was wrong. The replica is now made of the unit's own 5 um
   fingers.

Cascode gate too low
   With vcas at 1.31 V the cascode needed about 1.1 V of gate drive at the peak current, which
   left the common-source device in triode (its drain at 0.1 V). Gain compressed from 10 dBm of
   output and the mode 7 compression point was below 10 dBm. vcas is now about 1.65 V.

First knee step unsettled
   The compression benches rejected the first knee step, whose supply current moved by 1.5%
   between cycles 21 to 30 and 31 to 40. The gate bias path had 1.6 kohm plus a 2 um switch into
   a soft vbias_pa node, and the cascode gates had 5 kohm. The unit's gate resistor is now
   0.9 kohm behind a 10 um switch, vbias_pa and vcas carry 10 pF each, and the cascode gate
   resistor is 1.4 kohm.

Driver tank above the band
   With Ldrv at 2.0 nH the driver load resonated at 3.1 GHz, so the gain at 2.44 GHz was 6 dB
   below its peak. Ldrv is now 3.2 nH, which centres the tank near mode 4.

Mode 7 compression point short of margin
   At 120 um a unit, the stack reached its knee early and the mode 7 compression point was
   13.6 dBm at typical (with fixed capacitors of 3 pF and 2 pF in place of the banks), too close
   to the limit for the slow corner. The units are now 160 um, which gave 16.7 dBm in the same
   run.

Capacitor banks
---------------

False current in the well diodes
   The kit's well diodes take a series resistance of 900e-12 divided by the area, about
   1e-12 ohm for an area in um2. Its rounding error gave tens of microamps of false current and,
   at ff_cold, a false operating point. The area term is set near zero and the perimeter term
   is scaled to give the same capacitance near 1.8 V of reverse bias.

Off-state loss in the body resistance
   One wide switch a level had a low Q when off, because the model gives every instance one
   fixed body resistance, which a layout tapped along each finger does not have. Each level is
   now four devices in parallel.

P-well junction forward biased
   With the three devices of a stack in one p-well, the upper devices' sources swung below
   their body and the well junction conducted near the top of the swing. Each level now sits in
   its own p-well over its own deep n-well, with its body tied to its source through a resistor.

Charge injection held the bank off its value
   After a code edge, charge from the switching gates pulled the inner nodes of the stack away
   from 0 V, and with the first bias resistors the impedance took longer than the sequencer's
   8-clock wait to come back within 1%. The drain-source resistors are now 8 kohm pF, the body
   resistors 5 kohm pF and the gate time constant 22 ns, which settles within 69 ns at ss_hot.

Settling read between samples
   The first settling measure read the impedance only at the simulator's own time points, which
   were sparse after the edge and hid a late excursion. It now reads a resampled waveform over
   every cycle after the edge.

Sequencer and its tools
-----------------------

Unknown-value check in Icarus
   Icarus 13's $isunknown returned 1 for fully known values, so the testbench's X check failed
   on every clock. The testbench now tests the reduction XOR of the outputs against 1'bx.

vlnggen library name
   vlnggen named the library after the first argument ending in .v and ignored the .sv wrapper,
   so the library came out as a hidden file. The wrapper is linked in under a .v name.

ngspice exit code after vlnggen
   ngspice exits 0 even when vlnggen fails. The make rule checks that the library exists and
   prints the log when it does not.

Reset edge at time zero
   With rst_n low from the start there is no falling edge, so the first reset only took effect
   at the first clock edge. The benches start rst_n high and pull it low.

Unknown codes passed as a skipped wait
   The first form of the skipped code move tested ``{c1, c2} != bank_codes(target)``. An
   unknown entry in the table makes that test unknown, which Icarus takes as false, so the
   weight stepped up on the old codes and scripts/bank_codes.py wrote mode 4 with mode 1's
   codes instead of failing (test_bank_codes_fail in tests/test_sequencer.py). The sequencer
   now tests for equal codes first, so unknown codes take the code move and show on the outputs.

Unused cap_mode
   Once the sequencer compared codes, cap_mode was no longer read, and Verilator's -Wall
   stopped the d_cosim build on UNUSEDSIGNAL. The register stays for the benches, with the
   warning switched off around its declaration.

vvp crash on an automatic seed
   vvp in Icarus 13 ended with a segmentation fault before the first time step when $random
   updated a seed declared inside an automatic task. The testbench keeps the seed at module
   level.

Measurement
-----------

Window at the end of the data
   A window ending exactly at the last cycle of a waveform was rejected as truncated, because the
   window is half open. The coverage limit is the last sample plus 1.5 steps.

Interpolation loss of linearize
   linearize loses about 4e-4 of a 100 MHz tone's amplitude at a 0.1 ns step. It scales the
   source and the output alike, so gains are unaffected, and the test of the reader allows it.

Load-pull scan unsettled
   In modes 1 to 3 the scan tone had not settled after 30 cycles, because the supply current
   still moved by more than 1% over the last 20, so those modes had no code. The scan now runs
   50 cycles and reads the last 20.

Whole run against an AC reference
   The whole run first compared its gains with an AC analysis of the same core. At -15 dBm of
   drive neither mode 1 nor mode 7 is small signal at every corner, so the difference was
   0.55 dB at tt, 3.2 dB at ss_hot and 3.7 dB at ff_cold (whole at each corner) with nothing wrong. The reference is
   now a short transient of the same tone with the controls held by DC levels.

Whole run past its time limit
   With four separate switch devices in each level of every bank cell, the whole run at tt did
   not finish within its 40 minutes. The banks held 168 of the core's 317 transistors and about
   half of its simulation time (standalone ngspice decks of mode 7 at tt, 20 ns with and without
   the banks). Each level is now one instance with m=4 and mult=4, which gave the same gain to
   eight digits in a 30 ns deck of the same kind, and the run steps at 10 ps instead of 4 ps.
   An 8 ps step made ngspice stop with a timestep too small at the sequencer's first output
   edge, at 65 ns, whatever the banks, while 5, 6, 7 and 10 ps ran through it (the whole
   transient deck, stopped at 90 ns). The 10 ps step reads the gain of mode 7 about 0.14 dB low
   in the 30 ns deck, and the reference uses the same step.

Reference window unsettled at ss_hot
   The reference's window first started 100 ns after its operating point. At ss_hot its mode 7
   gain still moved by 0.044 dB between the two halves of the window, above the 0.02 dB that the
   bench allows. The window now starts 250 ns in, as the run's own windows do.

Drive sweeps placed for the old codes
   With the load-pull codes, the compression points of modes 3 to 5 moved, and the first knee
   point of one mode was already 1.4 dB compressed at tt. The first knee point of each mode is
   now about 6 dB under the input compression point that the load-pull found.

Tests that took distinct codes for granted
   With the load-pull table, modes 1 and 3 to 5 share one code and modes 2, 6 and 7 another. The
   sequencer testbench expected a visible code move after a wake into mode 6, and the d_cosim
   check expected reset to move an output. Both now allow the shared case, where the sequencer
   makes no code move and steps the weight at once.

Stress read after the carrier's start
   The stress deck started its carrier at full level and read only the last 20 of 40 cycles at
   each mode's compression point and 5 dB past it, so the first cycles went unread (2.08 V in
   mode 7 at ff_cold, in the design review of the drawn core). It also probed no driver device, no source switch and no gate to body, and
   its largest safe input was a straight line between two points 5 dB apart. The drive is now a
   staircase whose envelope ramps over 3 cycles at its start and at every step, every sample of
   every step is read, and the safe input is the step before the first one past 1.98 V, in
   0.25 dB steps in mode 7 and 0.5 dB in the others.

Stress knee read from the swing's peaks
   The stress deck placed each mode's knee from the peak-to-peak swing of rf_out, and at ff_cold
   the harmonics lifted the peaks enough to put mode 1's knee 1.5 dB later than the fundamental's
   (the fine staircase then started past it and the post refused the run). The guess for mode 7
   came 0.5 dB early there. The coarse pass now only places the fine staircase, 3 dB under and
   6.5 dB over its guess, and the post reads the knee from the fundamental of each fine step
   against 32 cycles of reference. Two 8-cycle reference steps differed by 0.11 dB at ff_cold,
   which moves a soft knee.

Bias state of a run's first operating point
   A stress run of mode 7 alone found its operating point with vbias_pa at 0.743 V and vcas at
   1.598 V at tt, and its small-signal gain was 1.9 dB under that of the full run, where mode 1
   comes first, ngspice steps gmin, and every mode starts from 0.757 V and 1.625 V. The full
   run's mode 7 agrees with sparams (21.4 dB). The trials of the cascode bypass below ran one mode
   alone, so they are compared only with each other. The cause is not found, and a bench that
   begins with mode 7 may start from the lower state.

Corners, off cells and the drawn core
-------------------------------------

The entries below were met while the corners were closed and the core was drawn. Their figures
come from single runs of the bench named (`signoff sim signoff/hoyden_pa.toml BENCH --corner
C`, or one compression staircase of the same deck), made then and not kept, unless an entry
names another run.

Off cells conducted in class C
   With only the DC end of an off unit's gate resistor moved to vss, its gate still swung with
   the drive, and from about -5 dBm of drive mode 1 ran as a seven-unit class-C stage. Each
   unit now has a 400 um source switch, and every gate keeps its bias in every mode, so the
   driver's load does not change. In the stress bench the off cells carry about 1e-5 % of the
   stage's current at 5 dB past compression (tt).

Both cells starved at a swap
   The first switch drive was one 5 kohm resistor from the cell enable, the same both ways. At
   a swap both switch gates crossed near 0.65 V together, neither switch could carry its
   cell's current, and the output fell 22 dB at weight 3 to 4 (a 300 ns swap deck at tt). The
   switch was then made to turn on through a PMOS pull-up in about 1 ns and off through
   7 kohm, so that the incoming cell conducted before the outgoing one faded, which overshot
   instead (see Overshoot at a cell swap).

Enable net loaded by the switch capacitors
   A diode-connected device from the enable net to each switch gate was tried first for the
   fast turn-on. It put four 1.7 pF gate nodes on the inv_4 output of the weight-4 cell, whose
   edge then took tens of nanoseconds, and the swap still dipped 9 dB. Each unit now has its
   own small inverter ahead of the pull-up.

Overshoot at a cell swap
   With the fast turn-on above, the incoming switch conducted within about 1 ns while the
   outgoing one faded over about 15 ns, so both cells carried current for about 11 ns. The
   output rose 3.0 to 3.2 dB above the higher of the two settled levels at the swaps between
   weight 1 and 2, 3.5 to 3.8 dB between 3 and 4 and 0.8 to 0.9 dB between 5 and 6, at every
   corner, and at ff_cold at mode 4's compression drive the cascode saw 2.25 V for about 10 ns.
   Unless another run is named, the figures of this entry come from a 790 ns transient of the
   amplifier with mode 7's codes and the cell enables held by sources, stepping the weight 1,
   2, 1, 3, 4, 3, 5, 6 and 5 every 80 ns at -15 dBm, and read from the per-cycle envelope as
   the whole run reads it. Each is the worst step, given as overshoot and dip at tt, ss_hot and
   ff_cold. The figures before the change and those of the first two attempts come from the
   schematic power stage ahead of the new bias and input match, and those of the third from the
   drawn core.

   What makes the handover hard is where the switch sits. A unit's transconductance follows
   its switch gate steeply and high up: half of it with the gate near 0.78 V at every corner,
   and 90% only near 1 V. An edge that is slow both ways crosses the two gates low, where
   neither cell conducts (the 22 dB dip above), and a fast turn-on overlaps.

   The first attempt turned the gate off at a limited current (a 0.42 to 0.5 um nfet from the
   gate to vss, about 0.1 V/ns) and on through a pull-up into a poly resistor of about 10 kohm,
   with the sizes searched at the three corners on a deck of the gate networks alone. No size
   held at every corner. A slow rise starved the swap (0.02, 0.03 and 0.02 dB of overshoot but
   2.17, 1.61 and 2.43 dB of dip), and a faster one overlapped again (0.72, 0.86 and 0.92 dB
   over with 1.48, 1.16 and 1.56 dB of dip, or 1.46, 0.73 and 1.25 dB over with a small pull-up
   and almost no resistor).

   The second attempt kept that rise and let an inverter on the gate close a 5.7 um pfet from
   the pull-up's output to the gate once the gate passed about 0.8 V, so the incoming cell
   lingers below its threshold and then comes in fast. It gave 0.01, 0.46 and 0.01 dB over with
   0.90, 0.95 and 1.08 dB of dip at 8.3 kohm, and 0.29, 1.04 and 0.66 dB over with 0.81, 0.85 and
   0.76 dB of dip at 7.8 kohm. The incoming gate spent most of the fade climbing from 0 V to its
   threshold, so the bypass closed early or late against the outgoing cell depending on the
   corner.

   The third attempt is in the design. A 0.2 pF MIM from the pull-up's output to the gate lifts
   the incoming gate by about 0.25 V at the enable edge, so it starts near its threshold while
   the outgoing cell loses only its first 10% between vdd and 1 V. The resistor is 9.2 kohm,
   the pull-down 0.48 um and the bypass 7 um, and the pull-up is 15 um so that it limits
   neither path. The swap transient gives 0.04, 0.16 and 0.27 dB over with 0.75, 0.89 and 0.59
   dB of dip. The whole run (`signoff sim signoff/hoyden_pa.toml whole --corner C --samples 0`,
   drawn core) gives step_overshoot_db 0.03, 0.18 and 0.24 dB and step_dip_db 0.78, 0.91 and
   0.68 dB, with step_settle_db at most 0.033 dB, and a row now holds the overshoot at 0.5 dB.
   At ff_cold with mode 4's codes at its compression drive (-9.9 dBm), weight 3 to 4 and back
   peaks the cascodes' Vds at 1.92 V, against 1.89 V settled at weight 4. The largest dip was
   0.63 to 0.69 dB before. The swaps now set it at tt and ss_hot, where it leaves 0.09 dB of
   margin at weight 3 to 4, and a code change still sets it at ff_cold. There the envelope
   falls for about 2 ns as the incoming gates pass 0.6 V, 7 ns after the edge and before the
   bypass closes, which is where a further trial would start.

Mode 1 limited by the cascode
   With a 160 um cascode and vcas near 1.62 V, the single unit of mode 1 saturated near
   5 dBm of output. At the current peak the cascode's gate drive was the limit, while the
   drain stayed above 1 V. The cascode is now 240 um, which gave 7.9 dBm at tt. Mode 1 is still
   set by its current, not by its load, which is why its compression point lies about 10 dB
   under mode 7's.

Gain droop at ff_cold
   With an idle current held within a few percent over the corners, the mode 7 gain at
   ff_cold fell about 2.3 dB from small signal before the knee, so the 1 dB point read near
   6 dBm. Cutting the idle current to 75% made it flat (15.6 dBm), while tt at 75% expanded
   1.9 dB and lost gain. The replica now runs at about three times the units' current density
   with a divider below it, so the idle current falls to about 0.77 of tt at ff_cold and holds
   at ss_hot. Two earlier trials that moved the reference toward weak inversion made ff_cold
   rise instead (+25% and +47%), because the low resistor corner at ff_cold outweighs the
   temperature term.

Idle current raised by the cascode divider
   With vcas at 0.9 of vdd, the units' common-source drains sat at 0.95 V at ff_cold against
   0.74 V on the replica, and the idle current rose 27% over tt. vcas now comes from a
   cascode-on-CS replica stack, so the units' drains sit at the replica's own voltage.

Slow first start of the bias
   The first reference fed 62 copies of a small pfet, about 4.5 pF on its gate node, and the
   kick device took 150 ns to pull it down (403 ns to settle at ss_hot). The reference now runs
   at 62.5 uA a branch with 25/0.5 pfets and settles within 260 ns.

Start-up locked at ss and -40 C
   The kick device first pulled current from pg into ng. At ss, 1.62 V and -40 C (make
   crossings) that held pg at ng, where ng settled at 0.57 V, under the sense device's
   threshold, so the kick never let go and the reference locked at 37 uA with vbias_pa at
   63 mV. The kick now pulls pg to vss, so the pfets feed ng until the sense device wins;
   bias_startup starts at every corner and crossing (ss_cold settles in 203 ns, single runs
   of signoff sim at each corner).

Cascode over 1.98 V at compression
   The cascode's drain to source reached 2.01 V at mode 7's compression point at tt, because
   its body effect kept its source low while the drain peaked. A smaller bypass (0.2 pF) or a
   0.15 pF MIM from drain to cascode gate cut the stress but cost 1.6 dB of compression point
   at tt and made ff_cold droop. The cascode's body is now tied to its source in an isolated
   p-well, which gave 1.82 V at tt on the extracted core with no loss of output. At ff_cold
   the drain peaks near 3.5 V at compression, and the cascode still sees 2.09 V (clean-clone
   CI run of commit 0e17452), because vcas stays near 1.55 V there while vdd is 1.98 V. This
   is the third attempt, and the row stays open.

No room for overdrive
   Mode 7 stayed within 1.98 V for only 0.24 dB past its compression point at ff_cold and 2.26 dB
   at tt (stress at each corner with the ramped staircase and two reference steps, before this
   change, made while the bench was written and not kept). At ff_cold the cascode takes the drain
   peak (1.96 V of Vds at the knee, against at most 1.27 V across the common-source device), while
   at tt the common-source device's Vdg limits (1.98 V near 2.3 dB past the knee, cascode at 1.85
   V), because more drive is needed there and the gate swings lower. Trials of the bypass in
   single-mode runs of mode 7 gave, at the same drive:

   .. list-table::
      :header-rows: 1

      * - Bypass
        - tt, CS Vdg / cascode Vds at 0.2 dBm (V)
        - ff_cold, CS Vdg / cascode Vds at -10.1 dBm (V)
        - Small-signal gain change (dB)
      * - 0.35 pF (13 um)
        - 2.00 / 1.76
        - 1.33 / 1.87
        - -0.3
      * - 0.46 pF (15 um)
        - 1.98 / 1.86
        - 1.30 / 1.98
        - 0
      * - 0.58 pF (17 um)
        - 1.96 / 1.93
        - 1.28 / 2.06
        - +0.2

   A smaller plate relieves ff_cold at little cost to tt, and a larger one only moves stress
   onto the cascode. The layout script lands the plate's bottom contact only from 14 um up
   (13 and 13.5 um left stab open, which the extraction check refused), so 14 um (0.40 pF) was
   tried in full. The stress at commit 7529a4d gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Margin of mode 7, before / after (dB)
        - Cascode Vds at mode 7's knee (V)
        - Power stage 5 dB past, every mode (V)
      * - tt
        - 2.26 / 2.02
        - 1.82 / 1.78
        - 2.23 / 2.22
      * - ss_hot
        - 5.33 or more / 6.33 or more
        - 1.55 / 1.52
        - 2.11 / 2.10
      * - ff_cold
        - 0.24 / 1.53
        - 1.96 / 1.91
        - 2.14 / 2.09

   At ss_hot no step of the staircase reached 1.98 V, and the later staircase reaches 1 dB
   further. The RF rows hold with the smaller plate (compression_m7, compression_m1, sparams and
   steps at the three corners, run on the same sources): mode 7's small-signal gain is 21.30,
   18.93 and 27.94 dB at tt, ss_hot and ff_cold, and the least mu is 1.063 at ss_hot.
   Mode 7 compresses at 17.13, 15.03 and 15.95 dBm with 29.1, 23.5 and 26.1% PAE, and mode 1 at
   6.56, 4.16 and 6.30 dBm with 8.6, 6.4 and 9.0% PAE.
   The drawn core then failed its DRC. Beside a 14 um plate the layout script leaves a
   met3 strip under 0.3 um wide in every unit (m3.1, ``signoff run signoff/hoyden_pa_core.toml
   --only drc,lvs``), while the 15 um plate passes, so the bypass went back to 15 um at first.
   The stab landing under the plate now reaches well into it, which leaves no sliver, and the
   redrawn core passes DRC and LVS with 14 um, so the bypass is 14 um. That takes ff_cold from
   0.24 to about 1.5 dB of margin by the single runs above.
   Even then one coupling ratio cannot serve both corners, because the drain peak sets ff_cold
   and the gate's swing sets tt. The swing limiter is the fix, and overdrive_margin_m7 stays a
   printed stretch row until then.

Source switch gate at the supply
   Once the stress bench probed the source switches, power_stress read 1.986 V at ff_cold
   (stress at commit 7529a4d, and the same with the 15 um bypass before it). The on switch's gate is driven to vdd, which is 1.98 V there,
   and the switch's drain couples 3 to 9 mV of ripple onto it, rising with the drive. The
   common-source devices and cascodes peak at 1.96 V at the knee. Less drive does not cure it,
   so the safe input leaves out a device that is already past 1.98 V with the carrier at
   -35 dBm. A gate held under vdd needs another switch drive, and the row is open.

Back-off efficiency of mode 1
   Mode 1 is limited by its one unit's current and compresses near 6.5 dBm at tt, close to
   10 dB under mode 7's compression point (17.1 dBm). At 7.1 dBm out mode 1 runs just past its
   own compression point with 8.3% PAE, against 8.6% for mode 7, so the ratio is 0.96 (0.83 at
   ss_hot, 1.08 at ff_cold, clean-clone CI run of commit 0e17452). The first build gave 0.93 with shared loads
   and conducting off cells, and the schematic power stage with separate loads gave 1.13
   (compression_modes at tt). More back-off efficiency needs a mode 1 that reaches its load's
   voltage limit, so a larger unit current, or less fixed current in the driver and bias.

Bank junction forward at mode 6
   With equal widths at every level of bank_c2's stacks, chosen for a lower off residual, the
   top device's body went 0.44 V forward in mode 6, 5 dB past compression. Raising or lowering
   the body resistor did not help (0.46 to 0.60 V in the banks bench). The stack widens 1.5 times
   a level again, from 1050 um per pF at the bottom, which gives 0.36 V at tt but still 0.42 V
   at ff_cold (stress in the clean-clone CI run of commit 0e17452, with 1000 um per pF), so
   the junction row stays open.

Tap contacts of the tapered bank
   At 1000 um per pF the top level of bank_c2 has 45 fingers, and Magic found 146 p-tap
   contacts overlapped by less than 0.12 um (licon.7) in the ring of that p-well. 960 and
   1050 um per pF both pass. The bank uses 1050.

Loads moved by the drawn drain
   Extraction added about 0.9 pF at the drain, so even c1 = 0 left every code capacitive and the
   usable loads spanned only 11 to 16 ohm at tt (make loads). bank_c1's fixed part is now 0.62 pF
   with 0.3 pF cells, which reaches 11 to 27.5 ohm.

Well diodes that Magic does not extract
   LVS reported 21 pw2dn diodes in the schematic and none in the layout. Magic extracts the well
   junctions as linear capacitance only, so the diodes are out of the bank netlists and the
   extracted netlist carries that capacitance. The bank p-wells share one deep n-well fed from
   vdd.

Extracted banks too slow to simulate
   Magic's extraction gives one device a finger, about 2,600 in each bank, and sparams took
   8 minutes instead of 7 seconds. layout/extract.py merges fingers that share all four
   terminals into one kit instance with m and mult, adding up their real junction areas (Magic's
   own merge keeps the first finger's areas). sparams now takes 25 s.

Stress probes lost in the extracted cells
   The stress deck saved the schematic's dotted names, which do not exist once a cell is
   simulated from its extraction. The layout labels the inner nets with their schematic names,
   and the probe list joins the path below a drawn cell with underscores.

Coarse pass misplaced at ff_cold
   The compression benches' first coarse pass put its reference step at a fixed offset under a
   tt guess, which was already compressed at ff_cold. The knee is now guessed from an AC gain
   point, with the reference 40 dB under the guess.

Unsettled steps at ss_hot
   With the first bias, mode 7's supply current still climbed 0.5% every 4 cycles through each
   step at ss_hot (41.79 mA, then 42.33 mA), and the benches rightly refused the sweep. The new
   bias settles the steps.

Thin stability margin at 10 GHz
   mu met 1 everywhere, but only just (1.006 at tt, 1.005 at ss_hot and 1.007 at ff_cold in
   sparams, and 1.005 in steps at ss_hot, mode 1 at 10 GHz). Up there \|S12\| is under 1e-4, so mu is about 1/\|S22\|, and
   bank_c2 makes rf_out a nearly lossless capacitance of a few ohms. A series RC from rf_out to
   ground, worked out from the S-parameters of those runs, barely helps behind that
   capacitance, because its conductance turns into series resistance scaled by the square of
   the bank's impedance. Mode 7 would have needed about a fifth of the load's conductance at
   2.44 GHz to reach 1.05. The bank now reaches the pin through a 0.12 nH line with six high-po
   resistors across it (22 ohm). They add about 2.5 ohm in series with the port at 10 GHz and
   0.33 ohm at 2.44 GHz, where they carry only the load current. The match loss rose 0.01 to
   0.04 dB, and mode 7's compression point went from 17.11 to 17.08 dBm at tt. mu is now 1.070
   at tt, 1.063 at ss_hot and 1.078 at ff_cold in sparams (1.069, 1.063 and 1.076 in steps),
   with its minimum in mode 1 near 7 GHz.

Input match of the driver
   s11 read -3.9 dB at tt, -3.8 dB at ss_hot and -3.9 dB at ff_cold. The driver's termination
   was meant to be near 60 ohm, but the kit's end resistance makes it about 130 ohm, and with
   the gate and the 4 pF block the input was 49 - j80 ohm at 2.44 GHz (tt). A 5.3 nH inductor in
   series ahead of the driver tunes out the reactance, and its own loss brings the real part to
   about 57 ohm. s11 is now -23.0 dB at tt, -18.7 dB at ss_hot and -22.7 dB at ff_cold. The gain
   rose about 1.5 dB at every corner, because the input no longer reflects 40% of the drive,
   and mu did not move. Mode 7's compression point fell another 0.11 dB at tt (16.97 dBm).
   The inductor was first placed in the driver cell, but the sign-off tool scales every l= of
   a cell netlist to microns, which turned 5.3n into 0.0053 and left the input open. It now
   sits in hoyden_pa beside the tank inductor.

Idle current that followed the resistor corner
   At the crossings of doc/crossings.rst, where one locked corner's process and temperature
   meet the other's passives, the idle current of mode 7 followed the resistor corner. It was
   25.8 mA at ff_hot, 23.1 mA at ss_rc_low, 4.8 mA at ff_rc_high and 2.3 mA at ss_cold against
   12.1 mA at tt, mode 7 compressed at 7.6 dBm at ff_hot and 9.1 dBm at ss_rc_low, and mode 1's
   gain was 5.96 dB at ff_rc_high (single runs of signoff sim sparams and compression_m7 at each
   corner and crossing, before the change). The reference current went about as 1/R^1.4 with
   its high-po source resistor, and the replica with its divider doubled each change of that
   current again. At ss_hot and ff_cold the temperature term and the resistor corner offset
   each other, so the locked corners never showed it.

   DC sweeps of the bias and the extracted stage over the seven corners came first. A reference
   in weak inversion, with a low-density replica shifted up by a reference current through
   high-po, made the shift itself free of the resistor corner, but the replica still followed
   the reference current and the sweep gave 14.8 mA at ff_cold and 6.7 mA at ss_cold. A wider
   replica under a smaller divider with the old reference gave 12.3 mA at ff_cold but still
   18.8 mA at ff_hot and 5.2 mA at ss_cold. Two compression_m7 runs at ff_cold with the old
   divider lengthened then showed that mode 7 stays flat to its knee up to about 11.5 mA
   (0.14 dB of expansion at 11.2 mA, 0.56 dB of droop at 13.4 mA), so ff_cold does not need
   the 0.77 of tt that the divider was set for.

   The reference now has no resistor. Its source resistor is the triode nfet xmr, whose gate a
   diode holds near 0.93 V, so the current follows the nfets' own beta, and a cascode on xref2
   keeps the supply out of it. The replica runs at 1.75 times the units' density under a 5.5%
   divider. Single runs of signoff sim sparams give 11.5 mA at tt, 11.4 mA at ss_hot, 11.5 mA
   at ff_cold, 8.7 mA at ss_cold, 13.2 mA at ff_hot, 10.5 mA at ss_rc_low and 12.4 mA at
   ff_rc_high. Mode 7 at ff_cold stays flat to the knee (17.1 dBm), and it compresses at
   15.2 dBm at ss_rc_low. The bias settles within 224 ns and draws at most 1.28 mA at every
   corner and crossing (bias_startup). Three crossing figures stay just short of their rows,
   all at the low supply: at ff_hot mode 7 still droops 0.4 dB before its knee and compresses
   at 12.9 dBm, mode 1 compresses at 1.98 dBm, and mode 1's gain at ss_rc_low is 5.95 dB.

Idle current that rose with temperature
   At ff_hot (ff, 1.62 V, 85 C, passives low) mode 7 compressed at 12.73 dBm and mode 1 at
   1.85 dBm, under their rows of 13 and 2 dBm (doc/crossings.rst). A run of
   ``signoff sim signoff/crossings.toml compression_m7 --corner ff_hot --samples 0`` at commit
   ce33037 gave 12.73 dBm again. A transient of the amplifier at fixed drive levels showed where
   the gain went. By 7 dBm out the power stage's own voltage gain (drain over unit gate) had
   fallen 0.93 dB while the driver expanded 0.4 dB. At ss_hot the same drive left the stage flat
   (+0.13 dB) and the driver 1.2 dB up. The stage idled at 13.2 mA at ff_hot, far enough into
   strong inversion that its transconductance compresses well before the knee.

   Operating points of the amplifier at ff and 1.62 V gave 10.2 mA of idle current at -40 C,
   11.5 mA at 27 C and 13.2 mA at 85 C, while the feed current of the replica moved only from
   0.77 to 0.81 mA. The rise came from the divider. It took a nearly fixed 41 to 47 mV off a
   replica at 1.75 times the units' density, and a fixed cut of the gate voltage removes less
   current as the thermal voltage grows, so the units gained about 30% from -40 to 85 C at ss
   and ff alike (8.65 mA at ss_cold, 11.37 mA at ss_hot). The hot corners could not simply be
   lowered, because ss_cold already sat 0.1 mA above the iq_m7 row.

   Four runs of compression_m7 at ff_hot on private copies of the design told the levers apart.
   A 4.5 um top resistor in the divider instead of 3 um, which took the stage to 11.6 mA and the
   driver from 4.43 to 3.85 mA, gave 13.64 dBm. The stage alone at 11.6 mA gave 13.41 dBm and
   the driver alone at 3.85 mA gave 13.16 dBm. vcas held at 1.57 V by a source, against 1.48 V
   from the replica, gave 13.14 dBm although the idle current rose to 14.2 mA. The cascode's
   headroom at the low supply counts too, but the idle current is the larger lever.

   The divider is gone. The feed's whole 0.8 mA goes into an 85 um replica (17 fingers of 5 um)
   that drives vbias_pa directly, so the bias path holds no resistor at all and the units'
   current no longer rises with temperature through the cut. A 90 um replica (the netlist of commit 350036a)
   was tried as well. It took ff_cold to 11.9 mA and its mode 7 point to 16.61 dBm, but mode 1's
   gain at ss_rc_low fell to 6.30 dB against its row of 6 dB (sparams), so the design went back
   to 85 um. The figures below come from single runs of
   ``signoff sim CONFIG BENCH --corner CORNER --samples 0``, with signoff/hoyden_pa.toml for tt,
   ss_hot and ff_cold and signoff/crossings.toml for the crossings. The compression runs were
   made at commit e22fc35, except those at ss_cold and ff_rc_high, and every other run at commit
   e59bc1b, which holds the same netlists.
   The figures in parentheses are those before the change. They come from doc/crossings.rst at
   the crossings, from the README's table for mode 7 and mode 1 at tt and ss_hot, and from runs
   at commit ce33037 for the rest.

   .. list-table::
      :header-rows: 1

      * - Corner
        - iq_m7 (mA)
        - gain_m1 (dB)
        - ocp1db_m7 (dBm)
        - ocp1db_m1 (dBm)
      * - tt
        - 11.02 (11.45)
        - 11.29 (11.78)
        - 17.29 (17.17)
        - 6.81 (6.65)
      * - ss_hot
        - 10.07 (11.37)
        - 9.54 (11.17)
        - 15.18 (14.86)
        - 4.36 (3.84)
      * - ff_cold
        - 12.50 (11.47)
        - 17.05 (16.06)
        - 16.19 (16.86)
        - 6.57 (7.24)
      * - ff_hot
        - 11.74 (13.23)
        - 7.97 (9.39)
        - 13.59 (12.73)
        - 2.81 (1.85)
      * - ss_rc_low
        - 10.07 (10.46)
        - 7.01 (7.53)
        - 15.26 (15.15)
        - 4.04 (3.91)
      * - ss_cold
        - 9.44 (8.65)
        - 12.38 (11.27)
        - 16.74 (16.86)
        - 6.49 (6.71)
      * - ff_rc_high
        - 12.50 (12.41)
        - 19.65 (19.57)
        - 17.20 (17.19)
        - 7.31 (7.33)

   Every other row of sparams (gain_m7, mu_modes, s11) and of the compression benches (pae_m7,
   pae_m1, pdc_m7) stays met at these corners. bias_startup meets its rows at all seven corners,
   with a start ratio of at least 0.999992, settling within 173 ns and at most 1.28 mA. Some
   ground is given elsewhere. ff_cold now idles at 12.5 mA, because the supply still moves the
   units' drain voltage and ff_cold runs at 1.98 V, so mode 7 there no longer stays flat to its
   knee and both its compression points fell about 0.7 dB. Mode 1's gain follows the driver's
   current and fell 1.6 dB at ss_hot and 1.4 dB at ff_hot, with 1.0 dB left over its row at
   ss_rc_low.

Wiring that could not carry its currents
   The first drawn core had one cut in each via1 and via2, 0.5 um met2 trunks in the units and a
   0.8 um met3 vss line with its pin at one end. Against the kit's limits at 90 C, mode 1's only
   unit put about 30 times the limit through each drain and vss via2, and the vss line carried
   17 times its limit in mode 7. Its resistance was as bad. With Magic's R+C extraction stage_gm
   fell from 132 to 28.4 mS at tt and bank_c2's Q at ss_hot from 26.6 to 3.55, while every RF
   bench ran on the capacitance-only netlist and could not see it (Review of the drawn core,
   findings 24 and 25).

   The wiring is now drawn from the currents of the stress bench (every mode at its compression
   point and 5 dB past it, at tt, ss_hot and ff_cold). Every bus climbs to plates of met3 and
   met4 over the devices on full cut arrays, the power rows have met2 over every source and
   drain strip, and the vss band and drain bus are 12 um of met3 under 12 um of met4 with a pin
   over every unit. The layout script writes the wiring table (Wiring of the drawn core) from
   its own geometry and stops when a path is over its limit. The worst path is now the power
   gate's met2 trunk at 0.79 of its RMS limit.

   The resistance is smaller but not negligible. With signoff's R+C extraction stage_gm is 107.7
   mS at tt and 81.0 mS at ss_hot against 90, where the capacitance-only netlist gives 127.6 and
   93.8 mS, and bank_c2's Q at ss_hot is 17.1 against 27.0 (make rc). Most of the stage's loss
   sits in the 57 to 159 ohm that the extraction puts between each source or drain strip and its
   metal. With only those contact resistors scaled down the stage gives 122.5 and 90.8 mS, so
   the drawn wiring itself costs about 3 mS at ss_hot. Both rows are open in the pending list.

   The plates and the strapped strips also add capacitance. The drain net's wiring grew from
   about 0.44 to 0.96 pF, most of it to mid, and each bank's top from about 0.20 to 0.26 pF (sum
   of the extracted capacitances on the net). This moves the loads. With c1 = 0 and c2 = 0 the
   drain now sees 22.5 ohm at -14 degrees instead of 27.5 ohm at +2 degrees, and the loads
   bench's mode 1 target fell from 27.5 to 17.1 ohm (`signoff sim signoff/hoyden_pa.toml loads
   --corner tt`, not kept). bank_c1's fixed part is therefore 0.10 pF instead of 0.62 pF, which
   brings the top load back to 23.8 ohm at -2 degrees (loads at tt, doc/loads_tt.rst), and the
   load-pull was made again on the redrawn core (doc/loadpull.rst), with new codes in the
   sequencer's table.

A planted slip that stops the model's fit
   The first driver slip typed the gain device at a tenth of its width. At tt the model followed
   it and failed its mode 1 gain row, but at ss_hot and ff_cold the fit of mode 2 missed its steps
   by more than 1 dB rms, so the model bench stopped and the row gave no value there. signoff
   then found no item that went from pass to fail, and the fault counted as not caught
   (clean-clone CI run of commit bf8becb). The slip is now half the gain device's fingers, which
   costs about 6 dB of gain and keeps the curves in the model's form.

Behavioural model
-----------------

A fault the model cannot follow
   The circuit fault that must move a figure of the model was looked for with the model bench
   at tt, each slip applied to a copy of the project (single runs of signoff sim model). The
   drawn cells cannot take it, because signoff refuses a schematic that differs from its
   extraction. A replica divider of the old bias drawn as the 2.85 um device moved mode 1's
   compression point from 6.65 to 7.64 dBm, and the model followed within 0.11 and 0.06 dB. The
   driver's gain device at 36 um instead of 360 um cost 25 dB of gain, and the model missed the
   compression points by 0.34 and 0.29 dB (the fit by 0.5 to 0.65 dB rms), so only the IMD3
   stretch row failed (-20.7 dBc). The driver's cascode at 36 um moved mode 7 to 13.67 dBm, and
   the model followed within 0.02 dB. The model is refitted at every run from the same circuit,
   so a slip shows in its rows only where the curve leaves the model's form (a Rapp curve with
   a bounded expansion term).

   The model bench therefore also prints the model's own compression points and small-signal
   gains of modes 1 and 7, and the rows model_ocp1db_m7, model_ocp1db_m1, model_gain_m7 and
   model_gain_m1 hold them to the transistor rows' limits. The driver slip above is now the
   planted fault (tests/faults/driver_width.patch), now at half the gain device's fingers (see
   the note on the slip that stopped the model's fit). On a copy with it applied, single runs of
   signoff sim model gave the model 4.17, 2.09 and 10.10 dB of small-signal gain in mode 1 at
   tt, ss_hot and ff_cold (9.99, 8.22 and 15.63 dB without the slip, clean-clone CI run of
   commit bf8becb), while its compression points still followed the transistors within 0.31 dB.
   The fault is judged on model_gain_m1_tt, the same figure at tt alone, so that its check runs
   the model bench once instead of at every corner. On a patched copy of commit 5756c5d that
   row alone (`signoff run --only =spec --items=model_gain_m1_tt`, as the fault check runs it)
   ran the model at tt only and failed at 4.17 dB, in 19 minutes on 2 cores.

Power step at a far code move
   With the model's tt fit, the sequencer testbench found 41 moves whose output power step
   exceeds one unit's worth (clean-clone CI run of commit c3e6a1e). All were code moves at a low
   weight towards a far mode: with three units on, mode 7's load gives 4.35 dB less than mode
   3's, a step of 0.63 of the larger power against the 0.56 that one unit is worth there. The
   first hand estimates of the model's gains rose evenly with mode and hid it.

   The first mend moved the codes one mode at a time between every pair of weight steps. The
   testbench then passed, but the whole run at tt and ss_hot (single runs of signoff sim whole)
   fell 1.48 and 1.54 dB below its levels against the 1 dB row, at the code moves of modes 5
   and 6 with five units on. There the codes of bank_c2 go from 011 to 100, and a bank switch
   turns on faster than it turns off (its gate crosses threshold at about 0.3 of the 22 ns
   gate time constant going up and at about 1.3 going down), so for about 15 ns all three
   units conduct and the load drops. At weight 1 the same glitch lies inside a step of 4 dB and
   does not show.

   The sequencer now sends the codes straight to the target's when at most one unit is on, as
   before, and one mode at a time with more units on, ahead of each step up. The whole run
   from mode 1 to 7 and back keeps its moves, and no code move changes the model's output by
   more than one unit. Changes between two modes of weight 2 or more (mode 3 to 7, say) still
   make code moves with several units on, whose bank glitch the whole run does not cover. A
   bank switch whose turn-on waits for the turn-off of the others would mend it, and is not
   built.

Changes between high modes and through shutdown
-----------------------------------------------

Bank glitch at code moves with several units on
   A whole run from mode 3 to 7 and back fell 1.58 dB (tt) and 1.57 dB (ss_hot) below its
   levels, worst at the code move of modes 6 to 5 with three units on, where c1 went from 111
   to 100 and c2 from 100 to 011. Every code move in which some bank bits turned off while
   others turned on dipped 0.6 to 1.6 dB. Each bank was driven as binary groups of 4, 2 and 1
   cells, and a bank switch turns on faster than it turns off, so for about 15 ns such a move
   held seven cells or none. Clearing the falling bits first would pass through an empty bank
   instead (about 28 ohm at the drain against about 13 ohm at both ends, up to 3.3 dB on the
   tone) and would double the settling.

   Each bank's seven identical cells now take their own gate line, and the sequencer drives
   them as a thermometer code (a count of k turns on cells 0 to k-1). The lines come from
   flip-flops in the sequencer rather than from a decoder beside the banks, since a decoder
   after a binary register could glitch through other counts while the code changes. A code
   move therefore only adds cells to a bank or only removes them. The codes still move one mode
   at a time with more than one unit on, because the model's output would otherwise step by
   more than one unit's worth (see "Power step at a far code move"). The states that the
   sequencer holds are the same 35 pairs as before, so steps covers them unchanged.

   The whole run from mode 3 to 7 and back (``signoff sim signoff/hoyden_pa.toml whole_high
   --corner tt --samples 0`` on branch wt-steps, drawn core) now dips at most 0.66 dB, at the
   weight step from 3 to 4 and not at a code move. The worst code move dips 0.42 dB (modes 5
   to 4 at weight 3). At ss_hot (same command) it dips 0.80 dB and overshoots 0.47 dB, both at
   the cell swap of the weight step from 3 to 4, and the worst code move dips 0.42 dB. At ff_cold
   it dips 0.57 dB and overshoots 0.18 dB, with the new reference wiring. The run
   from mode 1 to 7 and back dips 0.82 dB at tt, at the code move from mode 7's codes to mode
   1's with one unit on, which only removes cells.

Restart after mode 0
   A whole run from mode 7 to 0 and back stops with a timestep too small when the bias comes
   on again, while the wake from reset passes. In the run of ``signoff sim
   signoff/hoyden_pa.toml whole_wake --corner tt --samples 0`` on branch wt-steps it stopped at
   2225.385 ns, after 350 ns with the bias off, with ngspice pointing at the drain of the vcas
   feed. The clock edge is at 2225.0 ns, and with the bridge and d_cosim delays the sequencer's
   bias_en starts its 100 ps ramp at about 2225.38 ns. The step had been cut to 1.25e-23 s, so
   Newton failed to converge at steps far too short for any node of the circuit to move.

   We tried two things on the same deck and corner. With the controls from ideal sources
   through the same kit buffers (tone on, one cell of weight 4 turned off, the bias off for
   400 ns and on again) the amplifier restarted and settled, with vcas back at 1.63 V and
   vbias_pa at 0.77 V 150 ns later. The run of modes 3 to 0 and back through d_cosim also
   restarted cleanly. While the bias is off the reference's inner nodes float (d2 and rsrc sit
   near -0.16 and -0.2 V and the cascode replica's cmid near 0.25 V), so small pull-downs on
   these three nodes were tried as a defined off state. The run from mode 7 then stopped at the
   same 2225.385 ns, now pointing at gr. With the d_cosim delay raised from 300 to 320 ps (no
   pull-downs) it stopped 20 ps later, at 2225.405 ns, pointing at the supply branch. The stop
   thus follows the sequencer's output event and not the bias, so we take the fault to lie in
   the mixed-signal run (the event from d_cosim meeting the analog step) rather than in the
   circuit, although why only this restart trips it was not found. It is not mended, the pull-downs were not
   kept, and the four rows of whole_wake stay on the pending list.

   Six more runs of the same deck, each with one change, were then made by hand with ngspice
   on the deck that signoff had written (tt, run to 2.5 us). With rshunt of 1e12 ohm, with
   gmin of 1e-10 and with abstol of 1e-10 and vntol of 1e-5, the run stopped at the same
   2225.385 ns, pointing at the supply branch. With the output bridges' edges at 200 ps, with
   their undefined level at 0 V, and with a 5 ps step, the run stopped earlier, at 405.382 ns,
   which is the wake from reset, pointing at the internal source node of the bias's xm3. So the
   wake from reset is as fragile as the restart and passes in the plain run only, and the
   bias's start-up at the bias_en edge is the likely seat of the fault rather than the state
   that mode 7 leaves behind.

   A seventh run on the deck of the clean-clone CI run of commit bf8becb slowed the bias's own
   enable through 9 kohm and 0.5 pF (about 4.5 ns) ahead of its inverter. It stopped at the same
   2225.385 ns, now pointing at the drain of the vcas feed, although nothing in the bias can
   have moved yet at that instant. The stop therefore comes with the bridge's event itself and
   not with the bias's response to it, and a slower enable is no cure. The soft start was not
   kept. The cause stays open.

Reference banks lit from the far end
   The first runs of the reconnected whole benches (whole and whole_high at tt, whole_high at
   ss_hot) wired the reference amplifiers' bank lines in the order of the sequencer's output
   vector, cell 6 first, so a code of k lit cells 6 down to 7-k instead of 0 to k-1. The cells
   are identical and only their place in the drawn bank differs, and the agreement rows read
   0.026 and 0.060 dB at tt. The reference now wires cell 0 first, as the amplifier's own
   subcircuit lists its ports, and a test compares the two lists.

Cell swap dip on the redrawn core
   On the redrawn core, with the 14 um cascode bypass and the load-pull's new codes, the whole
   run from mode 1 to 7 and back dips 1.02 dB at ss_hot at the cell swap from weight 3 to 4
   (clean-clone CI run of commit bf8becb), against 0.90 dB on the older core. The gains fell
   about 2 dB with the drawn drain's capacitance, and the swap's crossfade was shaped on the
   older core. No attempt has been made on the new core yet, and step_dip is on the pending
   list.

Bench tools
-----------

CI past its time limit
   The project's CI run of commit d840118 did not finish within its limit of 7200 s, while the
   landing before it, with the same benches, had passed in 6213 s. It printed no report, so which
   benches ran long there is not known. d840118 had tripled every bench's time-out after the
   clean-clone CI run of commit ec86516 here (spec check 10537 s, faults 3360 s) had run six
   benches past theirs. The time-outs are back to their own values, the compression sweeps and
   back-off points run at an 8 ps largest step instead of 4 ps (benches/compression.py gives what
   that moves), and the rows of the three whole runs come first in signoff/hoyden_pa.toml, so
   that the longest benches start first. On this machine the whole bench and the model bench
   still ran past their time-outs at all three corners while every bench shared it (clean-clone
   CI run of commit a65fc08, stopped after two hours), and the model bench alone at the three
   corners met its rows in 24 minutes (signoff sim at a65fc08).

   The project's CI run of commit cd11a9a, with those changes, also ran past 7200 s and printed
   no report, so the cut of a65fc08 was not enough, and which benches ran long is still not
   known. ngspice now solves with KLU, which gives the same waveforms in 10 to 30% less CPU time,
   the model bench no longer runs the coarse passes of modes 1 and 7 twice (doc/cpu_time.rst),
   and the planted driver slip is judged at tt alone, so that the faults, which run after every
   other check, rerun the model bench once instead of three times. The clean-clone CI run of
   commit bf4d4d1 here still could not end green: with every bench sharing the machine, the model
   bench ran past its 30-minute time-out at all three corners, and the run was stopped after 92
   minutes with whole_high and whole_wake still running. Every bench that had ended met its rows
   or failed only where signoff/pending says. Run on their own with `signoff sim`, the model bench
   met every model row at the three corners in 22 minutes (commit 5d94de4), and whole_high met
   its rows at the three corners (tt and ss_hot at commit 5d94de4, ff_cold at eeb8a31 in 41
   minutes).

   The project's CI run of commit d15cd2f, with those changes, ran past 7200 s as well. Here, on
   8 cores with nothing else running, a clean-clone run of commit 56908f6, which differs from it
   in time-outs, the model bench's workers and the core configuration running beside, took 58.6
   minutes and every bench ended within its time-out. whole_wake stops at 2225.385 ns at ss_hot
   and ff_cold with KLU as at tt (`signoff sim` on the code of 56908f6), so no run goes on past
   its failure. The CI machine of those runs
   was thus much slower than this one, or met a fault that no run here has shown. Each bench's
   time-out now allows for a fully loaded machine, the faults' model run takes about four minutes
   with four modes at once, the one-mode compression benches run no coarse pass, and `make test`
   prints the core count and the sign-off's start and end, so that another overrun shows how far
   it got (doc/cpu_time.rst).

An error hidden by the bench's clean-up
   A whole run of modes 7, 0 and 7 ended with only '[Errno 10] No child processes'. The
   transient had failed, and spice_run.stop() then called Popen.kill() on the reference run,
   which had already finished. kill() first polls, so it reaped the run and sent nothing, and
   the os.waitpid() that followed raised ECHILD over the real error. stop() now polls and waits
   through Popen, and tests/test_spice_run.py runs a failing deck beside a finished one and
   expects the failing deck's own error.

