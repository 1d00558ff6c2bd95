hoyden-pa power_stage alone: transconductance and current at its bias

* All seven units on, drain held at vdd, the drive fed with a small signal at
* 2.44 GHz. vbias_pa and vcas take their typical values from the bias block.
vdd vdd 0 {vdd}
vdrain drain 0 {vdd}
vdrive drive 0 dc 0 ac 1
vbias vbias 0 0.77
vcas vcas 0 1.65
ven2 en2 0 {vdd}
ven1 en1 0 {vdd}
ven0 en0 0 {vdd}
xdut drain drive vbias vcas en2 en1 en0 vdd 0 power_stage

.control
op
let idd = -i(vdrain)*1e3
echo "idd_ma = $&idd"
ac lin 1 2.44e9 2.44e9
let gm = abs(i(vdrain))*1e3
echo "gm_ms = $&gm"
.endc

.end
