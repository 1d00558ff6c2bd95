hoyden-pa whole amplifier with its sequencer through d_cosim, ${title}
.include ${header}
.include ${netlist}
.include ${root}/spice/inductor.spice
.include ${root}/spice/power_stage.spice
.include ${root}/spice/pi_network.spice
.include ${root}/spice/hoyden_pa.spice
.options num_threads=1 method=gear

* Bench supply
vdd vdd 0 {vdd}

* Clock, reset and mode with 100 ps edges
vclk clk 0 pulse(0 {vdd} ${clock_delay} 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(${reset_pwl})
vmode2 mode2 0 pwl(${mode2_pwl})
vmode1 mode1 0 pwl(${mode1_pwl})
vmode0 mode0 0 pwl(${mode0_pwl})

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
.model sequencer d_cosim simulation="${cosim}" delay=300p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* Steady tone of -15 dBm available from a 50 ohm source, 50 ohm load
.param f0=2.44e9 pavs_dbm=-15
vemf emf 0 sin(0 {sqrt(8*50*1e-3*10**(pavs_dbm/10))} {f0})
rsource emf rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd 0 bias_en cell_en2 cell_en1 cell_en0
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 hoyden_pa

.control
save v(emf) v(rf_out) v(bias_en) v(cell_en2) v(cell_en1) v(cell_en0)
+ v(c1_6) v(c1_5) v(c1_4) v(c1_3) v(c1_2) v(c1_1) v(c1_0)
+ v(c2_6) v(c2_5) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0)
tran ${step} ${stop} 0 ${step}
let simulated_end = time[length(time)-1]
print simulated_end
linearize v(emf) v(rf_out) v(bias_en) v(cell_en2) v(cell_en1) v(cell_en0)
+ v(c1_6) v(c1_5) v(c1_4) v(c1_3) v(c1_2) v(c1_1) v(c1_0)
+ v(c2_6) v(c2_5) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0)
set wr_singlescale
set wr_vecnames

* One file a window, so only its own slice of the run is written
${window_writes}
quit
.endc
.end
