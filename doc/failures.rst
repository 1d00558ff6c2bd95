Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix now in
the design.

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

Measurement
-----------

Window at the end of the data
   A window ending exactly at the last cycle of a waveform was rejected as truncated, because the
   window is half open. The coverage limit is the last sample plus 1.5 steps.

Interpolation loss of linearize
   linearize loses about 4e-4 of a 100 MHz tone's amplitude at a 0.1 ns step. It scales the
   source and the output alike, so gains are unaffected, and the test of the reader allows it.
