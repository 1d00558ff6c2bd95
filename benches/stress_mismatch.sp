hoyden-pa device stress at 2:1 mismatch, from well under each mode's compression point to past it
* The load is set for each run (signoff sim --at rload=25,100).
.param rload=25
.control
set below = 6
.endc
.include $ROOT/benches/include/stress.spice
.end
