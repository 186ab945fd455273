# Corner crossings and mismatch

The three sign-off corners tie the passives to the transistors and the supply to the temperature:
ss_cold is ss at 1.7 V and -20 C with high R and C, ff_hot is ff at 1.9 V and 85 C with low R and
C. We ran each block's shortest bench at four crossings that those corners miss, and the
comparator offset, the DAC weights, the sampler and the quiet conversions over fixed-seed
mismatch samples. Neither run is part of CI.

| target | command | configuration |
|---|---|---|
| `make crossings` | `signoff run corners/crossings.toml -j 3` | block benches at the four crossings |
| `make mismatch` | `signoff run corners/mismatch.toml -j 3` | mismatch samples at tt, ss_cold and ff_hot |

Every figure below comes from ngspice on transistor netlists with the kit's combined library (its
MIM unit has a mismatch sigma of 0.235 % for 2 x 2 um). The `-j 3` keeps each run to three cores.
The first section is the latest run of both targets, with the whole core extracted from its
layouts (capacitance only): front end, both arrays, drivers and comparator. The sections after it
are the earlier runs of 2026-12-24, with the front end extracted and every other block schematic
with estimated wire loads.

## The extracted core

Both targets ran side by side on the sources now in commit 56ebdf8, started at 17:57 UTC on
2026-12-25 (they were first committed as 843d8a9, which a restart of the machine lost before it
entered the history). The commit after it merges the parallel fingers of the extracted netlists
that CI's benches read; both targets here read Magic's own netlists, a device a finger, so it
changes none of theirs. `make crossings` took 20.6 minutes of wall time and 46.5 CPU minutes, verdict `SIGNOFF
FAIL` with three rows open and one pending row to remove (below). `make mismatch` took 35.5
minutes and 106.0 CPU minutes, verdict `SIGNOFF PASS`. The cdac bench now takes 7 to 11 CPU
minutes a corner with the drawn drivers and arrays, and the sampler about 20 a sample.

Crossings. The preamp bench instantiates the schematic leaves alone, so its outputs now carry
36 fF each, the wiring of outp and outn in the drawn comparator's extraction, in place of the
5 fF estimate.

| bench | figure | limit | ss_hot | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| comparator | `t_decide_ns`, extracted | <= 8 ns | 1.593 | 1.157 | 1.593 | 0.911 |
| preamp | `gain` | >= 6 | 8.03 | 7.71 | 7.72 | 10.81 |
| preamp | `bw_mhz` | >= 200 MHz | **112.1** | **147.6** | **149.2** | **121.7** |
| preamp | `noise_in_uv` (.noise estimate) | <= 250 uV | 177.9 | 187.0 | 183.7 | 130.3 |
| preamp | `current_ua` | <= 60 uA | 41.0 | 49.7 | 53.1 | 43.9 |
| boost | `boost_ratio`, extracted | >= 0.8 | 0.884 | 0.853 | 0.857 | 0.887 |
| bootsw | `ron_ohm` | <= 100 ohm | 44.2 | 34.2 | 45.2 | 23.2 |
| bootsw | `vgs_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95001** |
| bootsw | `vgd_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95001** |
| cdac | `tau_n_ns`, extracted | <= 3 ns | 1.426 | 0.693 | 1.007 | 0.551 |
| cdac | `tau_p_ns`, extracted | <= 3 ns | 1.778 | 0.936 | 1.318 | 1.526 |
| cdac | `c9_err_lsb`, extracted | +-0.25 LSB | 0.0071 | 0.0032 | 0.0066 | 0.0036 |
| cdac | `c1_err_lsb`, extracted | +-0.25 LSB | 0.0012 | 0.0008 | 0.0010 | 0.0011 |
| cdacweights | `weight_dnl_lsb`, extracted | <= 0.3 LSB | 0.0912 | 0.0751 | 0.1071 | 0.0426 |

- The preamp's bandwidth misses its 200 MHz budget at every crossing, 112 to 149 MHz against
  211 to 292 MHz with the estimate. The outputs run the channels of a cell 145 um tall, 24 fF of
  their 36 fF to vss and 7 fF to the tail. The decision time that the bandwidth serves reads
  1.59 ns at worst, against 0.80 ns before and 8 ns allowed, and the heavier load cuts the
  noise to 130 to 187 uV. The row stands in the pending list, with no recorded attempt.
- The noise at ff, 1.7 V, 85 C with low passives, open before at 254.6 uV, reads 187.0 uV, so
  its pending row is removed.
- The drawn drivers and arrays slow the drivers' time constants by up to 1.9 times, to 1.78 ns
  at worst, and the C9 step still settles to 0.007 LSB in 25 ns.
- The weights DNL rises from under 0.01 LSB to 0.04 to 0.11 LSB with the drivers' output
  wiring and the comparator's input pair on the top plates, within the 0.3 LSB row.
- The bootstrapped switch's stress rows read as before. The bootsw bench holds no drawn cell.

Mismatch. Offsets of the drawn comparator in mV, seeds 1 to 20, beside the schematic
comparator's sigma and largest magnitude from the run of 2026-12-24:

| sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 1.299 | 1.143 | 1.475 |
| 2 | 1.104 | 1.045 | 1.260 |
| 3 | 2.646 | 2.666 | 2.744 |
| 4 | -1.709 | -1.553 | -1.865 |
| 5 | -0.635 | -0.576 | -0.791 |
| 6 | 0.068 | 0.088 | 0.049 |
| 7 | 4.502 | 4.561 | 4.521 |
| 8 | 1.885 | 2.021 | 1.807 |
| 9 | -1.689 | -1.709 | -1.689 |
| 10 | -0.303 | -0.381 | -0.146 |
| 11 | -2.021 | -1.807 | -2.275 |
| 12 | -0.049 | -0.049 | 0.010 |
| 13 | 1.240 | 1.279 | 1.182 |
| 14 | 1.553 | 1.396 | 1.768 |
| 15 | -1.592 | -1.455 | -1.787 |
| 16 | -2.197 | -2.041 | -2.393 |
| 17 | 1.846 | 1.826 | 1.982 |
| 18 | 4.990 | 4.639 | 5.381 |
| 19 | 0.342 | 0.635 | -0.029 |
| 20 | 1.787 | 1.846 | 1.729 |
| mean | 0.653 | 0.679 | 0.646 |
| sigma, drawn | 2.032 | 1.957 | 2.153 |
| sigma, schematic (2026-12-24) | 1.511 | 1.433 | 1.660 |
| largest magnitude, drawn | 4.990 | 4.639 | 5.381 |
| largest magnitude, schematic | 3.584 | 3.311 | 4.111 |

In LSB the drawn comparator's sigma is 1.04, 1.00 and 1.10 and its largest offset 2.56, 2.38 and
2.76 LSB. On nominal devices the drawn comparator reads -0.088 mV at tt (row
`comparator_offset_drawn`). The spread is 35 % wider than the schematic's. Each finger of the
drawn input pair is its own device with its own draw, which by the kit's area law should give the
same spread as one four-finger device. The draws follow the order of the devices, which differs
between the two netlists, and the sigma of 20 samples has a standard error of about 16 %, so the
difference is two standard errors. It was not run apart further.

The weights over 20 samples at tt imply 0.048 to 0.159 LSB of DNL (sample 20), against 0.017 to
0.110 LSB before, within the specification's 0.6 LSB in every sample. The quiet sampler over 3
samples at tt read 108.08, 108.13 and 107.28 dB. The quiet conversions read every code of a
sample 1 or 2 LSB high:

| run | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | `code_err_lsb` |
|---|---|---|---|---|---|---|---|---|---|
| sample 1 | 513 | 1000 | 27 | 768 | 257 | 642 | 134 | 886 | 2 |
| sample 2 | 513 | 999 | 27 | 768 | 257 | 641 | 134 | 886 | 1 |
| sample 3 | 513 | 999 | 26 | 768 | 256 | 641 | 133 | 886 | 1 |


## Crossings, 2026-12-24

| corner | process | supply | temperature | R and C | what it reaches |
|---|---|---|---|---|---|
| ss_hot | ss | 1.7 V | 85 C | high | weakest NMOS drive at high gate voltage (drivers, bootsw, topsw) |
| ff_hot_low | ff | 1.7 V | 85 C | low | fast devices hot at the low supply |
| ss_low_rc | ss | 1.7 V | 85 C | low | slow devices with the smallest boost capacitor and preamp loads |
| ff_high_rc | ff | 1.9 V | -20 C | high | fast devices cold, largest boost capacitor at the highest supply |

For the two crossings of passives against transistors we chose the supply and temperature that
load each block hardest. Slow devices at 1.7 V and 85 C are the weakest drive, and low passives
shrink the boost capacitor and cut the preamp gain there. Fast devices at 1.9 V put the highest
voltage across the switch, and -20 C puts a fast corner at the cold end of the range, which no
sign-off corner does.

The limits are the specification's for the decision time, the project's 0.3 LSB for the weights
and 0.8 for the boost ratio, and the block budgets in section 4 of the apusar architecture for the
rest. The run was `make crossings` on 2026-12-24 at 06:21 UTC (333 s wall, 13.0 CPU minutes),
verdict `SIGNOFF OPEN`. The boost and cdacweights rows are on the extracted front end, and the
rest are schematic.

| bench | figure | limit | ss_hot | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| comparator | `t_decide_ns` | <= 8 ns | 0.803 | 0.592 | 0.803 | 0.460 |
| preamp | `gain` | >= 6 | 8.06 | 7.75 | 7.77 | 10.85 |
| preamp | `bw_mhz` | >= 200 MHz | 211.2 | 292.2 | 282.2 | 241.6 |
| preamp | `noise_in_uv` (.noise estimate) | <= 250 uV | 237.3 | **254.6** | 244.8 | 175.6 |
| preamp | `current_ua` | <= 60 uA | 41.2 | 50.0 | 53.5 | 44.1 |
| boost | `boost_ratio` | >= 0.8 | 0.885 | 0.854 | 0.858 | 0.888 |
| bootsw | `ron_ohm` | <= 100 ohm | 44.2 | 34.2 | 45.2 | 23.2 |
| bootsw | `track_err_mv` | <= 0.488 mV | 0.000 | 0.001 | 0.000 | 0.000 |
| bootsw | `vgs_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95002** |
| bootsw | `vgd_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95002** |
| bootsw | `vds_max_v` | <= 1.95 V | 1.784 | 1.750 | 1.759 | 1.950 |
| bootsw | `vgd_peak_v` | recorded | 1.951 | 1.832 | 1.880 | 2.041 |
| cdac | `tau_n_ns` | <= 3 ns | 0.808 | 0.468 | 0.543 | 0.419 |
| cdac | `tau_p_ns` | <= 3 ns | 1.000 | 0.506 | 0.671 | 0.840 |
| cdac | `c9_err_lsb` | +-0.25 LSB | 0.0041 | 0.0014 | 0.0036 | 0.0022 |
| cdac | `c1_err_lsb` | +-0.25 LSB | 0.0008 | 0.0006 | 0.0006 | 0.0008 |
| cdacweights | `weight_dnl_lsb` | <= 0.3 LSB | 0.0007 | 0.0087 | 0.0008 | 0.0009 |

Every block works at every crossing. Three rows stand open in the pending list, for two causes:

- The preamp noise is 254.6 uV at ff, 1.7 V, 85 C with low passives, 1.8 % over the 250 uV
  budget. The low poly loads cut the gain to 7.75, so the output noise refers to the input less
  favourably, and the heat adds to it. For comparison the same bench reads 240.0 uV at ff_hot
  and 204.8 uV at tt (`signoff sim` of bench preamp, same day). In the SNDR budget the comparator
  noise then grows from 0.30 to 0.31 mV rms, which costs under 0.1 dB. The preamp is not changed
  here.
- `vgs_max_v` and `vgd_max_v` read 1.95002 V at 1.9 V. This is the open stress item of ff_hot
  again. At 1.7 V every crossing reads 1.75 V, which is the supply plus 50 mV of ripple. A later
  `signoff run corners/crossings.toml --only spec` of the sources of commit 60a53f7 read
  1.9500068 V at ff_high_rc on MCT gate to source and MOFF1 gate to drain, at the first time
  point of the window, 18 ns after smp falls. There the die's common mode alternates by tens of
  microvolts from one 0.1 ns step to the next under the trapezoidal rule, and the held gate
  follows it only in part. With Gear or half the step a copy of the deck reads 1.9500035 V, the
  VDD bank's tail 20 ns after a ripple edge. Widening the VDD bank's resistor from 10 to 13 um
  read 1.9500091 V and was not kept (failures log).

Slow and hot is the worst case for the drivers and the switch, as finding R4 of the design review
predicted. The VREFP time constant of a 128-unit group is 1.00 ns there and the on-resistance
44.2 ohm (45.2 ohm with low passives), both well inside their budgets. The boosted gate stands
lowest with fast devices, hot, on 1.7 V (0.854 of the supply above the input), still clear of
the 0.8 row. The tracking error 200 ns after a 1 V step is at the simulator's voltage tolerance
(1 uV) at every crossing. The on-chip supply swings from 1.633 to 1.777 V at ss_hot and from
1.803 to 2.009 V at ff_high_rc in the bootsw bench.

The sampler's SFDR target of 72 dB at ss hot needs the sampler bench, which takes over 10 CPU
minutes a run, so it was not run at the crossings. The front end is seen there through the boost
and cdacweights benches.

## Comparator offset, 2026-12-24

Bench `comparator_offset` drives the comparator, with its wire loads, from a 0.9 V common mode
through one carray a side, as the decision-time bench does. The top plates float at their
operating-point level and take the kickback. The deck bisects the differential input with
`alterparam` and `reset` inside one ngspice start. It checks that +-40 mV give opposite
decisions and then halves the interval 12 times, to 19.5 uV. Each step reads the first decision
after the operating point. The offset is the source in series with `inp` that models the
comparator, so it decides `q` high when `vinp - vinn + offset_mv > 0`. A run takes about 22 s of
CPU.

On nominal devices it reads -0.010 mV at tt and +0.010 mV at ss_cold and ff_hot, half a step
from zero. With 1 mV added to the `inp` level in a copy of the deck it read +1.006 mV at tt, which
confirms the sign. A sample keeps its mismatch across `reset`: in a copy that printed the preamp
output at every step, the 14 readings of a search lay on one straight line through that sample's
own preamp offset.

The run was `make mismatch` on 2026-12-24 at 06:28 UTC (1660 s wall, 82.1 CPU minutes for the
whole target), verdict `SIGNOFF PASS`. Offsets in mV, seeds 1 to 20:

| sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | -0.049 | -0.029 | 0.029 |
| 2 | 1.377 | 1.279 | 1.475 |
| 3 | 0.107 | 0.146 | 0.010 |
| 4 | 0.127 | 0.049 | 0.088 |
| 5 | -0.498 | -0.303 | -0.693 |
| 6 | -2.275 | -2.275 | -2.256 |
| 7 | 2.178 | 2.041 | 2.373 |
| 8 | -1.514 | -1.631 | -1.592 |
| 9 | -3.584 | -3.311 | -4.111 |
| 10 | -1.045 | -1.201 | -0.889 |
| 11 | -1.182 | -0.986 | -1.416 |
| 12 | -1.377 | -1.299 | -1.494 |
| 13 | 1.494 | 1.182 | 1.904 |
| 14 | 0.576 | 0.518 | 0.674 |
| 15 | -1.807 | -1.787 | -1.963 |
| 16 | 2.139 | 2.061 | 2.236 |
| 17 | 0.166 | 0.381 | 0.166 |
| 18 | 0.889 | 0.908 | 0.889 |
| 19 | -1.416 | -1.279 | -1.553 |
| 20 | -0.830 | -0.635 | -0.889 |
| mean | -0.326 | -0.309 | -0.351 |
| sigma | 1.511 | 1.433 | 1.660 |
| largest magnitude | 3.584 | 3.311 | 4.111 |

The sigma is 0.73 to 0.85 LSB, in line with the 1 to 2 mV of finding F4 in the review of the
first whole circuit. Each sample keeps its sign across the corners, because a seed draws the
same mismatch at every corner, and the sigma moves by under 10 % from tt. The deck holds no front
end, so these offsets were the same, to the last digit, in an earlier run on the schematic front
end.

A mismatch draw follows the order of the devices in the deck, not the device's name. One extra
NMOS placed ahead of the comparator in a copy of this deck moved sample 1 from -0.049 to -3.740 mV
and sample 2 from 1.377 to -0.400 mV. A sample of this bench therefore says nothing about the
comparator inside a conversion deck with the same seed. The model must take a sample's offset
from a deck that holds the whole circuit of that sample, in the same ngspice start.

## DAC weights, sampler and conversions, 2026-12-24

These rows ran in the same `make mismatch`, on the extracted front end. The weights over 20
samples at tt, in LSB:

| sample | `step_err_lsb` | `weight_dnl_lsb` | | sample | `step_err_lsb` | `weight_dnl_lsb` |
|---|---|---|---|---|---|---|
| 1 | 0.0477 | 0.0900 | | 11 | 0.0275 | 0.0526 |
| 2 | 0.0344 | 0.0311 | | 12 | 0.0404 | 0.0765 |
| 3 | 0.0136 | 0.0170 | | 13 | 0.0418 | 0.0995 |
| 4 | 0.0718 | 0.1104 | | 14 | 0.0409 | 0.0364 |
| 5 | 0.0258 | 0.0537 | | 15 | 0.0338 | 0.0637 |
| 6 | 0.0620 | 0.0825 | | 16 | 0.0201 | 0.0410 |
| 7 | 0.0345 | 0.0444 | | 17 | 0.0218 | 0.0448 |
| 8 | 0.0702 | 0.0639 | | 18 | 0.0394 | 0.0562 |
| 9 | 0.0381 | 0.0828 | | 19 | 0.0337 | 0.0539 |
| 10 | 0.0201 | 0.0407 | | 20 | 0.0280 | 0.0326 |

The worst DNL that the weights imply is 0.110 LSB (sample 4), against the specification's
0.6 LSB for the model's DNL, which the row `cdac_weights_mismatch` holds in every sample. The
model's `linearity` bench takes the same weights in each sample. In the whole CI run of commit
5faee27 its DNL over all 1024 codes read 0.1108 LSB for sample 4 and 0.0903 for sample 1, within
0.0004 LSB of the figures above (model, parameters from the extracted front end and schematic
blocks). The same run's SNDR samples at tt found offsets of -0.049 and 1.377 mV for samples 1
and 2, as this bench does.

The quiet sampler over 3 samples at tt (bench `sampler`, 64 coherent samples at -1 dBFS) held the
specification's 66 dB with a wide margin. The mean of `vtp - vtn` over the 64 samples, where the
coherent tone cancels, shows the offset of the sampling path.

| sample | `sfdr_db` | mean of `vtp - vtn` |
|---|---|---|
| 1 | 113.05 | 128.5 uV |
| 2 | 112.23 | -12.6 uV |
| 3 | 110.53 | -41.2 uV |

The quiet conversions over 3 samples at tt (bench `convert_quiet`, transistors with the
cosimulated logic) read the codes below. The nominal row is `signoff sim` of the same bench at tt
on the same day, with the same configuration and no mismatch.

| run | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | `code_err_lsb` |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | 0 |
| sample 1 | 511 | 997 | 25 | 766 | 255 | 639 | 132 | 884 | 1 |
| sample 2 | 509 | 995 | 23 | 764 | 253 | 637 | 130 | 882 | 3 |
| sample 3 | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | 0 |

Mismatch moves every code of a sample alike, by -1 LSB in sample 1 and by -3 LSB in sample 2,
so the worst code error reaches 3 LSB. No row of the specification applies, because its
conversion rows are on nominal devices. The sampling path added at most 0.13 mV in the sampler's
own samples, and a shift that is the same on every code points to the comparator. Sample 2 would then need +4.9 to
+6.8 mV of offset, over three sigma of the spread above and beyond the largest of its 60 samples
(4.1 mV). A held input read at the tenth decision instead of the first gave the same offsets
within 20 uV (samples 1 to 3 at tt, in a copy of the deck), so kickback that builds up over a
conversion does not explain it. By the draw-order finding, the offset bench cannot say which
comparator that sample had, so the cause of sample 2 is not traced.

## Figures moved by the fixture and the solver

The board fixture now drives the clock through a pad and bond wire and each logic pin through
the output resistance of its cell on the die, and the conversion decks take a charge tolerance
of 6e-15 in place of 1e-16. Every code and every row held. The figures below moved by more than
their numerical error, which the tolerance sweep of the failures log puts at about 0.004 LSB for
`bp<0>` and 0.25 uW for power. "Before" is the whole CI run of commit 07c59cd and "after" the
run of 5279942, both extracted front end and arrays with schematic blocks.

| figure | bench | tt, before / after | ss_cold, before / after | ff_hot, before / after |
|---|---|---|---|---|
| `bp<0>` against VINP as smpt falls, LSB | `convert` | 0.024 / 0.043 | 0.029 / 0.039 | 0.015 / 0.014 |
| worst reference error at the compares, LSB | `convert` | 0.071 / 0.072 | 0.077 / 0.078 | 0.068 / 0.068 |
| power, uW | `convert` | 112.60 / 112.63 | 93.66 / 93.60 | 144.80 / 144.71 |
| sampler SFDR, dB | `sampler` | 110.85 / 111.36 | 107.71 / 108.14 | 111.48 / 110.83 |
| sampler SFDR with ripple, dB | `sampler_ripple` | 81.15 / 80.93 | 76.66 / 76.66 | 84.29 / 84.27 |
| boosted gate over VDD | `boost` | 0.874 / 0.874 | 0.885 / 0.885 | 0.860 / 0.859 |
| comparator offset over the 10 SNDR samples, mV | `sndr` | -3.56 to +2.14 / -3.60 to +2.14 | -3.31 to +2.02 / -3.29 to +2.04 | -3.88 to +2.37 / -3.92 to +2.39 |
| worst SNDR, dB | `sndr` | 60.07 / 60.07 | 60.27 / 60.27 | 59.71 / 59.70 |

The `bp<0>` reading is taken at a fixed time, 1 ns after the falling clock edge starts at the
board, and that edge now reaches the die and the logic through the clock pin. Which part of the
fixture moved the reading was not run apart. At tt the latch
and its clock buffer draw 3.1 uA with the clock through its pin, against 2.8 uA before (bench
`comparator` less bench `preamp`, `signoff sim` at tt). The offsets come from the offset bench's
own clock, which now has the same pin. Figures that did not move beyond their last printed
digit (the model's noise and lag terms, the weights, DNL and INL, the decision time and the
peak supply) are left out.

## Figures moved by the modes

The bias branch gained a switch and a clamp, the latch's clock buffer a NAND with aen, and the
logic its synchronisers and the bias gating between back-to-back conversions. Every code and
every row held. "Before" is the whole CI run of commit 5279942 and "after" the run of c0c3e33,
both extracted front end and arrays with schematic blocks.

| figure | bench | tt, before / after | ss_cold, before / after | ff_hot, before / after |
|---|---|---|---|---|
| power back to back, uW | `convert` | 112.63 / 90.53 | 93.60 / 76.08 | 144.71 / 116.90 |
| `bp<0>` against VINP as smpt falls, LSB | `convert` | 0.043 / 0.035 | 0.039 / 0.045 | 0.014 / 0.034 |
| worst reference error at the compares, LSB | `convert` | 0.072 / 0.073 | 0.078 / 0.079 | 0.068 / 0.070 |
| comparator offset over the 10 SNDR samples, mV | `sndr` | -3.60 to +2.14 / -2.96 to +1.63 | -3.29 to +2.04 / -2.69 to +1.51 | -3.92 to +2.39 / -3.21 to +1.81 |
| worst SNDR, dB | `sndr` | 60.07 / 60.03 | 60.27 / 60.28 | 59.70 / 59.89 |
| decision time at 0.98 mV, ns | `comparator` | | 0.81 / 0.77 | |

The power fell with the gating. A `convert_quiet` at tt on commit 7898aef, with the new devices
and aen held high through back-to-back conversions, reads 112.22 uW and `bp<0>` 0.035 LSB, so
`bp<0>` moved with the new devices and the logic's reset timing, not with the gating. Which of
them moved it was not run apart. The offsets moved
because the kit draws mismatch in the order of the devices, and the bias branch now has four
devices ahead of the preamp and the latch. The preamp draws 48.27 uA at tt against 48.5 uA
before, through the switch's on-resistance in series with the bias resistor.

## Figures moved by the merged fingers

The benches of CI read the extracted front end, drivers and comparator with each device's
parallel fingers merged into one line (`make pex`), where they had read Magic's netlists, a
device a finger. Every code and every row held. "Before" is the whole run of the drawn core on
the sources now in commit 56ebdf8 (2026-12-25, 18:36 to 20:10 UTC) and "after" the CI run of
23ab42c. Figures that did not move beyond their last printed digit (row offsets on nominal
devices, weights, decision time, noise and lag terms, peak supply, power back to back at ff_hot)
are left out.

| figure | bench | tt, before / after | ss_cold, before / after | ff_hot, before / after |
|---|---|---|---|---|
| power back to back, uW | `convert` | 96.70 / 96.71 | 79.80 / 79.81 | 126.64 / 126.64 |
| `bp<0>` against VINP as smpt falls, LSB | `convert` | 0.041 / 0.041 | 0.035 / 0.034 | 0.040 / 0.040 |
| worst reference error at the compares, LSB | `convert` | 0.076 / 0.076 | 0.082 / 0.081 | 0.074 / 0.073 |
| sampler SFDR, dB | `sampler` | 108.18 / 108.22 | 109.22 / 108.66 | 112.13 / 112.08 |
| power in power-down, uW | `powerdown` | 0.057 / 0.055 | 0.012 / 0.014 | 7.94 / 7.94 |
| energy of a conversion from idle, pJ | `powerdown` | 127.3 / 127.3 | 106.2 / 106.1 | 157.5 / 157.6 |
| comparator offset over the 10 SNDR samples, mV | `sndr` | -1.71 to +4.50 / -2.98 to +1.83 | -1.71 to +4.56 / -2.80 to +1.69 | -1.87 to +4.52 / -3.29 to +2.02 |
| worst SNDR, dB | `sndr` | 60.29 / 60.21 | 60.39 / 60.39 | 60.09 / 60.13 |
| worst DNL and INL of 20 samples, LSB | `linearity` | 0.159, 0.141 / 0.149, 0.152 | | |

The offsets moved because the kit draws one mismatch value a device line, in the order of the
lines, so a merged line of N fingers draws one value with the spread of their mean where N lines
drew N; the same seed gives other values, and the SNDR, DNL and INL of the worst samples move
with them. The sampler's SFDR at ss_cold moved by 0.6 dB at 109 dB, 43 dB above its limit;
the sampler reads the front end, whose fingers were merged too, and what in the merge moved it
was not run apart. The other moves are in the last digit printed. The `convert` deck took 58,876 accepted points at tt before and 58,894 after.

## CPU time

| target | runs | CPU minutes | wall |
|---|---|---|---|
| `make crossings` | 4 corners x 6 benches | 13.0 | 5.5 min |
| `make mismatch` | 60 offset, 20 weight, 3 sampler and 3 conversion runs | 82.1 | 27.7 min |
| `make crossings`, extracted core | 4 corners x 6 benches | 46.5 | 20.6 min |
| `make mismatch`, extracted core | 60 offset, 20 weight, 3 sampler and 3 conversion runs | 106.0 | 35.5 min |

The first two rows ran alone, the last two side by side. The CPU goes to the cdac bench at the
crossings (126 to 154 s a corner, and 7 to 11 minutes with the drawn drivers) and, under mismatch,
to the sampler (777 s a sample), the quiet conversions (396 s a sample) and the offset bench (17 to
30 s a sample, 22 CPU minutes in all). The CPU minutes of each target include the extraction of the
front end.