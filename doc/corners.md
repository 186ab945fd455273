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

Every figure below is schematic: ngspice on the transistor netlists with estimated wire loads,
with the kit's combined library (its MIM unit has a mismatch sigma of 0.235 % for 2 x 2 um). The
`-j 3` keeps each run to three cores.

## Crossings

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

The limits are the specification's for the decision time, the project's 0.3 LSB for the weights,
and the block budgets in section 4 of the apusar architecture for the rest. The run was `make crossings` on 2026-12-24 at
05:21 UTC (361 s wall, 13.0 CPU minutes), verdict `SIGNOFF OPEN`.

| bench | figure | limit | ss_hot | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| comparator | `t_decide_ns` | <= 8 ns | 0.803 | 0.592 | 0.803 | 0.460 |
| preamp | `gain` | >= 6 | 8.06 | 7.75 | 7.77 | 10.85 |
| preamp | `bw_mhz` | >= 200 MHz | 211.2 | 292.2 | 282.2 | 241.6 |
| preamp | `noise_in_uv` (.noise estimate) | <= 250 uV | 237.3 | **254.6** | 244.8 | 175.6 |
| preamp | `current_ua` | <= 60 uA | 41.2 | 50.0 | 53.5 | 44.1 |
| bootsw | `ron_ohm` | <= 100 ohm | 43.5 | 33.7 | 44.5 | 22.9 |
| bootsw | `track_err_mv` | <= 0.488 mV | 0.000 | 0.001 | 0.000 | 0.000 |
| bootsw | `vgs_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95002** |
| bootsw | `vgd_max_v` | <= 1.95 V | 1.750 | 1.750 | 1.750 | **1.95002** |
| bootsw | `vds_max_v` | <= 1.95 V | 1.784 | 1.750 | 1.759 | 1.950 |
| bootsw | `vgd_peak_v` | recorded | 1.915 | 1.795 | 1.840 | 2.003 |
| cdac | `tau_n_ns` | <= 3 ns | 0.808 | 0.468 | 0.543 | 0.419 |
| cdac | `tau_p_ns` | <= 3 ns | 1.000 | 0.506 | 0.671 | 0.840 |
| cdac | `c9_err_lsb` | +-0.25 LSB | 0.0041 | 0.0014 | 0.0036 | 0.0022 |
| cdac | `c1_err_lsb` | +-0.25 LSB | 0.0008 | 0.0006 | 0.0006 | 0.0008 |
| cdacweights | `weight_dnl_lsb` | <= 0.3 LSB | 0.0017 | 0.0076 | 0.0006 | 0.0005 |

Every block works at every crossing, and two rows stand open in the pending list:

- The preamp noise is 254.6 uV at ff, 1.7 V, 85 C with low passives, 1.8 % over the 250 uV
  budget. The low poly loads cut the gain to 7.75, so the output noise refers to the input less
  favourably, and the heat adds to it. For comparison the same bench reads 240.0 uV at ff_hot
  and 204.8 uV at tt (`signoff sim` of bench preamp, same day). In the SNDR budget the comparator
  noise then grows from 0.30 to 0.31 mV rms, which costs under 0.1 dB. The preamp is not changed
  here.
- `vgs_max_v` and `vgd_max_v` read 1.95002 V at 1.9 V. This is the open stress item of ff_hot
  again: the on-chip supply at 1.9 V plus 50 mV of ripple across plain inverters. At 1.7 V every
  crossing reads 1.75 V, which is the supply plus the same ripple.

Slow and hot is the worst case for the drivers and the switch, as finding R4 of the design review
predicted. The
VREFP time constant of a 128-unit group is 1.00 ns there and the on-resistance 43.5 ohm, both
well inside their budgets. The tracking error 200 ns after a 1 V step is at the simulator's
voltage tolerance (1 uV) at every crossing. The on-chip supply swings from 1.633 to 1.776 V at
ss_hot and from 1.803 to 2.010 V at ff_high_rc in the bootsw bench.

Two blocks have no row here yet. The front end's short bench is not written, so topsw is seen at
the crossings only through bootsw's loads, and the sampler SFDR target of 72 dB at ss hot needs
the sampler bench, which takes 12 CPU minutes a run at tt and was not run at the crossings.

## Comparator offset

Bench `comparator_offset` drives the comparator, with its wire loads, from a 0.9 V common mode
through one carray a side, as the decision-time bench does. The top plates float at their
operating-point level and take the kickback. The deck bisects the differential input with
`alterparam` and `reset` inside one ngspice start. It checks that +-40 mV give opposite
decisions and then halves the interval 12 times, to 19.5 uV. Each step reads the first decision
after the operating point. The offset is the source in series with `inp` that models the
comparator, so it decides `q` high when `vinp - vinn + offset_mv > 0`. A run takes about 24 s of
CPU.

On nominal devices it reads -0.010 mV at tt and +0.010 mV at ss_cold and ff_hot, half a step
from zero. With 1 mV added to the `inp` level in a copy of the deck it read +1.006 mV at tt, which
confirms the sign. A sample keeps its mismatch across `reset`: in a copy that printed the preamp
output at every step, the 14 readings of a search lay on one straight line through that sample's
own preamp offset.

The run was `make mismatch` on 2026-12-24 at 05:28 UTC (1710 s wall, 83.0 CPU minutes for the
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

The sigma is 0.73 to 0.85 LSB, in line with the 1 to 2 mV that the first mismatch run of the
decision-time bench suggested. Each sample keeps its sign across the corners, because a seed
draws the same mismatch at every corner, and the sigma moves by under 10 % from tt.

A mismatch draw follows the order of the devices in the deck, not the device's name. One extra
NMOS placed ahead of the comparator in a copy of this deck moved sample 1 from -0.049 to -3.740 mV
and sample 2 from 1.377 to -0.400 mV. A sample of this bench therefore says nothing about the
comparator inside a conversion deck with the same seed. The model must take a sample's offset
from a deck that holds the whole circuit of that sample, in the same ngspice start.

## DAC weights, sampler and conversions

These rows ran in the same `make mismatch`. The weights over 20 samples at tt, in LSB:

| sample | `step_err_lsb` | `weight_dnl_lsb` | | sample | `step_err_lsb` | `weight_dnl_lsb` |
|---|---|---|---|---|---|---|
| 1 | 0.0275 | 0.0355 | | 11 | 0.0300 | 0.0196 |
| 2 | 0.0320 | 0.0397 | | 12 | 0.0416 | 0.0640 |
| 3 | 0.0355 | 0.0310 | | 13 | 0.0277 | 0.0441 |
| 4 | 0.0411 | 0.0600 | | 14 | 0.0302 | 0.0498 |
| 5 | 0.0291 | 0.0472 | | 15 | 0.0454 | 0.0559 |
| 6 | 0.0466 | 0.1090 | | 16 | 0.0277 | 0.0272 |
| 7 | 0.0508 | 0.0791 | | 17 | 0.0466 | 0.1146 |
| 8 | 0.0547 | 0.0718 | | 18 | 0.0500 | 0.0726 |
| 9 | 0.0608 | 0.0815 | | 19 | 0.0177 | 0.0275 |
| 10 | 0.0319 | 0.0298 | | 20 | 0.0366 | 0.0584 |

The worst DNL that the weights imply is 0.115 LSB (sample 17), against the specification's
0.6 LSB for the model's DNL, which the row `cdac_weights_mismatch` holds in every sample. The
weights are the transistor figure that the model's linearity rows will take.

The quiet sampler over 3 samples at tt (bench `sampler`, 64 coherent samples at -1 dBFS) held the
specification's 66 dB with a wide margin. The mean of `vtp - vtn` over the 64 samples, where the
coherent tone cancels, shows the offset of the sampling path.

| sample | `sfdr_db` | mean of `vtp - vtn` |
|---|---|---|
| 1 | 113.95 | -5.0 uV |
| 2 | 115.81 | 2.6 uV |
| 3 | 116.38 | 16.5 uV |

The quiet conversions over 3 samples at tt (bench `convert_quiet`, transistors with the
cosimulated logic) read the codes below. The nominal row is `signoff sim` of the same bench at tt
on the same day.

| run | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | `code_err_lsb` |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 512 | 998 | 26 | 767 | 256 | 640 | 133 | 885 | 0 |
| sample 1 | 512 | 999 | 27 | 768 | 256 | 641 | 134 | 886 | 1 |
| sample 2 | 510 | 996 | 24 | 765 | 254 | 638 | 131 | 883 | 2 |
| sample 3 | 513 | 999 | 27 | 768 | 256 | 641 | 133 | 886 | 1 |

Nominal devices read every code exactly. Mismatch moves every code of a sample alike, by +1 LSB
on six of eight codes in samples 1 and 3 and by -2 LSB on every code in sample 2, so the worst
code error reaches 2 LSB. No row of the specification applies, because its conversion rows are on nominal devices.
In the three sampler samples the sampling path added under 20 uV, and a uniform shift points to
the comparator. Sample 2 would then need +2.9 to +4.9 mV of offset, two to three sigma of the
spread above. By the draw-order finding, the offset bench cannot say which comparator that sample had,
so the cause of sample 2 is not traced.

## CPU time

| target | runs | CPU minutes | wall |
|---|---|---|---|
| `make crossings` | 4 corners x 6 benches | 13.0 | 6.0 min |
| `make mismatch` | 60 offset, 20 weight, 3 sampler and 3 conversion runs | 83.0 | 28.5 min |

The CPU goes to the cdac bench at the crossings (143 to 167 s a corner) and, under mismatch, to
the sampler (689 s a sample), the quiet conversions (468 s a sample) and the offset bench (23 to
26 s a sample, 24 CPU minutes in all).
