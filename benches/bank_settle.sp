hoyden-pa switched banks: settling after a code change

* Each bank is built twice, one switching its largest unit on and one switching
* it off, so that the final state of each is the steady state the other starts
* from. Every bit passes through inv_1 and inv_4 as in the amplifier, and a
* 50 mV tone at 2.44 GHz reaches top through 50 ohm.

vdd vdd 0 {vdd}
vlow low 0 0

* code edge, 100 ps, at 5 ns
vrise rise 0 pwl(0 0 5n 0 5.1n {vdd})
vfall fall 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* drain-side bank, largest unit on
vc1onsrc c1onsrc 0 dc {vdd} sin({vdd} 50m 2.44e9)
rc1onsrc c1onsrc c1ontop 50
xc1onb2a rise 0 0 vdd vdd c1onb2n sky130_fd_sc_hd__inv_1
xc1onb2b c1onb2n 0 0 vdd vdd c1onb2 sky130_fd_sc_hd__inv_4
xc1onb1a low 0 0 vdd vdd c1onb1n sky130_fd_sc_hd__inv_1
xc1onb1b c1onb1n 0 0 vdd vdd c1onb1 sky130_fd_sc_hd__inv_4
xc1onb0a low 0 0 vdd vdd c1onb0n sky130_fd_sc_hd__inv_1
xc1onb0b c1onb0n 0 0 vdd vdd c1onb0 sky130_fd_sc_hd__inv_4
xc1on c1ontop vdd 0 c1onb2 c1onb1 c1onb0 bank_c1

* drain-side bank, largest unit off
vc1offsrc c1offsrc 0 dc {vdd} sin({vdd} 50m 2.44e9)
rc1offsrc c1offsrc c1offtop 50
xc1offb2a fall 0 0 vdd vdd c1offb2n sky130_fd_sc_hd__inv_1
xc1offb2b c1offb2n 0 0 vdd vdd c1offb2 sky130_fd_sc_hd__inv_4
xc1offb1a low 0 0 vdd vdd c1offb1n sky130_fd_sc_hd__inv_1
xc1offb1b c1offb1n 0 0 vdd vdd c1offb1 sky130_fd_sc_hd__inv_4
xc1offb0a low 0 0 vdd vdd c1offb0n sky130_fd_sc_hd__inv_1
xc1offb0b c1offb0n 0 0 vdd vdd c1offb0 sky130_fd_sc_hd__inv_4
xc1off c1offtop vdd 0 c1offb2 c1offb1 c1offb0 bank_c1

* antenna-side bank, largest unit on
vc2onsrc c2onsrc 0 dc 0 sin(0 50m 2.44e9)
rc2onsrc c2onsrc c2ontop 50
xc2onb2a rise 0 0 vdd vdd c2onb2n sky130_fd_sc_hd__inv_1
xc2onb2b c2onb2n 0 0 vdd vdd c2onb2 sky130_fd_sc_hd__inv_4
xc2onb1a low 0 0 vdd vdd c2onb1n sky130_fd_sc_hd__inv_1
xc2onb1b c2onb1n 0 0 vdd vdd c2onb1 sky130_fd_sc_hd__inv_4
xc2onb0a low 0 0 vdd vdd c2onb0n sky130_fd_sc_hd__inv_1
xc2onb0b c2onb0n 0 0 vdd vdd c2onb0 sky130_fd_sc_hd__inv_4
xc2on c2ontop vdd 0 c2onb2 c2onb1 c2onb0 bank_c2

* antenna-side bank, largest unit off
vc2offsrc c2offsrc 0 dc 0 sin(0 50m 2.44e9)
rc2offsrc c2offsrc c2offtop 50
xc2offb2a fall 0 0 vdd vdd c2offb2n sky130_fd_sc_hd__inv_1
xc2offb2b c2offb2n 0 0 vdd vdd c2offb2 sky130_fd_sc_hd__inv_4
xc2offb1a low 0 0 vdd vdd c2offb1n sky130_fd_sc_hd__inv_1
xc2offb1b c2offb1n 0 0 vdd vdd c2offb1 sky130_fd_sc_hd__inv_4
xc2offb0a low 0 0 vdd vdd c2offb0n sky130_fd_sc_hd__inv_1
xc2offb0b c2offb0n 0 0 vdd vdd c2offb0 sky130_fd_sc_hd__inv_4
xc2off c2offtop vdd 0 c2offb2 c2offb1 c2offb0 bank_c2

* Gear keeps the floating bias nodes free of trapezoidal ringing. The step is
* held to 1/48 of a cycle and the waveform is resampled at 1/96 of a cycle,
* so that every window of whole cycles sees the same numerical error.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(c1ontop) v(c1offtop) v(c2ontop) v(c2offtop)
tran 4.269126p 100n 0 8.538251p
linearize
wrdata bank_settle.txt v(c1ontop) v(c1offtop) v(c2ontop) v(c2offtop)
.endc

.end
