hoyden-pa compression, modes 1 to 7
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param mode=1 weight=1 capmode=1 biason=1
.include $ROOT/benches/include/drive_levels.spice
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/staircase.spice
.include $ROOT/benches/include/dut.spice
.options method=gear

.control
save v(emf) v(rf_out) i(vdd)
set wr_singlescale
set wr_vecnames
foreach m 1 2 3 4 5 6 7
  alterparam mode=$m
  alterparam weight=$m
  alterparam capmode=$m
  reset
  tran 2p 215.2n 0 4p
  linearize v(emf) v(rf_out) i(vdd)
  wrdata compression_m{$m}.txt v(emf) v(rf_out) i(vdd)
  destroy all
end
.endc
.end
