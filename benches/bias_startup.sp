hoyden-pa bias: start-up from supply ramps and enable edges
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/power_stage.spice

* Supply ramps from zero to vdd over tramp, or starts at vdd with full = 1. With tied = 1
* the enable is tied to the supply, and with tied = 0 it follows the pattern low, high,
* low, high at full supply.
.param tramp=1u full=0 tied=1 iprobe=0
vdd vdd 0 pwl(0 {full*vdd} {tramp} {vdd})
vpattern pattern 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0 5u 0 5.0001u {vdd})
ben en 0 v = {tied} > 0.5 ? v(vdd) : v(pattern)

xbias en vbias_pa vbias_drv vcas vdd 0 bias

* DC load step on vbias_pa for its source resistance
iprobe vbias_pa 0 dc {iprobe}

* loads as in the amplifier, fed from their own copy of the supply so that i(vdd) is the bias alone
vload load 0 pwl(0 {full*vdd} {tramp} {vdd})
xdrv rf_in drive vbias_drv load 0 driver
rsource rf_in 0 50
xldrv load drive inductor l=3.2n
xstage load drive vbias_pa vcas load load load load 0 power_stage

.control
set wr_singlescale
set wr_vecnames
save v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)

* steady state at full supply
alterparam full=1
alterparam tied=1
reset
op
wrdata bias_startup-steady v(vbias_pa) v(vbias_drv) v(vcas) i(vdd)
destroy all
alterparam iprobe=100u
reset
op
wrdata bias_startup-probe v(vbias_pa)
destroy all
alterparam iprobe=0

* 1 us supply ramp from zero
alterparam full=0
alterparam tramp=1u
reset
tran 5n 5u 0 5n uic
linearize v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
wrdata bias_startup-ramp1u v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
destroy all

* 100 us supply ramp from zero
alterparam tramp=100u
reset
tran 50n 105u 0 50n uic
linearize v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
wrdata bias_startup-ramp100u v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
destroy all

* enable low, high, low, high at full supply
alterparam full=1
alterparam tramp=1n
alterparam tied=0
reset
tran 1n 8u 0 1n
linearize v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
wrdata bias_startup-enable v(vbias_pa) v(vbias_drv) v(vcas) v(en) i(vdd)
.endc
.end
