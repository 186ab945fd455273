front end alone: boosted gate drive at the sampling instant
.include benches/fixture.spice
.include spice/decoupling.spice
.include build/xschem/carray.spice

* SUPPLY AND REFERENCES
xsupply vdd vss 0 fixture_supply
xrefp vrefp fixture_reference level={vrefp_level}
xrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xdecap vdd vss vrefp vrefn vcm decoupling

* INPUTS
* +0.95 FS for the first sample and -0.95 FS for the second, so each side is sampled once
* near the top of its range, where the boosted gate stands highest.
vinpsrc inpsrc 0 pulse(1.375 0.425 1.6u 2n 2n 10u 20u)
vinnsrc innsrc 0 pulse(0.425 1.375 1.6u 2n 2n 10u 20u)
xinp inpsrc vinp fixture_input
xinn innsrc vinn fixture_input

* CONTROLS
* One reset microsecond charges the boost capacitors, then two tracks start at 1 us and 2 us.
vsmpt smptsrc 0 pulse(0 {vdd} 1u 0.1n 0.1n 218.75n 1u)
vsmpb smpbsrc 0 pulse(0 {vdd} 1u 0.1n 0.1n 250n 1u)
actrlin [smptsrc smpbsrc] [smptd smpbd] fixture_adc
actrl [smptd smpbd] [smpt_cell smpb_cell] fixture_dac
rsmpt smpt_cell smpt {rcell}
rsmpb smpb_cell smpb {rcell}

* FRONT END ON BOTH ARRAYS
xdut vinp vinn vtp vtn vcm smpt smpb
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vdd vss frontend
xarrayp vtp bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vss carray
xarrayn vtn bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vss carray

.save v(vinp) v(vinn) v(smpt) v(vdd) v(vss) v(xdut.xbootp.g) v(xdut.xbootn.g)
.tran 0.5n 2.3u

.control
set num_threads=1
* The bridges would cut trtol to 1 for the whole circuit and double the time points.
set xtrtol=7
run

* GATE DRIVE AS SMPT FALLS
let half = {vdd} / 2
let worst = 10
foreach edge 1 2
  meas tran tedge when v(smpt)=half fall=$edge
  meas tran vhigh find v(vdd) at=tedge
  meas tran vlow find v(vss) at=tedge
  let vsupply = vhigh - vlow
  meas tran gatep find v(xdut.xbootp.g) at=tedge
  meas tran inputp find v(vinp) at=tedge
  meas tran gaten find v(xdut.xbootn.g) at=tedge
  meas tran inputn find v(vinn) at=tedge
  let ratiop = (gatep - inputp) / vsupply
  let ration = (gaten - inputn) / vsupply
  echo "sample $edge: P gate $&gatep V on $&inputp V, N gate $&gaten V on $&inputn V, supply $&vsupply V"
  echo "sample $edge: ratio P $&ratiop, N $&ration"
  if ratiop < worst
    let worst = ratiop
  end
  if ration < worst
    let worst = ration
  end
end
echo "boost_ratio = $&worst"
.endc
.end
