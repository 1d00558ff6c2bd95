* Constant-current reference and replica bias for the driver, the power units and the cascodes
.subckt bias en vbias_pa vbias_drv vcas vdd vss

* enable
* minimum inverter, it drives only switch gates
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, about 73 uA a branch
* A beta multiplier whose source resistor is the triode nfet xmr. The pair xref1 and xref2
* (K = 8) runs in weak inversion and holds two to three thermal voltages across xmr, so the
* current follows the nfets' own beta and no resistor corner. The high-po source resistor
* this replaced doubled the idle current at ff_hot and ss_rc_low.
* at 0.3 um ff_cold stays flat to the knee and ss_cold keeps 8.6 mA
xref1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 m=8 ad=2.78 as=2.78 pd=20.38 ps=20.38
* eight copies of xref1 for K = 8
xref2 d2 ng rsrc vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 m=64 ad=2.78 as=2.78 pd=20.38 ps=20.38
* Without this cascode the drain of xref2 followed pg, and the current rose 8% for each 0.18 V
* of supply.
xcn pg gr d2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* three times xm3, 55 to 80 mV across it
xmr rsrc gr vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* holds gr near 0.93 V, far enough above threshold that xmr acts as a resistor
xm3 gr gr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100/1 is the mirror unit of every feed below, long so the supply moves it little
xm3feed gr pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xref3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xref4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* start-up
* The weak pull-up holds kick high while ng is low, and the kick device then pulls pg toward
* vss, so the pfets feed ng. Once ng passes threshold the sense device wins and kick falls to
* vss. A kick from pg into ng held pg at ng at ss and -40 C, where ng stayed at 0.57 V under
* the sense threshold and the reference locked at 37 uA.
* long and narrow, so it draws 1 to 2.5 uA once the reference runs
xsup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, since ng settles at only 0.6 to 0.7 V
xsense kick ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* A stronger kick drives gr far past its value, and the reference then settles more slowly.
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference off
* small switches, they carry no current when on
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffk kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xoffg gr en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica feed
* 11 reference units, 0.8 mA
xfeed vbias_pa pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 m=11 ad=29 as=29 pd=200.58 ps=200.58

* replica
* The replica runs near the units' density and drives vbias_pa directly. A denser replica
* under a 5.5% divider took a fixed cut off the gate voltage, which removed less current when
* hot, so the idle current rose about 30% from -40 to 85 C and mode 7 drooped ahead of its
* knee at ff_hot (13.2 mA there).
* seventeen fingers of 5 um, about 47 uA a finger
xrep vbias_pa vbias_pa vss vss sky130_fd_pr__nfet_01v8 w=85 l=0.15 nf=17 ad=13.05 as=13.05 pd=50.22 ps=50.22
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
* 3.2 reference units, 235 uA, which keeps vcas within 5 mV of its former value at tt and ff_cold
xcfeed vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=107 l=1 m=3 ad=31.03 as=31.03 pd=214.58 ps=214.58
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
