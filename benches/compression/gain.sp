hoyden-pa small-signal gain at 2.44 GHz, mode ${mode}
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
.options num_threads=1

* 1 V of EMF behind 50 ohm, so the transducer gain is |2 v(rf_out)| squared
vemf emf 0 dc 0 ac 1
rsource emf rf_in 50
rload rf_out 0 50

.control
ac lin 1 2.44e9 2.44e9
let ac_gain_db = db(2*v(rf_out))
print ac_gain_db
quit
.endc
.end
