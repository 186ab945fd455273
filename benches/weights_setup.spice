* CDAC WEIGHTS SETUP
* Front end (switches off), CDAC and comparator with their wire loads, the top plates held at
* VCM. Used by the cdacweights bench and by the model's parameter deck, which also runs the
* switches from it.

.param fmeas=1e6
.csparam fmeas={fmeas}
.csparam vdd_level={vdd}

* SUPPLY AND REFERENCES
xsupply vdd vss 0 fixture_supply
xrefp vrefp fixture_reference level={vrefp_level}
xrefn vrefn fixture_reference level={vrefn_level}
xvcm vcm fixture_reference level={vcm_level}

* INPUTS AT VCM
* A switch run moves them to vin_level and steps them by vstep at tstep.
.param vin_level={vcm_level} vstep=0 tstep=30n
vinsrc insrc 0 pwl(0 {vin_level} {tstep} {vin_level} {tstep + 100p} {vin_level + vstep})
xinp insrc vinp fixture_input
xinn insrc vinn fixture_input

* TOP PLATES HELD AT VCM
vholdp holdp 0 {vcm_level}
rholdp holdp vtp 50
vholdn holdn 0 {vcm_level}
rholdn holdn vtn 50

* SAMPLING CONTROLS
* Switches off and drivers on for the weights. A switch run sets track_level to the supply and
* den_level to 0, so that the boost capacitors charge in hold and the switches close at 1 ns.
* The operating point takes smpt_level and smpb_level.
.param smpt_level=0 smpb_level=0 track_level=0 den_level={vdd}
vsmpt smpt_src 0 pulse({smpt_level} {track_level} 1n 100p 100p 1 2)
rsmpt smpt_src smpt 100
vsmpb smpb_src 0 pulse({smpb_level} {track_level} 1n 100p 100p 1 2)
rsmpb smpb_src smpb 100
vden den_src 0 {den_level}
rden den_src den 100

* DRIVER CONTROLS
* Every driver input from its own source through 100 ohm, so the control block can move one
* group at a time.
.subckt weights_level out
vsrc src 0 0
rsrc src out 100
.ends weights_level
xpa9 pa9 weights_level
xpa8 pa8 weights_level
xpa7 pa7 weights_level
xpa6 pa6 weights_level
xpa5 pa5 weights_level
xpa4 pa4 weights_level
xpa3 pa3 weights_level
xpa2 pa2 weights_level
xpb9 pb9 weights_level
xpb8 pb8 weights_level
xpb7 pb7 weights_level
xpb6 pb6 weights_level
xpb5 pb5 weights_level
xpb4 pb4 weights_level
xpb3 pb3 weights_level
xpb2 pb2 weights_level
xna9 na9 weights_level
xna8 na8 weights_level
xna7 na7 weights_level
xna6 na6 weights_level
xna5 na5 weights_level
xna4 na4 weights_level
xna3 na3 weights_level
xna2 na2 weights_level
xnb9 nb9 weights_level
xnb8 nb8 weights_level
xnb7 nb7 weights_level
xnb6 nb6 weights_level
xnb5 nb5 weights_level
xnb4 nb4 weights_level
xnb3 nb3 weights_level
xnb2 nb2 weights_level
xp1u p1u weights_level
xp1d p1d weights_level

* FRONT END AND CDAC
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
+ den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2
+ na9 na8 na7 na6 na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2
+ p1u p1d vrefp vrefn vcm vdd vss cdac
xcdacwires vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vrefp vrefn vcm vss wires_cdac
* COMPARATOR
* Biased, with its clock low so that the latch stays in reset as between decisions. Its input
* pair loads each top plate and couples the two.
xcomp vtp vtn vss vdd q_weights qb_weights vdd vss comparator
