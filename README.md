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
trim. The logic converts on demand: conversions run back to back while `start` is high, the
analog core's bias is off in the cycles that make no decision, and `pd` powers the core down
while idle.

```
 VINP ──[bootsw P, 17 segments]──► bpp<16:0> ─┐  carray P ── vtp ──┐
                                               │                    ├─► preamp ─► latch ─► q ─► sar_ctrl ◄── start, pd, rst_n
 VINN ──[bootsw N, 17 segments]──► bpn<16:0> ─┘  carray N ── vtn ──┘   (resistive) (StrongARM, SR)  │
                 topsw: vtp, vtn to VCM while smpt          bpdrv, c1drv ◄── pa pb na nb p1u p1d ◄──┤
                                                   bias branch, latch clock ◄── aen ◄───────────────┘
```

## Results

The figures below come from one whole CI run, `.ci/run` on a clean clone of commit c0c3e33
(2026-12-25, 14:06 to 14:33 UTC, with `CI=true` and an empty HOME): `signoff run` of
`signoff/apusar.toml`, `signoff/carray.toml` and `signoff/frontend.toml`, all three SIGNOFF PASS,
their `report.json` and the benches' logs. The datasheet quotes the same run. "Extracted" is the
front end and both CDAC arrays extracted from their layouts (capacitance only), with every other
block schematic and the routes between blocks estimated. "Schematic" has no drawn block. "Model" is
the real-number model with the parameters that the same run measured on the extracted cells and
schematic blocks at that corner and seed. Corners: tt is 1.8 V, 27 C; ss_cold is 1.7 V, -20 C with
high R and C; ff_hot is 1.9 V, 85 C with low R and C. A dash is a corner that the row does not
name. The logic rows name none, and the flow times its own slow and fast Liberty corners.

| row | figure | limit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | extracted | 0 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | extracted | 0 | 0 | 0 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_200mv (stretch) | worst code shift under 200 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | extracted | 0 | 0 | 0 |
| power | mean power from supply and reference pins, back to back | <= 400 uW | extracted | 90.53 | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz, dB | >= 66 dB | extracted | 111.36 | 108.14 | 110.83 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz, dB | >= 66 dB | extracted | 80.93 | 76.66 | 84.27 |
| cdac_weights (project) | DNL that the measured group charges imply | <= 0.3 LSB | extracted | 0.0435 | 0.0364 | 0.0506 |
| comparator_decision | decision time at 0.98 mV, ns | <= 8 ns | schematic | - | 0.77 | - |
| boost_ratio (front end) | boosted gate above the input as smpt falls, over VDD | >= 0.8 | extracted | 0.874 | 0.885 | 0.859 |
| array_dnl (array) | DNL that the group charges of one array imply | <= 0.3 LSB | extracted | 0.0419 | 0.0349 | 0.0509 |
| dnl | worst DNL of 20 mismatch samples | <= 0.6 LSB | model | 0.151 | - | - |
| inl | worst INL of 20 mismatch samples | <= 1 LSB | model | 0.132 | - | - |
| missing_codes | missing codes, 20 mismatch samples | 0 | model | 0 | - | - |
| sndr | worst SNDR of 10 mismatch samples, dB | >= 57 dB | model | 60.03 | 60.28 | 59.89 |
| sndr_59db (stretch) | the same, dB | >= 59 dB | model | 60.03 | 60.28 | 59.89 |
| model_agreement | worst code difference, model against transistors | <= 1 LSB | model and extracted | 0 | 0 | 0 |
| logic_bench | self-checking bench failures | 0 | RTL, Icarus | 0 | | |
| logic_reset | outputs X or Z after reset | 0 | RTL, Icarus | 0 | | |
| logic_setup_slack | worst setup slack, 5 % derate, ns | >= 0 | routed, sky130hd | 1.782 | | |
| logic_hold_slack | worst hold slack, 5 % derate, ns | >= 0 | routed, sky130hd | 0.077 | | |
| logic_route | detailed routing violations | 0 | routed, sky130hd | 0 | | |
| logic_power (stretch) | logic power at 16 MHz, back to back, uW | no limit | routed, sky130hd | 107 | | |
| idle_current (project) | supply and reference current in power-down, uA | <= 1 uA | extracted | 0.031 | - | - |
| idle_current_corners (stretch) | the same at every corner, uA | <= 1 uA | extracted | 0.031 | 0.006 | 4.18 |
| wake_conversion (project) | worst code error of two conversions, each after 2.19 us of power-down | <= 1 LSB | extracted | 0 | 0 | 0 |
| conversion_energy (stretch) | energy of a conversion from idle, above idle power, pJ | no limit | extracted | 116.2 | - | - |
| power_8ks (stretch) | mean analog power at 8 kS/s with power-down between conversions, uW | no limit | extracted | 0.98 | - | - |

All seven planted faults were caught in the same run. `c8_unit_in_c7`, which moves one unit
in the schematic and the array's layout script together, failed the DNL row at 1.042 LSB
(sample 12) with LVS still matching, `c1_reversed` the logic bench with 565 errors,
`aen_with_den` the logic bench with 2258 errors, `aen_after_first_compare` the row
`wake_conversion` at 2 LSB at every corner, `boost_quarter` the row `boost_ratio` at 0.600 to
0.656, `strap_swap` the front end's LVS, and `carray_via_slip` the array's LVS.

The same run prints, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator noise, preamp `.noise` estimate, nominal devices, uV rms | 205 | 178 | 240 |
| sampled noise, kT/C of the measured top-plate totals, uV rms | 40.0 | 33.6 | 48.0 |
| switch lag, weighted by group, nominal devices, ps | 197 | 248 | 162 |
| comparator offset over the 10 SNDR samples, mV | -2.96 to +1.63 | -2.69 to +1.51 | -3.21 to +1.81 |
| worst reference error at the compare instants (`convert`, quiet), LSB | 0.073 | 0.079 | 0.070 |
| `bp<0>` against VINP as smpt falls (`convert`, quiet), LSB | 0.035 | 0.045 | 0.034 |
| error of the quiet 998, the solver's accuracy case (`convert`), LSB | 0 | 0 | 0 |
| power at the corner, back to back (`convert`), uW | 90.53 | 76.08 | 116.90 |
| power in power-down (`powerdown`), uW | 0.052 | 0.007 | 7.95 |
| energy of a conversion from idle, above idle power (`powerdown`), pJ | 116.2 | 98.1 | 140.0 |
| mean analog power at 8 kS/s with power-down between conversions (`powerdown`), uW | 0.98 | 0.79 | 9.07 |
| aen ahead of c0 at the core's pin after power-down (`wake`), ns | 60.8 | 60.8 | 60.8 |
| peak on-chip VDD - VSS, 100 mVpp ripple run, V | 1.864 | 1.765 | 1.964 |
| peak on-chip VDD - VSS, 200 mVpp ripple run, V | 1.916 | 1.816 | 2.018 |
| top plate of one array to vss, extracted (bench `carray`), fF | 114.08 | 114.08 | 114.08 |
| expected worst DNL of 20 samples, binary MSBs, combined and older ngspice library, LSB | 0.117, 0.696 | | |
| the same with three thermometer-coded MSBs, LSB | 0.075, 0.444 | | |

The eight inputs of `convert` are codes 512, 998, 26, 767, 256, 640, 133 and 885 at their code
centres, the first from reset and -0.95 FS right after +0.95 FS. Each conversion deck runs one
transient: the eight quiet conversions, one conversion that is not read, and the same eight
inputs under ripple, which its source starts after a delay. At every corner every code read
exactly, quiet, under 100 mVpp and under 200 mVpp of ripple, and `ripplephase`, the model's
transistor run and both conversions of `wake` read every code exactly too.

Against the run of 5279942 the circuit gained the power-down switches of the bias branch, the
clock gate of the latch and the gating of the bias between conversions, and the logic its
synchronisers. Every code of every conversion deck held at every corner. The printed figures
that moved beyond their numerical error are these, with both values:

- Power back to back at tt, 112.63 uW before and 90.53 uW now, 76.08 (93.60) at ss_cold and
  116.90 (144.71) at ff_hot, from the gated bias. With aen held high through back-to-back
  conversions, the same quiet set reads 112.22 uW at tt (`signoff sim` of `convert_quiet` on
  commit 7898aef), so the power-down devices alone moved it by 0.4 uW and the gating saves
  21.7 uW, 19 %.
- The comparator's offsets over the SNDR samples, -3.60 to +2.14 mV before at tt and -2.96 to
  +1.63 mV now. The kit draws mismatch in the order of the devices, and the bias branch gained
  four devices ahead of the preamp and latch, so each sample draws other values. The worst
  SNDR moved with them, from 60.07, 60.27 and 59.70 dB to 60.03, 60.28 and 59.89 dB.
- The decision time at ss_cold, 0.81 ns before and 0.77 ns now. The clock buffer's first stage
  is a NAND with aen, with two 2 um devices in series in place of one 1 um device.
- `bp<0>` against VINP, 0.043, 0.039 and 0.014 LSB before and 0.035, 0.045 and 0.034 LSB now.
- The worst hold slack of the logic, 0.205 ns before and 0.077 ns now, a removal check from the
  reset synchroniser to the falling-edge flops at the fast corner.

Every bench reaches the macro through the board fixture of `benches/fixture.spice`. The supply
and references come through 0.2 ohm and 2 nH a pin, and the inputs and the clock through 50 ohm,
2 nH and a 1 pF pad. The logic's outputs reach their pins through the output resistance of the
cells that drive them in the routed sar_ctrl, from the kit's typical Liberty: 6 kohm for the
hold buffer `sky130_fd_sc_hd__clkdlybuf4s15_1` on 47 outputs and 2.5 kohm for
`sky130_fd_sc_hd__buf_2` on den. Against the run of 07c59cd, which drove the clock and the logic
pins from ideal sources, every code and every row held. The printed figures that moved are in
the corner notes with both values. The largest is `bp<0>` at tt, 0.024 LSB before and 0.043 LSB
now. The conversion decks run at a charge tolerance of 6 fC, the loosest tried that read every code
right at the three corners, where ngspice's default read 998 as 995 at ff_hot. That conversion's
error is printed as the accuracy case.

### CI time

`.ci/run` prints the wall and CPU time of `make test`, each measured inside its own subshell. In
the run above `make test` took 1607 s (26 minutes) on this machine's 8 cores and 10127 s (168
minutes) of CPU, against 1574 s and 10307 s in the run of 5279942 before the modes. The README's
`make` ran in a fresh clone beside it, passed, printed the eight codes and took 220 s of CPU. The
small configurations ran beside the macro's, one core each. The macro's rows took 1320 s and its
four faults 283 s after them. A second whole run of `.ci/run` on a clean clone of 3215c47, whose
changes after c0c3e33 touch only documents, a schematic's text label and the reset test's loop,
passed with `make test` in 1344 s (22 minutes) and 8906 s (148 minutes) of CPU, with every row
figure of its report equal to the run above to the digits printed here, and the accepted point
counts of `convert`, `ripple200`, `sampler` and `wake` equal; the difference in time is the
spread between runs of one tree on this machine.

The modes added the benches `powerdown` and `wake` and the fault `aen_after_first_compare`, 17
CPU minutes in all. The other benches took less than in the run before (`sndr` 28.4 against 31.9
minutes, `model` 11.5 against 15.0), within the spread between runs of one tree on this machine,
so the total stayed where it was.

The table gives each bench's run folders, from the start and end times of their logs
(`tclsh scripts/run_minutes.tcl build/signoff` in the run's clone). Under the full load of the
run a run's wall time is a little over its CPU time, so the table adds up to 175 minutes against
the 168 that `.ci/run` measured.

| bench or fault | run folders | minutes, all runs | longest run folder | accepted points, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| `sndr` | 30 | 28.4 | 1.4 | |
| `convert` | 3 | 22.9 | 7.9 | 60,336 / 59,291 / 60,428 |
| `ripple200` | 3 | 22.5 | 7.7 | 60,310 / 59,361 / 60,437 |
| `sampler` | 3 | 19.6 | 7.3 | 50,892 / 53,559 / 48,044 |
| `ripplephase` | 3 | 17.1 | 5.8 | 49,921 / 48,945 / 49,936 |
| `sampler_ripple` | 3 | 14.9 | 5.3 | 54,193 / 58,194 / 52,255 |
| `model` | 3 | 11.5 | 4.0 | |
| fault `c8_unit_in_c7` (20 `linearity` samples) | 23 | 8.3 | 0.5 | |
| `linearity` | 20 | 7.3 | 0.4 | |
| fault `aen_after_first_compare` (`wake` at three corners) | 6 | 6.9 | 2.5 | |
| `wake` | 3 | 6.7 | 2.4 | 22,498 / 21,719 / 22,048 |
| `powerdown` | 3 | 3.5 | 1.3 | 10,270 / 9,853 / 9,974 |
| `flow` | 1 | 2.0 | 2.0 | |
| `signoff/frontend.toml`, whole, faults included | | 2.3 | 0.4 | |
| `signoff/carray.toml`, whole, fault included | | 0.5 | 0.2 | |
| `cdacweights`, `comparator`, `logic`, faults `c1_reversed` and `aen_with_den` | 9 | 0.6 | 0.1 | |

In the run of 07c59cd each `convert` and `ripple200` deck took 31 to 33 minutes, each
`ripplephase` deck 15 to 18, each sampler deck 9 to 19 and the model benches about 79 minutes
in all, and the fresh clone's `make` ran all 17 conversions of `convert` at tt, about 30 CPU
minutes. That run had grown from 298 CPU minutes (run of 5faee27, before the arrays were
drawn) by that clone's `make`, the extraction of both arrays in every bench and the array's own
configuration. Three changes brought it down:

- The fixture. The clock and the logic pins were driven from ideal sources on board ground, so
  every clock edge rang the die on its bond wires near 14 GHz and three quarters of a
  conversion's points fell in the 2 ns after each edge. With the pins driven as on the die,
  `convert` took 75,151 accepted points at ss_cold at a charge tolerance of 1e-15, against
  161,543 before.
- The charge tolerance, swept at the three corners from 1e-15 to ngspice's default of 1e-14.
  6e-15 is the loosest tried that read every code right and takes 60,000 points a deck. The sweep is
  in the failures log.
- The count and the schedule. The README's `make` converts the quiet set alone, and the small
  configurations run beside the macro's.

Each `convert` or `ripple200` deck now takes about 8 minutes under the full load, where the
longest deck may take 20. The macro's configuration runs its benches in the order of
their rows, so `ripplephase` and `sampler_ripple`, whose rows are the project's own and come
after the specification's, started last, 13 to 16 minutes into the run of the macro's
configuration, and the last `ripplephase` deck ended the rows at 22 minutes. `powerdown` and
`wake` started 16 to 18 minutes in and ran beside them. The macro's four faults took the last 5
minutes, most of it the `wake` decks of `aen_after_first_compare`.

## Modes

The logic converts on demand and can power the analog core down. The inputs `start` and `pd`
and the reset each pass two flip-flops clocked on the falling edge of clk inside `sar_ctrl`, and
the logic acts on them at the next rising edge. Reset asserts at once and is released at the
second falling edge after rst_n rises, so every register leaves reset half a cycle or more ahead
of its next active edge. The logic drives one more pin of the core, `aen`, from a flip-flop of
its own. While aen is low the bias branch is open, so the preamp's tail and loads carry no
current, and the comparator's clock buffer is held with the StrongARM in reset. The SR latch
keeps its last decision.

| input | high | low |
|---|---|---|
| `start` | conversions run back to back, as with the input tied high | the conversion in progress finishes and the logic waits in the hold-off state of c15 |
| `pd` | once the conversion in progress ends, the core is powered down and start is ignored | the core stays powered while idle |

- A conversion begins at a rising edge when start was high and pd low at the falling edge 1.5
  cycles before. For a conversion that follows another, that is the falling edge of c14.
- Between back-to-back conversions aen is low from the rising edge of c15 to the rising edge of
  c3, the four cycles that make no decision, and the bias is back 2 cycles before the first
  compare. A conversion from idle, from reset or from power-down has aen high from its start.
- pd raised during a conversion takes effect at its end. aen falls by the end of c15 and stays
  low until the core is woken.
- To wake the core, pd falls and start rises. aen rises at a rising edge and c0 begins one cycle
  later. start must be high at two successive falling edges, so a start pulse of one cycle in
  power-down only powers the core up.
- Reset sets aen high and the hold-off state at once. With start high and pd low, c0 begins at
  the first rising edge after the logic leaves reset.

The wake-up, with `s1` and `s2` the cycles in which the synchronisers take pd and start, `w` the
cycle with aen high before c0, and the next conversion back to back:

```
cycle  s1  s2  w   c0  c1  c2  c3  c4   ... c14 c15 c0  c1  c2  c3
clk    --__--__--__--__--__--__--__--__ ... --__--__--__--__--__--__
pd     -_______________________________ ... ________________________
start  _------------------------------- ... ------------------------
aen    ________------------------------ ... ----________________----
smpt   ____________--------------______ ... ________--------------__
eoc    ________________________________ ... ____----________________
```

The run of the results above measured the modes on transistors with the extracted front end and
arrays:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply and reference current in power-down (`powerdown`), uA | 0.031 | 0.006 | 4.18 |
| worst code error of the two conversions after power-down (`wake`), LSB | 0 | 0 | 0 |
| power back to back, bias gated (`convert`), uW | 90.53 | 76.08 | 116.90 |
| energy of a conversion from idle, above idle power (`powerdown`), pJ | 116.2 | 98.1 | 140.0 |
| mean analog power at 8 kS/s, powered down between conversions (`powerdown`), uW | 0.98 | 0.79 | 9.07 |
| logic power, back to back and idle with clk running (`flow`, typical Liberty), uW | 107, 86.4 | | |

`powerdown` converts once from reset, with pd raised during the conversion, and averages each
pin's current from 0.5 to 2.5 us after it on the chip side of the package, because the
reference's board capacitor recharges through its 5 ohm for microseconds. The budget of 1 uA is
set at tt, and the leakage at ff_hot is four times it. `wake` converts once, then powers down
for 2.19 us and wakes for one conversion, twice, with inputs 1.5 LSB above and below mid-scale
(513 and 510). Their first compares decide 2.9 mV on a bias that was off six cycles before, and
their MSBs differ, so a first compare that never fires reads one of them 2 LSB off whichever
decision the latch held. A conversion from idle has aen high throughout. Back to back, the bias
is off for four cycles of sixteen, so a conversion costs 90.5 pJ at tt.

Gating the bias between back-to-back conversions held every code of `convert`, `ripple200`,
`ripplephase`, `wake` and the model's transistor run at every corner. It saves 21.7 uW at tt
against aen held high (112.22 uW, `signoff sim` of `convert_quiet` on commit 7898aef). The bias
charges the tail's gate in about 25 ns at ss_cold, which is why the wake-up depends on the
comparator's clock at the first compare rather than on how early aen rises (failures log).

The logic's own power hardly falls while idle, because its clock tree and flops are clocked
all the time. At 8 kS/s the logic's 86.4 uW is nearly all of the macro's power unless clk is
stopped outside the macro between conversions. A clock gate in sar_ctrl is not built.

## Model

`model/apusar_model.sv` holds the analog equations on real numbers around `rtl/sar_ctrl.sv`
itself, and Icarus runs it. At the falling edge of smpt each side samples its pin less the
switch's lag, `vs = vin - tau(vin, vdd) * dvin/dt`. Once den is high each top plate sits at
`VCM + sum(C_k (V_k - vs)) / C_total` plus half the sampled noise, with each group's bottom plate
at the level its driver selects. At every rising edge while aen is high the comparator decides
`vtp - vtn + offset + offset_vdd (vdd - vdd_fit) + noise > 0`. Its noise is drawn at every
rising edge while the core is powered, so that a seed gives the same draws whether or not the
bias is gated.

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
test of sar_ctrl. The testbench converts back to back and from idle, holds start low, pulses it
at eight phases, raises pd in a conversion and while idle, wakes the core, and releases reset at
twelve phases of the clock, and it checks aen at every edge.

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
| boost_ratio | >= 0.8 | 0.874 | 0.885 | 0.859 |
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

`make` netlists the xschem cells, builds the SAR logic with Verilator for ngspice's d_cosim, draws
the layouts and converts the eight quiet inputs at tt, printing their codes. That bench,
`convert_quiet`, is listed in the macro's configuration, and since no row reads it the macro's
sign-off does not run it. `make logic` runs the logic's
self-checking bench and reset test in Icarus, `make flow` the stock OpenROAD flow on sar_ctrl,
and `make plots` draws the datasheet's curves from the last `signoff run` of the macro.
`make layout` draws the front end and the CDAC array with Magic into `build/layout/` (both
scripts source the geometry procedures of `layout/geometry.tcl`), and
`make layout-png` renders them with KLayout (the two layout pictures in `doc/` are its output). `make test`
runs the unit tests of the measurement scripts (tcltest), draws the layout and then runs
`signoff run` on each configuration in `signoff/`, the front end's and the array's on one core
each beside the macro's. It fails if any of them fails. `make crossings` and `make mismatch` run the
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
| `layout/` | the Magic scripts that draw the front end and the CDAC array, and their geometry procedures |
| `spice/` | levels above: frontend, cdac, comparator, decoupling, apusar, and the wire estimates |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | the real-number model, `apusar_model.sv`, around sar_ctrl |
| `flow/` | OpenROAD flow configuration and constraints of sar_ctrl on sky130hd |
| `benches/` | ngspice testbenches, the shared board fixture, and the SystemVerilog benches of the model and the logic |
| `scripts/` | measurement code (code errors, SFDR, CDAC weights), the model's benches, the logic bench and flow scripts, the plots and the minutes of a sign-off run |
| `tests/` | tcltest cases for the measurement code, and the planted faults |
| `signoff/` | the configurations of the macro, the front end and the array, the locked limits and the open items |
| `corners/` | crossing and mismatch configurations, run outside CI |
| `doc/` | datasheet, design review table, design failures, corner crossings and mismatch, and the plots |
