Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it
by hand. A second review of the plan added case S1. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A later review of
the first whole circuit added F1 to F8. "The last whole CI run" is the run that the results
table of the README and the datasheet quote, `.ci/run` on a clean clone of commit 5faee27 on
2026-12-24. Its benches run the front end extracted from its layout and every other block as a schematic
with estimated wire loads. Figures from before the layout are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With smpt and smpb high straight out of reset, the boost capacitor is empty, the switch
       never turns on and the first code is hundreds of LSB off.
     - blocks
     - Reset holds smpt, smpb and den low, so the boost capacitor charges from VDD. The first
       conversion starts at c0 after at least one reset cycle.
     - ``convert`` starts from reset and counts the first conversion (row ``conversion_typ``). In
       the last whole CI run it read 512 for code 512 at every corner.
   * - R2
     - The C1 driver's VCM gate, on whenever up = dn = 0, fights input segment 0 while tracking and
       samples mostly VCM on C1 (0.8 to 1.6 LSB at full scale).
     - costs a row
     - The VCM gate in ``c1drv`` is on only with en high.
     - ``convert`` prints ``bp0_err_lsb``, bp0 against VINP at the sampling instant: 0.012, 0.020
       and 0.029 LSB at tt, ss_cold and ff_hot in the last whole CI run.
   * - R3
     - The ripple reaches the sample through the boost capacitor, which settled DC steps never
       show. Near Nyquist it modulates the tracking lag.
     - costs a row
     - The sampler runs again with 100 mVpp ripple at 83/64 MHz; the model's on-resistance gets a
       supply term.
     - Project row ``sampler_sfdr_ripple`` (66 dB at every corner): 81.48, 74.74 and 84.87 dB at
       tt, ss_cold and ff_hot in the last whole CI run, extracted front end. The planted fault that
       cuts the boost capacitor to a quarter moves that spur too little, so it is aimed at row ``boost_ratio`` of
       the front end's own configuration (the boosted gate drive as smpt falls, extracted), which
       it fails at every corner.
   * - R4
     - Slow process at 1.7 V and 85 C is the weakest NMOS drive, and no corner reaches it.
     - costs a row
     - Drivers, bootsw and topsw are sized at that crossing too.
     - ``make crossings`` outside CI (run of 2026-12-24, schematic except the extracted front
       end), at ss 1.7 V 85 C with high and with low passives: VREFP time constant of a 128-unit
       group 1.00 ns (budget 3 ns), bootsw on-resistance 45.2 ohm (budget 100 ohm), boosted gate
       0.858 of VDD above the input (row 0.8), decision time 0.80 ns.
   * - R5
     - At c0 the bottom plates jump from the last code's state to the new input and push the top
       plates by up to 0.95 V, which topsw must remove before smpt falls.
     - costs a row
     - (R_topsw + R_bootsw + 50 ohm) x C_side <= 29 ns at ss, 1.7 V, both temperatures. topsw
       became a boosted NMOS switch (115 ohm at ss_cold, 151 ohm at ss 85 C), which gives 1.3 to
       1.4 ns.
     - ``convert`` converts -0.95 FS right after +0.95 FS: code 26 read 26 at every corner in the
       last whole CI run.
   * - R6
     - The MSB step moves about 64 Cu V of charge through each reference, and an NMOS decap from
       VREFN to VSS is depleted at 0.4 V.
     - minor
     - 152 pF of NMOS between VREFP (gate) and VREFN, mostly behind a damping resistor.
     - ``convert`` prints ``ref_err_lsb``, the worst reference error at the compare instants: 0.049,
       0.053 and 0.045 LSB at tt, ss_cold and ff_hot in the last whole CI run.
   * - R7
     - A 100 mV supply edge rings the package against an undamped decap and lifts the on-chip VDD
       past 2 V at ff_hot. The classic switch puts VIN + VDD from gate to bulk by construction.
     - minor
     - Damped VDD decap. The stress budget is 1.95 V on the magnitude of Vgs, Vgd and Vds in
       steady state.
     - ``convert`` prints ``vdd_peak_v`` in the ripple run: 1.963 V at ff_hot in the last whole CI
       run, 13 mV over the 1.95 V of the supply with ripple. Bench ``bootsw`` prints the peak Vgd at
       the start of tracking and the steady-state stress, which skips 20 ns after each edge of
       smp, of the input step and of the ripple. At ff_hot (schematic, ``signoff sim``) it reads
       1.95004 V, the on-chip supply itself at 1.9 V plus 50 mV of ripple across a plain
       inverter, so the budget stands open by 40 uV; the peak Vgd as tracking starts is 2.016 V.
   * - R8
     - The SNDR budget overstated mismatch and distortion, and its stretch note would have asked
       for 300 uA of preamp.
     - minor
     - Budget restated; the preamp stays near 50 uA.
     - Rows ``sndr`` and ``power`` in the last whole CI run: the worst SNDR of 10 mismatch samples
       is 60.11, 60.27 and 59.88 dB at tt, ss_cold and ff_hot (model, limit 57 dB, stretch 59 dB),
       with a preamp noise estimate of 205, 178 and 240 uV. Power is 107.95 uW at tt on
       transistors with the extracted front end, and the routed logic adds 108 uW (flow).
   * - R9
     - Body effect spreads the switch overdrive by about 30 % over the input range, so a 15 %
       on-resistance spread cannot close.
     - minor
     - The spread budget is replaced by a sampler SFDR target of 72 dB at the slow and fast corners.
     - Row ``sampler_sfdr`` and the crossing runs.
   * - R10
     - Model loads and serial long decks miss the 30-minute aim of CI.
     - minor
     - 200 mV ripple in its own deck, one ngspice start a sample in the model benches.
     - CI's own time, recorded in the README: 32, 39 and 51 minutes for ``make test`` in three
       whole runs of the first circuit, 22 and 23 minutes after F2, and 49 minutes (298 CPU
       minutes) in the last whole CI run, which has the model. The model benches take about 65
       CPU minutes, each sample one ngspice start. The aim of 30 minutes is missed and stands in
       ``signoff/pending`` (see F2).
   * - S1
     - Ripple edges come every 384.6 ns, 5/13 of a conversion, so with one start phase they fall
       on a 76.9 ns grid and never land just before the last three compares. A transient that
       moves the last decisions would pass the ripple row.
     - costs a row
     - Bench ``ripplephase`` repeats the conversions with start phases that put a supply edge
       4 ns before the rising edge of c12, c13 and c14. It found a real failure: with the
       reference pair decoupled to VSS on one side and VDD on the other, an edge before c12 rang
       VREFP - VREFN by +-4 mV and moved the code by 3 LSB at tt. The pair now has no path to a
       supply rail.
     - Project row ``ripple_phase`` (1 LSB at every corner): 0 LSB at every corner in the last
       whole CI run (1, 1 and 0 LSB in the run before the wire estimate followed the routing
       rule).
   * - F1
     - The wire estimate put 0.5 fF from each top plate to each of the 17 bottom-plate nets, so
       every step carried 1 fF more than its units. The 256-LSB step came out short of the lower
       steps plus 1 LSB, and code 512 read 513 at every corner.
     - blocks
     - Routing rule: crossings shielded to vss, and the coupling that remains scales with its
       group. The estimate is rewritten from that rule.
     - Project row ``cdac_weights`` (0.3 LSB, nominal devices, every corner): 0.0011, 0.0034 and
       0.0012 LSB at tt, ss_cold and ff_hot in the last whole CI run, on the extracted front end.
       On the old estimate the same bench reads 0.68 LSB at tt. ``convert`` now reads all eight
       codes exactly at every corner, 512 and 640 included.
   * - F2
     - ``make test`` took 32 to 51 minutes for about 200 ngspice CPU minutes, with the drawn front
       end, the model and four faults still to come.
     - minor
     - The conversion decks take a 5 ns maximum step, for 10 to 14 % fewer points. The sampler is
       split into a quiet and a ripple bench that run side by side, and the front end's row is a
       one-minute bench. A looser charge tolerance and fixture changes that cut more points moved
       printed figures and were not taken (failures log).
     - ``.ci/run`` prints the wall and CPU minutes of ``make test``: 22 and 23 minutes of wall
       time and 147 and 151 CPU minutes in the two whole CI runs before the model, within the
       30-minute aim on 8 cores. With the model and the logic flow the last whole CI run took 49
       minutes and 298 CPU minutes, of which the 15 long decks took about 221. The aim is missed
       and stands open as ``ci_time`` in ``signoff/pending``; on 2 cores the run would take about
       150 minutes.
   * - F3
     - The kit's combined library gives the MIM unit a sigma of 0.235 %, its older ngspice
       library 1.4 %, which would put the worst DNL of 20 samples near 0.8 LSB.
     - minor
     - None to the design. The figures name the combined library, which signoff loads.
     - ``make mismatch`` (run of 2026-12-24, schematic with the extracted front end): the worst
       DNL that the weights imply over 20 samples at tt is 0.110 LSB. Row ``dnl`` in the last
       whole CI run (model, 20 samples at tt): 0.111 LSB, at code 512 of sample 4. The
       ``linearity`` bench prints beside it the expected worst DNL of 20 samples, 0.117 LSB for
       binary and 0.075 LSB for three thermometer-coded MSBs with the combined library, and
       0.696 and 0.444 LSB with the older library. The datasheet gives both.
   * - F4
     - With mismatch, the comparator's input-referred offset is of the order of 1 to 2 mV.
     - minor
     - Bench ``comparator_offset`` finds a sample's offset by bisection, and each model sample
       takes it from a second circuit in the same ngspice start.
     - ``make mismatch`` over 20 samples: sigma 1.51, 1.43 and 1.66 mV at tt, ss_cold and ff_hot,
       largest 4.1 mV (schematic). In the last whole CI run the 30 SNDR samples took offsets
       from -4.11 to +2.37 mV, and row ``sndr`` held at 59.88 dB or more.
   * - F5
     - A weights bench on the CDAC and its estimate alone would miss couplings drawn in the front
       end.
     - costs a row
     - ``cdacweights`` instantiates the front end with the CDAC. The drawn front end keeps vtp and
       vtn two bands away from the straps, beside a vss track.
     - Extraction shows no capacitance between vtp or vtn and any bottom-plate net. Row
       ``cdac_weights`` runs on the extracted front end in CI.
   * - F6
     - Segments 0 to 8 were under 0.84 um, so they could not be split about the centre line.
     - minor
     - Segments 0 to 8 are 0.84 um in two fingers, and 9 to 12 have two fingers too.
     - LVS of the drawn front end (80 devices match), and row ``sampler_sfdr`` on the extracted
       front end: 110.99, 89.60 and 111.59 dB at tt, ss_cold and ff_hot in the last whole CI run.
   * - F7
     - A boost capacitor cut to a quarter moves the 64-sample ripple spur by about 5 dB against
       13 dB of margin, so no row of the macro catches it.
     - minor
     - The fault patches the schematic and the layout script together and is aimed at the front
       end's own row ``boost_ratio``, the boosted gate drive as smpt falls.
     - Fault ``boost_quarter`` of ``signoff/frontend.toml``: 0.632, 0.657 and 0.602 against 0.874,
       0.885 and 0.860 clean at tt, ss_cold and ff_hot (limit 0.8), extracted, in the last whole CI
       run.
   * - F8
     - Extraction with capacitance only and mismatch drawn per device have no gradient, so a broken
       centroid moves no simulated figure.
     - minor
     - The layout fault is a connection slip special to this layout, aimed at LVS.
     - Fault ``strap_swap`` exchanges the straps of segments 10 and 11 of the P side: LVS fails at
       every corner, in the last whole CI run.
