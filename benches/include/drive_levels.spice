* First knee point of each mode's compression sweep, available power in dBm
* About 6 dB under the input compression point of each mode's codes in the tt load-pull, so
* the 12 points reach 5 dB past it and leave room for the corners on both sides
.param pfirst_m1=0.5 pfirst_m2=-5.5 pfirst_m3=-12 pfirst_m4=-13.5 pfirst_m5=-14 pfirst_m6=-13.5 pfirst_m7=-14
