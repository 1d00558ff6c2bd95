hoyden-pa bank_c1 alone: least Q at 2.44 GHz over its codes

* The drain-side bank fed at top through 1 ohm, its bits driven to 0 or vdd.
.csparam vhigh = {vdd}
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd} ac 1
rsrc src top 1
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdut top vdd 0 b2 b1 b0 bank_c1

.control
let high = vhigh
set qmin = 1e9
foreach code 0 1 2 3 4 5 6 7
  alter vb2 dc = high*floor($code/4)
  alter vb1 dc = high*(floor($code/2) - 2*floor($code/4))
  alter vb0 dc = high*($code - 2*floor($code/2))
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
