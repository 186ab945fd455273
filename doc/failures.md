# Design failures

Each failure met while building the macro, with its cause and fix. Figures are schematic unless
marked otherwise.

## Comparator

- **Latch decided wrong at 10 mV (tt).** The NAND SR latch sat directly on the StrongARM outputs,
  and the NMOS under the held state loaded one side more than the other, which acted as a
  state-dependent offset. Two-inverter buffers now isolate each StrongARM output from the SR latch.
- **Preamp noise 335 uV and gain 6.3 with a 16/0.15 pair.** Short-channel output conductance
  capped the gain, and the 620 MHz band let in too much noise. The pair is now 52/0.3 with 20 kohm
  loads, for a bandwidth of 230 to 300 MHz.
- **Preamp bandwidth 193 MHz at ss, 1.7 V, 85 C.** The poly loads run high there and the hot pair
  loses gm. The bias branch was cut to 3.4 uA with a 14x tail, so more of the current budget reaches
  the pair, and the loads were shortened from 22 to 20 um.
- **Bias and preamp drew 62.8 uA at ff_hot.** The bias current rises by about 20 % at that corner.
  The bias resistor was lengthened from 305 to 320 um.
- **Preamp bench read 122 uA.** The operating point left the load latch's SR latch metastable and
  drawing crowbar current. The load latch in that bench now has its own supply.

## CDAC and drivers

- **No size parameter on bpdrv.** xschem wrote no parameter on the cell's `.subckt` line, and the
  junction-area expressions broke when W was an expression. The first cut repeated a small
  driver in parallel on the upper groups instead (48 cells, 768 transistors).
- **Time step collapsed in the CDAC bench.** Each reference had only femtofarads to vss behind
  its 2 nH package. Damped capacitance from each rail to the substrate side fixed it (VREFP to VSS
  through an NMOS, VREFN to VDD through a PMOS, because an NMOS at 0.4 V is depleted). Those
  paths were later removed, because a supply edge rang the reference pair through them (see
  Integration). The bench now runs on the junctions of the reference bank, with the same figures
  at tt (0.003 LSB of C9 error at 25 ns, schematic, `signoff sim` of bench cdac).
- **Trapezoidal integration stalled on the tri-stated plates** after den fell in the CDAC bench,
  and `.ic` on the floating top plates stalled the first step. That bench uses Gear integration.
- **Code 512 read 513 and 640 read 641 at every corner.** The wire estimate put 0.5 fF from each
  top plate to each of the 17 bottom-plate nets, so every step carried 1 fF more than its units,
  whatever its weight, and the 256-LSB step came out short of the lower steps plus 1 LSB. The
  `cdacweights` bench, run on that estimate, reads a step error of 0.35 LSB and an implied DNL of
  0.68 LSB at tt (schematic, `signoff sim` of bench cdacweights). The estimate now follows the
  routing rule: crossings are shielded to vss, and what coupling remains (0.05 fF a unit) scales
  with its group. The same bench then reads 0.001 LSB, and `convert` at tt reads all eight codes
  exactly, 512 and 640 included, quiet and under ripple (schematic, `signoff sim` of bench
  convert at tt, with the front-end segments at two fingers).
- **Top plates moved unequally (0.275 V against 0.107 V) in the CDAC bench.** nb9 was wired into
  the nb8 slot of the bench. The port order was corrected.

## Integration

- **Logic outputs scrambled in d_cosim.** ngspice's Verilator shim tests each output bit with
  a 32-bit int shift, so bits above 31 of a 48-bit vector read as garbage. The wrapper now has two
  output vectors of 27 and 21 bits, and make checks their order in the generated header.
- **Whole-ADC transient at about 5,000 accepted points and 85 s for 0.4 us.** Two causes. Every
  driver and latch edge rang the 2 nH package pins against lightly damped on-chip capacitance,
  and the repeated drivers made up 768 of about 1,000 transistors. Every decoupling bank now has a
  small plain part and a large part behind a poly resistor near 1.4 sqrt(L/C), and bpdrv became
  one stacked tri-state cell of 10 transistors a group, sized for the 128-unit groups. Three
  conversions then took 194 s (tt, schematic). Gear integration, a pad capacitance and KLU were
  tried too. Only KLU helped (about 25 %), and it is kept for the conversion benches alone because
  it breaks .noise. The largest gain came last: ngspice cuts the truncation tolerance to 1 when
  XSPICE bridges are present, and `set xtrtol=7` restores the usual value. Three conversions then
  took 70 s with the same codes.
- **Codes read as out of interval.** `meas tran code find v(code)` created a vector named code,
  which the next measure took for the node. The measure result is now named code_read.
- **Damped banks alone on the references tripled the Newton iterations.** With nothing but a
  resistor between the pin and the bank, the rail node had almost no capacitance of its own. Each
  rail keeps a small plain bank beside the damped one.
- **Time step of 1e-21 s at 5.907 us of the quiet conversion run (tt).** The trapezoidal rule
  failed at the falling clock edge of the fifth conversion, reported at the bootstrapped switch's
  input buffer. The same six conversions passed with Gear integration and with a 1 Tohm shunt on
  every node. The conversion benches use Gear integration.

- **A supply edge 4 ns before c12 moved the code by 2 to 3 LSB near full scale** (bench
  `ripplephase`, tt, schematic, in the whole CI run before the fix: 998 read as 995 and 26 as 28,
  against 998 and 26 quiet). The reference pair had damped capacitance to two different rails,
  VREFP to VSS and VREFN to VDD. A supply edge moves VDD and VSS apart, so it rang VREFP - VREFN
  by +-4 mV for about 5 ns, and a compare in that window sees a gain error of 0.4 %, 2 LSB at full
  scale. The convert bench never showed it, because its ripple edges never fall just before the
  last compares. Both paths were removed. The same cases, run alone from the same deck at tt, then
  read 998 and 26 with a ring of -0.9 to +1.4 mV, and the next whole CI run read a reference error
  of 0.045 LSB at the compare instants at tt and a worst ripple_phase shift of 1 LSB. Equal 10 pF
  MIM paths from both rails to VSS, tried as well, rang as little but cost area.
- **A decision flipped at 50 mV of preamp output at ff_hot** (convert, quiet run, schematic, in
  the whole CI run before the fix: 998 read as 995). The step control took 60 ps steps through a
  latch regeneration of about 100 ps, and the integration flipped it. The latch nodes hold a few
  femtocoulombs, under ngspice's default charge tolerance of 10 fC, so their errors never set the
  step. The conversion benches set `chgtol=1e-16`, which doubles the points and decides the same
  compare right. The comparator bench, with its 20 ps steps, decided every input right at ff_hot.
  The same tolerance removed the +-2 LSB errors of the quiet run at ss_cold (640 read as 642, 133
  as 131): in the next whole CI run every corner read within 1 LSB.
- **About 10,700 accepted time points a conversion, most of them 5 to 7 ps steps** (convert, tt,
  schematic, 44 to 52 CPU seconds a conversion). The clock and the logic bridges drive the pins
  from ideal sources on board ground, and the die hangs on the 2 nH bond wires of its supply and
  reference pins, so the pins' gate capacitance forms a tank near 14 GHz damped only by the
  package's 0.2 ohm. Each corner of the clock ramp rings the whole die by +-2.5 mV for about 2 ns,
  and the step control follows it. A bond wire and pad on CLK and 1 kohm on each logic output
  removed 38 % of the points with the same codes, and the same 1 kohm on the sampler's bridges
  removed 63 %. Both moved the reference and bp<0> readings and the sampler SFDR by more than
  their rounding, and they change the board fixture, so they are not taken. The fixture stays as
  it is, and the CI time stays open.
  The fixture now gives every logic pin the output resistance of its cell on the die and the
  clock a pad and bond wire (see Verification time).
- **Tries to cut the conversion decks' CPU** (`signoff sim` at the corners named, schematic, each
  judged on identical codes and every printed figure within half a unit of its last printed
  digit):
  - A charge tolerance of 1e-15 decided every code at ff_hot as 1e-16 does, with 27 % fewer
    points, but moved power at tt by 0.2 uW and bp<0> at ff_hot by 0.0036 LSB. 1e-16 stays. A
    check at 1e-17 moved bp<0> at tt by 0.002 LSB, so those readings carry about that much
    numerical error.
  - 300 ps bridge edges saved 1 % (not kept). Bridges referred to the on-chip vss raised the tank
    frequency and ran slower (not kept).
  - A 20 ns maximum step in the sampler saved 8 % of its points but read 106.5 dB against
    109.5 dB at ss_cold (not kept).
  - A 5 ns maximum step in the conversion decks, where the 1 ns print step capped it before,
    removed 10 to 14 % of their points with every code identical at every corner. It is kept.
  Each deck prints its accepted and rejected points and Newton iterations to its log.
- **The 200 mVpp ripple run is not reproducible** (ripple200, extracted front end, two whole CI
  runs of the same circuit on 2026-12-24). The first run read every code exactly at every
  corner. The second read the first conversion after reset as 0 at tt and 511 at ss_cold, with
  every other code exact. Both runs had identical decks, netlists and cells, and the quiet runs
  took the same 77,082 time points at tt, but the ripple runs took 78,615 and 77,258. So the
  run that follows `alterparam` and `reset` in one ngspice start does not repeat. One suspect is
  state that the cosimulated logic keeps across `reset`, while the reset input starts low with
  no edge. The 100 mVpp runs and the ripplephase bench, which also reset between runs, read the
  same codes in both CI runs. Two more runs of the same bench at tt, side by side (`signoff sim
  ... ripple200 --corner tt`), read every code exactly and took 78,615 points, as the first CI
  run did. Not traced yet; the case stands in the pending list.
  Two more whole CI runs with the model repeated the pattern: the run of commit 5faee27 read every
  code exactly, and the run of 467f8f1, a change of documents only, read 0 at tt and 511 at
  ss_cold again, with 77,258 points in the tt ripple run against 78,615. The tt deck of that
  failing run was replayed three times, side by side, with the same `run.sp`, cells and kit init
  (and once with the other clone's logic library). All three read every code exactly and took
  78,615 points. So the same deck fails only inside some whole CI runs, both times with all 8
  cores busy, and never alone. A cause that depends on the machine's load, such as the exchange
  between ngspice and the cosimulated logic across `reset`, fits this but is not shown.
  Fix: every deck that cosimulates the logic now runs one transient. The conversion decks run
  the quiet set, one conversion that is not read, then the same eight inputs with the ripple
  started by its source's delay, and ripplephase sets the ripple's phase conversion by
  conversion through one PWL source. No deck resets or alters a parameter around the logic. Two
  runs of `ripple200` at ss_cold side by side, from two clones of commit 46f0591 with both
  arrays extracted (`signoff sim ... ripple200 --corner ss_cold`), read every code exactly,
  quiet and under 200 mVpp, with identical codes, figures and point counts (161,543 accepted and
  66,177 rejected), in 28.2 and 27.7 CPU minutes.

## Verification time

Three attempts at the CI time of the whole run, each judged on every code identical at every
corner and every row within its limit. A figure that moved by more than its numerical error is
in the corner notes with both values.

- **The fixture drove the die from ideal sources on board ground** (first attempt). Every logic
  pin now reaches the macro through the output resistance of the cell that drives it in the
  routed sar_ctrl, taken from the kit's typical Liberty: 6 kohm for the hold buffer
  `sky130_fd_sc_hd__clkdlybuf4s15_1` on 47 outputs and 2.5 kohm for `sky130_fd_sc_hd__buf_2`
  on den. The clock comes through the same 50 ohm, 2 nH and 1 pF pin as the analog inputs, and
  the sampler and block benches drive their pins the same way. With a charge tolerance of
  1e-15, `convert` took 77,125, 75,151 and 78,137 accepted points at tt, ss_cold and ff_hot for
  its 17 conversions, against 161,543 at ss_cold before, and read every code exactly (`signoff
  sim` of bench convert at the three corners, beside five other runs).
- **The charge tolerance was set once, at 1e-16** (second attempt). `convert` at the three
  corners with the new fixture, each tolerance in its own copy of the tree, six runs at a time
  (`signoff sim`, both arrays and the front end extracted):

  | charge tolerance | accepted points, tt / ss_cold / ff_hot | wall time, s | codes read wrong, of 16 |
  |---|---|---|---|
  | 1e-15 | 77,125 / 75,151 / 78,137 | 640 / 695 / 542 | none |
  | 3e-15 | 66,735 / 64,738 / 67,812 | 515 / 578 / 504 | none |
  | 6e-15 | 60,019 / 59,016 / 61,225 | 484 / 496 / 560 | none |
  | 1e-14 (ngspice's default) | 55,345 / 54,159 / 56,139 | 499 / 501 / 538 | 3 / 5 / 16 |

  At the default the quiet 998 read 995 at ff_hot again, the compare that first set the
  tolerance. The conversion decks take 6e-15, the loosest tried that read every code right, and
  `convert` prints that conversion's error as `accuracy_case_err_lsb`. With 6e-15, `ripple200`
  and `ripplephase` read all 16 and 12 codes exactly at the three corners, and `model` read
  `code_diff_lsb = 0` at ff_hot. Between 1e-15 and 6e-15 the power at ff_hot moved from 144.96
  to 144.71 uW and bp<0> at tt from 0.047 to 0.043 LSB, so those readings carry about that
  much numerical error.
- **Transistor conversions that no row reads** (third attempt). The README's `make` ran all 17
  conversions of `convert` at tt, about 30 CPU minutes, where the quiet eight suffice. It now
  runs `convert_quiet`, a bench of the macro's configuration that no row reads, so the macro's
  sign-off does not run it (the first whole run of these sources held it in a configuration of
  its own, `corners/typical.toml`, since removed).
  The two small configurations run beside the macro's, one core each.

With all three, the first whole CI run of these sources (`.ci/run` on a clean clone, empty HOME,
before they were committed as they stand) took 29 minutes and 179 CPU minutes for `make test`,
against 65 and 425 in the run of 07c59cd, with SIGNOFF PASS for the three configurations and
every code of `convert`, `ripple200` and the model's transistor run exact at every corner, as in
the run of 07c59cd. Every code of `ripplephase` read exactly too (that run printed a shift of 0
and kept no codes). The macro's configuration had its longest benches listed first for that run,
which changed nothing: signoff runs the benches in the order of their rows, so `ripplephase` and
`sampler_ripple`, whose rows are the project's own and follow the specification's, started 15 to
19 minutes into the run, and the last `ripplephase` deck ended the rows at 26 minutes. The two
faults took the last 3 minutes. The listing is back in its old order.

A second whole CI run, with `convert_quiet` moved into the macro's configuration, read the same
row figures and point counts, yet `make test` took 31 minutes and 198 CPU minutes, most benches
5 to 17 % longer for the same work. The third, of commit 5279942 with the same sources, read the
same figures and point counts again and took 26 minutes and 171 CPU minutes; the README quotes
it. The aim of 30 minutes is met in two runs of three, so the margin is about the spread between
runs of one tree on this machine, and the modes and the drawn comparator and drivers will have
to pay for their benches.

They did. With the comparator and the drivers drawn, a whole run on the sources now in commit
56ebdf8 took 93 minutes and 487 CPU minutes for `make test`, every finger a device of its own in
the extracted netlists. With the fingers merged (see "Drivers layout"), the CI run of 23ab42c
took 44 minutes and 259 CPU minutes with every code and row held: within the 49 minutes allowed
for the drawn core, not the 30-minute aim, which stays in the pending list. What is left is the
conversion and sampler decks, about 15 minutes each under the full load, and the faults'
serial reruns, 10 minutes at the end of the run.

## Front end

- **Transmission-gate topsw lost about 3 % of the sample under ripple.** With 6 um gates at
  1.8 V, 100 mVpp of ripple moved the sample by 12 mV (0.4522 V quiet, 0.4405 V with ripple). At
  mid-rail the gates have so little overdrive that their resistance (about 1.3 kohm) follows VDD,
  and the tracking current through it left 8 to 14 mV on the top plates at the sampling instant.
  topsw is now a boosted NMOS switch (115 to 151 ohm at ss), and the quiet-to-ripple difference
  fell to 0.07 mV. Its channel charge lands on both top plates alike, so it is common mode.
- **Sampler runs at about 50 s a simulated microsecond.** The bridges forced the truncation
  tolerance to 1, the tolerances were tight, and the drivers' ground bounce forced small steps.
  The deck sets xtrtol=7 and reltol=1e-3, which moved the samples by 7 uV.
- **A sampler measure failed.** ngspice's `meas` does not take `v(vtp)-v(vtn)`, so the difference
  is built with `let` first.
- **Sampler ripple bench wrote no samples.** nutmeg read `sampler_$record.txt` as the variable
  `record.txt`. The name is braced, `sampler_{$record}.txt`.
- **Steady-state stress of 1.9500039 V at ff_hot and 1.9500068 V at ff, 1.9 V, -20 C with high
  passives**, against the 1.95 V budget (bench `bootsw`, schematic, `signoff sim` of each corner;
  the bench prints these as 1.95 and 1.95001). Both maxima fall on the first time points of the
  steady-state window, 18 ns after smp falls at the cell. From there the die's common mode
  against board ground (vdd and vss together, with vdd - vss flat) alternates in sign from one
  0.1 ns time point to the next by about 30 uV. Nodes tied to a rail follow it, but smp, driven
  from board ground through the 6 kohm of its cell, and the boosted gate, which the off segments
  couple to vin and its 1 pF pad, follow it only in part:

  | corner | nodes | devices and terminals | figure |
  |---|---|---|---|
  | ff_hot | smp to smpx | MB1 and MB2, gate to drain | 1.9500039 V |
  | ff_hot | smp to vdd | MB2, gate to source | 1.9500032 V |
  | ff_high_rc | g to vdd | MCT gate to source, MOFF1 gate to drain | 1.9500068 V |

  The alternation comes from the integration. In copies of the same decks run with Gear
  integration, or with half the time step, it is under 0.3 uV by the start of the window. The
  maxima are then the supply itself 20 ns after a rising ripple edge, 1.9500002 V at ff_hot and
  1.9500035 V with high passives, on the devices that hold a rail at each terminal (MB1 drain to
  source, MB3 gate to source and drain to source, among others). That tail is the slow pole of the VDD bank, which its 10 um
  resistor overdamps (a time constant of about 2.2 ns with high passives).
  Tried: the VDD bank's resistor widened from 10 to 13 um (8.9 to 6.8 ohm at ff_hot, 10.7 to
  8.2 ohm with high passives). The supply's tail 20 ns after a ripple edge fell from 3.6 to
  0.1 uV with high passives, and the Gear copies read 1.9499999 V at ff_hot and 1.9500007 V with
  high passives, the rest being the supply's settling after smp falls. The bench read 1.9500033
  V at ff_hot and 1.9500091 V with high passives, printed as before. The overshoot after a
  100 mV edge rose from 8.6 to 12.4 mV at ff_hot (supply, package and VDD bank alone, 0.05 ns
  step), and `convert` read `vdd_peak_v` = 1.96212 V at ff_hot with every code exact (one run;
  the 10 um bank was not rerun on this tree). `boost_ratio` at ff_hot moved from 0.858951 to
  0.858915. A fourth damped device traded tail against overshoot the same way. The change left
  the bench's figures where they were and cost 3.8 mV of overshoot on every supply edge, so the
  resistor is back at 10 um, and the three rows stand in the pending list.

## Front-end layout

- **MIM spacing errors (capm.2b_a, capm.11).** The landing on each boost capacitor's top plate sat
  1 um from its bottom plate. It now sits 2 um away, with the routing channel 3 um below the plate.
- **Gate contacts on alternating sides.** The kit's generator puts the gate contacts of a device
  with two or more fingers top and bottom in turn, which the one-sided gate strap could not reach.
  Every finger is drawn as its own single-finger device, and LVS merges them.
- **20.5 fF between the two boosted gates** from adjacent full-width tracks. A vss track between
  them and a 1.5 um pitch bring it to 12 fF, which remains and is common to both sides.
- **vtp picked up 1.04 fF from the P boosted gate, against 0.12 fF on vtn.** The columns that joined
  the gate tracks sat near the centre, under the top-plate route. Each column now drops among its
  own net's pins, and vtp and vtn take fixed tracks beside vss.
- **Boosted gate drive 0.874 of VDD extracted, against 0.938 on the schematic** (bench `boost`,
  tt, `signoff run signoff/frontend.toml`). The boost capacitor was sized for 30 fF of gate route;
  the drawn route is 50 to 62 fF a gate, plus about 25 fF from the capacitor's top plate to ground.
  The design was left as it is: the row's limit of 0.8 keeps 0.06 of margin to the worst corner
  and 0.2 to the planted fault.
- **Boost bench measures failed.** `meas ... find v(vdd, vss)` is refused, `min()` takes two
  arguments, and `$side.g` is not expanded in a node name. The deck builds each difference with
  `let` and braces the variable.

- **Sampler SFDR at ss_cold 89.6 dB extracted, against 109.7 dB on the schematic** (bench
  `sampler`, ss_cold, `signoff sim` on the front end extracted and on a copy of the configuration
  without its layout). The loss is the third harmonic, -89.6 dBc (28.9 uV) against -109.7 dBc,
  with the second at -98.0 dBc. One change a run on a copy of the extracted netlist:
  | change at ss_cold | SFDR |
  |---|---|
  | no coupling from each boosted gate to the other side | 89.54 dB |
  | no load on the boosted gates and boost capacitor tops | 89.51 dB |
  | no parasitics on any bottom-plate strap | 108.21 dB |
  | no parasitics on bpp0 and bpn0 alone | 107.69 dB |
  | only the 10.0 fF between bpp0 and bpn0 removed | 98.23 dB |

  So the cause is the C1 bottom plate, which settles to VCM through the VCM gate of c1drv (1 um
  NMOS, 2 um PMOS), with little gate drive at ss_cold. Even without the straps' parasitics bpp0
  is 6 mV from VCM 29 ns after den rises. The drawn C1 straps added 26.7 fF, 10 fF of it to the
  other side's strap, which settles from the opposite side of VCM and so counts twice. Three
  empty tracks on each side of each C1 strap cut bpp0 to 16.8 fF and the coupling to 3.8 fF, and
  the SFDR rose to 93.25 dB at ss_cold and 111.44 dB at tt (extracted, `signoff sim`), with
  `signoff/frontend.toml` still passing. A VCM gate four times as wide in c1drv (4 um NMOS, 8 um
  PMOS) then read 108.6 dB at ss_cold on a copy of the same deck, and it is taken. With
  both arrays extracted as well, the whole CI run of commit 07c59cd read 110.85, 107.71 and
  111.48 dB at tt, ss_cold and ff_hot, with every conversion row unchanged. Before these two
  fixes, a `signoff run` of commit 85a4ce6 with both arrays extracted read 86.38 dB at ss_cold.

## Array layout

- **The small groups read 0.3188 LSB of weights DNL** (first drawn array, bench `carray`, tt,
  extracted). Their bottom-plate tracks ran the length of a row under the open gaps between
  plates and beside the plate edges, so a bp2 unit carried about 0.05 fF more top-plate coupling
  than a bp16 unit. Each row now holds five metal 1 tracks kept clear of the plate edges, the
  top-plate strips on metal 4 are 0.6 um, and a VSS sheet on metal 2 covers the tracks. The
  next two cuts read 0.196 and 0.042 LSB.
- **No room for VSS metal 3 between rows.** The kit keeps other metal 3 1.34 um from a MIM top
  plate, which leaves no strip in a 1.2 um row gap. The tracks are shielded by the VSS sheet on
  metal 2 instead of metal 3, and the metal 4 strips cross each gap over bare field (about
  381 um2 in all), over no bottom-plate metal. A KLayout area check on the GDS found no metal 4
  over metal 1 or metal 2 without metal 3 between.
- **A floating substrate node.** Extraction put an `untied_substrate` node in series between the
  top plate and every bottom-plate net. A substrate tap to VSS removed it. It did not move the
  weights figure.
- **DRC li.5 and met2.1.** Local interconnect now covers the ends of the tap's contact, and
  landing holes near the edge of the VSS sheet open through the edge instead of leaving slivers.
- **A one-unit slip between the 128-unit groups passes LVS.** One unit is 0.8 % of such a group,
  inside LVS's 1 % tolerance on capacitance. The planted via slip moves a bp5 unit onto the bp6
  track (20 units against 16), which LVS reports.
- **The bench's `.csparam` for `vrefn_level` was missing** ("no such variable"). Added.

## Comparator layout

- **Hundreds of DRC errors on the first cut.** The rows turned upside down were stacked from the
  wrong base line and overlapped their neighbours. Both orientations now take their base from the
  same rule.
- **q stayed high at ss_cold on the first routing, an offset above 1 mV** (drawn comparator,
  nominal devices). Rows packed left to right gave unequal couplings, outr to clki 3.09 fF against
  outl to clki 1.12 fF, and outp to vbn 3.1 fF. Every differential pair is now routed as mirror
  images, and the paired columns stay out of the input pair and the latch.
- **Mirrored columns alone left outl/outr at 3.56 against 2.17 fF to clki, and outp/outn at 37.4
  against 35.2 fF.** Crossing nets sat on two neighbouring tracks, and outp and outn split over
  two tracks at the loads. Each crossing pair now changes tracks at the centre line, the two input
  channels take track orders that are each other's 180 degree image, and outp and outn share one
  track at the loads. The totals are 35.73 and 35.64 fF, and 16.92 and 16.86 fF.
- **The drawn bias resistor was 4.5 % high.** It is drawn as 16 segments beside the loads, and
  each segment's heads add about 1 kohm in the kit's model, which the single 320 um bar of the
  schematic did not have (333.8 against 319.3 kohm at tt, from a two-line `.op`). The segments are
  now 19.1 um (319.5 kohm), and the schematic splits R1 into the same 16 segments, so LVS compares
  like with like and the schematic simulates what is drawn.
- **The preamp's outputs carry 36 fF of drawn wiring, against 5 fF estimated.** 24 fF of it is to
  vss along the channels of a 145 um tall cell, and 7 fF to the tail. With that load the preamp
  bench reads 112 to 148 MHz of bandwidth at the crossings, against its 200 MHz budget. The
  decision time, which the bandwidth serves, reads 1.6 ns at ss_cold against 8 ns. The case stands
  in the pending list.
- **The top-plate route was counted twice.** The array's wire estimate and the comparator's both
  carried the same 150 to 170 um of metal 4 from the array to the comparator, 20 fF a side each.
  The comparator's estimate now keeps only clk, q and qb.

## Drivers layout

- **Thousands of width and enclosure errors on the first cut.** The via landings were sized as
  +-13 internal units, 0.13 um, for a 0.26 um landing. They are now sized in internal units
  from the rule (52 for 0.26 um).
- **Gate contacts of one logic column too close.** The PMOS and NMOS contacts of a column broke
  the licon, li and mcon spacings. They now sit 0.2 um apart with the two poly heads bridged.
- **Latch-up rule LU.2.** Magic's tap reach does not cross an nwell, and the continuous well of
  the logic cut the NMOS stack off from the bottom tap. The logic's PMOS now sit at the bottom,
  with the substrate tap between the logic and the stack, and the stack was raised 0.15 um to
  clear the tap's spacing from its lowest gate.
- **LVS counted too many devices.** Each finger's middle node (midp, midn) was a net of its own,
  so the fingers did not merge into the schematic's multi-finger devices. A metal 2 bar joins
  midp across the four fingers and midn across the two.
- **Smaller DRC errors.** Metal notches beside via landings, a c1drv landing 0.12 um from a
  strip, and the well taps at the row's ends outside their nwell. Each was mended in place.
- **The drawn core doubles the conversion decks' time.** Every finger of the drawn cells is a
  device of its own in the extracted netlist, so the drivers hold 644 devices against 384 in the
  schematic and the comparator 93 against 48, and the extraction adds 3,793 capacitors against
  1,097. The quiet conversions at tt take the same points (27,664 against 28,389 accepted) and
  1.87 times the CPU (439 against 235 s, both run side by side on the sources now in commit
  56ebdf8 and on d5ea19e). Fix: `make pex` merges the fingers of each extracted cell that share
  model, size, gate, bulk and drain-source pair into one device line with `mult` and `m`, by
  `scripts/merge_fingers.tcl`, and the benches read that netlist; the extracted capacitors stay as
  Magic wrote them. The drivers go from 644 to 384 device lines, the comparator from 93 to 67 and
  the front end from 136 to 81; the array keeps a device a unit, so that every unit draws its own
  mismatch. `convert_quiet` at tt on the idle machine (`signoff sim`, one run at a time) read the
  same eight codes from both netlists and took 170 s of CPU on the merged one against 318 s, with
  27,652 accepted points against 27,664; power read 96.707 against 96.703 uW and the reference
  error 0.0763 against 0.0760 LSB. The kit's mismatch divides each device's threshold spread by
  the square root of l, w and mult, so a merged line of N fingers draws the spread of their mean,
  as N lines would; it draws one value where they drew N, so a seed gives other offsets than on
  Magic's netlist, and `make mismatch` keeps Magic's netlist. The sign-off still checks the merged
  netlist against the schematic before every bench: a gate swapped in it by hand stopped the bench
  unmeasured.

## Corners and mismatch

- **Preamp noise 254.6 uV at ff, 1.7 V, 85 C with low passives**, against the 250 uV budget
  (bench `preamp`, `.noise` estimate, schematic, `make crossings`). The low poly loads cut the gain
  to 7.75, so the output noise refers to the input less favourably, and the heat adds to it. In
  the SNDR budget it costs under 0.1 dB. The preamp was not changed. With the drawn comparator's
  output wiring on the preamp bench it reads 187.0 uV there, and the case left the pending list.
- **A mismatch seed draws different devices in different decks.** The kit's mismatch follows the
  order of the devices in the netlist, not their names: one extra NMOS ahead of the comparator
  in a copy of the offset bench moved sample 1 from -0.049 to -3.740 mV. A sample's offset must
  come from a deck that holds the whole circuit of that sample, in the same ngspice start.
- **A nominal check of the mismatch configuration ran every sample.** `signoff sim` on a
  configuration with sample rows runs all its samples. Nominal checks use the macro's own
  configuration.


## Modes

- **The wake row held with aen raised as late as den.** The first plan was to catch a late aen on
  the first conversion after power-down, with aen rising at the falling edge of c4 instead of one
  cycle before c0. With the wake-up inputs of the first cut (512 then 998) every code read exactly
  at tt, ss_cold and ff_hot (bench `wake`, schematic core, scratch copies of the logic). The bias
  branch charges the tail's gate in about 25 ns even at ss_cold, so at the first compare the
  preamp already gave 7.4 mV of its settled 8.8 mV for 0.89 mV at its input. What the wake-up
  depends on is the comparator's clock at the first compare. The fault that stands in the
  configuration raises aen half a cycle after it, and the one with den is caught by the logic
  bench.
- **A first compare that never fired read the right code.** With aen raised after the first
  compare, the logic takes as the MSB the decision that the SR latch held through power-down.
  That decision is not the last bit of the conversion before: den falls at c15 and kicks the top
  plates about 24 mV apart, and the compare at the next rising edge, as aen falls, decides on
  that. With 767 before and 510 after, the held decision happened to give the right MSB and the
  code read 510 (tt, schematic core). The wake bench now converts twice after power-down, with
  inputs 1.5 LSB either side of mid-scale, so their MSBs differ and whichever decision the latch
  holds, one of them reads 2 LSB off when the first compare is lost. The scratch fault then read
  511 and 512 at tt and ss_cold.

## Model

- **The sampled noise from `.noise` read 88 uV where kT/C gives 41 uV.** A `.noise` of the top
  plates with topsw closed on the driven array, integrated from 1 kHz to 100 GHz, kept rising
  past 10 GHz (73.6 uV to 10 GHz, 88.3 uV to 100 GHz; tt, seed 1). It counts the drivers' own
  noise on the bottom plates, which appears on the top plates through the MIM units but is not
  frozen by smpt. Adding the decoupling made no difference. What smpt freezes is the charge of
  each top-plate island, whose variance is kT times the island's total capacitance, so the model
  takes kT/C of the measured totals, 41 uV differential at tt. The comparator noise stays a
  `.noise` estimate of the preamp.
- **The offset search ran beside the CDAC for minutes a step.** With the comparator and the
  weights circuit in one deck, the first of 14 transients had not reached 20 ns of its 85 ns
  after 12 minutes, because every 20 ps step also solved the whole CDAC with its drivers. The
  offset bench is now sourced as a second circuit in the same ngspice start, and a whole sample
  takes about 85 s.
- **Icarus read no parameter and said so only in passing.** A `case` on a string variable
  compiles, and at run time vvp printed `VVP ERROR` and went on with the design values. Codes of
  the eight conversions came out 859 for 998 and 164 for 26. The loader is an `if` chain, and the
  model script fails on any `error` or `fatal` in a simulator log.
- **The model's sequencer never left X.** The testbench released reset at 20 ns, before the
  first rising edge. The registers reset asynchronously on the falling edge of rst_n, and a
  variable declared low has no such edge, so nothing was ever reset. Reset is now held over two
  rising edges, as in the transistor benches.
- **The model's decks ran without the kit's compatibility mode, and failed at ff_hot.** The
  first whole CI run with the model stopped every sample of `sndr` and the `model` bench at
  ff_hot: BSIM4's parameter check found a negative mobility at 85 C in the ff bins of the
  fingered drivers and latch devices, the `.ac` of the weights aborted, and the command failed on
  an empty weights file. The model script writes a `.spiceinit` in its run folder to set one
  thread, and that file took the place of the kit's init, so ngspice ran with no compatibility
  mode ("No compatibility mode selected" in every log), unlike signoff's own runs ("hs a"). At tt
  the group capacitances came out the same, so the earlier single runs did not show it, but the
  switch, noise and offset figures of those runs came from devices modelled otherwise. The
  `.spiceinit` now holds the kit's two lines as well, and the script fails on a log that does
  not name the mode. With it the ff_hot weights equal those of `cdacweights` at ff_hot.
