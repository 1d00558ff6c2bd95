* Device stress on a drive staircase through each mode's compression point
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice
.include $ROOT/spice/pi_network.spice
.include $ROOT/spice/hoyden_pa.spice
.include $ROOT/build/bank_codes.spice
.param mode=1 weight=1 capmode=1 biason=1
.include $ROOT/benches/include/state.spice
.include $ROOT/benches/include/dut.spice
.include $ROOT/build/stress_probes.spice
.save v(rf_out) v(emf)
.options method=gear

* Drive staircase
* Steps of `cycles` cycles: nref steps at pref, then pfirst rising by `spacing` dB a step.
* The envelope moves linearly in amplitude over the first `ramp` cycles of every step, so the
* carrier starts from zero over a few cycles as a radio's does and no step is a jump.
.param f0=2.44e9 tsettle=2n cycles=8 ramp=3 pref=-35 nref=2 pfirst=-14 spacing=2
.param tstep={cycles/f0}
.func level(k) {k < nref ? pref : pfirst + spacing*(k - nref)}
.func amp(k) {k < 0 ? 0 : sqrt(0.4*pow(10, level(k)/10))}
.func stepof(t) {floor((t - tsettle)/tstep)}
.func rise(t) {min(1, (t - tsettle - stepof(t)*tstep)*f0/ramp)}
bemf emf 0 v = (time > tsettle) * (amp(stepof(time) - 1) + (amp(stepof(time)) - amp(stepof(time) - 1))*rise(time)) * sin(2*pi*f0*(time - tsettle))
rsource emf rf_in 50
rload rf_out 0 {rload}

.control
set wr_singlescale
set wr_vecnames
let f0 = 2.44e9
let tsettle = 2e-9
let coarse_cycles = 8
let coarse_steps = 8
let coarse_first = -15
let coarse_spacing = 3
let fine_cycles = 8
let above = 6.5

foreach m 1 2 3 4 5 6 7
  alterparam mode=$m
  alterparam weight=$m
  alterparam capmode=$m

  * Coarse pass: output swing over the last half of each step, against the second reference step
  alterparam nref=2
  alterparam pfirst=-15
  alterparam spacing=3
  reset
  let tstep = coarse_cycles/f0
  let tstop = tsettle + (coarse_steps + 2)*tstep
  tran 4p $&tstop 0 8p
  rusage time
  let gains = vector(coarse_steps + 2)
  let k = 1
  while k < coarse_steps + 2
    let t1 = tsettle + (k + 0.5)*tstep
    let t2 = tsettle + (k + 1)*tstep
    meas tran swing pp v(rf_out) from=$&t1 to=$&t2
    let level = coarse_first + coarse_spacing*(k - 2)
    if k = 1
      let level = -35
    end
    let gains[k] = 20*log10(swing) - level
    let k = k + 1
  end

  * First step 1 dB under the reference gain, interpolated in dB
  let icp = 1000
  let k = 3
  while k < coarse_steps + 2
    if icp > 999
      if gains[k] < gains[1] - 1
        let before = gains[k-1] - gains[1] + 1
        let after = gains[k] - gains[1] + 1
        let icp = coarse_first + coarse_spacing*(k - 3 + before/(before - after))
      end
    end
    let k = k + 1
  end
  if icp > 999
    echo "stress: mode $m did not compress in the coarse pass"
    quit 1
  end
  echo "stress_coarse_icp_m$m = $&icp"

  * Stress pass: fine steps from `below` dB under the coarse knee to `above` dB past it,
  * 0.25 dB in mode 7 for its overdrive margin and 0.5 dB in the others. The swing's peaks
  * include the harmonics, so the coarse knee lies from 1.5 dB past the fundamental's (mode 1
  * at ff_cold) to 0.5 dB before it (mode 7 at ff_cold). The post reads the knee from the fine
  * steps against four reference steps, 32 cycles, since a soft knee moves with a reference
  * that is still settling.
  let spacing = 0.5
  if $m = 7
    let spacing = 0.25
  end
  let first = icp - $below
  let steps = floor(($below + above)/spacing + 0.5) + 1
  let tstop = tsettle + (steps + 4)*fine_cycles/f0
  echo "stress_first_m$m = $&first"
  echo "stress_spacing_m$m = $&spacing"
  echo "stress_steps_m$m = $&steps"
  alterparam nref=4
  alterparam pfirst=$&first
  alterparam spacing=$&spacing
  destroy all
  reset
  tran 4p $&tstop 0 8p
  rusage time
  wrdata stress-m$m $probes
  linearize v(rf_out) v(emf)
  wrdata stress-tone-m$m v(rf_out) v(emf)
  destroy all
end
.endc
