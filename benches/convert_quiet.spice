apusar conversion, quiet run alone
.param ripple_amplitude=0
.csparam ripple_amplitude={ripple_amplitude}
.csparam vdd_level={vdd}
.include benches/conversion.spice
.end
