* Output network: drain choke, CLC pi with switched shunt banks
.subckt pi_network drain rf_out vdd vss c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6

* drain feed, 1.4 nH drops about 0.17 V at 80 mA
xlchoke vdd drain inductor l=1.4n

* drain-side bank
xc1 drain vdd vss c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 bank_c1

* series branch: 40 pF block in 2 pF plates, then the series inductor
xcblk0 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk1 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk2 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk3 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk4 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk5 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk6 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk7 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk8 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk9 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk10 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk11 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk12 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk13 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk14 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk15 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk16 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk17 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk18 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcblk19 drain blk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xlser blk antenna inductor l=1.55n

* antenna-side bank
xc2 antenna vdd vss c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 bank_c2

* output damping, 0.12 nH across 22 ohm
* Above about 5 GHz bank_c2 makes the output a nearly lossless short, and mu falls
* to about 1/|S22|. The line hands the load current to the resistors as frequency
* rises, so they add about 2.5 ohm to the port at 10 GHz and 0.33 ohm at 2.44 GHz.
xlout antenna rf_out inductor l=0.12n
xrout0 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0
xrout1 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0
xrout2 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0
xrout3 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0
xrout4 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0
xrout5 antenna rf_out vss sky130_fd_pr__res_high_po_5p73 l=1.0

* estimated wire loads of drain and rf_out
cwdrain drain vss 100f
cwout rf_out vss 50f
.ends pi_network
