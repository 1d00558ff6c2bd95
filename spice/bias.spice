* Replica bias for the driver, the power units and the cascodes
.subckt bias en vbias_pa vbias_drv vcas vdd vss

* enable, inverted for the pfet head switches
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhead top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=11.16

* replica: two 5 um fingers of a 32-finger unit, 0.13 mA sets 2 mA a unit
xrref top vbias_pa vss sky130_fd_pr__res_high_po_0p69 l=16.7
xrep vbias_pa vbias_pa vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=11.16
* 10 pF holds the node against the gates' rectified current
xcpa0 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa1 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* driver gate bias from the same replica
xrdrv vbias_pa vbias_drv vss sky130_fd_pr__res_high_po_0p69 l=2
xcdrv vbias_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode gate divider
xrtop top vcas vss sky130_fd_pr__res_high_po_0p69 l=1.5
xrbot vcas vss vss sky130_fd_pr__res_high_po_0p69 l=30
xccas0 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* hold everything low when off
xpdpa vbias_pa en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
