* The amplifier under test, fed from the bench supply
xdut rf_in rf_out vdd 0 bias_en cell_en2 cell_en1 cell_en0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 hoyden_pa
vdd vdd 0 {vdd}
