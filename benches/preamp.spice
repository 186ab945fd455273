preamp gain, bandwidth and noise
.include benches/fixture.spice
.include spice/wires_comparator.spice

* DUT
xsupply vdd vss fixture_supply
xbias vbn vdd vss bias
xpreamp inp inn outp outn vbn vdd vss preamp

* LATCH IN RESET AS THE LOAD
* It has a supply of its own, because the operating point leaves its SR latch metastable,
* drawing crowbar current that is no part of the preamp's.
xsupply_latch vdd_latch vss_latch fixture_supply
xlatch outp outn vss_latch q qb vdd_latch vss_latch latch
xwires inp inn outp outn vss q qb vss wires_comparator

* DIFFERENTIAL INPUT AT 0.9 V
vcm cm 0 0.9
vdiff diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

.control
op
let current = -i(v.xsupply.vdc)
let current_ua = current * 1e6
echo "current_ua = $&current_ua"
let vout_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&vout_cm"
let vout_diff = v(outp) - v(outn)

ac dec 40 1k 10g
let response = mag(v(outp) - v(outn))
let gain = response[0]
let corner = gain / sqrt(2)
meas ac f3db when response = corner fall=1
let bw_mhz = f3db / 1e6
echo "gain = $&gain"
echo "bw_mhz = $&bw_mhz"

* Input offset of this sample, zero with nominal devices; run with samples for its sigma
let offset_mv = op1.vout_diff / gain * 1e3
echo "offset_mv = $&offset_mv"

* NOISE
* This is a .noise estimate: output noise integrated from 1 kHz to 10 GHz, so the preamp's own
* pole sets the band, then referred to the input by the low-frequency gain.
noise v(outp, outn) vdiff dec 20 1k 10g 1
setplot noise2
let noise_in_uv = onoise_total / ac1.gain * 1e6
echo "noise_in_uv = $&noise_in_uv"

* The poly loads must be noisy in .noise, so print their share
let load_noise = sqrt(onoise_total_r.xpreamp.xr1.rbody^2 + onoise_total_r.xpreamp.xr1.rhead^2 + onoise_total_r.xpreamp.xr2.rbody^2 + onoise_total_r.xpreamp.xr2.rhead^2)
let load_noise_uv = load_noise / ac1.gain * 1e6
echo "load_noise_uv = $&load_noise_uv"
.endc
.end
