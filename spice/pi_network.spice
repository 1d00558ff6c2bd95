* Output network: drain choke, CLC pi with switched shunt banks
.subckt pi_network drain rf_out vdd vss c1_2 c1_1 c1_0 c2_2 c2_1 c2_0

* drain feed, 1.4 nH drops about 0.17 V at 80 mA
xlchoke vdd drain inductor l=1.4n

* drain-side bank
xc1 drain vdd vss c1_2 c1_1 c1_0 bank_c1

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
xlser blk rf_out inductor l=1.55n

* antenna-side bank
xc2 rf_out vdd vss c2_2 c2_1 c2_0 bank_c2

* estimated wire loads of the drain and antenna nodes
cwdrain drain vss 100f
cwout rf_out vss 50f
.ends pi_network
