* hoyden-pa top level
.subckt hoyden_pa rf_in rf_out vdd vss bias_en cell_en2 cell_en1 cell_en0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6

* control buffers, kit inverter pairs from the sequencer outputs
xbufa_bias_en bias_en vss vss vdd vdd bias_en_n sky130_fd_sc_hd__inv_1
xbufb_bias_en bias_en_n vss vss vdd vdd bias_en_b sky130_fd_sc_hd__inv_4
xbufa_cell_en2 cell_en2 vss vss vdd vdd cell_en2_n sky130_fd_sc_hd__inv_1
xbufb_cell_en2 cell_en2_n vss vss vdd vdd cell_en2_b sky130_fd_sc_hd__inv_4
xbufa_cell_en1 cell_en1 vss vss vdd vdd cell_en1_n sky130_fd_sc_hd__inv_1
xbufb_cell_en1 cell_en1_n vss vss vdd vdd cell_en1_b sky130_fd_sc_hd__inv_4
xbufa_cell_en0 cell_en0 vss vss vdd vdd cell_en0_n sky130_fd_sc_hd__inv_1
xbufb_cell_en0 cell_en0_n vss vss vdd vdd cell_en0_b sky130_fd_sc_hd__inv_4
xbufa_c1_0 c1_0 vss vss vdd vdd c1_0_n sky130_fd_sc_hd__inv_1
xbufb_c1_0 c1_0_n vss vss vdd vdd c1_0_b sky130_fd_sc_hd__inv_4
xbufa_c1_1 c1_1 vss vss vdd vdd c1_1_n sky130_fd_sc_hd__inv_1
xbufb_c1_1 c1_1_n vss vss vdd vdd c1_1_b sky130_fd_sc_hd__inv_4
xbufa_c1_2 c1_2 vss vss vdd vdd c1_2_n sky130_fd_sc_hd__inv_1
xbufb_c1_2 c1_2_n vss vss vdd vdd c1_2_b sky130_fd_sc_hd__inv_4
xbufa_c1_3 c1_3 vss vss vdd vdd c1_3_n sky130_fd_sc_hd__inv_1
xbufb_c1_3 c1_3_n vss vss vdd vdd c1_3_b sky130_fd_sc_hd__inv_4
xbufa_c1_4 c1_4 vss vss vdd vdd c1_4_n sky130_fd_sc_hd__inv_1
xbufb_c1_4 c1_4_n vss vss vdd vdd c1_4_b sky130_fd_sc_hd__inv_4
xbufa_c1_5 c1_5 vss vss vdd vdd c1_5_n sky130_fd_sc_hd__inv_1
xbufb_c1_5 c1_5_n vss vss vdd vdd c1_5_b sky130_fd_sc_hd__inv_4
xbufa_c1_6 c1_6 vss vss vdd vdd c1_6_n sky130_fd_sc_hd__inv_1
xbufb_c1_6 c1_6_n vss vss vdd vdd c1_6_b sky130_fd_sc_hd__inv_4
xbufa_c2_0 c2_0 vss vss vdd vdd c2_0_n sky130_fd_sc_hd__inv_1
xbufb_c2_0 c2_0_n vss vss vdd vdd c2_0_b sky130_fd_sc_hd__inv_4
xbufa_c2_1 c2_1 vss vss vdd vdd c2_1_n sky130_fd_sc_hd__inv_1
xbufb_c2_1 c2_1_n vss vss vdd vdd c2_1_b sky130_fd_sc_hd__inv_4
xbufa_c2_2 c2_2 vss vss vdd vdd c2_2_n sky130_fd_sc_hd__inv_1
xbufb_c2_2 c2_2_n vss vss vdd vdd c2_2_b sky130_fd_sc_hd__inv_4
xbufa_c2_3 c2_3 vss vss vdd vdd c2_3_n sky130_fd_sc_hd__inv_1
xbufb_c2_3 c2_3_n vss vss vdd vdd c2_3_b sky130_fd_sc_hd__inv_4
xbufa_c2_4 c2_4 vss vss vdd vdd c2_4_n sky130_fd_sc_hd__inv_1
xbufb_c2_4 c2_4_n vss vss vdd vdd c2_4_b sky130_fd_sc_hd__inv_4
xbufa_c2_5 c2_5 vss vss vdd vdd c2_5_n sky130_fd_sc_hd__inv_1
xbufb_c2_5 c2_5_n vss vss vdd vdd c2_5_b sky130_fd_sc_hd__inv_4
xbufa_c2_6 c2_6 vss vss vdd vdd c2_6_n sky130_fd_sc_hd__inv_1
xbufb_c2_6 c2_6_n vss vss vdd vdd c2_6_b sky130_fd_sc_hd__inv_4

* bias and driver
xbias bias_en_b vbias_pa vbias_drv vcas vdd vss bias
xdrv drive_in drive vbias_drv vdd vss driver
xldrv vdd drive inductor l=3.2n

* input match
* The driver's input is about 49 - j80 ohm at tt (termination, gate and the 4 pF
* block in series), so 5.3 nH in series tunes out the reactance, and its own loss
* brings the real part near 57 ohm.
xlin rf_in drive_in inductor l=5.3n

* power stage and output network
xstage drain drive vbias_pa vcas cell_en2_b cell_en1_b cell_en0_b vdd vss power_stage
xnet drain rf_out vdd vss c1_0_b c1_1_b c1_2_b c1_3_b c1_4_b c1_5_b c1_6_b c2_0_b c2_1_b c2_2_b c2_3_b c2_4_b c2_5_b c2_6_b pi_network

.ends hoyden_pa
