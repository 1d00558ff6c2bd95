* The output network alone, fed from the drain side with the same codes, for its own loss
xnetwork_alone alone_drain alone_out vdd 0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 pi_network
ialone 0 alone_drain dc 0 ac 1m
ralone alone_out 0 50
