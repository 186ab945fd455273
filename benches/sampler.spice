sampler SFDR: front end on the CDAC, quiet supply
.control
set record = quiet
.endc
.include benches/sampler_setup.spice
.end
