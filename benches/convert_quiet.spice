apusar conversion, quiet run alone
.csparam ripple_amplitude=0
.csparam vdd_level={vdd}
.include benches/conversion.spice
.end
