* 50 ohm ports for S-parameters: port 1 at rf_in, port 2 at rf_out
vport1 emf1 0 dc 0 ac 1
rport1 emf1 rf_in 50
vport2 emf2 0 dc 0 ac 0
rport2 emf2 rf_out 50
