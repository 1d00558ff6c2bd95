Back-off efficiency, second attempt
===================================

With the off cells blocked by the source switch and each mode at its own load from the load-pull,
the schematic power stage gave 1.13 at tt (compression_modes). Mode 1 is limited by its one
unit's current, not by its swing, and compresses close to 10 dB under mode 7, where the ratio is
read.
