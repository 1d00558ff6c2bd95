* Control levels of one sequencer state (weight, capmode, biason), codes from the RTL table
.func bit(x,n) {floor(x/2**n) - 2*floor(x/2**(n+1))}
.param c1_code={capmode==1 ? c1_m1 : capmode==2 ? c1_m2 : capmode==3 ? c1_m3 : capmode==4 ? c1_m4 : capmode==5 ? c1_m5 : capmode==6 ? c1_m6 : c1_m7}
.param c2_code={capmode==1 ? c2_m1 : capmode==2 ? c2_m2 : capmode==3 ? c2_m3 : capmode==4 ? c2_m4 : capmode==5 ? c2_m5 : capmode==6 ? c2_m6 : c2_m7}

vbias_en bias_en 0 {vdd*biason}
vcell_en2 cell_en2 0 {vdd*bit(weight,2)}
vcell_en1 cell_en1 0 {vdd*bit(weight,1)}
vcell_en0 cell_en0 0 {vdd*bit(weight,0)}
vc1_0 c1_0 0 {c1_code > 0 ? vdd : 0}
vc1_1 c1_1 0 {c1_code > 1 ? vdd : 0}
vc1_2 c1_2 0 {c1_code > 2 ? vdd : 0}
vc1_3 c1_3 0 {c1_code > 3 ? vdd : 0}
vc1_4 c1_4 0 {c1_code > 4 ? vdd : 0}
vc1_5 c1_5 0 {c1_code > 5 ? vdd : 0}
vc1_6 c1_6 0 {c1_code > 6 ? vdd : 0}
vc2_0 c2_0 0 {c2_code > 0 ? vdd : 0}
vc2_1 c2_1 0 {c2_code > 1 ? vdd : 0}
vc2_2 c2_2 0 {c2_code > 2 ? vdd : 0}
vc2_3 c2_3 0 {c2_code > 3 ? vdd : 0}
vc2_4 c2_4 0 {c2_code > 4 ? vdd : 0}
vc2_5 c2_5 0 {c2_code > 5 ? vdd : 0}
vc2_6 c2_6 0 {c2_code > 6 ? vdd : 0}
