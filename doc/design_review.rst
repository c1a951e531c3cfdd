Design review
=============

The plan was reviewed before design work began, by reading and arithmetic against the specification, the locked
limits and the kit's models. A second reading of the plan added two cases, and a review of the first cut's
waveforms and of the plan for the drawn ladder added the last section. Each row gives the failing case, its
severity, the fix carried into the design, and the run that covers it. A figure in the last column is the worst
over the corners that its row is judged at, from the clean-clone sign-off run of revision 3732443 unless another run
is named.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss and -40 C the input pair's tail is nearly out of saturation at 1.2 V in, and at ff and 85 C the
       output NMOS is nearly in triode at 0.15 V out. 60 dB of loop gain at the range ends bows the transfer by
       0.7 LSB after the end-point fit.
     - serious
     - The buffer is specified by its follower error, gain and common-mode terms together, within 0.1 LSB of its
       own end-point line over 0.15 to 1.2 V at every corner.
     - ``follower`` bench (row ``follower_error``, 0.021 LSB at ff), ``inl`` row (0.187 LSB at ss)
   * - Every held-on ladder gate follows AVDD. Through 25 kOhm at LOUT their gate charge alone gives about
       -44 dB at 100 kHz, which leaves the psrr row less than 1 dB of margin.
     - serious
     - Held-on FETs sit at the cell end away from LOUT and the binary nodes, and the ON line is fed from AVDD
       through ``cadrung_hold``, a kit resistor and MIM low-pass at 15 kHz.
     - ``psrr`` row, 65.7 dB at ff
   * - A start-up bench that ramps AVDD from 0 V starts the bias without its start-up branch, so the row
       would pass with the branch cut.
     - serious
     - The ``startup`` bench holds AVDD steady, takes the bias from its power-down state and raises EN with a
       real edge. The ramp from 0 V is printed beside it.
     - ``bias_startup`` row, 0.23 us at ss, and the fault ``bias_startup_open``, caught at 50 us
   * - The spur, active and psrr figures never look at VOUT. With a bad operating point the clamp holds VOUT at
       AVSS and all three pass with the DAC asleep.
     - serious
     - Transient benches start in power-down and run the whole wake-up. Every figure rests on guards (READY
       high, VOUT within 8 LSB of the code's ideal level, AVDD current of the bias and buffer within 20 to
       150 uA) that void the run. Operating-point benches refuse ngspice's transient fallback. The static
       bench, which also runs under mismatch, holds midscale within 8 LSB of its own end-point line and the
       span within 2 %, so the untrimmed offset does not void a sample.
     - guards in every bench, ``cadrung.benchpost``; the spur, active and psrr rows (0.035 LSB, 73.7 uA and
       65.6 dB)
   * - With AVDD up and DVDD at 0 V the shifters' pull-downs are all off, so the legs, clamp and enables take
       random states while PD is high.
     - serious
     - ``cadrung_pdshifter`` falls to power-down whenever DVDD is absent, with no current in power-down, and its
       PD_AV parks every shifter. PD must stay high until both supplies are in range.
     - ``sequencing`` bench at ss and ff (rows ``sequencing_current`` and ``sequencing_output``, 0.437 uA and
       1.93 mV), and the power-down shifter's delay in the ``shifter`` bench (row ``pdshifter_delay``, 1.86 ns)
   * - No run reaches the shifter's hardest flip (fs, -40 C, DVDD 1.62 V, AVDD 3.6 V), where a stuck segment is
       a 128 LSB error.
     - serious
     - A shifter block bench loaded by its driver, both edges, with the delay held to 20 ns.
     - ``shifter`` bench (row ``shifter_delay``, 2.73 ns at ss), run at fs and -40 C outside CI

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Failing case
     - Fix
     - Covered by
   * - At the buffer enable the second stage can lift VOUT against a weak clamp.
     - The clamp is an nfet_g5v0d10v5 of W = 20 um, under 10 mV at the output stage's current, and the
       pull-up's drain node is parked at AVSS while the buffer is off, so the enable dumps no charge on VOUT.
     - ``wakeup`` prints ``clamp_mv`` before release, 7.8 mV at ff
   * - The clock gate draws current with CLK running in power-down.
     - Budgeted, and measured with CLK running.
     - ``pd_current`` row, 0.412 uA at ff
   * - A DC sweep can accept a transient-fallback point.
     - The fallback voids an operating-point run.
     - ``static`` bench post step
   * - A wake-up measure can fail on an overdamped edge or take a short final value.
     - The final value is taken from the first window after READY whose slope is below 0.01 LSB/us, and the
       last exit from the band is timed from both sides.
     - ``wakeup`` row, 5.69 us at ss
   * - PD released while CLK is stopped waits for the first edge.
     - The sequence counts from the first CLK edge after release.
     - datasheet; the ``logic_bench`` row stops and restarts CLK inside each step, 0 failed checks
   * - A negative buffer offset can saturate the buffer while clamped.
     - A few mismatch samples of the wake-up, once, outside CI.
     - five samples of the wake-up at code 0 at tt and ss, ``make crossings``
   * - The default reltol of 1e-3 is the size of the spur limit.
     - Transient benches run at reltol 1e-5.
     - every transient bench
   * - Slew falls at ss with the bias current.
     - The tail is 20 uA into the 4 pF Miller capacitor, 5 V/us, under the pull-up's 5.5 V/us into the load.
     - ``settling_stretch`` row, 3.72 us at ss, met at every corner
   * - The model covers codes 0 to 127, where the output stage leaves saturation.
     - The model takes the buffer's transfer from a follower sweep from 0 V.
     - ``model_agreement`` and ``model_agreement_fine`` rows, 0.0021 LSB at code 7
   * - Reference current peaks near code 469, not at midscale.
     - 0.09 LSB is budgeted for the 10 Ohm source.
     - ``inl`` row, 0.187 LSB at ss
   * - Bus resistance is not simulated by a capacitance-only extraction.
     - VREF and AVSS buses are sized by hand below 2 Ohm.
     - ``ladder_bus`` row, 1.30 Ohm

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every code that the function bench wrote had its lower seven bits all 0 or all 1, so b[6:0] wired in
       reverse between the logic and the core passed every row while code 513 gave the level of 576.
     - serious
     - The function bench voids the run unless every ladder gate line (BR and SR) matches its CODE bit in every
       window. Its codes 597, 307 and 783 were later dropped for run time, and a reversed b[6:0] is now caught by
       the carry benches, whose every one-code carry must step by one code in its direction.
     - ``function`` and ``function_tt`` rows (0.186 LSB at ff), ``carry_glitch`` and ``carry_glitch_low`` rows
   * - The ON line can still be charging when PD is released just after AVDD comes up, so the held-on FETs
       are starved at code 1023.
     - serious
     - A PMOS in ``cadrung_hold`` bypasses the filter resistor while PD_AVB is low, so ON follows AVDD in
       power-down.
     - ``wakeup_ramp`` row, 5.69 us at ss

Review of the first cut
-----------------------

The first cut's waveforms were read at tt and ss at low, middle and full scale, and the plan for the drawn ladder
was read against the design.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - While the clamp held VOUT, the enabled buffer's first stage rested near 0.3 V with the output NMOS off,
       so at release VOUT leapt to 0.54 V (tt) and 0.70 V (ss) at every code, 329 LSB above final at code 128.
       The wakeup row, at code 1023, hid it below the final level.
     - serious
     - While the clamp is on, the buffer's first-stage mirror is grounded, so the output NMOS stays on and VOUT
       rises from below at release.
     - ``wakeup_kick`` row at code 0 and ``wakeup_kick128`` row, every corner, -0.02 LSB and 0.001 LSB at ff
   * - At the carries 127/128 and 511/512 a thermometer leg reached LOUT before the binary section, and VOUT
       moved 6 to 8.5 LSB through the filter.
     - serious
     - A delay-line driver for each thermometer leg, with separate turn-on and turn-off taps matched to the
       extracted binary section. The peak is taken outside the band of the two settled levels on either side,
       so an over-corrected repair still shows.
     - ``carry_glitch`` and ``carry_glitch_low`` rows, now over every carry, 2.57 LSB at ff (575 to 576) and
       3.41 LSB at ff (527 to 528), unmet and listed in signoff/pending
   * - With capacitance-only extraction no run sees the buses' resistance, and a minimum-width metal1 bus
       124 um long costs 1 LSB.
     - serious
     - The VREF and AVSS buses are metal2 bands sized by hand, and a command bench reads their resistance from
       the GDS.
     - ``ladder_bus`` row, 1.30 Ohm, and the fault ``ladder_vref_band_narrow``, caught at 18.4 Ohm
   * - A model agreement taken over codes 128 to 1023 would miss the output floor at codes 0 to 2.
     - serious
     - The static bench sweeps from code 0 and prints the floor and the first usable code, and the model will be
       compared from code 0.
     - ``static`` bench (``floor_mv``, ``usable_code``: 16.2 mV and code 24 at ff) and the ``model_agreement``
       rows from code 0 (0.0021 LSB at code 7)
   * - A slip in the ladder's schematic cannot be the model's planted fault once the extracted ladder is
       simulated.
     - serious
     - The second circuit fault is planted in the buffer, which stays schematic.
     - the fault ``buffer_pair_narrow``, caught by the ``follower_error`` row at 0.162 LSB at tt
   * - CI ran 1827 s against 30 minutes before the new runs, with the static bench at 170 to 254 s a run.
     - serious
     - The static sweep runs as a transient of one-second steps, new cases are folded into existing runs, and
       ``make check`` runs the two configurations side by side.
     - CI time in the README, 1366 s for the whole CI of 7f9c525, within the 25 minutes aimed at (1513 s for
       that of 5cf5a6d)
   * - The ON line is pumped about 200 mV above AVDD at clamp release and dips about 120 mV at a major carry,
       and after a dip of AVDD to 1 V it is still 0.6 V low 10 us later.
     - minor
     - No change. After the release at ff, VOUT creeps 0.011 LSB/us for a few microseconds while ON recovers, and
       the wakeup bench runs long enough to find its settled window after it. A 20 pF filter cut that creep four
       times but doubled the carry glitch, since the thermometer legs' delays are timed with the ON line's dip, and
       was put back. The tail at VOUT after an AVDD dip is 0.29 LSB 10 us later, which no row covers.
     - runs by hand at tt and ff, recorded in Design failures
   * - The spur figure was drift near the simulator's tolerance, with ideal grounds.
     - minor
     - The spur deck returns the grounds through a package model with the substrate between them, and takes the
       1 MHz part apart from the drift.
     - ``spur`` row, 0.0029 LSB at ss
   * - The output bottoms out near 7.6 mV at tt, so the lowest codes lie several LSB high.
     - minor
     - No change, since it lies outside the specified range. The usable range is stated.
     - ``static`` bench (``usable_code``, code 28 at ff)
   * - At the bias enable the AVDD current peaks at 2.4 (tt) to 3.4 (ss) times its settled value for about
       0.35 us, and VIN kicks by 63 to 82 mV at the buffer enable.
     - minor
     - No change. Neither moves a row, and both end before the clamp is released.
     - runs by hand, recorded in the README

Review of the built specification
---------------------------------

The built design was run on a clean clone, with further wake-up cases, a nodal solve of the drawn ladder, models
with parts left out and mutations of the logic. The figures below are from the runs named in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A model with no ladder at all, a straight line through the follower table, agreed with the transistors
       within 0.166 LSB, and one with every switch at one on-resistance within 0.078 LSB, both inside the
       specification's 0.25 LSB.
     - serious
     - A row of the project's own holds the agreement to 0.02 LSB over every code, and two tests build the wrong
       models from a stored fit at tt and show each failing it (0.166 LSB at code 683 and 0.078 LSB at code 592).
     - ``model_agreement_fine`` row, 0.0021 LSB at code 7; ``tests/test_model.py``
   * - Under load the spur run at ss passed signoff's 30-minute run limit. Every transient bench ran the whole
       13.5 us wake-up and then waited 10 us after READY, at 12 to 40 s of CPU a simulated microsecond.
     - serious
     - The sequence takes 6.5 us, each count set by the block's settled state at ss. Final values come from the
       first window after READY whose slope is below 0.01 LSB/us, and a run with no such window fails. CLK stops
       after READY in the benches of code steps, and the carries run in two decks.
     - ``wakeup_fast`` row, 5.69 us at ss; CI time and each run's CPU time in the README, 1366 s
       and 502 s for the spur at ss in the CI run of 7f9c525, within 1500 s and 600 s
   * - Budgets of CPU that the bench rules cannot meet: with the whole wake-up and a 10 us wait in every
       transient bench, the whole CI would take 29 to 35 minutes with the new modes. A wake-up stored once and
       shared by the benches was proposed.
     - serious
     - Not shared: a stored state would be a cache, and one deck for all rows would tie unrelated rows together.
       The shorter wake-up and the settled windows are the levers.
     - CI time in the README
   * - A walk from code 500 to 524 at tt glitched 1.32 LSB the wrong way at 503 to 504 while the row looked at the
       carries 127/128 and 511/512 alone.
     - serious
     - The carry rows walk a carry to every bit from 1 to 9 in both directions, in two decks, and the glitch
       measure refuses a carry whose settled step is not one code, so a swapped bit line voids the run.
     - ``carry_glitch`` and ``carry_glitch_low`` rows, 2.57 and 3.41 LSB at ff, unmet and listed in
       signoff/pending
   * - The wake-up kick row read code 0, where the loop is open and VOUT approaches its floor from below, so it
       read below zero at every corner.
     - minor
     - Code 0 keeps its row for the open-loop leap, now against the settled level at code 0, and a second row holds
       the peak at code 128, where the loop is closed. Codes 1, 64, 300 and 1023 were read at ss and ff, with
       no overshoot above 0.12 LSB.
     - ``wakeup_kick`` row, -0.08 LSB at ss; ``wakeup_kick128`` row, 0.007 LSB at ss
   * - The settling bench took its low level at ss while VOUT still fell 0.117 LSB/us, so the recorded 6.37 us
       read short.
     - minor
     - The low level now comes from the first settled window after the step.
     - ``settling_stretch`` row, 3.72 us at ss, met
   * - The datasheet's stamp named the revision that wrote it, not the one whose runs it shows, and two of its
       cells were stale against the pending list. Its wake-up plot could not show the 1 LSB band.
     - minor
     - ``make check`` and ``make datasheet`` write the revision beside each run folder, the datasheet names it,
       and a test compares every row's status with signoff/pending. The wake-up plot has a panel in LSB about the
       final level.
     - ``tests/test_datasheet.py``
   * - The buffer fault moves the model's noise from 94 to 266 uV and its 0.5 LSB yield from 99.97 to 94.6 %, but
       is judged on the follower row alone.
     - minor
     - The row ``noise_budget`` holds the model's noise to 67 uV, and the fault, rewritten for the redesigned
       buffer, has a second entry judged on it.
     - faults check: caught on ``noise_budget`` (76.6 uV); the entry on the follower row is no longer caught,
       since the narrow pair leaves the tail its headroom, and stands in signoff/pending
   * - The ladder's cells are placed against a linear gradient alone, the held-on cells' metal3 lanes carry 53 to
       63 Ohm each, and ``make layout`` leaves the extraction to signoff.
     - minor
     - The held-on cells' long lanes are 1 um wide where the column leaves room. ``cadrung.gradient`` prints the
       bow beside the slope; an order found against both was not kept, since it raised the low carries at tt.
       ``make layout`` extracts the ladder and every drawn block.
     - ``ladder_wiring`` row, 65.2 Ohm against 100.5 Ohm before; bow 0.186 LSB of INL and 0.271 LSB of DNL,
       printed
   * - At code 1023 and ss VOUT peaks 27.3 LSB above final in the wake-up, where the documents claimed a small
       step's overshoot at every code.
     - minor
     - Documents corrected, circuit unchanged.
     - ``wakeup`` bench at ss, by hand; no row

Review of the plan beyond the specification
-------------------------------------------

These findings concern parts not built yet. Each stays open until its part is built, and no run covers it.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A header switch that cuts the logic's rail in power-down, sized for the clock-edge current, leaks 0.5 to
       1 uA at ff and 85 C, more than the 0.39 uA of the logic it removes, most of which is CLK toggling the
       synchroniser and the clock gate.
     - serious
     - Planned: CLK stopped at the logic's entry while PD is high, and the power-down current budgeted by line.
     - open: not built; the ``pd_current`` row holds today's 0.412 uA at ff
   * - In a mode that leaves the output high-impedance, a clamp that closes at the release grounds a pin that
       another source holds, drawing milliamperes.
     - serious
     - Planned: in that mode the clamp stays open throughout, and the datasheet gives the handover order.
     - open: the mode is not built
   * - A ramp mode compared with the ideal ramp could never meet its row, since the filter and buffer lag it by
       1.6 LSB at tt and the carry glitch adds more.
     - serious
     - Planned: compare with the ideal ramp delayed by a fitted lag, and hold the slope.
     - open: the mode is not built
   * - Below code 28 at ff the loop gain falls under 0 dB near code 8, the known floor, which the datasheet does
       not give per corner.
     - minor
     - The floor and first usable code are printed per corner by the static bench.
     - ``static`` bench (``floor_mv``, ``usable_code``: 16.2 mV and code 24 at ff); the loop gain per corner is
       open
   * - The noise budget left out the bias, which gives 14.9 uV.
     - minor
     - The buffer's redesign works to buffer 45, ladder and filter 35 and bias 15 uV, 59 uV in all, and the row
       ``noise_budget`` holds the total to 67 uV.
     - ``noise_budget`` row, 46.8 uV at tt: buffer 29.1, ladder and filter 33.7, bias 14.6 uV
