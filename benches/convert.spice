apusar conversion, quiet and under 100 mVpp supply ripple
.param ripple_amplitude=0.1
.csparam ripple_amplitude={ripple_amplitude}
.csparam vdd_level={vdd}
.include benches/conversion.spice
.end
