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

Every figure is from ngspice on the schematic with estimated wire loads (no block is drawn yet),
at the corner named. The model, the drawn front end and the logic flow are not built yet, so their
rows stand open in `signoff/pending`.

RESULTS_TABLE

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
