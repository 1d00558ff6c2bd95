hoyden-pa switched banks: capacitance, Q and off-switch stress

* Each bank is fed at top through 1 ohm. The AC source gives the bank
* admittance; the sine is the stress drive, 1.8 V about vdd on the drain-side
* bank and 2.6 V about 0 V on the antenna-side bank.

.csparam vhigh = {vdd}
vdd vdd 0 {vdd}

* drain-side bank
vc1src c1src 0 dc {vdd} ac 1 sin({vdd} 1.8 2.44e9)
rc1src c1src c1top 1
vc1b2 c1b2 0 0
vc1b1 c1b1 0 0
vc1b0 c1b0 0 0
xc1 c1top vdd 0 c1b2 c1b1 c1b0 bank_c1

* antenna-side bank
vc2src c2src 0 dc 0 ac 1 sin(0 2.6 2.44e9)
rc2src c2src c2top 1
vc2b2 c2b2 0 0
vc2b1 c2b1 0 0
vc2b0 c2b0 0 0
xc2 c2top vdd 0 c2b2 c2b1 c2b0 bank_c2

.options method=gear

.control
set wr_singlescale
set wr_vecnames
let high = vhigh

* One cell of every unit is probed; the other cells of a unit are identical
* instances in parallel.
set probes = ( v(c1top) v(c2top) v(xc1.dnw) v(xc2.dnw)
+ v(xc1.xb0.plate) v(xc1.xb0.s1) v(xc1.xb0.s2) v(xc1.xb0.gtop) v(xc1.xb0.gmid) v(xc1.xb0.glow)
+ v(xc1.xb0.ptop) v(xc1.xb0.pmid) v(xc1.xb0.plow)
+ v(xc1.xb1a.plate) v(xc1.xb1a.s1) v(xc1.xb1a.s2) v(xc1.xb1a.gtop) v(xc1.xb1a.gmid) v(xc1.xb1a.glow)
+ v(xc1.xb1a.ptop) v(xc1.xb1a.pmid) v(xc1.xb1a.plow)
+ v(xc1.xb2a.plate) v(xc1.xb2a.s1) v(xc1.xb2a.s2) v(xc1.xb2a.gtop) v(xc1.xb2a.gmid) v(xc1.xb2a.glow)
+ v(xc1.xb2a.ptop) v(xc1.xb2a.pmid) v(xc1.xb2a.plow)
+ v(xc2.xb0.plate) v(xc2.xb0.s1) v(xc2.xb0.s2) v(xc2.xb0.gtop) v(xc2.xb0.gmid) v(xc2.xb0.glow)
+ v(xc2.xb0.ptop) v(xc2.xb0.pmid) v(xc2.xb0.plow)
+ v(xc2.xb1a.plate) v(xc2.xb1a.s1) v(xc2.xb1a.s2) v(xc2.xb1a.gtop) v(xc2.xb1a.gmid) v(xc2.xb1a.glow)
+ v(xc2.xb1a.ptop) v(xc2.xb1a.pmid) v(xc2.xb1a.plow)
+ v(xc2.xb2a.plate) v(xc2.xb2a.s1) v(xc2.xb2a.s2) v(xc2.xb2a.gtop) v(xc2.xb2a.gmid) v(xc2.xb2a.glow)
+ v(xc2.xb2a.ptop) v(xc2.xb2a.pmid) v(xc2.xb2a.plow) )
save $probes i(vc1src) i(vc2src)

* every code on both banks: admittance, then 40 cycles of stress with the last 10 kept
foreach code 0 1 2 3 4 5 6 7
  let level2 = high*floor($code/4)
  let level1 = high*(floor($code/2) - 2*floor($code/4))
  let level0 = high*($code - 2*floor($code/2))
  alter vc1b2 dc = level2
  alter vc1b1 dc = level1
  alter vc1b0 dc = level0
  alter vc2b2 dc = level2
  alter vc2b1 dc = level1
  alter vc2b0 dc = level0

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
