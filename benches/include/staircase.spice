* Drive staircase at 2.44 GHz: a small-signal step 20 dB under the first knee point, then
* 12 knee points 1 dB apart, 40 cycles each, behind a 50 ohm source
.param f0=2.44e9 cycles=40 tsettle=2n
.param pfirst={mode==1 ? pfirst_m1 : mode==2 ? pfirst_m2 : mode==3 ? pfirst_m3 : mode==4 ? pfirst_m4 : mode==5 ? pfirst_m5 : mode==6 ? pfirst_m6 : pfirst_m7}
.param tstep={cycles/f0} tstop={tsettle + 13*cycles/f0}

* EMF amplitude for an available power P in dBm is sqrt(8 * 50 * 1 mW * 10^(P/10))
bemf emf 0 v = (time > tsettle) * sqrt(0.4*pow(10, (floor((time - tsettle)/tstep) < 1 ? pfirst - 20 : pfirst + floor((time - tsettle)/tstep) - 1)/10)) * sin(2*pi*f0*(time - tsettle))
rsource emf rf_in 50
rload rf_out 0 50
