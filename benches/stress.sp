hoyden-pa device stress at the top drive of each mode
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param mode=1 weight=1 capmode=1 biason=1
.include $ROOT/benches/include/drive_levels.spice
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/stress_probes.spice
.options method=gear

* Top point of each mode's compression sweep, reached over 10 cycles and held for 60
.param f0=2.44e9
.param ptop={(mode==1 ? pfirst_m1 : mode==2 ? pfirst_m2 : mode==3 ? pfirst_m3 : mode==4 ? pfirst_m4 : mode==5 ? pfirst_m5 : mode==6 ? pfirst_m6 : pfirst_m7) + 11}
bemf emf 0 v = min(time*f0/10, 1) * sqrt(0.4*pow(10, ptop/10)) * sin(2*pi*f0*time)
rsource emf rf_in 50
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
foreach m 1 2 3 4 5 6 7
  alterparam mode=$m
  alterparam weight=$m
  alterparam capmode=$m
  reset
  tran 2p 28.7n 0 4p
  linearize $probes
  wrdata stress-m$m $probes
  destroy all
end
.endc
.end
