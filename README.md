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

Every figure below is schematic: ngspice on the transistor netlists with estimated wire loads (no
block is drawn yet), from the run of `signoff run signoff/apusar.toml` in a whole CI run of
`.ci/run` on a clean clone (its `build/signoff/apusar/report.json` and the benches' logs). Corners:
tt is 1.8 V, 27 C; ss_cold is 1.7 V, -20 C with high R and C; ff_hot is 1.9 V, 85 C with low R
and C. A dash is a corner that the row does not name. The model, the drawn front end and the logic
flow are not built yet, so their rows stand open in `signoff/pending`.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| conversion_typ | worst code error, eight stepped inputs | <= 1 LSB | 1 | - | - |
| conversion | worst code error, eight stepped inputs | <= 2 LSB | 1 | 1 | 1 |
| ripple | worst code shift under 100 mVpp ripple | <= 1 LSB | 0 | 0 | 0 |
| ripple_200mv (stretch) | worst code shift under 200 mVpp ripple | <= 1 LSB | 0 | 0 | 0 |
| ripple_phase (project) | worst shift, supply edge 4 ns before c12, c13 or c14 | <= 1 LSB | 1 | 1 | 0 |
| power | mean power from supply and reference pins | <= 400 uW | 106.6 | - | - |
| sampler_sfdr | sampler SFDR, -1 dBFS at 31/64 MHz | >= 66 dB | 113.9 | 108.4 | 113.2 |
| sampler_sfdr_ripple (project) | the same with 100 mVpp ripple at 83/64 MHz | >= 66 dB | 84.6 | 79.7 | 87.8 |
| comparator_decision | decision time at 0.98 mV | <= 8 ns | - | 0.81 | - |
| dnl, inl, missing_codes, sndr, model_agreement | model | see the specification | not built yet | | |
| logic_bench, logic_reset, logic slacks, logic_route | logic | see the specification | not built yet | | |

The same runs print, beside the rows (convert bench, quiet run unless named):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst reference error at the compare instants, LSB | 0.045 | 0.050 | 0.042 |
| `bp<0>` against VINP as smpt falls, LSB | 0.003 | 0.041 | 0.037 |
| power at the corner, uW | 106.6 | 87.6 | 138.1 |
| peak on-chip VDD - VSS, 100 mVpp ripple run, V | 1.863 | 1.763 | 1.963 |
| peak on-chip VDD - VSS, 200 mVpp ripple run, V | 1.916 | 1.815 | 2.018 |

The eight inputs are codes 512, 998, 26, 767, 256, 640, 133 and 885 at their code centres, the
first from reset and -0.95 FS right after +0.95 FS. At every corner they read 513, 998 (999 at
ff_hot), 26 (25 at ff_hot), 767, 256, 641, 133 and 885, quiet and under ripple alike.

Three whole CI runs of the same circuits gave the same figures. `make test` took 1938 s, 2311 s
and 3086 s (32, 39 and 51 minutes) on this machine's 8 cores, over the specification's aim of 30
minutes; the same benches ran slower or faster from one run to the next. signoff runs the twelve
bench corners side by side, eight at a time: each conversion bench takes 13 to 25 minutes at a
corner and the sampler 18 to 30 minutes, so the run is about two of them back to back.

## Building and testing

`make` netlists the xschem cells, builds the SAR logic with Verilator for ngspice's d_cosim, and
runs the typical conversion, printing the eight codes. `make test` runs the unit tests of the
measurement scripts (tcltest) and then `signoff run` on each configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on this kind of machine, besides
ngspice 45, xschem, Verilator, Tcl with tcllib, make and the sky130A PDK under `$PDK_ROOT`.
`.ci/run` installs what Debian provides and checks for the rest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bootsw, topsw, carray, bpdrv, c1drv, bias, preamp, latch |
| `spice/` | levels above: frontend, cdac, comparator, decoupling, apusar, and the wire estimates |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `benches/` | ngspice testbenches and the shared board fixture |
| `scripts/` | measurement code (code errors, SFDR) |
| `tests/` | tcltest cases for the measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review table and design failures |
