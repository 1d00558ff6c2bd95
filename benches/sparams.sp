hoyden-pa S-parameters, network loss and bias of modes 1 to 7
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param weight=1 capmode=1 biason=1
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/ports.spice
.include $ROOT/benches/include/network_alone.spice
.include $ROOT/benches/include/dut.spice

.control
set wr_singlescale
set wr_vecnames
foreach m 1 2 3 4 5 6 7
  alterparam weight=$m
  alterparam capmode=$m
  reset
  op
  echo "vbias_pa_m$m = $&v(xdut.vbias_pa)"
  alter @vport1[acmag] = 1
  alter @vport2[acmag] = 0
  ac dec 40 0.1g 10g
  wrdata sparams-fwd-m$m v(rf_in) v(rf_out)
  ac lin 9 2.40g 2.48g
  wrdata sparams-band-m$m v(rf_in) v(rf_out) v(alone_drain) v(alone_out)
  alter @vport1[acmag] = 0
  alter @vport2[acmag] = 1
  ac dec 40 0.1g 10g
  wrdata sparams-rev-m$m v(rf_in) v(rf_out)
  destroy all
end

* idle current of the power stage in mode 7
* Read from a transient that runs on from the operating point, so an operating point that
* failed over to a transient one shows up as a drift.
alterparam weight=7
alterparam capmode=7
reset
save i(l.xdut.xnet.xlchoke.l1)
tran 2n 1u 0 2n
linearize i(l.xdut.xnet.xlchoke.l1)
wrdata sparams-iq-m7 i(l.xdut.xnet.xlchoke.l1)
.endc
.end
