apusar conversion, quiet and under 100 mVpp supply ripple
.csparam ripple_amplitude=0.1
.csparam vdd_level={vdd}
.include benches/conversion.spice
.end
