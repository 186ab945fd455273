# apusar datasheet

apusar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A, 1.8 V
devices) for multiplexed ECG and PPG channels. The inputs are sampled on the bottom plates of a
split capacitor DAC through bootstrapped NMOS switches while the top plates sit at VCM. The DAC
switches single side fixed, with 512 MIM units of 2 x 2 um a side, so the comparator's common mode
stays at VCM. A resistively loaded preamplifier drives a StrongARM latch with an SR latch behind
it. The SAR logic is synchronous on a 16 MHz clock and takes sixteen cycles a conversion. There is
no trim, and every figure here is untrimmed. The logic converts on demand, switches the analog
core's bias off in the cycles that make no decision, and powers the core down while idle.

Full scale is 2 Vpp differential around VCM = 0.9 V, so 1 LSB is 1.953 mV. The output code is
offset binary, clamp(floor(Vd / LSB) + 512, 0, 1023) for Vd = VINP - VINN. VREFP (1.4 V), VREFN
(0.4 V) and VCM (0.9 V) come from outside through real source impedances. The supply is 1.7 to
1.9 V and the temperature -20 to 85 C.

## Pins

The analog core (`apusar`, SPICE) and the logic (`sar_ctrl`, SystemVerilog, placed and routed on
sky130hd) are delivered as two views and joined at the macro's edge.

| pin | direction | core or logic | function |
|---|---|---|---|
| vdd, vss | supply | both | 1.7 to 1.9 V |
| vrefp, vrefn | input | core | references, 1.4 V and 0.4 V |
| vcm | input | core | common mode, 0.9 V |
| vinp, vinn | input | core | differential input, each 0.4 to 1.4 V |
| clk | input | both | 16 MHz, 50 % duty, the comparator fires on every rising edge while aen is high |
| rst_n | input | logic | reset, low active, to the hold-off state; asserts at once and is released through a two-flop synchroniser |
| start | input | logic | conversions run back to back while high; synchronised to the falling edge of clk |
| pd | input | logic | powers the analog core down once idle; synchronised to the falling edge of clk |
| q, qb | output | core | comparator decision, held by the SR latch while clk is low |
| smpt | logic to core | both | top-plate switches to VCM, falling edge is the sampling instant |
| smpb | logic to core | both | bootstrapped input switches |
| den | logic to core | both | bottom-plate drivers enabled |
| aen | logic to core | both | analog core enabled; low opens the bias branch and stops the comparator's clock with the latch in reset |
| pa<9:2>, pb<9:2>, na<9:2>, nb<9:2> | logic to core | both | split-group drivers, 1 selects VREFP |
| p1u, p1d | logic to core | both | P-side C1 to VREFP or VREFN, both low leave it at VCM |
| code<9:0> | output | logic | result, offset binary |
| eoc | output | logic | high for c15, when code is new |

## Timing

A conversion takes sixteen cycles of the 16 MHz clock (62.5 ns each), c0 to c15. Each character
below is a quarter cycle, high half first, and "decide" marks the rising edge at which the
comparator decides each bit.

```
cycle  c0  c1  c2  c3  c4  c5  c6  c7  c8  c9  c10 c11 c12 c13 c14 c15
clk    --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
smpt   --------------__________________________________________________
smpb   ----------------________________________________________________
den    __________________--------------------------------------------__
aen    ____________------------------------------------------------____
decide                     B10 B9  B8  B7  B6  B5  B4  B3  B2  B1
eoc    ____________________________________________________________----
```

- Tracking starts at the rising edge of c0 and lasts 3.5 cycles (219 ns). The falling edge of smpt
  in c3 is the sampling instant, and smpb falls at the next rising edge.
- den rises at the falling edge of c4 and the drivers apply the hold state: each split group's a
  half at VREFP, its b half at VREFN and the P-side C1 at VCM.
- The comparator decides at the rising edges of c5 to c14 (B10 to B1). The logic reads q at each
  falling edge and moves that bit's drivers, so the array settles in the low half cycle.
- code and eoc change at the rising edge of c15, and den falls at its falling edge, so the
  drivers are off before c0 tracks again.
- Between back-to-back conversions aen is low from the rising edge of c15 to the rising edge of
  c3, as drawn. The bias and preamp settle in the 2 cycles before the first compare. A
  conversion from idle, reset or power-down has aen high from c0.
- Reset holds smpt, smpb and den low, so the boost capacitors charge from VDD, and sets aen
  high. The logic leaves reset at the second falling edge after rst_n rises, and with start high
  the first conversion starts at the next rising edge.

### Conversion on demand and power-down

start and pd each pass two flip-flops on the falling edge of clk, and the logic acts on them at
the next rising edge.

| input | high | low |
|---|---|---|
| start | conversions run back to back | the conversion in progress finishes, and the logic waits in the hold-off state of c15 |
| pd | once the conversion in progress ends, aen falls and start is ignored | the core stays powered while idle |

- A conversion begins at a rising edge when start was high and pd low at the falling edge 1.5
  cycles before, for back-to-back conversions the falling edge of c14.
- pd raised during a conversion takes effect at the end of its c15.
- To wake the core, pd falls and start rises, and both must hold for two falling edges. aen
  rises at a rising edge and c0 begins one cycle later, as below (`s1` and `s2` are the cycles in
  which the synchronisers take the inputs, `w` the cycle with aen high before c0).

```
cycle  s1  s2  w   c0  c1  c2  c3  c4   ... c14 c15 c0  c1  c2  c3
clk    --__--__--__--__--__--__--__--__ ... --__--__--__--__--__--__
pd     -_______________________________ ... ________________________
start  _------------------------------- ... ------------------------
aen    ________------------------------ ... ----________________----
smpt   ____________--------------______ ... ________--------------__
eoc    ________________________________ ... ____----________________
```

## Performance

Every figure below is from one CI run, `.ci/run` on a clean clone of commit 23ab42c on
2026-12-25 from 22:08 to 22:52 UTC: `signoff run` of `signoff/apusar.toml`,
`signoff/carray.toml`, `signoff/comparator.toml`, `signoff/drivers.toml` and
`signoff/frontend.toml`, all five SIGNOFF PASS with the locked limits compared. The corners:

- tt is 1.8 V and 27 C.
- ss_cold is 1.7 V and -20 C with high resistance and capacitance.
- ff_hot is 1.9 V and 85 C with low resistance and capacitance.

"Extracted" is the whole core extracted from its layouts (capacitance only): the front end, both
CDAC arrays, the drivers and the comparator, with the routes between them estimated; the macro's
benches read the front end, drivers and comparator with each device's parallel fingers merged into
one line, and the arrays a device a unit. "Schematic" has no drawn block. "Model" is the
real-number model with parameters that the same run measured on the extracted core at that corner
and seed. A dash is a corner that the row does not name.

| row | figure | limit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | extracted | 0 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | extracted | 0 | 0 | 0 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_200mv (stretch) | the same under 200 mVpp | <= 1 LSB | extracted | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | extracted | 0 | 0 | 0 |
| power | mean power from supply and reference pins, 1 MS/s back to back | <= 400 uW | extracted | 96.71 uW | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz, dB | >= 66 dB | extracted | 108.22 | 108.66 | 112.08 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz, dB | >= 66 dB | extracted | 80.83 | 76.65 | 84.13 |
| cdac_weights (project) | DNL that the measured group charges imply | <= 0.3 LSB | extracted | 0.0586 | 0.0407 | 0.0682 |
| comparator_decision | decision time at 0.98 mV, ns | <= 8 ns | extracted | - | 1.61 | - |
| comparator_offset_drawn (project) | offset of the drawn comparator on nominal devices, mV | within +-0.5 mV | extracted | -0.088 | -0.068 | -0.127 |
| boost_ratio (front end) | boosted gate above the input as smpt falls, over VDD | >= 0.8 | extracted | 0.874 | 0.885 | 0.859 |
| array_dnl (array) | DNL that the group charges of one array imply | <= 0.3 LSB | extracted | 0.0419 | 0.0349 | 0.0509 |
| comparator_decision (comparator) | the same on the comparator's own configuration, ns | <= 8 ns | extracted | - | 1.61 | - |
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

The logic rows name no transistor corner. The flow times its own slow and fast Liberty corners, and
its figures stand in the tt column. The five planted faults of the macro's configuration were caught
in the same run: `c8_unit_in_c7` failed the DNL row (1.046 LSB, sample 20), `c1_reversed` and
`aen_with_den` the logic bench (565 and 2258 errors), `aen_after_first_compare` the row
`wake_conversion` (2 LSB at every corner), and `preamp_finger_narrow` the row
`comparator_offset_drawn` (-1.77, -1.57 and -2.02 mV at tt, ss_cold and ff_hot). The front end's two
faults failed `boost_ratio` (0.600 to 0.656) and LVS, the array's via slip failed the array's LVS,
and the drivers' output swap failed the drivers' LVS.

Every code read exactly at every corner, quiet and under 100 and 200 mVpp of ripple. Each
conversion deck runs its quiet and ripple conversions in one transient, since the cosimulated
logic keeps its state across ngspice's `reset`, which made the 200 mVpp case read the first
conversion as 0 or 511 in two earlier whole runs. The benches drive the clock through its pad
and bond wire and each logic pin through the output resistance of the cell that drives it on
the die.

The model's noise terms are estimates. The comparator noise is the preamp's `.noise`, integrated
over its own pole and referred to its input, with the drawn comparator's 36 fF of wiring on each
output. It is 153, 135 and 176 uV rms at tt, ss_cold and ff_hot with nominal devices (bench
`model`). The latch behind a gain of about 9 is left out. The sampled noise is kT/C of each
side's measured top-plate total, 39.5, 33.2 and 47.3 uV rms differential at tt, ss_cold and
ff_hot. Both are drawn from seeded Gaussians in the model.

## Linearity and the MSB coding

The DNL row is the worst over 20 fixed-seed mismatch samples at tt. Each sample measures its
group capacitances by `.ac` on the front end and CDAC with the sample's mismatch, and the model
finds every code transition by bisection with both noises off. The figures use the kit's
combined library, which signoff loads, with a MIM unit sigma of 0.235 % for 2 x 2 um. The older
ngspice library of the same kit gives 1.4 %. For 20 samples, the expected worst DNL is:

| unit sigma | binary MSBs (this design) | three thermometer-coded MSBs |
|---|---|---|
| 0.235 % (combined library) | 0.117 LSB | 0.075 LSB |
| 1.4 % (older ngspice library) | 0.696 LSB | 0.444 LSB |

The measured worst is 0.149 LSB with the whole core extracted (0.159 LSB in the first whole run of
the drawn core, with every finger a device and so other mismatch draws, 0.151 LSB with the drivers
and comparator schematic in the CI run of c0c3e33, and 0.111 LSB on the schematic arrays in the CI
run of 5faee27). Binary MSBs meet the 0.6 LSB limit with the combined library's figure, with
margin, so the thermometer decoder and its 7 extra drivers a side are not needed. Under the older
library's figure the binary array would sit near 0.7 LSB.

![DNL and INL of the worst sample](plot_linearity.png)

## Dynamic performance

The worst SNDR is 60.13 dB, at ff_hot, where the low poly loads cut the preamp's gain and its
noise is highest. The least at tt and ss_cold is 60.21 and 60.39 dB. Quantisation alone gives
60.96 dB at -1 dBFS, so the noises, the switch's lag and the sample's weights cost 0.05 to 0.83 dB
over the 30 samples. The model run that the plot shows is sample 7 at ff_hot, 1024 coherent
conversions at 497/1024 MHz.

![Output spectrum at the worst SNDR](plot_spectrum.png)

![Sampler spectrum, extracted front end](plot_sampler.png)

One conversion on transistors (code 512 at tt, from the model bench's transistor run). The
difference of the top plates stays at zero while they track at VCM and while the hold state is
applied. The MSB decision at c5 moves it by about 475 mV, half of full scale less the top-plate
parasitic, and each later decision halves it. When den falls in c15 the drivers release.

![Top-plate residue of one conversion](plot_residue.png)

## Offset error

The comparator has no offset cancellation, so its input-referred offset is the macro's offset
error. Offset moves every code of a part alike and leaves DNL, INL and SNDR as they are. The
specification holds its conversion rows on nominal devices and has no offset row, so the spread
below gates nothing. The project's row `comparator_offset_drawn` holds the drawn comparator's
offset on nominal devices, the layout's own asymmetry, within 0.5 mV: it reads -0.088, -0.068
and -0.127 mV at tt, ss_cold and ff_hot.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset of the drawn comparator, nominal devices | -0.088 mV (-0.05 LSB) | -0.068 mV (-0.03 LSB) | -0.127 mV (-0.07 LSB) |
| offset sigma, 20 mismatch samples, drawn | 2.032 mV (1.04 LSB) | 1.957 mV (1.00 LSB) | 2.153 mV (1.10 LSB) |
| largest offset of the same samples, drawn | 4.990 mV (2.56 LSB) | 4.639 mV (2.38 LSB) | 5.381 mV (2.76 LSB) |
| mean of the same samples, drawn | 0.653 mV (0.33 LSB) | 0.679 mV (0.35 LSB) | 0.646 mV (0.33 LSB) |
| offset sigma, 20 mismatch samples, schematic | 1.511 mV (0.77 LSB) | 1.433 mV (0.73 LSB) | 1.660 mV (0.85 LSB) |

The drawn figures come from the bench `comparator_offset` (bisection to 19.5 uV) on the extracted
comparator in `make mismatch` on the sources now in commit 56ebdf8 (2026-12-25, 17:57 UTC), seeds 1
to 20, and the schematic sigma from the same bench on the schematic comparator on 2026-12-24.
The drawn spread is 35 % wider. Each finger of the drawn
input pair is a device of its own with its own draw, which by the kit's area law gives the same
spread as one four-finger device, and the sigma of 20 samples carries about 16 % of error of its
own, so the difference is about two standard errors and is not traced further. The CI run's
SNDR samples measure each sample's offset on the extracted comparator with its fingers merged,
one draw a device line, so seeds 1 to 10 draw other values there: -2.98 to +1.83 mV at tt, a
spread of 1.49, 1.41 and 1.63 mV and a mean of -1.12, -1.08 and -1.18 mV over the ten at tt,
ss_cold and ff_hot. In the first whole run of the drawn core, with every finger a device, the
same samples read the values of `make mismatch`.

The same `make mismatch` converted the eight stepped inputs on transistors in three samples at
tt (bench `convert_quiet`). Sample 1 read every code 1 or 2 LSB high, and samples 2 and 3 every
code 1 LSB high, or exact on one code each. With the drawn sigma and mean at tt, about 17 %
of parts have an offset beyond 1.5 LSB and would read a code centre more than 1 LSB off. Offset
storage on the preamp's output would remove most of it, at the cost of a storage phase in the
sixteen cycles; it is a later option and not built.

## Power

Power from the supply and reference pins at tt, 27 C, 1 MS/s back to back is 96.71 uW on
transistors with the whole core extracted. The bias and preamp are off for c15, c0, c1 and c2 of
each conversion, where no decision is made. With aen held high through back-to-back conversions
the same quiet set drew 112.22 uW before the comparator and drivers were drawn (`signoff sim` of
`convert_quiet` at tt on commit 7898aef, against 90.53 uW gated in the run of c0c3e33), so the
gating saves about 21.7 uW, 19 %. By block, at tt:

| block | power | source |
|---|---|---|
| bias and preamp | 86.9 uW while on (48.27 uA), 65.2 uW for 12 cycles of 16 | bench `preamp`, schematic, `signoff sim` at tt on commit c0c3e33 |
| latch and its clock buffer | 5.3 uW clocked every cycle (2.92 uA), 4.0 uW for 12 of 16 | bench `comparator`, the same, less the above |
| drivers, boost, top-plate switches, references, leakage, bias switching, drawn wiring | about 27 uW | `convert` power less the comparator |
| SAR logic (sky130hd, routed) | 107 uW back to back, 86.4 uW idle with clk running | flow, typical Liberty, 16 MHz |

The logic is cosimulated in the transistor benches and draws no current there, so `power_uw`
leaves it out. With it the macro draws about 204 uW back to back, within the 400 uW limit.

In power-down the analog core draws only leakage. Its supply and reference pins carry 0.032 uA
at tt, 0.010 uA at ss_cold and 4.18 uA at ff_hot (bench `powerdown`, 0.5 to 2.5 us after one
conversion, currents at the chip side of each package pin). The budget of 1 uA holds at tt, the
corner that it names. A conversion from idle or wake-up takes 127.3 pJ above the idle power at tt
(106.1 and 157.6 pJ at ss_cold and ff_hot), so the core's mean power at 8 kS/s, with power-down
between conversions, is 1.07 uW (0.86 and 9.20 uW). Back to back a conversion takes 96.7 pJ at
tt, since the bias is off for four of its cycles.

The logic's idle power of 86.4 uW is its clock tree and the flops' clock pins, with clk
running. At a few kS/s it is most of the macro's power, so a system that converts slowly stops
clk outside the macro between conversions and starts it a few cycles before raising start, which
the synchronisers need to see. A clock gate inside sar_ctrl is not built.

## Area

Every leaf of the analog core is drawn. The figures come from the `signoff run` of each cell's
own configuration in the CI run above (capacitance-only extraction):

| cell | size | area | DRC | LVS | wiring capacitance |
|---|---|---|---|---|---|
| frontend (both bootstrapped switches, boost capacitors, top-plate switches) | 193.7 x 71.2 um | 13786 um2 | 0 errors | 80 devices, 43 ports match | 1089 fF |
| carray (one side, placed twice) | 102.7 x 96.4 um | 9896 um2 | 0 errors | 512 devices, 19 ports match | 2230 fF |
| comparator (bias, preamp, latch) | 64.0 x 144.8 um | 9264 um2 | 0 errors | 63 devices, 8 ports match | 439 fF |
| drivers (32 bpdrv, 2 c1drv) | 233.6 x 24.8 um | 5782 um2 | 0 errors | 384 devices, 74 ports match | 1831 fF |

The drawn cells add up to 48,624 um2 with both arrays. The core's assembly with its routes is
not built, so the core's own area is not known yet. The routed logic has 359 cells with 3806 um2
of cell area.

![Front-end layout](frontend_layout.png)

![CDAC array layout, one side](carray_layout.png)

![Comparator layout](comparator_layout.png)

![Drivers layout](drivers_layout.png)

## Stability and start-up

No row of stability or start-up applies. The macro has no feedback amplifier: the preamp is open
loop, and the latch regenerates only while clk is high. The bias is a poly resistor into a diode
NMOS, not a self-biased loop, so it has a single operating point and no start-up state. aen
switches the resistor's supply end through a PMOS and clamps the tail's gate to VSS through an
NMOS while low, so the branch restarts from zero each time aen rises and settles within the two
cycles before the first compare.

VDD must come up before or together with VREFP, VREFN and VCM. The drivers' PMOS devices that
switch VREFP and VCM onto the bottom plates have their n-wells on VDD. While VDD is down, those
source-to-well junctions are forward-biased and the references feed the supply rail through them.
Bringing the references up first therefore fails, because it back-powers the die and pulls the
references down at their pins. Conversions are valid once the references have settled at their
pins.

## Plots

`make plots` draws the four curves from the benches' own outputs of a `signoff run` of the
macro (`scripts/plots.tcl`, with gnuplot), and `make layout-png` the layout. The ones above are
from the run that the tables quote.
