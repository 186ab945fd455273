Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it
by hand. A second review of the plan added case S1. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Every figure is
schematic; "the last whole CI run" is the run that the results table of the README quotes.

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
       the last whole CI run it read 513 for code 512 at every corner.
   * - R2
     - The C1 driver's VCM gate, on whenever up = dn = 0, fights input segment 0 while tracking and
       samples mostly VCM on C1 (0.8 to 1.6 LSB at full scale).
     - costs a row
     - The VCM gate in ``c1drv`` is on only with en high.
     - ``convert`` prints ``bp0_err_lsb``, bp0 against VINP at the sampling instant: 0.003, 0.041
       and 0.037 LSB at tt, ss_cold and ff_hot in the last whole CI run.
   * - R3
     - The ripple reaches the sample through the boost capacitor, which settled DC steps never
       show. Near Nyquist it modulates the tracking lag.
     - costs a row
     - The sampler runs again with 100 mVpp ripple at 83/64 MHz; the model's on-resistance gets a
       supply term.
     - Project row ``sampler_sfdr_ripple`` (66 dB at every corner): 84.6, 79.7 and 87.8 dB at tt,
       ss_cold and ff_hot in the last whole CI run. The planted fault that cuts the boost
       capacitor to a quarter moves that spur too little, so it is aimed at row ``boost_ratio`` of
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
     - ``convert`` converts -0.95 FS right after +0.95 FS: code 26 read 26 at tt and ss_cold and 25
       at ff_hot in the last whole CI run.
   * - R6
     - The MSB step moves about 64 Cu V of charge through each reference, and an NMOS decap from
       VREFN to VSS is depleted at 0.4 V.
     - minor
     - 152 pF of NMOS between VREFP (gate) and VREFN, mostly behind a damping resistor.
     - ``convert`` prints ``ref_err_lsb``, the worst reference error at the compare instants: 0.045,
       0.050 and 0.042 LSB at tt, ss_cold and ff_hot in the last whole CI run.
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
     - Rows ``sndr`` and ``power`` (the model is not built yet).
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
       whole runs of this circuit, over the aim. The charge tolerance that the latch needs in the
       conversion benches doubled their time, to 13 to 25 minutes a corner; the model benches are
       not built yet. Still open.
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
     - Project row ``ripple_phase`` (1 LSB at every corner): 1, 1 and 0 LSB at tt, ss_cold and
       ff_hot in the last whole CI run.
