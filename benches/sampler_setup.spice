* SAMPLER SETUP
* Front end on the CDAC, 64 coherent samples near Nyquist. The bench sets the string variable
* record (quiet or ripple) and any ripple parameters before it includes this file last.
.include benches/fixture.spice
.include spice/frontend.spice
.include spice/wires_frontend.spice
.include spice/cdac.spice
.include spice/drivers.spice
.include spice/wires_cdac.spice
.include spice/decoupling.spice

.param fin={31/64*1e6} amplitude=0.4456

* SUPPLY AND REFERENCES
xsupply vdd vss ripple fixture_supply
xripple ripple fixture_ripple
xrefp vrefp fixture_reference level={vrefp_level}
xrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xdecap vdd vss vrefp vrefn vcm decoupling

* INPUTS
vinpsrc inpsrc 0 sin({vcm_level} {amplitude} {fin})
vinnsrc innsrc 0 sin({vcm_level} {-amplitude} {fin})
xinp inpsrc vinp fixture_input
xinn innsrc vinn fixture_input

* CONTROLS
* One reset microsecond with every switch and driver off charges the boost capacitors,
* then conversion k starts at (k + 1) us.
vsmpt smptsrc 0 pulse(0 {vdd} 1u 0.1n 0.1n 218.75n 1u)
vsmpb smpbsrc 0 pulse(0 {vdd} 1u 0.1n 0.1n 250n 1u)
vden densrc 0 pulse(0 {vdd} 1.28125u 0.1n 0.1n 687.5n 1u)
vlow lowsrc 0 0
vhigh highsrc 0 {vdd}
actrlin [smptsrc smpbsrc densrc lowsrc highsrc] [smptd smpbd dend lowd highd] fixture_adc
actrl [smptd smpbd dend lowd highd] [smpt_cell smpb_cell den_cell low_cell high_cell] fixture_dac
rsmpt smpt_cell smpt {rcell}
rsmpb smpb_cell smpb {rcell}
rden den_cell den {rcell_den}
rlow low_cell low {rcell}
rhigh high_cell high {rcell}

* FRONT END ON THE CDAC, HOLD STATE
* The drivers hold the state that sar_ctrl sets at c4: pa and na high, pb and nb low, C1 on VCM.
xfront vinp vinn vtp vtn vcm smpt smpb
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vdd vss frontend
xfrontwires vinp vinn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vss wires_frontend
xcdac vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ den high high high high high high high high low low low low low low low low
+ high high high high high high high high low low low low low low low low low low
+ vrefp vrefn vcm vdd vss cdac
xcdacwires vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vrefp vrefn vcm vss wires_cdac

* Loosened from 1e-4 to fit the run in 30 minutes. On two conversions the samples moved by
* 7 uV, far below the 0.2 mV of a -72 dBc spur.
.options reltol=1e-3
.save v(vtp) v(vtn)
.tran 1n 64.4u 0 5n

.control
set num_threads=1
* The bridges would cut trtol to 1 for the whole circuit and double the time points.
set xtrtol=7
set numdgt=10

run
rusage accept rejected traniter

* vtp - vtn at 310 ns into each conversion, once the drivers have settled the hold state,
* one value a line in the run folder.
echo "# vtp - vtn (V), one sample a conversion" > sampler_{$record}.txt
let vdiff = v(vtp) - v(vtn)
let k = 0
while k < 64
  let tk = 1.31u + k * 1u
  meas tran vd find vdiff at=$&tk
  echo "$&vd" >> sampler_{$record}.txt
  let k = k + 1
end
.endc
