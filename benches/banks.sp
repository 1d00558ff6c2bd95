hoyden-pa switched banks: capacitance, Q and off-switch stress

* Each bank is fed at top through 1 ohm. The AC source gives the bank
* admittance; the sine is the stress drive, 1.8 V about vdd on the drain-side
* bank and 2.6 V about 0 V on the antenna-side bank.

.csparam vhigh = {vdd}
vdd vdd 0 {vdd}

* drain-side bank
vc1src c1src 0 dc {vdd} ac 1 sin({vdd} 1.8 2.44e9)
rc1src c1src c1top 1
vc1t0 c1t0 0 0
vc1t1 c1t1 0 0
vc1t2 c1t2 0 0
vc1t3 c1t3 0 0
vc1t4 c1t4 0 0
vc1t5 c1t5 0 0
vc1t6 c1t6 0 0
xc1 c1top vdd 0 c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 bank_c1

* antenna-side bank
vc2src c2src 0 dc 0 ac 1 sin(0 2.6 2.44e9)
rc2src c2src c2top 1
vc2t0 c2t0 0 0
vc2t1 c2t1 0 0
vc2t2 c2t2 0 0
vc2t3 c2t3 0 0
vc2t4 c2t4 0 0
vc2t5 c2t5 0 0
vc2t6 c2t6 0 0
xc2 c2top vdd 0 c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 bank_c2

.options method=gear

.control
set wr_singlescale
set wr_vecnames
let high = vhigh

* One cell of every unit is probed; the other cells of a unit are identical
* instances in parallel.
set probes = ( v(c1top) v(c2top) v(xc1.dnw) v(xc2.dnw)
+ v(xc1.xt0.plate) v(xc1.xt0.s1) v(xc1.xt0.s2) v(xc1.xt0.gtop) v(xc1.xt0.gmid) v(xc1.xt0.glow)
+ v(xc1.xt0.ptop) v(xc1.xt0.pmid) v(xc1.xt0.plow)
+ v(xc1.xt3.plate) v(xc1.xt3.s1) v(xc1.xt3.s2) v(xc1.xt3.gtop) v(xc1.xt3.gmid) v(xc1.xt3.glow)
+ v(xc1.xt3.ptop) v(xc1.xt3.pmid) v(xc1.xt3.plow)
+ v(xc1.xt6.plate) v(xc1.xt6.s1) v(xc1.xt6.s2) v(xc1.xt6.gtop) v(xc1.xt6.gmid) v(xc1.xt6.glow)
+ v(xc1.xt6.ptop) v(xc1.xt6.pmid) v(xc1.xt6.plow)
+ v(xc2.xt0.plate) v(xc2.xt0.s1) v(xc2.xt0.s2) v(xc2.xt0.gtop) v(xc2.xt0.gmid) v(xc2.xt0.glow)
+ v(xc2.xt0.ptop) v(xc2.xt0.pmid) v(xc2.xt0.plow)
+ v(xc2.xt3.plate) v(xc2.xt3.s1) v(xc2.xt3.s2) v(xc2.xt3.gtop) v(xc2.xt3.gmid) v(xc2.xt3.glow)
+ v(xc2.xt3.ptop) v(xc2.xt3.pmid) v(xc2.xt3.plow)
+ v(xc2.xt6.plate) v(xc2.xt6.s1) v(xc2.xt6.s2) v(xc2.xt6.gtop) v(xc2.xt6.gmid) v(xc2.xt6.glow)
+ v(xc2.xt6.ptop) v(xc2.xt6.pmid) v(xc2.xt6.plow) )
save $probes i(vc1src) i(vc2src)

* every code on both banks: admittance, then 40 cycles of stress with the last 10 kept
foreach code 0 1 2 3 4 5 6 7
  alter vc1t0 dc = high*($code gt 0)
  alter vc2t0 dc = high*($code gt 0)
  alter vc1t1 dc = high*($code gt 1)
  alter vc2t1 dc = high*($code gt 1)
  alter vc1t2 dc = high*($code gt 2)
  alter vc2t2 dc = high*($code gt 2)
  alter vc1t3 dc = high*($code gt 3)
  alter vc2t3 dc = high*($code gt 3)
  alter vc1t4 dc = high*($code gt 4)
  alter vc2t4 dc = high*($code gt 4)
  alter vc1t5 dc = high*($code gt 5)
  alter vc2t5 dc = high*($code gt 5)
  alter vc1t6 dc = high*($code gt 6)
  alter vc2t6 dc = high*($code gt 6)

  ac lin 1 2.44e9 2.44e9
  let yc1 = -i(vc1src)/v(c1top)
  let yc2 = -i(vc2src)/v(c2top)
  wrdata banks_ac{$code}.txt yc1 yc2

  tran 10.2459p 16.3934n 12.2951n 10.2459p
  linearize
  wrdata banks_stress{$code}.txt $probes
  destroy all
end
.endc

.end
