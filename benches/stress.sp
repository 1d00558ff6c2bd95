hoyden-pa device stress at each mode's compression point and 5 dB past it
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param mode=1 weight=1 capmode=1 biason=1
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/stress_probes.spice
.save v(rf_out)
.options method=gear

* Drive staircase: a reference step, then steps of `spacing` dB from pfirst, `cycles` cycles each
.param f0=2.44e9 tsettle=2n cycles=24 pref=-35 pfirst=-18 spacing=3
.param tstep={cycles/f0}
bemf emf 0 v = (time > tsettle) * sqrt(0.4*pow(10, (floor((time - tsettle)/tstep) < 1 ? pref : pfirst + spacing*(floor((time - tsettle)/tstep) - 1))/10)) * sin(2*pi*f0*(time - tsettle))
rsource emf rf_in 50
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
let f0 = 2.44e9
let tsettle = 2e-9
let coarse_cycles = 24
let coarse_steps = 11
let coarse_first = -18
let coarse_spacing = 3
let coarse_ref = -35

foreach m 1 2 3 4 5 6 7
  alterparam mode=$m
  alterparam weight=$m
  alterparam capmode=$m

  * Coarse pass: output swing of each step over its last half, against the reference step
  alterparam cycles=24
  alterparam pref=-35
  alterparam pfirst=-18
  alterparam spacing=3
  reset
  tran 4p 110.21n 0 8p
  let tstep = coarse_cycles/f0
  let gains = vector(coarse_steps)
  let k = 0
  while k < coarse_steps
    let t1 = tsettle + (k + 0.5)*tstep
    let t2 = tsettle + (k + 1)*tstep
    meas tran swing pp v(rf_out) from=$&t1 to=$&t2
    let level = coarse_first + coarse_spacing*(k - 1)
    if k = 0
      let level = coarse_ref
    end
    let gains[k] = 20*log10(swing) - level
    let k = k + 1
  end

  * First step 1 dB under the reference gain, interpolated in dB
  let icp = 1000
  let k = 2
  while k < coarse_steps
    if icp > 999
      if gains[k] < gains[0] - 1
        let before = gains[k-1] - gains[0] + 1
        let after = gains[k] - gains[0] + 1
        let icp = coarse_first + coarse_spacing*(k - 2 + before/(before - after))
      end
    end
    let k = k + 1
  end
  echo "stress_icp_m$m = $&icp"

  * Stress pass: 40 cycles at the compression point, 40 cycles 5 dB past it
  let past = icp + 5
  alterparam cycles=40
  alterparam pref=$&icp
  alterparam pfirst=$&past
  destroy all
  reset
  tran 2p 34.8n 0 4p
  linearize $probes
  wrdata stress-m$m $probes
  destroy all
end
.endc
.end
