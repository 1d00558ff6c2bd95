* Lumped inductor, Q of 10 at 2.44 GHz
.subckt inductor a b l=1n
.param rseries={2*3.14159265*2.44e9*l/10}
l1 a mid {l}
r1 mid b {rseries}
.ends inductor
