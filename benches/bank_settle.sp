hoyden-pa switched banks: settling after a code change

* Each bank is built twice, one switching its first four cells on (code 0 to 4)
* and one switching them off, so that the final state of each is the steady state the other starts
* from. Every bit passes through inv_1 and inv_4 as in the amplifier, and a
* 50 mV tone at 2.44 GHz reaches top through 50 ohm.

vdd vdd 0 {vdd}
vlow low 0 0

* code edge, 100 ps, at 5 ns
vrise rise 0 pwl(0 0 5n 0 5.1n {vdd})
vfall fall 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* drain-side bank, code 0 to 4
vc1onsrc c1onsrc 0 dc {vdd} sin({vdd} 50m 2.44e9)
rc1onsrc c1onsrc c1ontop 50
xc1ont0a rise 0 0 vdd vdd c1ont0n sky130_fd_sc_hd__inv_1
xc1ont0b c1ont0n 0 0 vdd vdd c1ont0 sky130_fd_sc_hd__inv_4
xc1ont1a rise 0 0 vdd vdd c1ont1n sky130_fd_sc_hd__inv_1
xc1ont1b c1ont1n 0 0 vdd vdd c1ont1 sky130_fd_sc_hd__inv_4
xc1ont2a rise 0 0 vdd vdd c1ont2n sky130_fd_sc_hd__inv_1
xc1ont2b c1ont2n 0 0 vdd vdd c1ont2 sky130_fd_sc_hd__inv_4
xc1ont3a rise 0 0 vdd vdd c1ont3n sky130_fd_sc_hd__inv_1
xc1ont3b c1ont3n 0 0 vdd vdd c1ont3 sky130_fd_sc_hd__inv_4
xc1ont4a low 0 0 vdd vdd c1ont4n sky130_fd_sc_hd__inv_1
xc1ont4b c1ont4n 0 0 vdd vdd c1ont4 sky130_fd_sc_hd__inv_4
xc1ont5a low 0 0 vdd vdd c1ont5n sky130_fd_sc_hd__inv_1
xc1ont5b c1ont5n 0 0 vdd vdd c1ont5 sky130_fd_sc_hd__inv_4
xc1ont6a low 0 0 vdd vdd c1ont6n sky130_fd_sc_hd__inv_1
xc1ont6b c1ont6n 0 0 vdd vdd c1ont6 sky130_fd_sc_hd__inv_4
xc1on c1ontop vdd 0 c1ont0 c1ont1 c1ont2 c1ont3 c1ont4 c1ont5 c1ont6 bank_c1

* drain-side bank, code 4 to 0
vc1offsrc c1offsrc 0 dc {vdd} sin({vdd} 50m 2.44e9)
rc1offsrc c1offsrc c1offtop 50
xc1offt0a fall 0 0 vdd vdd c1offt0n sky130_fd_sc_hd__inv_1
xc1offt0b c1offt0n 0 0 vdd vdd c1offt0 sky130_fd_sc_hd__inv_4
xc1offt1a fall 0 0 vdd vdd c1offt1n sky130_fd_sc_hd__inv_1
xc1offt1b c1offt1n 0 0 vdd vdd c1offt1 sky130_fd_sc_hd__inv_4
xc1offt2a fall 0 0 vdd vdd c1offt2n sky130_fd_sc_hd__inv_1
xc1offt2b c1offt2n 0 0 vdd vdd c1offt2 sky130_fd_sc_hd__inv_4
xc1offt3a fall 0 0 vdd vdd c1offt3n sky130_fd_sc_hd__inv_1
xc1offt3b c1offt3n 0 0 vdd vdd c1offt3 sky130_fd_sc_hd__inv_4
xc1offt4a low 0 0 vdd vdd c1offt4n sky130_fd_sc_hd__inv_1
xc1offt4b c1offt4n 0 0 vdd vdd c1offt4 sky130_fd_sc_hd__inv_4
xc1offt5a low 0 0 vdd vdd c1offt5n sky130_fd_sc_hd__inv_1
xc1offt5b c1offt5n 0 0 vdd vdd c1offt5 sky130_fd_sc_hd__inv_4
xc1offt6a low 0 0 vdd vdd c1offt6n sky130_fd_sc_hd__inv_1
xc1offt6b c1offt6n 0 0 vdd vdd c1offt6 sky130_fd_sc_hd__inv_4
xc1off c1offtop vdd 0 c1offt0 c1offt1 c1offt2 c1offt3 c1offt4 c1offt5 c1offt6 bank_c1

* antenna-side bank, code 0 to 4
vc2onsrc c2onsrc 0 dc 0 sin(0 50m 2.44e9)
rc2onsrc c2onsrc c2ontop 50
xc2ont0a rise 0 0 vdd vdd c2ont0n sky130_fd_sc_hd__inv_1
xc2ont0b c2ont0n 0 0 vdd vdd c2ont0 sky130_fd_sc_hd__inv_4
xc2ont1a rise 0 0 vdd vdd c2ont1n sky130_fd_sc_hd__inv_1
xc2ont1b c2ont1n 0 0 vdd vdd c2ont1 sky130_fd_sc_hd__inv_4
xc2ont2a rise 0 0 vdd vdd c2ont2n sky130_fd_sc_hd__inv_1
xc2ont2b c2ont2n 0 0 vdd vdd c2ont2 sky130_fd_sc_hd__inv_4
xc2ont3a rise 0 0 vdd vdd c2ont3n sky130_fd_sc_hd__inv_1
xc2ont3b c2ont3n 0 0 vdd vdd c2ont3 sky130_fd_sc_hd__inv_4
xc2ont4a low 0 0 vdd vdd c2ont4n sky130_fd_sc_hd__inv_1
xc2ont4b c2ont4n 0 0 vdd vdd c2ont4 sky130_fd_sc_hd__inv_4
xc2ont5a low 0 0 vdd vdd c2ont5n sky130_fd_sc_hd__inv_1
xc2ont5b c2ont5n 0 0 vdd vdd c2ont5 sky130_fd_sc_hd__inv_4
xc2ont6a low 0 0 vdd vdd c2ont6n sky130_fd_sc_hd__inv_1
xc2ont6b c2ont6n 0 0 vdd vdd c2ont6 sky130_fd_sc_hd__inv_4
xc2on c2ontop vdd 0 c2ont0 c2ont1 c2ont2 c2ont3 c2ont4 c2ont5 c2ont6 bank_c2

* antenna-side bank, code 4 to 0
vc2offsrc c2offsrc 0 dc 0 sin(0 50m 2.44e9)
rc2offsrc c2offsrc c2offtop 50
xc2offt0a fall 0 0 vdd vdd c2offt0n sky130_fd_sc_hd__inv_1
xc2offt0b c2offt0n 0 0 vdd vdd c2offt0 sky130_fd_sc_hd__inv_4
xc2offt1a fall 0 0 vdd vdd c2offt1n sky130_fd_sc_hd__inv_1
xc2offt1b c2offt1n 0 0 vdd vdd c2offt1 sky130_fd_sc_hd__inv_4
xc2offt2a fall 0 0 vdd vdd c2offt2n sky130_fd_sc_hd__inv_1
xc2offt2b c2offt2n 0 0 vdd vdd c2offt2 sky130_fd_sc_hd__inv_4
xc2offt3a fall 0 0 vdd vdd c2offt3n sky130_fd_sc_hd__inv_1
xc2offt3b c2offt3n 0 0 vdd vdd c2offt3 sky130_fd_sc_hd__inv_4
xc2offt4a low 0 0 vdd vdd c2offt4n sky130_fd_sc_hd__inv_1
xc2offt4b c2offt4n 0 0 vdd vdd c2offt4 sky130_fd_sc_hd__inv_4
xc2offt5a low 0 0 vdd vdd c2offt5n sky130_fd_sc_hd__inv_1
xc2offt5b c2offt5n 0 0 vdd vdd c2offt5 sky130_fd_sc_hd__inv_4
xc2offt6a low 0 0 vdd vdd c2offt6n sky130_fd_sc_hd__inv_1
xc2offt6b c2offt6n 0 0 vdd vdd c2offt6 sky130_fd_sc_hd__inv_4
xc2off c2offtop vdd 0 c2offt0 c2offt1 c2offt2 c2offt3 c2offt4 c2offt5 c2offt6 bank_c2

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
