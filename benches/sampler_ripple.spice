sampler SFDR: front end on the CDAC, 100 mVpp supply ripple at 83/64 MHz
.control
set record = ripple
alterparam vrip=0.1
alterparam frip=1.296875e6
reset
.endc
.include benches/sampler_setup.spice
.end
