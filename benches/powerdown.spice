apusar power-down current after one conversion
* One conversion from reset, then power-down. start falls and pd rises during the conversion,
* which runs whole; the logic drops aen at its end. The current of each pin is read on the chip
* side of its package, because the reference's board capacitor recharges through 5 ohm for
* microseconds after the conversion.

.include benches/conversion_setup.spice

.param code=512
.param tdown={tstart+tconv}
.param tsettle=0.5u twindow=2u
.param tstop={tdown+tsettle+twindow+10n}
.csparam tdown={tdown} tsettle={tsettle} twindow={twindow}
.csparam vdd_level={vdd}

* MODES
vstart start 0 pwl(0 {vdd} {tstart+200n} {vdd} {tstart+201n} 0)
vpd pd 0 pwl(0 0 {tstart+200n} 0 {tstart+201n} {vdd})

* INPUTS AND SUPPLY
vinp_source inp_source 0 {vpos(code)}
vinn_source inn_source 0 {vneg(code)}
vripple ripple 0 0

.tran 1n {tstop} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(aen) v(code) v.xsupply.vdc#branch l.xvrefp.xpin.lpkg#branch l.xvrefn.xpin.lpkg#branch
+ l.xvcm.xpin.lpkg#branch
run
rusage accept rejected traniter

* Mean current of each pin, as the power row takes it: every pin counts by its magnitude.
let pin0 = v.xsupply.vdc#branch
let pin1 = l.xvrefp.xpin.lpkg#branch
let pin2 = l.xvrefn.xpin.lpkg#branch
let pin3 = l.xvcm.xpin.lpkg#branch

* power-down window
let begin = tdown + tsettle
let end = begin + twindow
meas tran idle_vdd avg pin0 from=$&begin to=$&end
meas tran idle_refp avg pin1 from=$&begin to=$&end
meas tran idle_refn avg pin2 from=$&begin to=$&end
meas tran idle_cm avg pin3 from=$&begin to=$&end
meas tran aen_max max v(aen) from=$&begin to=$&end
let idle_ua = (abs(idle_vdd) + abs(idle_refp) + abs(idle_refn) + abs(idle_cm))*1e6
let idle_uw = (abs(idle_vdd)*vdd_level + abs(idle_refp)*vrefp_level + abs(idle_refn)*vrefn_level + abs(idle_cm)*vcm_level)*1e6
echo "idle_ua = $&idle_ua"
echo "idle_uw = $&idle_uw"
echo "aen_max_v = $&aen_max"

* the conversion and its code
let conversion_end = tstart + tconv
meas tran run_vdd avg pin0 from=$&tstart to=$&conversion_end
meas tran run_refp avg pin1 from=$&tstart to=$&conversion_end
meas tran run_refn avg pin2 from=$&tstart to=$&conversion_end
meas tran run_cm avg pin3 from=$&tstart to=$&conversion_end
let conversion_uw = (abs(run_vdd)*vdd_level + abs(run_refp)*vrefp_level + abs(run_refn)*vrefn_level + abs(run_cm)*vcm_level)*1e6
let tread = tstart + 15.5*62.5e-9
meas tran code_read find v(code) at=$&tread
echo "conversion_uw = $&conversion_uw"
echo "code_read = $&code_read"

* energy a conversion above idle, and the mean power at 8 kS/s
let energy_pj = (conversion_uw - idle_uw)*tconv*1e6
let power_8ks_uw = idle_uw + 8e3*energy_pj*1e-6
echo "energy_pj = $&energy_pj"
echo "power_8ks_uw = $&power_8ks_uw"
.endc
.end
