# apusar

apusar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A, 1.8 V
devices) for multiplexed ECG and PPG channels on a wearable vital-signs chip. The input is sampled
on the bottom plates of a split capacitor DAC through bootstrapped NMOS switches, while the top
plates sit at VCM. The DAC switches single side fixed, so each side needs 512 MIM units of
2 x 2 um instead of 1024 and the comparator's common mode stays put. A resistively loaded
preamplifier drives a StrongARM latch, and synchronous SAR logic runs sixteen cycles of a 16 MHz
clock a conversion: four to track, ten decisions and two spare.

Full scale is 2 Vpp differential around VCM = 0.9 V (1 LSB = 1.953 mV), with VREFP = 1.4 V and
VREFN = 0.4 V from outside. VDD must come up before or together with VREFP, VREFN and VCM. While
VDD is down, VREFP and VCM forward-bias the source-to-well junctions of the drivers' PMOS devices
and feed the supply rail through them, so a board that brings its references up first back-powers
the die and fails. Conversions are valid once the references have settled at their pins. The supply
is 1.7 to 1.9 V and the temperature -20 to 85 C. There is no trim. The logic converts on demand:
conversions run back to back while `start` is high, the analog core's bias is off in the cycles
that make no decision, and `pd` powers the core down while idle.

```
 VINP ──[bootsw P, 17 segments]──► bpp<16:0> ─┐  carray P ── vtp ──┐
                                               │                    ├─► preamp ─► latch ─► q ─► sar_ctrl ◄── start, pd, rst_n
 VINN ──[bootsw N, 17 segments]──► bpn<16:0> ─┘  carray N ── vtn ──┘   (resistive) (StrongARM, SR)  │
                 topsw: vtp, vtn to VCM while smpt          bpdrv, c1drv ◄── pa pb na nb p1u p1d ◄──┤
                                                   bias branch, latch clock ◄── aen ◄───────────────┘
```

## Results

The figures below come from one whole CI run, `.ci/run` on a clean clone of commit 23ab42c
(2026-12-25, 22:08 to 22:52 UTC, with `CI=true` and an empty HOME): `signoff run` of
`signoff/apusar.toml`, `signoff/carray.toml`, `signoff/comparator.toml`, `signoff/drivers.toml` and
`signoff/frontend.toml`, all five SIGNOFF PASS with the locked limits compared, their `report.json`
and the benches' logs. The datasheet quotes the same run. "Extracted" is the whole core extracted
from its layouts (capacitance only): the front end, both CDAC arrays, the drivers and the
comparator, with the routes between them estimated. The macro's benches read the front end, drivers
and comparator with the parallel fingers of each device merged into one line (`make pex`), and the
arrays a device a unit. "Schematic" has no drawn block. "Model" is the real-number model with the
parameters that the same run measured on the extracted core at that corner and seed. Corners: tt is
1.8 V, 27 C; ss_cold is 1.7 V, -20 C with high R and C; ff_hot is 1.9 V, 85 C with low R and C. A
dash is a corner that the row does not name. The logic rows name none, and the flow times its own
slow and fast Liberty corners.

| row | figure | limit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | extracted | 0 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | extracted | 0 | 0 | 0 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_200mv (stretch) | worst code shift under 200 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | extracted | 0 | 0 | 0 |
| power | mean power from supply and reference pins, back to back | <= 400 uW | extracted | 96.71 | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz, dB | >= 66 dB | extracted | 108.22 | 108.66 | 112.08 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz, dB | >= 66 dB | extracted | 80.83 | 76.65 | 84.13 |
| cdac_weights (project) | DNL that the measured group charges imply | <= 0.3 LSB | extracted | 0.0586 | 0.0407 | 0.0682 |
| comparator_decision | decision time at 0.98 mV, ns | <= 8 ns | extracted | - | 1.61 | - |
| comparator_offset_drawn (project) | offset of the drawn comparator on nominal devices, mV | within +-0.5 mV | extracted | -0.088 | -0.068 | -0.127 |
| boost_ratio (front end) | boosted gate above the input as smpt falls, over VDD | >= 0.8 | extracted | 0.874 | 0.885 | 0.859 |
| array_dnl (array) | DNL that the group charges of one array imply | <= 0.3 LSB | extracted | 0.0419 | 0.0349 | 0.0509 |
| comparator_decision (comparator) | decision time at 0.98 mV on the comparator's own configuration, ns | <= 8 ns | extracted | - | 1.61 | - |
| msb_settling (drivers) | differential error of the C9 step 25 ns after the decision | within +-0.25 LSB | extracted | - | 0.0046 | - |
| dnl | worst DNL of 20 mismatch samples | <= 0.6 LSB | model | 0.149 | - | - |
| inl | worst INL of 20 mismatch samples | <= 1 LSB | model | 0.152 | - | - |
| missing_codes | missing codes, 20 mismatch samples | 0 | model | 0 | - | - |
| sndr | worst SNDR of 10 mismatch samples, dB | >= 57 dB | model | 60.21 | 60.39 | 60.13 |
| sndr_59db (stretch) | the same, dB | >= 59 dB | model | 60.21 | 60.39 | 60.13 |
| model_agreement | worst code difference, model against transistors | <= 1 LSB | model and extracted | 0 | 0 | 0 |
| logic_bench | self-checking bench failures | 0 | RTL, Icarus | 0 | | |
| logic_reset | outputs X or Z after reset | 0 | RTL, Icarus | 0 | | |
| logic_setup_slack | worst setup slack, 5 % derate, ns | >= 0 | routed, sky130hd | 1.782 | | |
| logic_hold_slack | worst hold slack, 5 % derate, ns | >= 0 | routed, sky130hd | 0.077 | | |
| logic_route | detailed routing violations | 0 | routed, sky130hd | 0 | | |
| logic_power (stretch) | logic power at 16 MHz, back to back, uW | no limit | routed, sky130hd | 107 | | |
| idle_current (project) | supply and reference current in power-down, uA | <= 1 uA | extracted | 0.032 | - | - |
| idle_current_corners (stretch) | the same at every corner, uA | <= 1 uA | extracted | 0.032 | 0.010 | 4.18 |
| wake_conversion (project) | worst code error of two conversions, each after 2.19 us of power-down | <= 1 LSB | extracted | 0 | 0 | 0 |
| conversion_energy (stretch) | energy of a conversion from idle, above idle power, pJ | no limit | extracted | 127.3 | - | - |
| power_8ks (stretch) | mean analog power at 8 kS/s with power-down between conversions, uW | no limit | extracted | 1.07 | - | - |

All nine planted faults were caught in the same run. `c8_unit_in_c7`, which moves one unit in the
schematic and the array's layout script together, failed the DNL row at 1.046 LSB (sample 20) with
LVS still matching, `preamp_finger_narrow`, which draws one finger of the preamp's input pair 2 um
narrower in the schematic and the comparator's layout script together, failed the row
`comparator_offset_drawn` at -1.77, -1.57 and -2.02 mV at tt, ss_cold and ff_hot, `c1_reversed` the
logic bench with 565 errors, `aen_with_den` the logic bench with 2258 errors,
`aen_after_first_compare` the row `wake_conversion` at 2 LSB at every corner, `boost_quarter` the
row `boost_ratio` at 0.600 to 0.656, `strap_swap` the front end's LVS, `carray_via_slip` the array's
LVS, and `drivers_output_swap` the drivers' LVS.

The same run prints, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator noise, preamp `.noise` estimate with the drawn output wiring, nominal devices, uV rms | 153 | 135 | 176 |
| sampled noise, kT/C of the measured top-plate totals, uV rms | 39.5 | 33.2 | 47.3 |
| switch lag, weighted by group, nominal devices, ps | 203 | 254 | 168 |
| comparator offset over the 10 SNDR samples, drawn comparator, mV | -2.98 to +1.83 | -2.80 to +1.69 | -3.29 to +2.02 |
| worst reference error at the compare instants (`convert`, quiet), LSB | 0.076 | 0.081 | 0.073 |
| `bp<0>` against VINP as smpt falls (`convert`, quiet), LSB | 0.041 | 0.034 | 0.040 |
| error of the quiet 998, the solver's accuracy case (`convert`), LSB | 0 | 0 | 0 |
| power at the corner, back to back (`convert`), uW | 96.71 | 79.81 | 126.64 |
| power in power-down (`powerdown`), uW | 0.055 | 0.014 | 7.94 |
| energy of a conversion from idle, above idle power (`powerdown`), pJ | 127.3 | 106.1 | 157.6 |
| mean analog power at 8 kS/s with power-down between conversions (`powerdown`), uW | 1.07 | 0.86 | 9.20 |
| aen ahead of c0 at the core's pin after power-down (`wake`), ns | 60.8 | 60.7 | 60.7 |
| peak on-chip VDD - VSS, 100 mVpp ripple run, V | 1.865 | 1.764 | 1.965 |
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

Against the run of c0c3e33 the comparator and the drivers are drawn, and every bench simulates
the whole core extracted. The top plates' load in the weights bench and the model is the
extracted comparator instead of 20 fF, the wire estimates keep only the routes between the drawn
cells (the top-plate route had been counted in both the array's and the comparator's estimate),
and the bias resistor is split into the 16 segments that are drawn. Every code of every
conversion deck held at every corner. The drawn core had a whole run of its own before its
fingers were merged (2026-12-25, 18:36 to 20:10 UTC, on the sources now in commit 56ebdf8, with
every finger a device), which read every code exactly too. The printed figures that moved beyond
their numerical error are these, with the values of c0c3e33, of that first run (fingers apart)
and of this one (fingers merged):

- Power back to back, 90.53, 76.08 and 116.90 uW at tt, ss_cold and ff_hot before, and 96.70,
  79.80 and 126.64 uW with the core drawn (96.71, 79.81 and 126.64 uW merged); the energy of a
  conversion from idle, 116.2 and then 127.3 pJ at tt. The drawn drivers and comparator add
  1.83 pF and 0.44 pF of wiring, which switches every conversion.
- The decision time at ss_cold, 0.77 ns before and 1.61 ns drawn. The preamp's outputs carry
  36 fF of drawn wiring each, against 5 fF estimated, so its pole falls from 211 to 292 MHz to
  112 to 149 MHz over the crossings (note on corner crossings and mismatch). The comparator noise
  of the model falls with that band, from 205, 178 and 240 uV to 153, 135 and 176 uV, and the
  worst SNDR rises from 60.03, 60.28 and 59.89 dB to 60.29, 60.39 and 60.09 dB (60.21, 60.39 and
  60.13 dB merged).
- The comparator's offsets over the SNDR samples at tt, -2.96 to +1.63 mV before, -1.71 to
  +4.50 mV with the fingers apart and -2.98 to +1.83 mV merged. The kit draws mismatch in the
  order of the devices, one value a device line, so every change in the device lines draws
  other values for the same seed; a merged line of N fingers has the threshold spread of their
  mean. The DNL and INL of the worst of 20 samples moved from 0.151 and 0.132 LSB to 0.159 and
  0.141 LSB and then to 0.149 and 0.152 LSB, and the weights DNL of `cdac_weights` from 0.0435,
  0.0364 and 0.0506 to 0.0586, 0.0407 and 0.0682 LSB (the same merged), with the drivers' output
  wiring and the comparator's input pair on the top plates.
- The sampler's SFDR, 111.36, 108.14 and 110.83 dB before, 108.18, 109.22 and 112.13 dB with the
  fingers apart and 108.22, 108.66 and 112.08 dB merged.
- `bp<0>` against VINP, 0.035, 0.045 and 0.034 LSB before and 0.041, 0.035 and 0.040 LSB drawn
  (0.041, 0.034 and 0.040 LSB merged).
- Between the two drawn runs alone: the power in power-down, 0.057, 0.012 and 7.94 uW apart and
  0.055, 0.014 and 7.94 uW merged, the reference error 0.082 and 0.074 LSB apart and 0.081 and
  0.073 LSB merged at ss_cold and ff_hot, and the power at 8 kS/s at tt 1.08 and 1.07 uW. The
  `convert` deck took 58,876 and 58,894 accepted points at tt.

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
the run above `make test` took 2621 s (43.7 minutes) on this machine's 8 cores and 15568 s (259
minutes) of CPU, against 5639 s and 29267 s (93 and 487 minutes) in the first whole run of the
drawn core, with each finger a device, and 1607 s and 10127 s in the run of c0c3e33 before the
comparator and the drivers were drawn. The README's `make` ran in a fresh clone beside it,
passed, printed the eight codes and took 375 s of CPU. That is within the 49 minutes allowed with
the whole core extracted and misses the 30-minute aim, which stands in the pending list. The
whole run stays within CI's hard limit of 120 minutes. A second whole CI run, of commit 6943116
(2026-12-25, 22:58 to 23:35 UTC), whose changes since 23ab42c are documents and a finger-merge
script that writes the same three netlists byte for byte, read the same row figures, the same
codes and the same point counts, all five configurations SIGNOFF PASS: `make test` took 2156 s
(36 minutes) and 13231 s (220 CPU minutes), and the fresh clone's `make` 314 s of CPU. The two
runs show the spread of one tree on this machine, 36 and 44 minutes, and neither meets the aim.

What merged fingers bought: every finger of the drawn drivers and comparator was a device of its
own in Magic's netlists, 644 lines against 384 in the drivers' schematic and 93 against 48 in the
comparator's, and the conversion decks took 22 to 25 minutes each under CI's full load.
`make pex` now merges the parallel fingers of each extracted cell into one device line (failures
log, drivers layout), and each `convert` and `ripple200` deck took 14.8 to 15.8 minutes. The
extracted capacitors stay as Magic wrote them, and the sign-off checks the merged netlists
against the schematics before each bench.

What is left above 30 minutes: the macro's rows ended 33 minutes after `make test` started, with
the first nine decks (`convert`, `ripple200`, `sampler`) ending 15 to 24 minutes in, and the
faults took the last 10. A fault reruns its row one corner after the other, so the three `wake`
decks of `aen_after_first_compare` ran one at a time for 3.3 minutes each, on a machine that was
otherwise idle. The small configurations ran beside the macro's, one core each; the drivers' took
14 minutes, most of it its `cdac` bench at ss_cold.

The table gives each bench's run folders, from the start and end times of their logs
(`tclsh scripts/run_minutes.tcl build/signoff` in the run's clone). Under the full load of the
run a run's wall time is a little over its CPU time, so the table adds up to 310 minutes against
the 259 that `.ci/run` measured.

| bench or fault | run folders | minutes, all runs | longest run folder | accepted points, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| `ripple200` | 3 | 45.9 | 15.8 | 58,903 / 58,825 / 59,498 |
| `convert` | 3 | 45.4 | 15.4 | 58,894 / 58,978 / 59,311 |
| `sndr` | 30 | 42.7 | 1.9 | |
| `sampler` | 3 | 40.2 | 15.8 | 48,629 / 52,533 / 47,703 |
| fault `c8_unit_in_c7` (20 `linearity` samples) | 28 | 19.4 | 1.2 | |
| `ripplephase` | 3 | 19.0 | 6.7 | 48,446 / 48,656 / 49,025 |
| fault `aen_after_first_compare` (`wake` at three corners) | 11 | 17.1 | 6.8 | |
| `sampler_ripple` | 3 | 16.6 | 5.7 | 53,179 / 58,360 / 52,219 |
| `model` | 3 | 15.1 | 5.4 | |
| `signoff/drivers.toml`, `cdac` bench | 1 | 13.9 | 13.9 | |
| `wake` | 3 | 11.3 | 4.0 | 22,472 / 22,533 / 22,696 |
| `linearity` | 20 | 9.2 | 0.6 | |
| `powerdown` | 3 | 5.2 | 1.9 | 10,394 / 10,344 / 10,397 |
| fault `preamp_finger_narrow` (`comparator_offset` at three corners) | 7 | 1.7 | 0.7 | |
| `flow` | 1 | 1.7 | 1.7 | |
| the four small configurations otherwise: extraction, DRC, benches and faults | | 4.2 | 0.7 | |
| `cdacweights`, `comparator`, `comparator_offset`, `logic`, faults `c1_reversed` and `aen_with_den` | | 1.5 | 0.3 | |

The history of CI's time, from 298 CPU minutes before the arrays were drawn to 425 with them
(run of 07c59cd), then 168 to 171 after the fixture, tolerance and count changes of finding H1
(runs of 5279942 and c0c3e33), is in the design review and the failures log.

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

The run of the results above measured the modes on transistors with the whole core extracted:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply and reference current in power-down (`powerdown`), uA | 0.032 | 0.010 | 4.18 |
| worst code error of the two conversions after power-down (`wake`), LSB | 0 | 0 | 0 |
| power back to back, bias gated (`convert`), uW | 96.71 | 79.81 | 126.64 |
| energy of a conversion from idle, above idle power (`powerdown`), pJ | 127.3 | 106.1 | 157.6 |
| mean analog power at 8 kS/s, powered down between conversions (`powerdown`), uW | 1.07 | 0.86 | 9.20 |
| logic power, back to back and idle with clk running (`flow`, typical Liberty), uW | 107, 86.4 | | |

`powerdown` converts once from reset, with pd raised during the conversion, and averages each
pin's current from 0.5 to 2.5 us after it on the chip side of the package, because the
reference's board capacitor recharges through its 5 ohm for microseconds. The budget of 1 uA is
set at tt, and the leakage at ff_hot is four times it. `wake` converts once, then powers down
for 2.19 us and wakes for one conversion, twice, with inputs 1.5 LSB above and below mid-scale
(513 and 510). Their first compares decide 2.9 mV on a bias that was off six cycles before, and
their MSBs differ, so a first compare that never fires reads one of them 2 LSB off whichever
decision the latch held. A conversion from idle has aen high throughout. Back to back, the bias
is off for four cycles of sixteen, so a conversion costs 96.7 pJ at tt.

Gating the bias between back-to-back conversions held every code of `convert`, `ripple200`,
`ripplephase`, `wake` and the model's transistor run at every corner. It saved 21.7 uW at tt
against aen held high (112.22 uW, `signoff sim` of `convert_quiet` on commit 7898aef, before the
comparator and drivers were drawn). The bias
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

Each sample measures the parameters in one ngspice start, on the extracted core at the corner and
seed (`scripts/model.tcl`, decks in `benches/`). The preamp's noise and supply slope come from the
schematic preamp with the drawn comparator's output wiring as its load:

| parameter | measured by |
|---|---|
| group capacitances `C_k` | the `cdacweights` circuit and its `.ac` loop, as that bench runs them |
| top-plate totals, hence the parasitic | `.ac` from each hold source with the drivers holding and the comparator's input on the plates |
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

## Drawn comparator

`layout/comparator.tcl` draws the bias, the preamp and the latch as one cell, `comparator`, 64.0
x 144.8 um. The top plates enter at its left and right edges (inp and inn), clk, aen, q and qb
leave at its top edge, and the cell is mirrored about one vertical centre line from the input
pair up to the output buffers.

- The preamp's input pair is drawn in two rows, B A A B under A B B A with a dummy at each end of
  each row, so M1 and M2 share one centroid. The upper row is the lower one turned by 180
  degrees, and the two rows sit 0.35 um apart sideways so that their gate wires cannot meet. The
  tail is two equal rows of seven fingers between dummies, below the pair.
- The two load resistors sit side by side between dummies, with the 16 segments of the bias
  resistor beside them, eight a side. The schematic splits the bias resistor into the same 16
  segments of 19.1 um, since the heads of each segment add about 1 kohm in the kit's model.
- The StrongARM's input pair, its cross-coupled pairs and its reset devices are mirrored about the
  centre line, with the inverters, the SR latch and the output buffers above them, and the clock
  buffer and the bias switches at the top.
- Every differential net is routed as the mirror image of its partner. Nets that cross change
  tracks at the centre line, and the two input channels take track orders that are each other's
  image turned by 180 degrees.
- q, qb, clk and the latch's internal clocks stay more than 60 um from inp and inn, with vss
  tracks between. The extraction holds no capacitance from any of them to an input, and inp and
  inn each carry 12.26 fF, 7.13 fF of it to vss.

![Comparator layout, metal and devices](doc/comparator_layout.png)

`signoff/comparator.toml` signs the cell off on its own: DRC, LVS, capacitance-only extraction and
the specification's decision time at 0.98 mV, 1.7 V and -20 C (bench `comparator`, on the drawn
arrays). The macro's configuration adds a project row on the drawn offset,
`comparator_offset_drawn`: the offset bench on nominal devices, so that the figure is the layout's
asymmetry alone, within 0.5 mV (0.25 LSB) at every corner. The planted fault `preamp_finger_narrow`
draws one finger of M1 at 11 um instead of 13 um in the layout script and the schematic together, so
LVS still matches, and the offset row must catch it at every corner. The figures below are
extracted, from the CI run that the results quote.

| check or row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC, KLayout deck and Magic | no error | 0 errors | | |
| LVS | match | 63 devices and 8 ports match | | |
| area | | 9264 um2 (64.0 x 144.8 um) | | |
| wiring capacitance | | 439 fF | | |
| comparator_decision | <= 8 ns | - | 1.61 ns | - |
| comparator_offset_drawn (macro's configuration) | within +-0.5 mV | -0.088 mV | -0.068 mV | -0.127 mV |
| comparator_offset_drawn, fault `preamp_finger_narrow` | fails | -1.77 mV | -1.57 mV | -2.02 mV |

On the schematic the decision bench reads 0.77 ns at ss_cold and the offset bench within 0.010 mV
of zero. The drawn wiring on the preamp's outputs slows the decision, and the offset of -0.07 to
-0.13 mV is what the layout's residual asymmetry leaves. Over 20 mismatch samples the drawn
comparator's offset has a sigma of 2.03 mV at tt against 1.51 mV for the schematic (note on
corner crossings and mismatch).


## Drawn drivers

`layout/drivers.tcl` draws the 32 bpdrv and the two c1drv of both arrays in one row, `drivers`,
233.6 x 24.8 um. One 5.4 um bpdrv tile is placed 32 times and one 28.4 um c1drv tile twice. The P
side's 17 drivers sit under the P array, and the N side's are their mirror image under the N
array, with groups 16 and 15 at the outer ends and the two c1drv in the middle.

- The outputs leave on metal 2 at the top edge, toward the arrays' collectors, and the control
  inputs on metal 3 at the bottom edge. The P side's small groups end about 90 um from their
  collectors, a route of the level above.
- den and every rail run along the row on metal 4. The references are fed at both ends of the
  row, next to the MSB drivers. With both C9 halves on one rail at once and the drivers' fastest
  time constant, 0.5 ns, the peak is 4.8 mA, and over the 12.8 um from the feed to the far edge of
  group 15 VREFN (4.3 um wide) drops 0.80 mV and VREFP (4.8 um) 0.72 mV at metal 4's high-corner
  sheet resistance of 56 mohm. Extraction is capacitance only, so this is a hand calculation.
- Each tile has its logic's well at the bottom and the output stack's at the top, with a substrate
  tap between the logic and the NMOS stack.
- The outputs carry about 12 fF of wiring each, nearly all to the stack's own nodes and the rails.
  P and N outputs of one group match, and the largest coupling between two outputs is 0.026 fF.

![Drivers layout, metal and devices](doc/drivers_layout.png)

`signoff/drivers.toml` signs the row off on its own: DRC, LVS, capacitance-only extraction and one
row, `msb_settling`, the differential error of the C9 step 25 ns after the decision at ss_cold
(bench `cdac`, both C9 halves moved by their drivers into the drawn arrays), within 0.25 LSB. The
planted fault `drivers_output_swap` exchanges the outputs of the P side's two C8 drivers in the
layout script, and LVS must catch it. The figures below are extracted, from the CI run that the
results quote.

| check or row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC, KLayout deck and Magic | no error | 0 errors | | |
| LVS | match | 384 devices and 74 ports match | | |
| area | | 5782 um2 (233.6 x 24.8 um) | | |
| wiring capacitance | | 1831 fF | | |
| msb_settling | within +-0.25 LSB | - | 0.0046 LSB | - |
| LVS, fault `drivers_output_swap` | fails | the two drivers' devices are wired differently | | |

With the drivers and the arrays on the schematic the same bench read 0.0031 LSB at ss_cold. The
drawn drivers and arrays slow the time constant of a 128-unit group pulled to VREFP to 1.78 ns at
worst over the crossings, against 1.00 ns before, within the 3 ns budget.


## Building and testing

`make` netlists the xschem cells, builds the SAR logic with Verilator for ngspice's d_cosim, draws
the layouts and converts the eight quiet inputs at tt, printing their codes. That bench,
`convert_quiet`, is listed in the macro's configuration, and since no row reads it the macro's
sign-off does not run it. `make logic` runs the logic's self-checking bench and reset test in
Icarus, `make flow` the stock OpenROAD flow on sar_ctrl, and `make plots` draws the datasheet's
curves from the last `signoff run` of the macro. `make layout` draws the front end, the CDAC array,
the comparator and the drivers with Magic into `build/layout/` (the scripts share the procedures of
`layout/geometry.tcl` and `layout/devices.tcl`), and `make layout-png` renders them with KLayout
(the four layout pictures in `doc/` are its output). `make pex` extracts the front end, the
comparator and the drivers with `signoff extract`, each from its own small configuration, and
merges each cell's parallel fingers into one device line with `scripts/merge_fingers.tcl`; the
benches read those netlists, and the array's, a device a unit, as Magic writes it. `make test` runs
the unit tests of the measurement scripts (tcltest), draws and extracts the layout and then runs
`signoff run` on each configuration in `signoff/`, the front end's, the array's, the comparator's
and the drivers' on one core each beside the macro's. It fails if any of them fails. `make
crossings` and `make mismatch` run the configurations in `corners/`, on Magic's netlists, a device
a finger. CI leaves them out because they take 47 and 106 CPU minutes, and the note "Corner
crossings and mismatch" records their figures.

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
| `layout/` | the Magic scripts that draw the front end, the CDAC array, the comparator and the drivers, and their shared procedures |
| `spice/` | levels above: frontend, cdac, drivers, comparator, decoupling, apusar, and the wire estimates between the drawn cells |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | the real-number model, `apusar_model.sv`, around sar_ctrl |
| `flow/` | OpenROAD flow configuration and constraints of sar_ctrl on sky130hd |
| `benches/` | ngspice testbenches, the shared board fixture, and the SystemVerilog benches of the model and the logic |
| `scripts/` | measurement code (code errors, SFDR, CDAC weights), the model's benches, the logic bench and flow scripts, the plots and the minutes of a sign-off run |
| `tests/` | tcltest cases for the measurement code, and the planted faults |
| `signoff/` | the configurations of the macro, the front end, the array, the comparator and the drivers, the locked limits and the open items |
| `corners/` | crossing and mismatch configurations, run outside CI |
| `doc/` | datasheet, design review table, design failures, corner crossings and mismatch, and the plots |
