hoyden-pa S-parameters of the sequencer's intermediate states
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param weight=0 capmode=1 biason=1
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/ports.spice
.include $ROOT/benches/include/dut.spice

* Bias-on states with 0 <= weight < cap mode, then the bias-off states of mode 0 and reset
.control
set wr_singlescale
set wr_vecnames
foreach capmode 1 2 3 4 5 6 7
  foreach weight 0 1 2 3 4 5 6
    if $weight < $capmode
      alterparam biason=1
      alterparam capmode=$capmode
      alterparam weight=$weight
      reset
      alter @vport1[acmag] = 1
      alter @vport2[acmag] = 0
      ac dec 40 0.1g 10g
      wrdata steps-fwd-b1-c{$capmode}-w{$weight} v(rf_in) v(rf_out)
      alter @vport1[acmag] = 0
      alter @vport2[acmag] = 1
      ac dec 40 0.1g 10g
      wrdata steps-rev-b1-c{$capmode}-w{$weight} v(rf_in) v(rf_out)
      destroy all
    end
  end
end
foreach capmode 1 2 3 4 5 6 7
  alterparam biason=0
  alterparam capmode=$capmode
  alterparam weight=0
  reset
  alter @vport1[acmag] = 1
  alter @vport2[acmag] = 0
  ac dec 40 0.1g 10g
  wrdata steps-fwd-b0-c{$capmode}-w0 v(rf_in) v(rf_out)
  alter @vport1[acmag] = 0
  alter @vport2[acmag] = 1
  ac dec 40 0.1g 10g
  wrdata steps-rev-b0-c{$capmode}-w0 v(rf_in) v(rf_out)
  destroy all
end
.endc
.end
