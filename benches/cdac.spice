CDAC settling and hold leakage

.include benches/fixture.spice
.include spice/cdac.spice
.include spice/drivers.spice
.include spice/wires_cdac.spice
.include spice/decoupling.spice

* SUPPLY AND REFERENCES
xsupply vdd vss 0 fixture_supply
xrefp vrefp fixture_reference level={vrefp_level}
xrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xdecap vdd vss vrefp vrefn vcm decoupling

* CONTROLS
* The hold state is applied from the start. C9 decides 1 at 20 ns, C1 moves down at
* 220 ns and the drivers tri-state at 420 ns.
.param tc9=20n tc1=220n toff=420n
vden den_v 0 pwl(0 {vdd} {toff} {vdd} {toff+10p} 0)
vpa9 pa9_v 0 pwl(0 {vdd} {tc9} {vdd} {tc9+10p} 0)
vnb9 nb9_v 0 pwl(0 0 {tc9} 0 {tc9+10p} {vdd})
vp1d p1d_v 0 pwl(0 0 {tc1} 0 {tc1+10p} {vdd})
aden [den_v pa9_v nb9_v p1d_v] [den_d pa9_d nb9_d p1d_d] fixture_adc
adac [den_d pa9_d nb9_d p1d_d] [den_cell pa9_cell nb9_cell p1d_cell] fixture_dac
rden den_cell den {rcell_den}
rpa9 pa9_cell pa9 {rcell}
rnb9 nb9_cell nb9 {rcell}
rp1d p1d_cell p1d {rcell}

* DAC
xcdac vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ den
+ pa9 vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ nb9 vss vss vss vss vss vss vss
+ vss p1d vrefp vrefn vcm vdd vss cdac
xwires vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vrefp vrefn vcm vss wires_cdac
* comparator input and top-plate switch drains
cinp vtp vss 20f
cinn vtn vss 20f

* top plates at VCM, as after sampling
.ic v(vtp)=0.9 v(vtn)=0.9
.save v(vtp) v(vtn) v(bpp16) v(bpn15) v(bpp0) v(vrefp) v(vrefn)
* Gear integration, because the trapezoidal rule stalls on the tri-stated plates.
.option method=gear
.tran 20p 1130n

.control
run
let lsb = 2/1024
let vd = v(vtp) - v(vtn)

* C9 STEP
meas tran vd_c9_before find vd at=19n
meas tran vtp_start find v(vtp) at=19n
meas tran vtn_start find v(vtn) at=19n
meas tran vd_c9_25 find vd at=45n
meas tran vd_c9_end find vd at=210n
let c9_step_lsb = (vd_c9_before - vd_c9_end)/lsb
let attenuation = c9_step_lsb/256
let c9_err_lsb = (vd_c9_25 - vd_c9_end)/lsb

* DRIVER TIME CONSTANTS
meas tran dn_a find v(bpp16) at=22n
meas tran rn_a find v(vrefn) at=22n
meas tran dn_b find v(bpp16) at=25n
meas tran rn_b find v(vrefn) at=25n
meas tran dp_a find v(bpn15) at=22n
meas tran rp_a find v(vrefp) at=22n
meas tran dp_b find v(bpn15) at=25n
meas tran rp_b find v(vrefp) at=25n
let en_a = dn_a - rn_a
let en_b = dn_b - rn_b
let ep_a = rp_a - dp_a
let ep_b = rp_b - dp_b
let tau_n_ns = -1
let tau_p_ns = -1
if en_a > 0 & en_b > 0 & en_a > en_b
  let tau_n_ns = 3/ln(en_a/en_b)
end
if ep_a > 0 & ep_b > 0 & ep_a > ep_b
  let tau_p_ns = 3/ln(ep_a/ep_b)
end

* Fast corners settle into the rail noise by 5 ns, so they use a 1 to 2 ns window.
meas tran dn_c find v(bpp16) at=21n
meas tran rn_c find v(vrefn) at=21n
meas tran dp_c find v(bpn15) at=21n
meas tran rp_c find v(vrefp) at=21n
let en_c = dn_c - rn_c
let ep_c = rp_c - dp_c
if tau_n_ns < 0 & en_c > 0 & en_a > 0 & en_c > en_a
  let tau_n_ns = 1/ln(en_c/en_a)
end
if tau_p_ns < 0 & ep_c > 0 & ep_a > 0 & ep_c > ep_a
  let tau_p_ns = 1/ln(ep_c/ep_a)
end
meas tran d1_a find v(bpp0) at=220.5n
meas tran r1_a find v(vrefn) at=220.5n
meas tran d1_b find v(bpp0) at=221n
meas tran r1_b find v(vrefn) at=221n
let e1_a = d1_a - r1_a
let e1_b = d1_b - r1_b
let tau_c1_ns = -1
if e1_a > 0 & e1_b > 0 & e1_a > e1_b
  let tau_c1_ns = 0.5/ln(e1_a/e1_b)
end

* C1 STEP
meas tran vd_c1_before find vd at=219n
meas tran vd_c1_25 find vd at=245n
meas tran vd_c1_end find vd at=410n
let c1_step_lsb = (vd_c1_before - vd_c1_end)/lsb
let c1_err_lsb = (vd_c1_25 - vd_c1_end)/lsb

* HOLD LEAKAGE
meas tran vtp_a find v(vtp) at=430n
meas tran vtp_b find v(vtp) at=1130n
meas tran vtn_a find v(vtn) at=430n
meas tran vtn_b find v(vtn) at=1130n
meas tran vd_a find vd at=430n
meas tran vd_b find vd at=1130n
let droop_vtp_mv = (vtp_b - vtp_a)*1000
let droop_vtn_mv = (vtn_b - vtn_a)*1000
let droop_lsb = (vd_b - vd_a)/lsb

echo "vtp_start = $&vtp_start"
echo "vtn_start = $&vtn_start"
echo "c9_step_lsb = $&c9_step_lsb"
echo "attenuation = $&attenuation"
echo "c9_err_lsb = $&c9_err_lsb"
echo "tau_n_ns = $&tau_n_ns"
echo "tau_p_ns = $&tau_p_ns"
echo "tau_c1_ns = $&tau_c1_ns"
echo "c1_step_lsb = $&c1_step_lsb"
echo "c1_err_lsb = $&c1_err_lsb"
echo "droop_vtp_mv = $&droop_vtp_mv"
echo "droop_vtn_mv = $&droop_vtn_mv"
echo "droop_lsb = $&droop_lsb"
.endc
.end
