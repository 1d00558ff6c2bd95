* Constant-current reference and replica bias for the driver, the power units and the cascodes
.subckt bias en vbias_pa vbias_drv vcas vdd vss

* enable
* minimum inverter, it drives only switch gates
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, beta multiplier with K = 4, about 62.5 uA a branch
* The devices sit in moderate inversion, where the hot corner and the high resistor offset each
* other, so the current stays within 6% of tt at the corners.
* 16/1 keeps ng near 0.75 V, so the pfets keep their headroom at 1.62 V
xref1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* four copies of xref1 for K = 4
xref2 pg ng rsrc vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 80 mV at 62.5 uA
xrsrc rsrc vss vss sky130_fd_pr__res_high_po_0p69 l=1.6
* 25/0.5 carries a branch at about 1.15 V and is the mirror unit of every feed below
xref3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xref4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* start-up
* The weak pull-up holds kick high while ng is low, and the kick device then pulls pg toward
* vss, so the pfets feed ng. Once ng passes threshold the sense device wins and kick falls to
* vss. A kick from pg into ng held pg at ng at ss and -40 C, where ng stayed at 0.57 V under
* the sense threshold and the reference locked at 37 uA.
* long and narrow, so it draws 1 to 2.5 uA once the reference runs
xsup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* far stronger than xsup at ng = 0.75 V
xsense kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls pg down within about 40 ns against the feed gates
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference off
* small switches, they carry no current when on
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffk kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* replica feed
* 22 reference units, 1.37 mA: about 0.98 mA for the replica and 0.39 mA for the divider
xfeed vrep pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=22 ad=7.25 as=7.25 pd=50.58 ps=50.58

* replica
* We run the replica at about three times the units' current density and take a sixth off its
* gate voltage. At that density the gate voltage falls 70 mV more than the units need at
* ff_cold, so the idle current drops to about 0.77 of tt there and holds at ss_hot, where the
* gain then stays flat to the knee. A replica at the units' own density held the current
* constant and let ff_cold droop 2.3 dB before compression.
* three fingers of 5 um, about 330 uA a finger
xrep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=13.4 ps=13.4
* about 400 ohm over 1.94 kohm, both high-po so the ratio holds over the resistor corners
xrtop vrep vbias_pa vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrbot vbias_pa vss vss sky130_fd_pr__res_high_po_0p69 l=3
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
* from vdd raised it at ff_cold and lifted the idle current 27% over tt. At 1.62 V the feed
* runs out of headroom and vcas stays about 60 mV under vdd.
* four reference units, 250 uA for the density of the replica
xcfeed vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
* four fingers of 5 um each, a scaled copy of the unit's pair
xccas vcas vcas cmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=13.4 ps=20.1
xccs cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=13.4 ps=20.1
xccas0 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* hold the replicas low when off
* small, the nodes discharge within a microsecond
xpdpa vbias_pa en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcas vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
