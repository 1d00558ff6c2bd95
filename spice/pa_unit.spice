* One power unit: cascode nfet_01v8 pair with switched gate bias
.subckt pa_unit drain drive vbias vcas en vdd vss

* power pair, 32 fingers of 5 um: the knee stays near 0.45 V at the mode 7 peak current
xcs mid gate vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=107.3 ps=113.1
xcas drain gcas mid vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=107.3 ps=113.1

* gate coupling, 1.5 pF keeps 87% of the drive at the gate
xcc drive gate sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* gate bias, 0.9 kohm and the switch with about 1.75 pF keep the time constant near 2 ns
xrg top gate vss sky130_fd_pr__res_high_po_0p69 l=0.8

* bias top follows the enable: vbias_pa when on, vss when off
xon vbias en top vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=11.16
xoff top en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: fed through 1.4 kohm, finite bypass so it follows part of the drain swing
xrcas vcas gcas vss sky130_fd_pr__res_high_po_0p69 l=2
xcbyp gcas stab sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* series damping of the bypass, about 10 ohm of plain poly
xrstab stab vss sky130_fd_pr__res_generic_po w=2 l=0.42
.ends pa_unit
