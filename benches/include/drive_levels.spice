* First knee point of each mode's compression sweep, available power in dBm
.param pfirst_m1=-3 pfirst_m2=-4 pfirst_m3=-5 pfirst_m4=-6.5 pfirst_m5=-7.5 pfirst_m6=-9 pfirst_m7=-10
