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

The figures below come from one whole CI run, `.ci/run` on a clean clone of commit 5faee27
(2026-12-24, 17:48 to 18:38 UTC): `signoff run signoff/apusar.toml` and
`signoff run signoff/frontend.toml`, both SIGNOFF PASS, their `report.json` and the benches'
logs. The datasheet quotes the same run. "Extracted" is the front end extracted from its layout
(capacitance only) with every other block schematic and estimated wire loads. "Schematic" has no
drawn block. "Model" is the real-number model with the parameters that the same run measured on
the extracted front end and schematic blocks at that corner and seed. Corners: tt is 1.8 V, 27 C;
ss_cold is 1.7 V, -20 C with high R and C; ff_hot is 1.9 V, 85 C with low R and C. A dash is a
corner that the row does not name. The logic rows name none, and the flow times its own slow and
fast Liberty corners.

A second whole CI run, on a clean clone of commit 467f8f1 (19:08 to 19:52 UTC), which changes
only documents, the pending list and the plot script, gave SIGNOFF PASS for both configurations
again. Every figure of both configurations repeated exactly, apart from the stretch row
`ripple_200mv`, which read 512, 1 and 0 LSB (see below).

| row | figure | limit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | extracted | 0 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | extracted | 0 | 0 | 0 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_200mv (stretch) | worst code shift under 200 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | extracted | 0 | 0 | 0 |
| power | mean power from supply and reference pins | <= 400 uW | extracted | 107.95 | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz, dB | >= 66 dB | extracted | 110.99 | 89.60 | 111.59 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz, dB | >= 66 dB | extracted | 81.48 | 74.74 | 84.87 |
| cdac_weights (project) | DNL that the measured group charges imply | <= 0.3 LSB | extracted | 0.0011 | 0.0034 | 0.0012 |
| comparator_decision | decision time at 0.98 mV, ns | <= 8 ns | schematic | - | 0.81 | - |
| boost_ratio (front end) | boosted gate above the input as smpt falls, over VDD | >= 0.8 | extracted | 0.874 | 0.885 | 0.860 |
| dnl | worst DNL of 20 mismatch samples | <= 0.6 LSB | model | 0.111 | - | - |
| inl | worst INL of 20 mismatch samples | <= 1 LSB | model | 0.090 | - | - |
| missing_codes | missing codes, 20 mismatch samples | 0 | model | 0 | - | - |
| sndr | worst SNDR of 10 mismatch samples, dB | >= 57 dB | model | 60.11 | 60.27 | 59.88 |
| sndr_59db (stretch) | the same, dB | >= 59 dB | model | 60.11 | 60.27 | 59.88 |
| model_agreement | worst code difference, model against transistors | <= 1 LSB | model and extracted | 0 | 0 | 0 |
| logic_bench | self-checking bench failures | 0 | RTL, Icarus | 0 | | |
| logic_reset | outputs X or Z after reset | 0 | RTL, Icarus | 0 | | |
| logic_setup_slack | worst setup slack, 5 % derate, ns | >= 0 | routed, sky130hd | 1.712 | | |
| logic_hold_slack | worst hold slack, 5 % derate, ns | >= 0 | routed, sky130hd | 0.205 | | |
| logic_route | detailed routing violations | 0 | routed, sky130hd | 0 | | |
| logic_power (stretch) | logic power at 16 MHz, uW | no limit | routed, sky130hd | 108 | | |

All four planted faults were caught in the same run. `c8_unit_in_c7` failed the DNL row at
1.056 LSB (sample 9), `c1_reversed` the logic bench with 539 errors, `boost_quarter` the row
`boost_ratio` at 0.602 to 0.657, and `strap_swap` LVS.

The same run prints, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator noise, preamp `.noise` estimate, nominal devices, uV rms | 205 | 178 | 240 |
| sampled noise, kT/C of the measured top-plate totals, uV rms | 41.1 | 34.4 | 49.6 |
| switch lag, weighted by group, nominal devices, ps | 162 | 210 | 129 |
| comparator offset over the 10 SNDR samples, mV | -3.58 to +2.18 | -3.31 to +2.04 | -4.11 to +2.37 |
| worst reference error at the compare instants (`convert`, quiet), LSB | 0.049 | 0.053 | 0.045 |
| `bp<0>` against VINP as smpt falls (`convert`, quiet), LSB | 0.012 | 0.020 | 0.029 |
| power at the corner (`convert`), uW | 107.95 | 89.08 | 139.87 |
| peak on-chip VDD - VSS, 100 mVpp ripple run, V | 1.863 | 1.763 | 1.963 |
| peak on-chip VDD - VSS, 200 mVpp ripple run, V | 1.916 | 1.815 | 2.018 |
| expected worst DNL of 20 samples, binary MSBs, combined and older ngspice library, LSB | 0.117, 0.696 | | |
| the same with three thermometer-coded MSBs, LSB | 0.075, 0.444 | | |

The eight inputs of `convert` are codes 512, 998, 26, 767, 256, 640, 133 and 885 at their code
centres, the first from reset and -0.95 FS right after +0.95 FS. At every corner every code read
exactly, quiet and under 100 mVpp of ripple, in both runs. Under 200 mVpp the run above read
every code exactly, as did the first of the two runs before the model. The second of those and
the second run here read the first conversion after reset as 0 at tt and 511 at ss_cold, on the
same circuit and the same deck, so the 200 mVpp run does not repeat from one start of ngspice to
the next. The cause is not traced (see the failures log), and the case stands in
`signoff/pending`. Before the wire estimate
followed the routing rule, 512 read 513 and 640 read 641 at every corner (see the failures log).

The sampler's SFDR at ss_cold fell from 108.4 dB on the schematic (the last whole CI run before
the layout) to 89.6 dB with the front end extracted, and its ripple figure from 79.7 to 74.7 dB.
Both keep a margin of 8.7 dB or more. The cause of the larger drop at the cold corner is not
traced yet; the extracted boost ratio is 0.885 there, higher than at tt.

The first whole CI run with the model, on the commit before 5faee27, failed: at ff_hot the
model's own ngspice runs had no compatibility mode and stopped in BSIM4's parameter check. Its
other figures were those above, apart from the model's, which the fix moved (see the failures
log).

### CI time

`.ci/run` prints the wall and CPU time of `make test`. In the run above it took 2987 s (49
minutes) on this machine's 8 cores and 17897 s (298 minutes) of CPU, and in the second run 2644 s
(44 minutes) and 16059 s (267 minutes). That is over the
specification's aim of 30 minutes and within CI's hard limit of 120, and the row `ci_time` of
`signoff/pending` keeps it open. By the run folders' times, the 15 long decks (convert,
ripple200, ripplephase, sampler and sampler_ripple at three corners) took about 221 CPU minutes,
11 to 19 minutes each, and the model benches about 65: `sndr` 29 (30 samples), `model` 27 (three
transistor runs of about 9 minutes with their parameters) and `linearity` 9 (20 samples). The
logic bench, the flow, the short benches and the four faults took about 6. With 298 CPU minutes
on 8 cores no schedule ends under 37 minutes, so the aim needs fewer CPU minutes, not more
parallel runs. On a machine with 2 cores the same work would take about 150 minutes, over the hard
limit.

Before the model, two runs took 22 and 23 minutes for 147 and 151 CPU minutes. The failed run
before this one took 43 minutes, without `model` and `sndr` at ff_hot and without the front end's
configuration. The charge tolerance that the latch needs stays at 1e-16, and the conversion decks
take a 5 ns maximum step. The failures log records every try to cut points, and the tries that
moved printed figures were not taken.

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
| area | | 13089 um2 (193.7 x 67.6 um) | | |
| wiring capacitance | | 1096 fF | | |
| boost_ratio | >= 0.8 | 0.874 | 0.885 | 0.860 |
| boost_ratio, fault `boost_quarter` | fails | 0.632 | 0.657 | 0.602 |
| LVS, fault `strap_swap` | fails | xbootp XMS10 and XMS11 differ in W | | |

The same bench reads 0.938 at tt on the schematic. The drawn routes put 50 to 62 fF on each
boosted gate, which costs the difference. In `make crossings` (extracted, 2026-12-24) it read
0.885 at ss, 1.7 V, 85 C and 0.854 at ff, 1.7 V, 85 C. The whole configuration takes about one
CPU minute, faults included.

The macro's configuration simulates the extracted front end in every bench that instantiates it,
and its figures are in the results table above.

## Building and testing

`make` netlists the xschem cells, builds the SAR logic with Verilator for ngspice's d_cosim, and
runs the typical conversion, printing the eight codes. `make logic` runs the logic's
self-checking bench and reset test in Icarus, `make flow` the stock OpenROAD flow on sar_ctrl,
and `make plots` draws the datasheet's curves from the last `signoff run` of the macro.
`make layout` draws the front end with Magic into `build/layout/frontend.gds`, and
`make layout-png` renders it with KLayout. `make test`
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
| `layout/` | the Magic script that draws the front end |
| `spice/` | levels above: frontend, cdac, comparator, decoupling, apusar, and the wire estimates |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | the real-number model, `apusar_model.sv`, around sar_ctrl |
| `flow/` | OpenROAD flow configuration and constraints of sar_ctrl on sky130hd |
| `benches/` | ngspice testbenches, the shared board fixture, and the SystemVerilog benches of the model and the logic |
| `scripts/` | measurement code (code errors, SFDR, CDAC weights), the model's benches, the logic bench and flow scripts, and the plots |
| `tests/` | tcltest cases for the measurement code, and the planted faults |
| `signoff/` | the configurations of the macro and the front end, the locked limits and the open items |
| `corners/` | crossing and mismatch configurations, run outside CI |
| `doc/` | datasheet, design review table, design failures, corner crossings and mismatch, and the plots |
