* One power unit: cascode nfet_01v8 pair over a source switch
.subckt pa_unit drain drive vbias vcas en vdd vss

* power pair, 32 fingers of 5 um: the knee stays near 0.45 V at the mode 7 peak current
xcs mid gate src vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=107.3 ps=113.1
xcas drain gcas mid mid sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=160.9 ps=166.7

* An off unit keeps its gate biased and AC-coupled, so the driver sees the same load in
* every mode, and the source switch blocks its current. 400 um is about 2.8 ohm at ss_hot,
* 0.14 V at mode 1's peak current.
xsw src gsw vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=267.4 ps=273.2

* Switch drive, a crossfade at each cell swap. The switch carries half its unit's gain with
* its gate near 0.78 V at every corner and 90% only near 1 V, so a plain RC edge each way
* cannot hand over there. We turn the gate off at a limited current and on through a slow RC
* that an inverter on the gate bypasses once the gate passes about 0.8 V. The incoming cell
* then takes over while the outgoing one fades, about 10 ns after the enable edge at tt. The
* MIM holds the off gate at RF ground.
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so it limits neither the slow rise nor the bypass
xpup rise en_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.18 as=3.26 pd=1.16 ps=9.24
* about 0.1 V/ns off at tt
xpdn gsw en_b vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
* slow part of the turn-on, about 9 kohm
xroff gsw rise vss sky130_fd_pr__res_high_po_0p69 l=18
xcsw gsw vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 0.2 pF lifts the gate by about 0.25 V as the pull-up switches, so the incoming gate nears
* its threshold while the outgoing cell loses its first 10% between vdd and 1 V
xcx gsw rise sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bypass, whose inverter flips at 0.76 to 0.85 V over the corners
xsnn snap gsw vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
xsnp snap gsw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnap gsw snap rise vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=0.58 ps=8.16

* gate coupling, 1.5 pF keeps 87% of the drive at the gate
xcc drive gate sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* gate bias, 0.9 kohm against about 1.75 pF keeps the time constant near 2 ns
xrg vbias gate vss sky130_fd_pr__res_high_po_0p69 l=0.8

* cascode gate: fed through 1.4 kohm, finite bypass so it follows part of the drain swing
xrcas vcas gcas vss sky130_fd_pr__res_high_po_0p69 l=2
* 0.40 pF: against 0.45 pF the cascode hands about 0.1 V of the drain peak to the
* common-source device at ff_cold, for about 0.3 dB of gain
xcbyp gcas stab sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* series damping of the bypass, about 10 ohm of plain poly
xrstab stab vss sky130_fd_pr__res_generic_po w=2 l=0.42
.ends pa_unit
