preamp gain, bandwidth and noise
.include benches/fixture.spice
.include spice/wires_comparator.spice

xsupply vdd vss 0 fixture_supply
.include benches/preamp_setup.spice
.include benches/preamp_control.spice
.end
