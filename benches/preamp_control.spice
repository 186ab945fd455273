* PREAMP GAIN, BANDWIDTH, OFFSET AND NOISE

.control
op
let current = -i(v.xsupply.vdc)
let current_ua = current * 1e6
echo "current_ua = $&current_ua"
let vout_cm = (v(outp_pre) + v(outn_pre)) / 2
echo "out_cm_v = $&vout_cm"
let vout_diff = v(outp_pre) - v(outn_pre)

ac dec 40 1k 10g
let response = mag(v(outp_pre) - v(outn_pre))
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
noise v(outp_pre, outn_pre) vdiff_pre dec 20 1k 10g 1
setplot noise2
let noise_in_uv = onoise_total / ac1.gain * 1e6
echo "noise_in_uv = $&noise_in_uv"

* The poly loads must be noisy in .noise, so print their share
let load_noise = sqrt(onoise_total_r.xpreamp_pre.xr1.rbody^2 + onoise_total_r.xpreamp_pre.xr1.rhead^2 + onoise_total_r.xpreamp_pre.xr2.rbody^2 + onoise_total_r.xpreamp_pre.xr2.rhead^2)
let load_noise_uv = load_noise / ac1.gain * 1e6
echo "load_noise_uv = $&load_noise_uv"
.endc
