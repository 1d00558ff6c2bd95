* First knee point of each mode's compression sweep, available power in dBm
.param pfirst_m1=-9 pfirst_m2=-11 pfirst_m3=-12.5 pfirst_m4=-14 pfirst_m5=-15 pfirst_m6=-16 pfirst_m7=-17
