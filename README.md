# apusar

apusar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A, 1.8 V
devices) for multiplexed ECG and PPG channels on a wearable vital-signs chip. The input is sampled
on the bottom plates of a split capacitor DAC through bootstrapped NMOS switches, while the top
plates sit at VCM. The DAC switches single side fixed, so each side needs 512 MIM units of
2 x 2 um instead of 1024 and the comparator's common mode stays put. A resistively loaded
preamplifier drives a StrongARM latch, and synchronous SAR logic runs sixteen cycles of a 16 MHz
clock a conversion: four to track, ten decisions and two spare.

Full scale is 2 Vpp differential around VCM = 0.9 V (1 LSB = 1.953 mV), with VREFP = 1.4 V and
VREFN = 0.4 V from outside. The supply is 1.7 to 1.9 V and the temperature -20 to 85 C. There is no
trim.

```
 VINP ──[bootsw P, 17 segments]──► bpp<16:0> ─┐  carray P ── vtp ──┐
                                               │                    ├─► preamp ─► latch ─► q ─► sar_ctrl
 VINN ──[bootsw N, 17 segments]──► bpn<16:0> ─┘  carray N ── vtn ──┘   (resistive) (StrongARM, SR)
                 topsw: vtp, vtn to VCM while smpt          bpdrv, c1drv ◄── pa pb na nb p1u p1d ◄──┘
```

## Results

The figures below come from one whole CI run, `.ci/run` on a clean clone of commit 07c59cd
(2026-12-25, 03:20 to 04:26 UTC): `signoff run` of `signoff/apusar.toml`, `signoff/carray.toml` and
`signoff/frontend.toml`, all three SIGNOFF PASS, their `report.json` and the benches' logs. The
datasheet quotes the same run. "Extracted" is the front end and both CDAC arrays extracted from
their layouts (capacitance only), with every other block schematic and the routes between blocks
estimated. "Schematic" has no drawn block. "Model" is the real-number model with the parameters
that the same run measured on the extracted cells and schematic blocks at that corner and seed.
Corners: tt is 1.8 V, 27 C; ss_cold is 1.7 V, -20 C with high R and C; ff_hot is 1.9 V, 85 C with
low R and C. A dash is a corner that the row does not name. The logic rows name none, and the flow
times its own slow and fast Liberty corners.

| row | figure | limit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | extracted | 0 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | extracted | 0 | 0 | 0 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_200mv (stretch) | worst code shift under 200 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | extracted | 0 | 0 | 0 |
| power | mean power from supply and reference pins | <= 400 uW | extracted | 112.60 | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz, dB | >= 66 dB | extracted | 110.85 | 107.71 | 111.48 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz, dB | >= 66 dB | extracted | 81.15 | 76.66 | 84.29 |
| cdac_weights (project) | DNL that the measured group charges imply | <= 0.3 LSB | extracted | 0.0435 | 0.0364 | 0.0506 |
| comparator_decision | decision time at 0.98 mV, ns | <= 8 ns | schematic | - | 0.81 | - |
| boost_ratio (front end) | boosted gate above the input as smpt falls, over VDD | >= 0.8 | extracted | 0.874 | 0.885 | 0.860 |
| array_dnl (array) | DNL that the group charges of one array imply | <= 0.3 LSB | extracted | 0.0419 | 0.0349 | 0.0509 |
| dnl | worst DNL of 20 mismatch samples | <= 0.6 LSB | model | 0.151 | - | - |
| inl | worst INL of 20 mismatch samples | <= 1 LSB | model | 0.132 | - | - |
| missing_codes | missing codes, 20 mismatch samples | 0 | model | 0 | - | - |
| sndr | worst SNDR of 10 mismatch samples, dB | >= 57 dB | model | 60.07 | 60.27 | 59.71 |
| sndr_59db (stretch) | the same, dB | >= 59 dB | model | 60.07 | 60.27 | 59.71 |
| model_agreement | worst code difference, model against transistors | <= 1 LSB | model and extracted | 0 | 0 | 0 |
| logic_bench | self-checking bench failures | 0 | RTL, Icarus | 0 | | |
| logic_reset | outputs X or Z after reset | 0 | RTL, Icarus | 0 | | |
| logic_setup_slack | worst setup slack, 5 % derate, ns | >= 0 | routed, sky130hd | 1.712 | | |
| logic_hold_slack | worst hold slack, 5 % derate, ns | >= 0 | routed, sky130hd | 0.205 | | |
| logic_route | detailed routing violations | 0 | routed, sky130hd | 0 | | |
| logic_power (stretch) | logic power at 16 MHz, uW | no limit | routed, sky130hd | 108 | | |

All five planted faults were caught in the same run. `c8_unit_in_c7`, which now moves one unit
in the schematic and the array's layout script together, failed the DNL row at 1.042 LSB
(sample 12) with LVS still matching, `c1_reversed` the logic bench with 539 errors,
`boost_quarter` the row `boost_ratio` at 0.602 to 0.657, `strap_swap` the front end's LVS, and
`carray_via_slip` the array's LVS.

The same run prints, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator noise, preamp `.noise` estimate, nominal devices, uV rms | 205 | 178 | 240 |
| sampled noise, kT/C of the measured top-plate totals, uV rms | 40.0 | 33.6 | 48.0 |
| switch lag, weighted by group, nominal devices, ps | 197 | 248 | 162 |
| comparator offset over the 10 SNDR samples, mV | -3.56 to +2.14 | -3.31 to +2.02 | -3.88 to +2.37 |
| worst reference error at the compare instants (`convert`, quiet), LSB | 0.071 | 0.077 | 0.068 |
| `bp<0>` against VINP as smpt falls (`convert`, quiet), LSB | 0.024 | 0.029 | 0.015 |
| power at the corner (`convert`), uW | 112.60 | 93.66 | 144.80 |
| peak on-chip VDD - VSS, 100 mVpp ripple run, V | 1.864 | 1.764 | 1.963 |
| peak on-chip VDD - VSS, 200 mVpp ripple run, V | 1.916 | 1.816 | 2.018 |
| top plate of one array to vss, extracted (bench `carray`), fF | 114.08 | 114.08 | 114.08 |
| expected worst DNL of 20 samples, binary MSBs, combined and older ngspice library, LSB | 0.117, 0.696 | | |
| the same with three thermometer-coded MSBs, LSB | 0.075, 0.444 | | |

The eight inputs of `convert` are codes 512, 998, 26, 767, 256, 640, 133 and 885 at their code
centres, the first from reset and -0.95 FS right after +0.95 FS. Each conversion deck runs one
transient: the eight quiet conversions, one conversion that is not read, and the same eight
inputs under ripple, which its source starts after a delay. At every corner every code read
exactly, quiet, under 100 mVpp and under 200 mVpp of ripple. With both arrays extracted the
power at tt rose from 107.95 uW (CI run of 5faee27, schematic arrays) to 112.60 uW, since the
drawn tracks put more capacitance on the bottom plates than the estimate had, and the worst DNL
of the 20 samples rose from 0.111 to 0.151 LSB, within the 0.6 LSB limit.

Earlier decks ran the ripple case after `alterparam` and `reset` in the same ngspice start, and
the 200 mVpp case read the first conversion as 0 at tt and 511 at ss_cold in two of four whole CI
runs. The cosimulated logic keeps its state across `reset`, so no deck that cosimulates it resets
any more. Two runs of `ripple200` at ss_cold side by side then read every code exactly with the
same point counts (see the failures log).

With both arrays drawn, the sampler's SFDR at ss_cold first read 86.4 dB (`signoff run` of
commit 85a4ce6 outside CI), and 89.6 dB with the front end alone extracted (CI run of 5faee27),
against 108.4 dB on the schematic. The third harmonic came from the C1
bottom plate, which settles to VCM through the VCM gate of c1drv and carried 26.7 fF of drawn
strap. Empty tracks beside the C1 straps and a VCM gate four times as wide brought it to the
figure above (see the failures log).

### CI time

`.ci/run` prints the wall and CPU time of `make test`. In the run above it took 3910 s (65
minutes) on this machine's 8 cores and 25502 s (425 minutes) of CPU. The README's `make` ran in
a fresh clone beside it and passed, printing the eight codes. The script meant to print that
clone's CPU apart, but the clone's `make` ended while `make test` was still running, so its CPU
(the netlists, the logic library, both layouts and `convert` at tt, whose deck alone runs about
30 minutes) is inside
the 425 minutes and the separate line read 0 s. That stands in `signoff/pending`.

A second whole run, `.ci/run` with `CI=true` on a clean clone of commit c11bf3c (documents and
the pending list only), ended SIGNOFF PASS for all three configurations again, and `make test`
took 3678 s (61 minutes) and 22731 s (378 minutes) of CPU. Its fresh clone's `make` passed.

This is over the 49 minutes of the last whole run before the array was drawn and over the
specification's aim of 30 minutes, within CI's hard limit of 120, and the row `ci_time` of
`signoff/pending` keeps it open. By the run folders' times, each of the six `convert` and
`ripple200` decks now takes 31 to 33 minutes in one transient of 17 conversions, against 11 to 19
before for two transients of 8, the three `ripplephase` decks 15 to 18, the sampler decks 9 to
19 and the model benches about 79. The accepted points are about the same as before (161,543 at
ss_cold, against 77,082 and 78,615 for the two halves of the old deck), and 66,177 points were
rejected. Why each deck takes so much longer is not traced yet. With 425 CPU minutes on 8 cores
no schedule ends under 53 minutes, so the aim needs fewer CPU minutes, not more parallel runs.

## Model

`model/apusar_model.sv` holds the analog equations on real numbers around `rtl/sar_ctrl.sv`
itself, and Icarus runs it. At the falling edge of smpt each side samples its pin less the
switch's lag, `vs = vin - tau(vin, vdd) * dvin/dt`. Once den is high each top plate sits at
`VCM + sum(C_k (V_k - vs)) / C_total` plus half the sampled noise, with each group's bottom plate
at the level its driver selects. At every rising edge the comparator decides
`vtp - vtn + offset + offset_vdd (vdd - vdd_fit) + noise > 0`.

Each sample measures the parameters in one ngspice start, on the extracted front end and the
schematic blocks at the corner and seed (`scripts/model.tcl`, decks in `benches/`):

| parameter | measured by |
|---|---|
| group capacitances `C_k` | the `cdacweights` circuit and its `.ac` loop, as that bench runs them |
| top-plate totals, hence the parasitic | `.ac` from each hold source with the drivers holding |
| sampled noise | kT/C of each side's total at the corner's temperature |
| switch lag `tau` and its supply slope | a 10 mV input step while tracking at five levels and one higher supply; the area between pin and bottom plate, weighted by group |
| comparator noise (estimate) | the preamp's `.noise`, referred to its input |
| comparator offset | the `comparator_offset` bench, sourced as a second circuit |
| offset supply slope | the preamp's operating point at two supplies |

The benches `linearity` (static transfer by bisection on every transition, noises off), `sndr`
(1024 coherent conversions at 497/1024 MHz, -1 dBFS, noises on) and `model` (the eight stepped
conversions in the model and again on transistors, from the same command) print the model's rows.
`logic` runs the self-checking testbench around the model with design values and the Icarus reset
test of sar_ctrl.

## Drawn front end

The sampling front end (both bootstrapped switches with their boost capacitors, and topsw with its
own) is drawn by `layout/frontend.tcl` from the kit's Magic device generators, in common centroid
about one vertical centre line:

- The 17 segment pairs of P and N sit side by side in one row, in mirrored order with the largest
  in the middle. Every finger is its own single-finger device, and each segment has half of its
  fingers on each side of the line. A dummy closes each end of the row.
- The boost capacitor halves are placed P N N P, with topsw's capacitor between the two N halves.
  topsw's two switches are mirrored about the same line.
- Every bottom-plate strap runs the full width of the switch row, so both straps of a P/N pair
  are equally long. vtp and vtn leave topsw on the track next to its row, beside a vss track and
  two bands of the cell away from the straps, so no top-plate net runs beside or across a strap.
- The C1 straps (bpp0, bpn0) have three empty tracks on each side. C1 settles to VCM through
  c1drv's VCM gate, and the straps' load cost the sampler up to 18 dB of SFDR at ss_cold.
- The ports and both boosted gates (`xbootp_g`, `xbootn_g`) are labelled on metal 2 in the top
  cell.

![Front-end layout, metal and devices](doc/frontend_layout.png)

`signoff/frontend.toml` signs the cell off on its own: DRC, LVS, capacitance-only extraction and
one row, `boost_ratio`, the boosted gate above the input as smpt falls over the on-chip supply
(worst of both sides, each sampled at +0.95 FS and -0.95 FS, on the schematic arrays). Two planted
faults must be caught at every corner: `boost_quarter` cuts both boost capacitor halves to a
quarter in the schematic and the layout script alike, and `strap_swap` exchanges the P straps of
segments 10 and 11. The figures below are extracted, from `signoff run signoff/frontend.toml` in
the CI run that the results quote.

| check or row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC, KLayout deck and Magic | no error | 0 errors | | |
| LVS | match | 80 devices and 43 ports match | | |
| area | | 13786 um2 (193.7 x 71.2 um) | | |
| wiring capacitance | | 1089 fF | | |
| boost_ratio | >= 0.8 | 0.874 | 0.885 | 0.860 |
| boost_ratio, fault `boost_quarter` | fails | 0.60 to 0.66 over the three corners | | |
| LVS, fault `strap_swap` | fails | xbootp XMS10 and XMS11 differ in W | | |

The same bench reads 0.938 at tt on the schematic. The drawn routes put 50 to 62 fF on each
boosted gate, which costs the difference. In `make crossings` (extracted, 2026-12-24, before the C1
straps were spaced) it read
0.885 at ss, 1.7 V, 85 C and 0.854 at ff, 1.7 V, 85 C. The whole configuration takes about one
CPU minute, faults included.

The macro's configuration simulates the extracted front end in every bench that instantiates it,
and its figures are in the results table above.

## Drawn CDAC array

`layout/carray.tcl` draws one side's array, `carray`, which the level above places twice. The
512 active units of 2 x 2 um sit on a 3.9 x 3.6 um pitch in 22 columns and 24 rows, with 16
spare places and a ring of 96 dummies around them. Every dummy has both plates on vss.

- Each group's units are placed in pairs that are point-symmetric about the centre of the
  array, so every group's centroid is the centre. The two C1 units and the single units of the
  two C2 halves take the four middle places.
- The kit's generator draws the unit. Its bottom-plate contact on metal 4 is erased, and each
  plate is reached from below through via2 onto a metal 1 track of its group. Each row carries
  up to five tracks, kept clear of the plate edges, under a vss sheet on metal 2. The tracks
  leave the array at its left edge and join their ports below it on metal 2.
- The top plates join through via3 onto metal 4 strips that run up the columns over the capm.
  The strips cross each row gap over bare field and over no bottom-plate metal. The top plate
  leaves at the upper corner on metal 4 over vss metal 3.
- A substrate tap below the array ties the substrate to vss.

The routing rule of the plan asks for bottom-plate tracks under metal 3 plates or metal 3 at vss.
The kit keeps other metal 3 1.34 um from a MIM top plate, so no vss strip fits in a 1.2 um row
gap, and the vss sheet on metal 2 shields the tracks instead. A KLayout area check of the GDS
found no metal 4 over metal 1 or metal 2 without metal 3 between.

![CDAC array layout, one side](doc/carray_layout.png)

`signoff/carray.toml` signs the array off on its own: DRC, LVS, capacitance-only extraction and
one row, `array_dnl`, the DNL that the group charges of the extracted array imply. The bench
`carray` holds the top plate at VCM, steps each group's bottom plate in turn and takes its charge
from a 1 MHz `.ac`, in under a second of CPU. A planted via slip, which lands one bp5 unit on the
bp6 track in the layout script alone, must fail LVS. The figures below are extracted, from
`signoff run signoff/carray.toml` in the CI run that the results quote.

| check or row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC, KLayout deck and Magic | no error | 0 errors | | |
| LVS | match | 512 devices and 19 ports match | | |
| area | | 9896 um2 (102.7 x 96.4 um) | | |
| wiring capacitance | | 2230 fF | | |
| array_dnl | <= 0.3 LSB | 0.0419 | 0.0349 | 0.0509 |
| top plate to vss | | 114.08 fF | 114.08 fF | 114.08 fF |
| LVS, fault `carray_via_slip` | fails | bp6 reads 20 um2 against 16, bp5 12 against 16 | | |

Magic extracts the wiring with one set of coefficients, so the wiring capacitance and the top
plate's parasitic are the same at every corner, while the MIM units follow the kit's cap corner.
A one-unit slip between the two 128-unit groups would change each by 0.8 %, inside LVS's 1 %
tolerance on capacitance, which is why the planted slip moves a small group. The macro's
configuration places both arrays extracted in every bench, with the routes outside them
estimated in `spice/wires_cdac.spice`.

## Building and testing

`make` netlists the xschem cells, builds the SAR logic with Verilator for ngspice's d_cosim, and
runs the typical conversion, printing the eight codes. `make logic` runs the logic's
self-checking bench and reset test in Icarus, `make flow` the stock OpenROAD flow on sar_ctrl,
and `make plots` draws the datasheet's curves from the last `signoff run` of the macro.
`make layout` draws the front end and the CDAC array with Magic into `build/layout/`, and
`make layout-png` renders them with KLayout (the two layout pictures in `doc/` are its output). `make test`
runs the unit tests of the measurement scripts (tcltest), draws the layout and then runs
`signoff run` on each configuration in `signoff/`. `make crossings` and `make mismatch` run the
configurations in `corners/`. CI leaves them out because they take 13 and 82 CPU minutes, and the
note "Corner crossings and mismatch" records their figures.

The project needs `signoff`, the sign-off command installed on this kind of machine, besides
ngspice 45, xschem, Verilator, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Tcl with tcllib, make and the sky130A PDK under `$PDK_ROOT`. KLayout and gnuplot
are needed only for the pictures.
`.ci/run` installs what Debian provides and checks for the rest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bootsw, topsw, carray, bpdrv, c1drv, bias, preamp, latch |
| `layout/` | the Magic scripts that draw the front end and the CDAC array |
| `spice/` | levels above: frontend, cdac, comparator, decoupling, apusar, and the wire estimates |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | the real-number model, `apusar_model.sv`, around sar_ctrl |
| `flow/` | OpenROAD flow configuration and constraints of sar_ctrl on sky130hd |
| `benches/` | ngspice testbenches, the shared board fixture, and the SystemVerilog benches of the model and the logic |
| `scripts/` | measurement code (code errors, SFDR, CDAC weights), the model's benches, the logic bench and flow scripts, and the plots |
| `tests/` | tcltest cases for the measurement code, and the planted faults |
| `signoff/` | the configurations of the macro, the front end and the array, the locked limits and the open items |
| `corners/` | crossing and mismatch configurations, run outside CI |
| `doc/` | datasheet, design review table, design failures, corner crossings and mismatch, and the plots |
