Back-off efficiency, first attempt
==================================

First build: every mode shared one load, and the off cells, whose gates stayed AC-coupled to the
driver, conducted in class C from about -5 dBm of drive. Mode 1's PAE over mode 7's at the same
output, 10 dB under mode 7's compression point, was 0.93 at tt (compression_modes on the
schematic). The off cells were then blocked by a source switch, which led to the second attempt.
