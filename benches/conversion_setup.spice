* CONVERSION SETUP
* Board, logic and macro shared by the conversion benches. The bench adds the input
* sources vinp_source and vinn_source, the supply ripple on node ripple, the transient and
* its control. The cosimulated logic keeps its state through ngspice's reset command, so a
* bench runs one transient, without reset or alterparam.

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
* ff_hot that flipped a decision at 50 mV of preamp output. A charge tolerance of 0.1 fC lets
* the latch nodes set the step.
.option klu method=gear chgtol=1e-16

* BOARD
xinp inp_source vinp fixture_input
xinn inn_source vinn fixture_input
xsupply vdd vss ripple fixture_supply_driven
xvrefp vrefp fixture_reference level={vrefp_level}
xvrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}
xclock clk fixture_clock

* LOGIC
* Reset is released 35 ns before the rising edge that starts c0 of the first conversion.
vreset rst_n 0 pwl(0 0 {tstart-35n} 0 {tstart-34n} {vdd})
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
asense [clk rst_n q] [dclk drst_n dq] fixture_adc
alogic [dclk drst_n dq]
+ [dsmpt dsmpb dden dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2
+  dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dp1u dp1d dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] sar_logic
adrive [dsmpt dsmpb dden dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2
+  dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dp1u dp1d]
+ [smpt smpb den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5 na4 na3 na2
+  nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d] fixture_dac
aobserve [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc] fixture_dac
aqb [qb] [dqb] fixture_adc

* code as a number, for reading only
bcode code 0 v = 512*(v(c9) > {vdd/2}) + 256*(v(c8) > {vdd/2}) + 128*(v(c7) > {vdd/2}) + 64*(v(c6) > {vdd/2}) + 32*(v(c5) > {vdd/2}) + 16*(v(c4) > {vdd/2}) + 8*(v(c3) > {vdd/2}) + 4*(v(c2) > {vdd/2}) + 2*(v(c1) > {vdd/2}) + 1*(v(c0) > {vdd/2})

* MACRO
xadc vdd vss vrefp vrefn vcm vinp vinn clk smpt smpb den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d q qb apusar

