hoyden-pa steady-tone reference at 2.44 GHz, weight and cap mode 1 and 7 from DC levels
.include ${header}
.include ${netlist}
.include ${root}/spice/inductor.spice
.include ${root}/spice/power_stage.spice
.include ${root}/spice/pi_network.spice
.include ${root}/spice/hoyden_pa.spice
.include ${codes}
.options num_threads=1 method=gear

.func bit(x,n) {floor(x/2**n) - 2*floor(x/2**(n+1))}

* Control levels of one state, bias on, codes of the cap mode from the RTL table
.subckt state_levels bias_en cell_en2 cell_en1 cell_en0 c1_2 c1_1 c1_0 c2_2 c2_1 c2_0
+ weight=1 c1=0 c2=0
vbias_en bias_en 0 {vdd}
vcell_en2 cell_en2 0 {vdd*bit(weight,2)}
vcell_en1 cell_en1 0 {vdd*bit(weight,1)}
vcell_en0 cell_en0 0 {vdd*bit(weight,0)}
vc1_2 c1_2 0 {vdd*bit(c1,2)}
vc1_1 c1_1 0 {vdd*bit(c1,1)}
vc1_0 c1_0 0 {vdd*bit(c1,0)}
vc2_2 c2_2 0 {vdd*bit(c2,2)}
vc2_1 c2_1 0 {vdd*bit(c2,1)}
vc2_0 c2_0 0 {vdd*bit(c2,0)}
.ends state_levels

* Bench supply
vdd vdd 0 {vdd}

* The same tone as the sequencer run, -15 dBm available from 50 ohm
.param f0=2.44e9 pavs_dbm=-15
vemf emf 0 sin(0 {sqrt(8*50*1e-3*10**(pavs_dbm/10))} {f0})

* Mode 1
xlevels_m1 m1_bias_en m1_cell_en2 m1_cell_en1 m1_cell_en0 m1_c1_2 m1_c1_1 m1_c1_0
+ m1_c2_2 m1_c2_1 m1_c2_0 state_levels weight=1 c1={c1_m1} c2={c2_m1}
rsource_m1 emf m1_in 50
rload_m1 m1_out 0 50
xdut_m1 m1_in m1_out vdd 0 m1_bias_en m1_cell_en2 m1_cell_en1 m1_cell_en0
+ m1_c1_2 m1_c1_1 m1_c1_0 m1_c2_2 m1_c2_1 m1_c2_0 hoyden_pa

* Mode 7
xlevels_m7 m7_bias_en m7_cell_en2 m7_cell_en1 m7_cell_en0 m7_c1_2 m7_c1_1 m7_c1_0
+ m7_c2_2 m7_c2_1 m7_c2_0 state_levels weight=7 c1={c1_m7} c2={c2_m7}
rsource_m7 emf m7_in 50
rload_m7 m7_out 0 50
xdut_m7 m7_in m7_out vdd 0 m7_bias_en m7_cell_en2 m7_cell_en1 m7_cell_en0
+ m7_c1_2 m7_c1_1 m7_c1_0 m7_c2_2 m7_c2_1 m7_c2_0 hoyden_pa

.control
op
print ${levels}
save v(emf) v(m1_out) v(m7_out)
tran ${step} ${stop} 0 ${step}
let simulated_end = time[length(time)-1]
print simulated_end
linearize v(emf) v(m1_out) v(m7_out)
set wr_singlescale
set wr_vecnames
wrdata ${waves} v(emf) v(m1_out) v(m7_out)
quit
.endc
.end
