<!-- made by scripts/plots.py from the compression_modes run at tt of the clean-clone CI run of commit bf8becb -->
| Back-off from mode 7's compression point | Output | Best mode | Its PAE | Mode 7's PAE | Ratio |
|---|---|---|---|---|---|
| 3 dB | 14.3 dBm | 4 | 24.9 % | 21.6 % | 1.15 |
| 6 dB | 11.3 dBm | 3 | 18.7 % | 15.3 % | 1.22 |
| 10 dB | 7.3 dBm | 3 | 11.5 % | 9.0 % | 1.28 |
| 15 dB | 2.3 dBm | 2 | 5.6 % | 4.0 % | 1.38 |
