* CONVERSION SETUP
* Board, logic and macro shared by the conversion benches. The bench adds the input
* sources vinp_source and vinn_source, the logic's start and pd inputs, the supply ripple on
* node ripple, the transient and its control. The cosimulated logic keeps its state through
* ngspice's reset command, so a bench runs one transient, without reset or alterparam.

.include benches/fixture.spice
.include spice/apusar.spice

.param lsb={2/1024}
.param tstart=125n tconv=1u
.func vdiff(code) {(code - 512 + 0.5)*lsb}
.func vpos(code) {vcm_level + vdiff(code)/2}
.func vneg(code) {vcm_level - vdiff(code)/2}
.csparam tstart={tstart}
.csparam tconv={tconv}
.csparam lsb={lsb}
.csparam vrefp_level={vrefp_level} vrefn_level={vrefn_level} vcm_level={vcm_level}

* SOLVER
* KLU is quicker on this size of circuit (the noise benches keep the default solver). The
* trapezoidal rule hit a time step of 1e-21 s at a falling clock edge of the fifth quiet
* conversion, and Gear integration passes it.
* The latch nodes hold a few femtocoulombs, under the default charge tolerance of 10 fC, so the
* step control ignored them and took 60 ps steps through a regeneration of about 100 ps. At
* ff_hot that flipped a decision at 50 mV of preamp output (998 read as 995). A tolerance of
* 6 fC is the loosest tried that decides every compare right at every corner.
.option klu method=gear chgtol=6e-15

* BOARD
xinp inp_source vinp fixture_input
xinn inn_source vinn fixture_input
xsupply vdd vss ripple fixture_supply
xvrefp vrefp fixture_reference level={vrefp_level}
xvrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xclock clk fixture_clock

* LOGIC
* Reset is released 4 ns before a falling edge. The logic's synchroniser lets it go at the next
* falling edge, 31 ns before the rising edge that starts c0 of the first conversion.
vreset rst_n 0 pwl(0 0 {tstart-97.5n} 0 {tstart-96.5n} {vdd})
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
asense [clk rst_n start pd q] [dclk drst_n dstart dpd dq] fixture_adc
alogic [dclk drst_n dstart dpd dq]
+ [dsmpt dsmpb dden daen dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2
+  dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dp1u dp1d dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] sar_logic
adrive [dsmpt dsmpb dden daen dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2
+  dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dp1u dp1d]
+ [smpt_cell smpb_cell den_cell aen_cell pa9_cell pa8_cell pa7_cell pa6_cell pa5_cell pa4_cell pa3_cell pa2_cell pb9_cell pb8_cell pb7_cell pb6_cell pb5_cell pb4_cell pb3_cell pb2_cell
+  na9_cell na8_cell na7_cell na6_cell na5_cell na4_cell na3_cell na2_cell nb9_cell nb8_cell nb7_cell nb6_cell nb5_cell nb4_cell nb3_cell nb2_cell p1u_cell p1d_cell] fixture_dac

* output resistance of the driving cells
rsmpt smpt_cell smpt {rcell}
rsmpb smpb_cell smpb {rcell}
rden den_cell den {rcell_den}
raen aen_cell aen {rcell}
rpa9 pa9_cell pa9 {rcell}
rpa8 pa8_cell pa8 {rcell}
rpa7 pa7_cell pa7 {rcell}
rpa6 pa6_cell pa6 {rcell}
rpa5 pa5_cell pa5 {rcell}
rpa4 pa4_cell pa4 {rcell}
rpa3 pa3_cell pa3 {rcell}
rpa2 pa2_cell pa2 {rcell}
rpb9 pb9_cell pb9 {rcell}
rpb8 pb8_cell pb8 {rcell}
rpb7 pb7_cell pb7 {rcell}
rpb6 pb6_cell pb6 {rcell}
rpb5 pb5_cell pb5 {rcell}
rpb4 pb4_cell pb4 {rcell}
rpb3 pb3_cell pb3 {rcell}
rpb2 pb2_cell pb2 {rcell}
rna9 na9_cell na9 {rcell}
rna8 na8_cell na8 {rcell}
rna7 na7_cell na7 {rcell}
rna6 na6_cell na6 {rcell}
rna5 na5_cell na5 {rcell}
rna4 na4_cell na4 {rcell}
rna3 na3_cell na3 {rcell}
rna2 na2_cell na2 {rcell}
rnb9 nb9_cell nb9 {rcell}
rnb8 nb8_cell nb8 {rcell}
rnb7 nb7_cell nb7 {rcell}
rnb6 nb6_cell nb6 {rcell}
rnb5 nb5_cell nb5 {rcell}
rnb4 nb4_cell nb4 {rcell}
rnb3 nb3_cell nb3 {rcell}
rnb2 nb2_cell nb2 {rcell}
rp1u p1u_cell p1u {rcell}
rp1d p1d_cell p1d {rcell}

aobserve [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc] fixture_dac
aqb [qb] [dqb] fixture_adc

* code as a number, for reading only
bcode code 0 v = 512*(v(c9) > {vdd/2}) + 256*(v(c8) > {vdd/2}) + 128*(v(c7) > {vdd/2}) + 64*(v(c6) > {vdd/2}) + 32*(v(c5) > {vdd/2}) + 16*(v(c4) > {vdd/2}) + 8*(v(c3) > {vdd/2}) + 4*(v(c2) > {vdd/2}) + 2*(v(c1) > {vdd/2}) + 1*(v(c0) > {vdd/2})

* MACRO
xadc vdd vss vrefp vrefn vcm vinp vinn clk smpt smpb den aen pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d q qb apusar

