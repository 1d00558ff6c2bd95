* Power stage: seven units in cells of weight 4, 2 and 1
.subckt power_stage drain drive vbias vcas en2 en1 en0 vdd vss

* cell of weight 4
xu0 drain drive vbias vcas en2 vdd vss pa_unit
xu1 drain drive vbias vcas en2 vdd vss pa_unit
xu2 drain drive vbias vcas en2 vdd vss pa_unit
xu3 drain drive vbias vcas en2 vdd vss pa_unit

* cell of weight 2
xu4 drain drive vbias vcas en1 vdd vss pa_unit
xu5 drain drive vbias vcas en1 vdd vss pa_unit

* cell of weight 1
xu6 drain drive vbias vcas en0 vdd vss pa_unit

.ends power_stage
