hoyden-pa device stress through each mode's compression point and past it, 50 ohm load
.param rload=50
.control
set below = 3
.endc
.include $ROOT/benches/include/stress.spice
.end
