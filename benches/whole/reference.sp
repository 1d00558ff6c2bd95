hoyden-pa steady-tone reference at 2.44 GHz, the modes of the whole run held by DC levels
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
.subckt state_levels bias_en cell_en2 cell_en1 cell_en0
+ c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ weight=1 c1=0 c2=0
vbias_en bias_en 0 {vdd}
vcell_en2 cell_en2 0 {vdd*bit(weight,2)}
vcell_en1 cell_en1 0 {vdd*bit(weight,1)}
vcell_en0 cell_en0 0 {vdd*bit(weight,0)}
vc1_0 c1_0 0 {c1 > 0 ? vdd : 0}
vc1_1 c1_1 0 {c1 > 1 ? vdd : 0}
vc1_2 c1_2 0 {c1 > 2 ? vdd : 0}
vc1_3 c1_3 0 {c1 > 3 ? vdd : 0}
vc1_4 c1_4 0 {c1 > 4 ? vdd : 0}
vc1_5 c1_5 0 {c1 > 5 ? vdd : 0}
vc1_6 c1_6 0 {c1 > 6 ? vdd : 0}
vc2_0 c2_0 0 {c2 > 0 ? vdd : 0}
vc2_1 c2_1 0 {c2 > 1 ? vdd : 0}
vc2_2 c2_2 0 {c2 > 2 ? vdd : 0}
vc2_3 c2_3 0 {c2 > 3 ? vdd : 0}
vc2_4 c2_4 0 {c2 > 4 ? vdd : 0}
vc2_5 c2_5 0 {c2 > 5 ? vdd : 0}
vc2_6 c2_6 0 {c2 > 6 ? vdd : 0}
.ends state_levels

* Bench supply
vdd vdd 0 {vdd}

* The same tone as the sequencer run, -15 dBm available from 50 ohm
.param f0=2.44e9 pavs_dbm=-15
vemf emf 0 sin(0 {sqrt(8*50*1e-3*10**(pavs_dbm/10))} {f0})

${instances}
.control
op
print ${levels}
save ${outputs}
tran ${step} ${stop} 0 ${step}
let simulated_end = time[length(time)-1]
print simulated_end
linearize ${outputs}
set wr_singlescale
set wr_vecnames
wrdata ${waves} ${outputs}
quit
.endc
.end
