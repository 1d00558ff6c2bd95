* Common-source driver with cascode, tank load outside
.subckt driver rf_in out vbias vdd vss

* input block, 4 pF is under 17 ohm at 2.4 GHz
xcin rf_in gate sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* shunt termination to the gate bias, about 130 ohm with the kit's end resistance
xrterm gate vbias vss sky130_fd_pr__res_high_po_5p73 l=1.0

* gain device and cascode, gate of the cascode at vdd
* 72 fingers of 5 um take about 4.2 mA at the units' density, for 21 dB in mode 7 at ss_hot
xcs mid gate vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=240.1 ps=246.9
xcas out vdd mid vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=240.1 ps=246.9

* tank damping, sets the loaded Q near 3 with the unit gate resistors
xrq out vdd vss sky130_fd_pr__res_high_po_5p73 l=5
.ends driver
