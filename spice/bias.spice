* Constant-current reference and replica bias for the driver, the power units and the cascodes
.subckt bias en vbias_pa vbias_drv vcas vdd vss

* enable
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, beta multiplier with K = 4, about 62.5 uA a branch
* The devices sit in moderate inversion, where the hot corner and the high resistor offset each
* other, so the current stays within 6% of tt at the corners.
xref1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref2 pg ng rsrc vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsrc rsrc vss vss sky130_fd_pr__res_high_po_0p69 l=1.6
xref3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xref4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* start-up
* The weak pull-up holds kick high while ng is low, and the kick device then pulls current
* from pg into ng. Once ng passes threshold the sense device wins and kick falls to vss.
xsup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pg kick ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference off
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffk kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* replica feed, 16 reference branches make 1 mA
xfeed vbias_pa pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=16 ad=7.25 as=7.25 pd=50.58 ps=50.58

* replica: 16 fingers of 5 um, half a unit, 1 mA sets 2 mA a unit and 60 to 90 ohm at vbias_pa
xrep vbias_pa vbias_pa vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=53.65 ps=59.9
* 40 pF holds the node while a cell charges its gates
xcpa0 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa1 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa2 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa3 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa4 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa5 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa6 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpa7 vbias_pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* driver gate bias from the same replica
xrdrv vbias_pa vbias_drv vss sky130_fd_pr__res_high_po_0p69 l=2
xcdrv vbias_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode gate from a replica of the cascode on a replica of the common-source device
* The units' common-source devices then see the replica's own drain voltage, where a divider
* from vdd raised it at ff_cold and lifted the idle current 27% over tt.
xcfeed vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xccas vcas vcas cmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=13.4 ps=20.1
xccs cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=13.4 ps=20.1
xccas0 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* hold the replicas low when off
xpdpa vbias_pa en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcas vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
