hoyden-pa bank_c1 alone: least Q at 2.44 GHz over its codes

* The drain-side bank fed at top through 1 ohm, its bits driven to 0 or vdd.
.csparam vhigh = {vdd}
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd} ac 1
rsrc src top 1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
xdut top vdd 0 t0 t1 t2 t3 t4 t5 t6 bank_c1

.control
let high = vhigh
set qmin = 1e9
foreach code 0 1 2 3 4 5 6 7
  alter vt0 dc = high*($code gt 0)
  alter vt1 dc = high*($code gt 1)
  alter vt2 dc = high*($code gt 2)
  alter vt3 dc = high*($code gt 3)
  alter vt4 dc = high*($code gt 4)
  alter vt5 dc = high*($code gt 5)
  alter vt6 dc = high*($code gt 6)
  ac lin 1 2.44e9 2.44e9
  let y = -i(vsrc)/v(top)
  let q = imag(y)/real(y)
  if q < $qmin
    set qmin = "$&q"
  end
  destroy all
end
echo "q_min = $qmin"
.endc

.end
