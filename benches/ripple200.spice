apusar conversion, quiet and under 200 mVpp supply ripple
.csparam ripple_amplitude=0.2
.csparam vdd_level={vdd}
.include benches/conversion.spice
.end
