hoyden-pa sequencer through d_cosim, reset and then mode 7

.param vdd=1.8

* Clock, reset and mode with 100 ps edges
vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 47n 0 47.1n {vdd})
vmode2 mode2 0 pwl(0 0 105n 0 105.1n {vdd})
vmode1 mode1 0 pwl(0 0 105n 0 105.1n {vdd})
vmode0 mode0 0 pwl(0 0 105n 0 105.1n {vdd})

* Sequencer
asequencer_in [mode2 mode1 mode0 rst_n clk] [d_mode2 d_mode1 d_mode0 d_rst_n d_clk] sequencer_in
asequencer [d_mode2 d_mode1 d_mode0 d_rst_n d_clk]
+ [d_bias_en d_cell_en2 d_cell_en1 d_cell_en0
+ d_c1_6 d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+ d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0] sequencer
asequencer_out [d_bias_en d_cell_en2 d_cell_en1 d_cell_en0
+ d_c1_6 d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+ d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+ [bias_en cell_en2 cell_en1 cell_en0 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0] sequencer_out

.model sequencer_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="$ROOT/build/cosim/hoyden_pa_sequencer_cosim.so" delay=300p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* Output loads
cbias_en bias_en 0 10f
ccell_en2 cell_en2 0 10f
ccell_en1 cell_en1 0 10f
ccell_en0 cell_en0 0 10f
ccc1_6 c1_6 0 10f
ccc1_5 c1_5 0 10f
ccc1_4 c1_4 0 10f
ccc1_3 c1_3 0 10f
ccc1_2 c1_2 0 10f
ccc1_1 c1_1 0 10f
ccc1_0 c1_0 0 10f
ccc2_6 c2_6 0 10f
ccc2_5 c2_5 0 10f
ccc2_4 c2_4 0 10f
ccc2_3 c2_3 0 10f
ccc2_2 c2_2 0 10f
ccc2_1 c2_1 0 10f
ccc2_0 c2_0 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 1.2u 0 200p
wrdata cosim_smoke.txt v(clk) v(rst_n) v(mode0) v(bias_en) v(cell_en2) v(cell_en1) v(cell_en0)
+ v(c1_6) v(c1_5) v(c1_4) v(c1_3) v(c1_2) v(c1_1) v(c1_0)
+ v(c2_6) v(c2_5) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0)
quit
.endc

.end
