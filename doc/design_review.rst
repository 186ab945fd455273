Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it
by hand. A second review of the plan added case S1. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A later review of
the first whole circuit added F1 to F8, a review of the built specification added G1 to G9, and a
review of the drawn array added H1 to H6. "The last whole CI run" is the run that the results
table of the README and the datasheet quote, `.ci/run` on a clean clone of commit 23ab42c on
2026-12-25. Its benches run the whole core extracted from its layouts: the front end, both CDAC
arrays, the drivers and the comparator, with the routes between them estimated and the parallel
fingers of the front end, drivers and comparator merged into one device line each. Figures from
before the layouts are schematic.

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
     - ``convert`` prints ``bp0_err_lsb``, bp0 against VINP at the sampling instant: 0.041, 0.034
       and 0.040 LSB at tt, ss_cold and ff_hot in the last whole CI run.
   * - R3
     - The ripple reaches the sample through the boost capacitor, which settled DC steps never
       show. Near Nyquist it modulates the tracking lag.
     - costs a row
     - The sampler runs again with 100 mVpp ripple at 83/64 MHz; the model's on-resistance gets a
       supply term.
     - Project row ``sampler_sfdr_ripple`` (66 dB at every corner): 80.83, 76.65 and 84.13 dB at
       tt, ss_cold and ff_hot in the last whole CI run, whole core extracted. The planted fault that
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
     - ``convert`` prints ``ref_err_lsb``, the worst reference error at the compare instants: 0.076,
       0.081 and 0.073 LSB at tt, ss_cold and ff_hot in the last whole CI run.
   * - R7
     - A 100 mV supply edge rings the package against an undamped decap and lifts the on-chip VDD
       past 2 V at ff_hot. The classic switch puts VIN + VDD from gate to bulk by construction.
     - minor
     - Damped VDD decap. The stress budget is 1.95 V on the magnitude of Vgs, Vgd and Vds in
       steady state.
     - ``convert`` prints ``vdd_peak_v`` in the ripple run: 1.964 V at ff_hot in the last whole CI
       run, 14 mV over the 1.95 V of the supply with ripple. Bench ``bootsw`` prints the peak Vgd at
       the start of tracking and the steady-state stress, which skips 20 ns after each edge of
       smp, of the input step and of the ripple. At ff_hot (schematic, ``signoff sim``) it reads
       1.9500039 V, printed as 1.95, on the input buffer's MB1 and MB2 gate to drain at the first
       time point of the window, 18 ns after smp falls. There the die's common mode alternates by
       about 30 uV from one 0.1 ns step to the next under the trapezoidal rule, and smp, driven
       from board ground, follows it only in part. With Gear or half the step the same deck reads
       1.9500002 V, the VDD bank's tail 20 ns after a ripple edge. The budget stands open by
       3.9 uV after two recorded attempts (failures log), and the peak Vgd as tracking starts is
       2.040 V.
   * - R8
     - The SNDR budget overstated mismatch and distortion, and its stretch note would have asked
       for 300 uA of preamp.
     - minor
     - Budget restated; the preamp stays near 50 uA.
     - Rows ``sndr`` and ``power`` in the last whole CI run: the worst SNDR of 10 mismatch samples
       is 60.21, 60.39 and 60.13 dB at tt, ss_cold and ff_hot (model, limit 57 dB, stretch 59 dB),
       with a preamp noise estimate of 153, 135 and 176 uV. Power is 96.71 uW at tt back to back
       on transistors with the whole core extracted, the bias gated between conversions, and
       the routed logic adds 107 uW (flow).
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
       whole runs of the first circuit, 22 and 23 minutes after F2, 49 minutes (298 CPU minutes)
       with the model, 65 minutes (425 CPU minutes) with the arrays drawn and single-transient
       conversion decks (run of 07c59cd), after H1 26 minutes (171 CPU minutes) in the run of
       5279942, with the modes 26 minutes (168 CPU minutes) in the run of c0c3e33, with the whole
       core extracted and every finger a device 93 minutes (487 CPU minutes) in a whole run on
       the sources now in commit 56ebdf8, and with the fingers merged 44 minutes (259 CPU
       minutes) in the last whole CI run. That is within the 49 minutes allowed for the drawn
       core; the aim of 30 minutes is missed, and the case stands in the pending list.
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
     - Project row ``cdac_weights`` (0.3 LSB, nominal devices, every corner): 0.0586, 0.0407 and
       0.0682 LSB at tt, ss_cold and ff_hot in the last whole CI run, whole core extracted.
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
       30-minute aim on 8 cores. With the model and the logic flow a whole CI run took 49 minutes and
       298 CPU minutes, and the run of 07c59cd with the arrays drawn 65 minutes and 425 CPU minutes.
       After H1 the run of 5279942 took 26 minutes and 171 CPU minutes, within the aim, the run of
       c0c3e33, with the modes, 26 minutes and 168 CPU minutes. With the whole core extracted a
       whole run took 93 minutes and 487 CPU minutes with every finger a device, and the last
       whole CI run, with the fingers merged, 44 minutes and 259 CPU minutes.
   * - F3
     - The kit's combined library gives the MIM unit a sigma of 0.235 %, its older ngspice
       library 1.4 %, which would put the worst DNL of 20 samples near 0.8 LSB.
     - minor
     - None to the design. The figures name the combined library, which signoff loads.
     - ``make mismatch`` (run of 2026-12-24, schematic with the extracted front end): the worst
       DNL that the weights imply over 20 samples at tt is 0.110 LSB. Row ``dnl`` in the last
       whole CI run (model, 20 samples at tt, whole core extracted): 0.149 LSB, at code 511 of
       sample 12. The
       ``linearity`` bench prints beside it the expected worst DNL of 20 samples, 0.117 LSB for
       binary and 0.075 LSB for three thermometer-coded MSBs with the combined library, and
       0.696 and 0.444 LSB with the older library. The datasheet gives both.
   * - F4
     - With mismatch, the comparator's input-referred offset is of the order of 1 to 2 mV.
     - minor
     - Bench ``comparator_offset`` finds a sample's offset by bisection, and each model sample
       takes it from a second circuit in the same ngspice start.
     - ``make mismatch`` over 20 samples: sigma 1.51, 1.43 and 1.66 mV at tt, ss_cold and ff_hot,
       largest 4.1 mV (schematic, before the bias branch gained its power-down devices), and on the
       extracted core 2.03, 1.96 and 2.15 mV, largest 5.4 mV (sources now in commit 56ebdf8). In
       the last whole CI run, with the comparator's fingers merged, one draw a device line, the
       30 SNDR samples took offsets from -3.29 to +2.02 mV, and row ``sndr`` held at 60.13 dB or
       more.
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
       front end: 108.22, 108.66 and 112.08 dB at tt, ss_cold and ff_hot in the last whole CI run.
   * - F7
     - A boost capacitor cut to a quarter moves the 64-sample ripple spur by about 5 dB against
       13 dB of margin, so no row of the macro catches it.
     - minor
     - The fault patches the schematic and the layout script together and is aimed at the front
       end's own row ``boost_ratio``, the boosted gate drive as smpt falls.
     - Fault ``boost_quarter`` of ``signoff/frontend.toml``: 0.630, 0.656 and 0.600 against 0.874,
       0.885 and 0.859 clean at tt, ss_cold and ff_hot (limit 0.8), extracted, in the last whole CI
       run.
   * - F8
     - Extraction with capacitance only and mismatch drawn per device have no gradient, so a broken
       centroid moves no simulated figure.
     - minor
     - The layout fault is a connection slip special to this layout, aimed at LVS.
     - Fault ``strap_swap`` exchanges the straps of segments 10 and 11 of the P side: LVS fails at
       every corner, in the last whole CI run.
   * - G1
     - On a fresh clone the README's ``make`` stopped in ``signoff sim``, because the typical
       conversion needs the drawn front end and the target built only netlists and the logic.
     - blocks a newcomer
     - Every target that simulates depends on the layouts it needs (``convert`` on ``layout``).
     - ``.ci/run`` runs the README's ``make`` in a fresh clone beside ``make test`` and fails if it
       fails or prints no codes. In the last whole CI run it passed and printed the eight codes.
   * - G2
     - The conversion decks ran quiet, then ``alterparam`` and ``reset``, then ripple, in one
       ngspice start, and the cosimulated logic kept its state across ``reset``. The 200 mVpp
       run's first code read 0 or 511 in two of four whole runs.
     - costs a stretch row
     - One transient a deck. The ripple starts by the fixture's own delay after the quiet
       conversions, and no deck that cosimulates the logic resets or alters a parameter.
     - Two runs of ``ripple200`` at ss_cold side by side read every code exactly with identical
       figures and point counts, and the last whole CI run read 0 LSB in the rows ``ripple`` and
       ``ripple_200mv`` at every corner (failures log).
   * - G3
     - The sampler's SFDR at ss_cold fell from 108.4 dB on the schematic to 89.6 dB with the front
       end extracted, while tt and ff_hot moved by under 3 dB.
     - costs margin
     - The third harmonic came from the C1 bottom plate, which settles to VCM through c1drv's
       VCM gate, and the drawn C1 straps loaded it with 26.7 fF. Empty tracks beside the C1
       straps cut that to 16.8 fF, and c1drv's VCM gate is four times as wide.
     - Row ``sampler_sfdr`` at every corner, extracted: 108.22, 108.66 and 112.08 dB at tt,
       ss_cold and ff_hot in the last whole CI run. The trace,
       one parasitic group removed a run, is in the failures log.
   * - G4
     - A drawn array's top plates couple to the bottom-plate routes, and the 0.3 LSB weights row
       leaves about 0.2 fF a net. The MIM stack has no layer for a shield between a metal 3 route
       and the metal 4 grid. q, qb and clk hold or swing 1.8 V for a whole cycle, and 2.5 fF from
       any of them to a top plate is half an LSB that depends on the last decision.
     - blocks the next drawn block
     - The array's routing rule as drawn: bottom-plate tracks on metal 1 under a VSS sheet on
       metal 2, since the MIM keep-out leaves no room for VSS metal 3 in a row gap, and metal 4
       only over capm, over metal 3 at VSS or over bare field. The drawn comparator takes the top
       plates in at its left and right edges and q, qb, clk and aen out at its top edge, more
       than 60 um away with VSS tracks between.
     - Row ``array_dnl`` of the array's own configuration, extracted: 0.0419, 0.0349 and 0.0509 LSB at tt,
       ss_cold and ff_hot in the last whole CI run. An area check of the GDS of commit 85a4ce6 in KLayout, run once and not in CI,
       found no metal 4 over metal 1 or metal 2 without metal 3 between. The comparator's
       extraction in the same run holds no capacitance from q, qb, clk or the latch's internal
       clocks to inp or inn. Row ``cdac_weights`` on the whole extracted core reads
       0.0586, 0.0407 and 0.0682 LSB, and the drawn offset on nominal devices -0.088, -0.068
       and -0.127 mV (row ``comparator_offset_drawn``).
   * - G5
     - rst_n is released on whatever edge follows, so a release inside the recovery window of the
       cycle flops can leave any of sixteen states.
     - blocks the modes
     - A two-flop synchroniser on the falling edge of clk that asserts at once and releases the
       logic at the second falling edge, built with conversion on demand. start and pd pass the
       same kind of synchroniser.
     - The logic bench releases reset at twelve phases of the clock, just before and after both
       edges among them, and checks smpt, smpb, den, aen, eoc and the code at each edge of the
       first conversion after each release. The reset test checks every output known and in the hold-off state under
       reset. The flow times the release as a recovery and removal check: the worst hold slack
       of the routed logic, 0.077 ns in the last whole CI run, is the removal check from the
       synchroniser to the falling-edge flops. No simulation shows the synchroniser's benefit
       itself. RTL simulation has no recovery window, and a logic that releases its registers
       from rst_n directly passes the bench too, because the start synchroniser delays c0 by the
       same two edges.
   * - G6
     - The datasheet gave the comparator's offset spread in mV but no offset error in LSB, and not
       the conversion sample that read every code 3 LSB low.
     - minor
     - The datasheet's section on offset error gives sigma and worst case in LSB from ``make
       mismatch`` and the 3 LSB sample, and says why no row holds offset.
     - Read against ``make mismatch`` of 2026-12-24 (20 samples at each corner, schematic
       comparator): sigma 0.77, 0.73 and 0.85 LSB, largest 1.84, 1.70 and 2.10 LSB, and against
       ``make mismatch`` on the extracted core (sources now in commit 56ebdf8, drawn comparator):
       sigma 1.04, 1.00 and 1.10 LSB, largest 2.56, 2.38 and 2.76 LSB.
   * - G7
     - The weights bench and the model load the top plates with 20 fF to VSS instead of the
       preamplifier.
     - minor
     - The drawn comparator, extracted, loads the top plates in the weights bench and in the
       model's parameter deck, biased and with its clock low, so its input pair couples the two
       top plates as between decisions. Its input wiring is 12.26 fF a side and its devices add
       their gate capacitance.
     - Rows ``cdac_weights`` (0.0586, 0.0407 and 0.0682 LSB) and ``model_agreement`` (0, 0
       and 0 LSB) in the last whole CI run. The model's top-plate totals now include the
       comparator's input.
   * - G8
     - The power budget left out the logic's 108 uW.
     - minor
     - The datasheet gives the logic's power from the flow beside the analog power, converting
       and idle.
     - The flow bench prints the logic's power at 1 MS/s, 107 uW, and with the logic idle
       and clk running, 86.4 uW, in the last whole CI run. The idle figure is the clock tree
       and the flops' clock pins, and it swamps the analog core's power-down current. A clock
       gate in sar_ctrl is not built.
   * - G9
     - The latch, c1drv and preamp schematics carried section labels but few reasons for their
       sizes.
     - style
     - A short reason beside every device of the three schematics, as bootsw and bpdrv have.
     - Read in xschem. The netlists that xschem writes are unchanged by the notes.
   * - H1
     - ``make test`` took 61 to 65 minutes and 378 to 425 CPU minutes. The clock and the logic
       pins were driven from ideal sources on board ground, so each clock edge rang the die on its
       bond wires, and three quarters of a conversion's points fell in the 2 ns after an edge.
     - blocks the next two issues' budget
     - Each logic pin reaches the macro through the output resistance of the cell that drives it
       in the routed sar_ctrl (6 kohm for ``sky130_fd_sc_hd__clkdlybuf4s15_1``, 2.5 kohm for
       ``sky130_fd_sc_hd__buf_2`` on den, from the kit's typical Liberty), and the clock through a
       50 ohm, 2 nH and 1 pF pin. The conversion decks take 6e-15 as charge tolerance, the
       loosest of a sweep at the three corners that read every code right. The README's ``make``
       converts the quiet set alone, and the small configurations run beside the macro's.
     - The run of 5279942: ``make test`` took 26 minutes and 171 CPU minutes, with every code
       of ``convert``, ``ripple200``, ``ripplephase`` and the model's transistor run exact at
       every corner. Two earlier runs of the same sources read the same figures and point counts
       in 29 and 31 minutes (179 and 198 CPU minutes). The run of c0c3e33, with the modes, took
       26 minutes and 168 CPU minutes. With the whole core extracted a run took 93 minutes and 487
       CPU minutes with every finger a device, and the last whole CI run, with the fingers
       merged, 44 minutes and 259 CPU minutes, every code again exact. ``convert`` prints the
       quiet 998, which ngspice's default tolerance read as 995 at ff_hot, as
       ``accuracy_case_err_lsb``: 0 at every corner. The sweep is in the
       failures log, and the printed figures that moved are in the corner notes with both values.
   * - H2
     - The README explained the growth of CI time by the single-transient decks, cause not
       traced.
     - minor
     - The README's CI section gives each bench's minutes from the run folders' times, and what
       grew since the run before the arrays.
     - That table, from the last whole CI run.
   * - H3
     - The geometry procedures were written twice, once in internal units.
     - blocks two new layout scripts
     - ``layout/geometry.tcl`` holds ``i``, ``paint_box``, ``paint_square``, the three via
       procedures and ``label_at``, sizes in um through ``i``. Both layout scripts source it.
     - A KLayout XOR of both GDS files before and after, run once outside CI: no difference on
       any of the 20 layers of the front end and the 17 of the array, and equal label sets. DRC
       and LVS of both cells pass in the last whole CI run, and a run of those checks alone
       matched 80 and 512 devices, as before.
   * - H4
     - The Makefile's GDS and PNG rules differed only in the cell name and the image size.
     - style
     - One pattern rule each, the array's image size a variable of its target, each Magic log
       named after its cell.
     - ``make layout layout-png`` on a clean tree, run once outside CI: both GDS files, both
       pictures (equal to the committed ones) and both logs.
   * - H5
     - The fresh clone's CPU read 0 s, because its ``make`` ended during ``make test``.
     - minor
     - ``.ci/run`` takes each command's CPU inside its own subshell, from that subshell's
       ``/proc`` entry once its children have ended.
     - The last whole CI run: the fresh clone's ``make`` took 375 s of CPU and ``make test``
       15568 s.
   * - H6
     - The array's bottom-plate tracks run on metal 1 under a VSS sheet on metal 2, not under
       metal 3 as the plan asked, since the MIM keep-out leaves no room.
     - none (recorded)
     - Accepted.
     - Row ``array_dnl`` in the last whole CI run: 0.0419, 0.0349 and 0.0509 LSB at tt, ss_cold
       and ff_hot, extracted, and the top plate carries 114.08 fF to VSS.
   * - I1
     - References up before VDD forward-bias the drivers' PMOS wells and feed the supply rail,
       pulling the references down.
     - minor
     - The datasheet and README require VDD up first or together.
     - No bench covers it. That order fails.
