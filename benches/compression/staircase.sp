hoyden-pa drive staircase at 2.44 GHz, mode ${mode}, ${name}
.include ${header}
.include ${netlist}
.include ${root}/spice/inductor.spice
.include ${root}/spice/power_stage.spice
.include ${root}/spice/pi_network.spice
.include ${root}/spice/hoyden_pa.spice
.include ${root}/build/bank_codes.spice
.param mode=${mode} weight=${mode} capmode=${mode} biason=1
.include ${root}/benches/include/state.spice
.include ${root}/benches/include/dut.spice
.options num_threads=1 method=gear

* Drive behind 50 ohm, steps of whole cycles that change at zero crossings of the tone
.param f0=2.44e9 tsettle=${tsettle}
venvelope envelope 0 pwl(${envelope})
bemf emf 0 v = v(envelope) * sin(2*pi*f0*(time - tsettle))
rsource emf rf_in 50
rload rf_out 0 50

.control
save v(emf) v(rf_out) i(vdd)
tran ${step} ${stop} 0 ${max_step}
let simulated_end = time[length(time)-1]
print simulated_end
linearize v(emf) v(rf_out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata ${waves} v(emf) v(rf_out) i(vdd)
quit
.endc
.end
