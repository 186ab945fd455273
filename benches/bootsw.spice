bootstrapped switch: stress, on-resistance and tracking
.include benches/fixture.spice
.include spice/decoupling.spice

* SUPPLY, REFERENCE AND CONTROL
.param vrip=0.1 tlead=20n
.csparam ripple_half={0.5/frip}
.csparam tlead={tlead}
xsupply vdd vss ripple fixture_supply
xripple ripple fixture_ripple
xrefp vrefp fixture_reference level={vrefp_level}
xrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xdecap vdd vss vrefp vrefn vcm decoupling

vsmp smpsrc 0 pulse(0 {vdd} 1u 1n 1n 250n 1u)
asmpin [smpsrc] [smpd] fixture_adc
asmp [smpd] [smp_cell] fixture_dac
rsmp smp_cell smp {rcell}

* SWITCH UNDER TEST
* The input steps by 1 V tlead before each track, so the plates start 1 V away from vin.
vstep step 0 pulse(0.4 1.4 {2u-tlead} 2n 2n {1u-2n} 2u)
xinput step vin fixture_input
xdut vin smp bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vdd vss bootsw
xload vcm bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss carray

* ON-RESISTANCE COPY
* All segments tied together, 50 uA through them at 0.9 V.
vron ronsrc 0 0.9
xronin ronsrc ronin fixture_input
vbias biassrc 0 0.95
rbias biassrc ronbp 1k
xron ronin smp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp ronbp vdd vss bootsw

.save v(vin) v(step) v(smp) v(vdd) v(vss) v(ronin) v(ronbp) v(biassrc)
.save v(bp16) v(bp15) v(bp14) v(bp13) v(bp12) v(bp11) v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
.save v(xdut.smpx) v(xdut.smpy) v(xdut.ct) v(xdut.cb) v(xdut.g) v(xdut.pg) v(xdut.goff)
.tran 0.1n 5u

.control
set num_threads=1
* The bridges would cut trtol to 1 for the whole circuit and double the time points.
set xtrtol=7
run

* tracking error 200 ns into the down step (3 us) and the up step (4 us)
let terr = 0
foreach tmeas 3.2u 4.2u
  meas tran vsrc find v(step) at=$tmeas
  foreach plate bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
    meas tran vplate find v($plate) at=$tmeas
    let e = abs(vplate - vsrc)
    if e > terr
      let terr = e
    end
  end
end
let track_err_mv = terr * 1000

* on-resistance, mean over the middle of the third track
meas tran vbp avg v(ronbp) from=3.1u to=3.24u
meas tran vro avg v(ronin) from=3.1u to=3.24u
let ron_ohm = (vbp - vro) / ((0.95 - vbp) / 1k)

* steady state: every cycle after the first, skipping 20 ns after each edge of smp, of the
* input step (20 ns before each track) and of the supply ripple, whose ringing and coupling
* are transients and not steady-state stress
let phase = time - 1u - floor((time - 1u) / 1u) * 1u
let steady = (time gt 2u) * ((phase gt 20n) * (phase lt 250n) + (phase gt 270n) * (phase lt 1u - tlead))
let ripple_phase = time - floor(time / ripple_half) * ripple_half
let steady = steady * (ripple_phase gt 20n)
let vgs = 0 * time
let vgd = 0 * time
let vds = 0 * time
let vgs = vgs + (abs(v(smp) - v(vss)) - vgs) * (abs(v(smp) - v(vss)) gt vgs)
let vgd = vgd + (abs(v(smp) - v(xdut.smpx)) - vgd) * (abs(v(smp) - v(xdut.smpx)) gt vgd)
let vds = vds + (abs(v(xdut.smpx) - v(vss)) - vds) * (abs(v(xdut.smpx) - v(vss)) gt vds)
let vgs = vgs + (abs(v(smp) - v(vdd)) - vgs) * (abs(v(smp) - v(vdd)) gt vgs)
let vds = vds + (abs(v(xdut.smpx) - v(vdd)) - vds) * (abs(v(xdut.smpx) - v(vdd)) gt vds)
let vgs = vgs + (abs(v(xdut.smpx) - v(vss)) - vgs) * (abs(v(xdut.smpx) - v(vss)) gt vgs)
let vgd = vgd + (abs(v(xdut.smpx) - v(xdut.smpy)) - vgd) * (abs(v(xdut.smpx) - v(xdut.smpy)) gt vgd)
let vds = vds + (abs(v(xdut.smpy) - v(vss)) - vds) * (abs(v(xdut.smpy) - v(vss)) gt vds)
let vgs = vgs + (abs(v(xdut.smpx) - v(vdd)) - vgs) * (abs(v(xdut.smpx) - v(vdd)) gt vgs)
let vds = vds + (abs(v(xdut.smpy) - v(vdd)) - vds) * (abs(v(xdut.smpy) - v(vdd)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(vdd)) - vgs) * (abs(v(xdut.g) - v(vdd)) gt vgs)
let vgd = vgd + (abs(v(xdut.g) - v(xdut.ct)) - vgd) * (abs(v(xdut.g) - v(xdut.ct)) gt vgd)
let vds = vds + (abs(v(xdut.ct) - v(vdd)) - vds) * (abs(v(xdut.ct) - v(vdd)) gt vds)
let vgd = vgd + (abs(v(xdut.smpx) - v(xdut.cb)) - vgd) * (abs(v(xdut.smpx) - v(xdut.cb)) gt vgd)
let vds = vds + (abs(v(xdut.cb) - v(vss)) - vds) * (abs(v(xdut.cb) - v(vss)) gt vds)
let vgs = vgs + (abs(v(xdut.pg) - v(xdut.ct)) - vgs) * (abs(v(xdut.pg) - v(xdut.ct)) gt vgs)
let vgd = vgd + (abs(v(xdut.pg) - v(xdut.g)) - vgd) * (abs(v(xdut.pg) - v(xdut.g)) gt vgd)
let vds = vds + (abs(v(xdut.g) - v(xdut.ct)) - vds) * (abs(v(xdut.g) - v(xdut.ct)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(xdut.cb)) - vgs) * (abs(v(xdut.g) - v(xdut.cb)) gt vgs)
let vgd = vgd + (abs(v(xdut.g) - v(vin)) - vgd) * (abs(v(xdut.g) - v(vin)) gt vgd)
let vds = vds + (abs(v(vin) - v(xdut.cb)) - vds) * (abs(v(vin) - v(xdut.cb)) gt vds)
let vgs = vgs + (abs(v(xdut.smpy) - v(vdd)) - vgs) * (abs(v(xdut.smpy) - v(vdd)) gt vgs)
let vgd = vgd + (abs(v(xdut.smpy) - v(xdut.pg)) - vgd) * (abs(v(xdut.smpy) - v(xdut.pg)) gt vgd)
let vds = vds + (abs(v(xdut.pg) - v(vdd)) - vds) * (abs(v(xdut.pg) - v(vdd)) gt vds)
let vgs = vgs + (abs(v(xdut.smpy) - v(xdut.cb)) - vgs) * (abs(v(xdut.smpy) - v(xdut.cb)) gt vgs)
let vds = vds + (abs(v(xdut.pg) - v(xdut.cb)) - vds) * (abs(v(xdut.pg) - v(xdut.cb)) gt vds)
let vgs = vgs + (abs(v(vdd) - v(xdut.goff)) - vgs) * (abs(v(vdd) - v(xdut.goff)) gt vgs)
let vgd = vgd + (abs(v(vdd) - v(xdut.g)) - vgd) * (abs(v(vdd) - v(xdut.g)) gt vgd)
let vds = vds + (abs(v(xdut.g) - v(xdut.goff)) - vds) * (abs(v(xdut.g) - v(xdut.goff)) gt vds)
let vgd = vgd + (abs(v(xdut.smpx) - v(xdut.goff)) - vgd) * (abs(v(xdut.smpx) - v(xdut.goff)) gt vgd)
let vds = vds + (abs(v(xdut.goff) - v(vss)) - vds) * (abs(v(xdut.goff) - v(vss)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp16)) - vgs) * (abs(v(xdut.g) - v(bp16)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp16)) - vds) * (abs(v(vin) - v(bp16)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp15)) - vgs) * (abs(v(xdut.g) - v(bp15)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp15)) - vds) * (abs(v(vin) - v(bp15)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp14)) - vgs) * (abs(v(xdut.g) - v(bp14)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp14)) - vds) * (abs(v(vin) - v(bp14)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp13)) - vgs) * (abs(v(xdut.g) - v(bp13)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp13)) - vds) * (abs(v(vin) - v(bp13)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp12)) - vgs) * (abs(v(xdut.g) - v(bp12)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp12)) - vds) * (abs(v(vin) - v(bp12)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp11)) - vgs) * (abs(v(xdut.g) - v(bp11)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp11)) - vds) * (abs(v(vin) - v(bp11)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp10)) - vgs) * (abs(v(xdut.g) - v(bp10)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp10)) - vds) * (abs(v(vin) - v(bp10)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp9)) - vgs) * (abs(v(xdut.g) - v(bp9)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp9)) - vds) * (abs(v(vin) - v(bp9)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp8)) - vgs) * (abs(v(xdut.g) - v(bp8)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp8)) - vds) * (abs(v(vin) - v(bp8)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp7)) - vgs) * (abs(v(xdut.g) - v(bp7)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp7)) - vds) * (abs(v(vin) - v(bp7)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp6)) - vgs) * (abs(v(xdut.g) - v(bp6)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp6)) - vds) * (abs(v(vin) - v(bp6)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp5)) - vgs) * (abs(v(xdut.g) - v(bp5)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp5)) - vds) * (abs(v(vin) - v(bp5)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp4)) - vgs) * (abs(v(xdut.g) - v(bp4)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp4)) - vds) * (abs(v(vin) - v(bp4)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp3)) - vgs) * (abs(v(xdut.g) - v(bp3)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp3)) - vds) * (abs(v(vin) - v(bp3)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp2)) - vgs) * (abs(v(xdut.g) - v(bp2)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp2)) - vds) * (abs(v(vin) - v(bp2)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp1)) - vgs) * (abs(v(xdut.g) - v(bp1)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp1)) - vds) * (abs(v(vin) - v(bp1)) gt vds)
let vgs = vgs + (abs(v(xdut.g) - v(bp0)) - vgs) * (abs(v(xdut.g) - v(bp0)) gt vgs)
let vds = vds + (abs(v(vin) - v(bp0)) - vds) * (abs(v(vin) - v(bp0)) gt vds)
let vgs_max_v = vecmax(vgs * steady)
let vgd_max_v = vecmax(vgd * steady)
let vds_max_v = vecmax(vds * steady)

* gate against the plates as tracking starts
let vgd_start = 0 * time
foreach plate bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
  let vgd_start = vgd_start + (v(xdut.g) - v($plate) - vgd_start) * (v(xdut.g) - v($plate) gt vgd_start)
end
let vgd_peak_v = vecmax(vgd_start)

meas tran vdd_max max v(vdd) from=2u to=5u
meas tran vdd_min min v(vdd) from=2u to=5u

echo "vgd_peak_v = $&vgd_peak_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
echo "ron_ohm = $&ron_ohm"
echo "track_err_mv = $&track_err_mv"
echo "vdd_chip_max_v = $&vdd_max"
echo "vdd_chip_min_v = $&vdd_min"
.endc
.end
