.. ==========================================================================
..  design_review.rst   faults found in the plan and their cover
.. ==========================================================================

=============
Design review
=============

1. Scope
========

The plan was reviewed before any circuit was drawn. Each reviewer worked
concrete cases through it (headroom, range, settling and start-up at the worst
corner, the logic's sequences, the run time of the longest simulation) and
reported only faults that a failing case shows. Every fix below is in the
circuits. The table that follows gives each fault with its severity, its fix
and the bench or run that covers it, with the result of the last run.

2. Findings
===========

The results column names the run that made each figure and whether it comes
from the schematic, the model or an extracted layout. The results in this
table are those of the first cut (100 fF units, lvt followers). The
revision's runs are in sections 4 and 5, and the switches bench of row 3
has since been replaced by the headroom bench (row R2). Unless it says
otherwise, a figure comes from the run of the sign-off configuration whose
results the README gives. The switch sweep, the S/H distortion at 1.7 V and
the crossing at the fast corner, 1.9 V and 0 C come from single-bench runs
of the same configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - The joined bottom plates had no DC path, so plate parasitics pumped the
       gate common mode from 1.15 V to about 0.3 V within 50 periods.
     - fatal
     - A reset pulse at the start of each sampling phase ties every bottom
       plate to its own half's input, then S0 joins the halves. The S/H has
       the same reset.
     - startup bench, S/H and two slices for 100 periods from 0 V and from
       VDD on the S0 nodes
     - Drift 0.003 mV at tt, 0.005 mV at ss_cold and 7.1 mV at
       ff_hot. The gate common mode settles 113 to 169 mV under the
       planned 1.30 V, so the level goal is missed and listed as open
       (startup bench, schematic).
   * - 2
     - The follower gate kept charge that depended on the previous residue, so
       1 to 18% of it leaked into the next one.
     - fatal
     - SG ties the follower gate to its source while the stage samples.
     - residue bench, memory_pct (same input after +FS and -FS), and the
       whole-converter run at 31/64 of fs
     - 0.0027% at tt, 0.0041% at ss_cold, 0.0053% at ff_hot (residue
       bench, schematic). The converter gives 47.4 dB at tt with the
       sine at 31/64 of fs.
   * - 3
     - At ss_cold both devices of a transmission gate were off from 0.8 to
       1.05 V, where REFN and the stack node lay.
     - fatal
     - Gate common mode at 1.30 V, pfet_01v8_lvt DAC legs and S4,
       nfet_01v8_lvt switches of about 0.5 um below 1.0 V.
     - switches bench at the three corners and the fast, hot, 1.7 V crossing,
       residue bench at ss_cold with D = +1 and D = 0
     - S4, DAC legs, S3 and the S/H input switch keep at least 0.33 V.
       S1, reset, SG and S0 keep 0.15 V only up to 0.84 V at ss_cold
       and 0.96 V at tt, which covers the 0.30 to 0.83 V that the stage passes but not the
       planned 1.0 V, so the item is listed as open. Residue at ss_cold
       gives a gain of 1.901 and 0.040% linearity (switches and residue
       benches, schematic).
   * - 4
     - Parasitics at the gate and the stack node hold sampled charge, so the
       DAC step is 4 to 7% short of G Vref/2.
     - serious
     - The residue bench fits gain, step and offset together. The weights use
       the measured gain and step.
     - residue bench, step and gain printed apart
     - Step 0.436 to 0.446 V, fitted with the gain and offset, leaving
       at most 0.053% of full scale (residue bench, schematic). The
       converter's weights use the gain and step that its own block run
       fits.
   * - 5
     - With 75 fF units the stage gain was 1.83 to 1.86, too low for the error
       budget, which needs at least 1.85.
     - serious
     - 100 fF units, follower length at least 0.5 um, sink length at least
       1 um, minimum switches on the gate and stack nodes.
     - residue bench at every corner, goal of 1.85, then the budget at the
       measured worst gain
     - 1.884 to 1.901 over the three corners, goal met on the schematic.
       The extracted stage is not drawn yet (residue bench).
   * - 6
     - Seven flash comparators at the 60 mV row add 0.19 mV2 on average, twice
       the budget.
     - serious
     - The comparator is designed for 3 sigma of 30 mV. The budget takes
       (7/8) sigma squared over the back-end gain squared.
     - comparator bench over 50 mismatch samples, 300-seed Monte Carlo in the
       error budget
     - 3 sigma of 36.1 mV over 50 samples at tt, so the 60 mV row is
       met and the 30 mV goal is missed and listed as open (comparator
       bench, schematic).
   * - 7
     - With the input common mode at 0.60 V the S/H switch had almost no
       overdrive at the top of the range, giving -51 dBc third harmonic.
     - serious
     - Input common mode 0.45 V, lvt switch of about 0.5 um sized for -60 dBc.
     - sha bench at ss_cold and at the fast, hot, 1.7 V crossing with a
       9.69 MHz full-scale sine from 100 ohm
     - -71.6 dBc at tt, -68.5 dBc at ss_cold, -69.1 dBc at ff_hot and
       -69.9 dBc at ff_hot with 1.7 V (sha bench, schematic).
   * - 8
     - The CI plan left out the faults and the converter bench's own block
       runs, and undercounted the converter.
     - serious
     - Phased CI, 72 periods, only the D outputs and supply current saved,
       faults on short benches.
     - CPU time and step count of each whole-converter run in the datasheet
     - 774 to 834 s and 29009 timepoints at tt, 796 to 824 s at ss_cold
       and 743 to 781 s at ff_hot for the whole-converter transient on one thread (adc bench,
       schematic).
   * - 9
     - A late decision at ss_cold could leave the previous bit on the DAC, so
       the gate first stepped the wrong way.
     - minor
     - The comparator resets while its stage samples, Q and QB stay low until
       it decides, and a DAC leg closes only on a high output. A separate SR
       output D holds the decision.
     - settling bench at ss_cold with the input 0.2 mV past the threshold and
       the previous decision opposite
     - 12.4 ns at ss_cold with the input 0.2 mV past T5 - T3 at the
       ladder. The comparator's own threshold was not searched
       (settling bench, schematic).
   * - 10
     - Odd and even stages decide half a period apart, so one capture edge
       could slip a decision by a whole period.
     - minor
     - Odd stages and the flash are captured on one CLK edge and even stages
       on the other, each in the middle of its window.
     - logic bench sweeping a decision delay of 0 to 3 ns
     - No code change and no unknown output over 20 runs of 160
       samples, with group delays of 0, 1.5 and 3 ns and a clock insertion
       delay of 0 or 3 ns (Icarus bench in the test suite). The flow's
       input delays come with the flow.

3. Second review
================

A second reading of the plan and the specification, again without
simulation, found the four cases below. Each held for the plan. The table
gives them in the same form as the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 11
     - With exact weights, a stage 6 comparator 11 mV off its threshold
       moves the residue from 0.252 V (flash 6) to -0.188 V (flash 2), and
       the sum falls from 129.65 to 129.23, so the code drops by one as the
       input rises.
     - serious
     - The estimator will constrain its weights so that no stage
       transition lowers the code, and the budget is closed again with
       them.
     - a fine ramp on the model, with comparator offsets, at every corner
     - not built, listed as open
   * - 12
     - A fast decision could close a DAC leg while S1 still holds the top
       plates, and PMOS legs driven by outputs that idle low would
       conduct through the whole sampling phase.
     - serious
     - Each leg is driven by a NAND of its comparator output and PA, so it
       stays off until S1 has opened and conducts only on a high output.
     - residue bench with real comparators, at the fast corner, 1.9 V and
       0 C
     - Gain 1.887, linearity 0.044% and memory 0.004% at ff, 1.9 V,
       0 C (residue bench with its real comparators, schematic).
   * - 13
     - A static model misses S/H distortion near Nyquist, so a -52 dBc
       third harmonic would pass the model rows.
     - serious
     - The S/H is benched with a 9.69 MHz sine from the 100 ohm source,
       loaded by a stage, at every corner, and the model will take its
       measured harmonics.
     - sha bench at every corner, then the model bench
     - -68.5 to -71.6 dBc at the three corners (sha bench,
       schematic). The model is not built yet.
   * - 14
     - The model SNDR leaves out circuit noise, which the budget puts at
       0.17 mV2 of a 2.80 mV2 total, enough to decide the 46 dB row.
     - serious
     - The model will add the kT/C and .noise estimates of each corner to
       its SNDR, labelled as estimates, and leave them out only when it is
       compared with the silent transistor run.
     - model bench
     - not built, listed as open

4. Review of the revision after the first cut
=============================================

The revision returned the followers to the specification's nfet_01v8 and
raised REFP and REFN by the difference in Vgs. A further reading of it,
by arithmetic only, found the three faults below. The table continues
the numbering of the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 15
     - At twice full scale a stage's residue grows past the device range,
       and stage 1's gate was computed to reach about 1.98 V at tt.
     - serious
     - Half-size dummies on the S/H's hold switches keep its floating
       plates from rising on every hold. No bound inside the stages is
       built, because the residue of every later stage grows as G to the
       power k once its input passes S/(G - 1).
     - overrange bench, S/H and two slices with the flash, twice full
       scale of either sign, every corner
     - Highest net 2.72, 2.51 and 2.76 V at tt, ss_cold and
       ff_hot (the follower gate of stage 1 or 2), correct again at the
       third or fourth sample (overrange bench, extracted stage). S1 at
       w=3 (R8) brings the recovery to 2 samples at every corner. The peak
       stays open after three attempts (section 6).
   * - 16
     - The first cut's CI took about 30 minutes, with the tt
       whole-converter transient on the critical path, before the
       extracted stage, the layout and more faults were added.
     - serious
     - The whole-converter bench is listed first, so that it starts
       first, with 60 minutes of patience.
     - wall time of the CI run and of its longest check, from the run's
       report
     - The CI run on commit 6a0d5b7 took 49 minutes, its spec group
       2744 s, and the converter bench ran out of its 30 minutes under
       full load. No CI run has been made on the new order.
   * - 17
     - S4 and the DAC legs are pfet_01v8_lvt, where the parts list names
       NMOS switches.
     - serious
     - None in the circuit. They pass 1.17 to 1.67 V, where an
       nfet_01v8_lvt with its gate at 1.7 V keeps 0.15 V of overdrive only
       up to 0.84 V at ss_cold, and the gate common mode equals the
       references', so no NMOS switch can pass them. The README states
       the departure.
     - headroom bench, least overdrive of S4 and the legs while on
     - S4 keeps at least 0.60 V and the DAC legs at least 0.55 V of
       overdrive at every corner (headroom bench, schematic of the 150 fF
       stage).

5. Repairs after the first cut
==============================

The first cut's own runs showed the faults below. Each row names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The followers of the stage and the S/H were nfet_01v8_lvt, not the
       parts list's nfet_01v8.
     - serious
     - nfet_01v8 followers in deep n-well, REFP and REFN at 1.67 and
       1.17 V. The level-shifter replicas are W/L 5/2, so their drop
       includes the turn-on loss, and their sinks are unequal by the
       ladder current.
     - startup bench (gate common mode), flash bench (ladder against the
       stage outputs), bias bench (T5 - T3)
     - Gate common mode 23 to 26 mV from 1.30 V (startup bench) and
       T5 - T3 of 124.0 to 127.0 mV (bias bench) at the three corners,
       extracted stage. The ladder sat 38 to 51 mV off the flash inputs
       with the extracted stage, against 7.5 and 9 mV at tt and ss_cold
       with the schematic. With S1 at w=3 it sat 29 to 35 mV off until the
       third attempt of section 6 centred it within 10 mV.
   * - R2
     - The switch figure judged a planned range and read -0.03 V at
       ss_cold.
     - serious
     - The headroom bench drives a full-scale sine through the S/H and two
       slices and takes each switch's least overdrive and each sink's
       least margin while on, from replicas evaluated at the recorded
       terminal voltages.
     - headroom bench, every corner
     - Least switch overdrive 0.273, 0.138 and 0.394 V and least sink
       margin 0.100, 0.062 and 0.125 V at tt, ss_cold and ff_hot
       (headroom bench, extracted stage). The reset switches missed 0.15 V
       at ss_cold (mended by R7). The later figure of 0.132 V at ss_cold was
       read on a reset pulse's falling edge (Design failures, entry 52).
       With the gate judged within 3% of its rail the least overdrive is
       0.375, 0.239 and 0.511 V (headroom bench, single runs on commit
       e7b31ad).
   * - R3
     - In the converter a stage saw 0.03 to 0.04 less gain than on its
       bench, 1.847 at ff_hot.
     - serious
     - The residue and settling benches are driven by the S/H. The
       gain follows the source resistance and the width of S1, not the
       comparators' kick (1.8819 and 1.8827 with the comparators fired
       before and after S0 opened, at tt). 150 fF units and an 80 uA
       follower raise the gain, and S1 at w=3 empties C2 in the reset.
     - residue bench, converter block run
     - Residue bench from the S/H: 1.868, 1.878 and 1.852 at tt,
       ss_cold and ff_hot on the extracted stage. The converter's own
       block run fits 1.843, 1.844 and 1.839, still under the 1.85 goal
       after two attempts (150 fF units with an 80 uA follower, then a
       redrawn gate route) on commit 7c9c356 (adc bench, single runs).
       The third attempt, S1 at w=3 (R8), meets it.
   * - R4
     - The flash, clock generator and bias benches had no row, so CI never
       ran them.
     - serious
     - Rows of the project's own on wrong flash decisions, the ladder
       common mode, T5 - T3, bias start-up, the VBN kick and recovery,
       non-overlap, the reset pulse and clock start-up.
     - flash, bias and clockgen benches, every corner
     - Every bias and clock row is met at the three corners. The flash
       made 9, 8 and 10 wrong decisions and its ladder missed the
       common-mode bound (CI run on commit 6a0d5b7). R9 mends the
       decisions, and the common mode stays open.
   * - R5
     - Open items of the first cut: VBN kick, reset-pulse load and width,
       clock start-up, ladder loading, the residue bench's operating
       point and the comparator's 30 mV goal.
     - serious
     - 0.5 pF on VBN, counted clock loads with a reset pulse timed by an
       NMOS gate capacitor, start-up from all four latch states, unequal
       shifter sinks, defined SR latch states in the residue and settling
       benches, comparator pairs of 4/1.
     - bias, clockgen, flash, residue and comparator benches
     - VBN kick 57 to 65 mV with recovery in 20.5 to 21.2 ns, reset
       pulse 3.72 to 3.74 ns, no wrong level from any start, T5 - T3 of
       124 to 127 mV, comparator sigma 7.5 mV (3 sigma 22.5 mV) over 50
       samples at tt (CI run on commit 6a0d5b7). The residue bench's
       operating point converges by gmin stepping, no longer through the
       transient fallback.
   * - R6
     - The stage was not drawn, so its rows judged the schematic.
     - serious
     - layout/stage.py draws it with gdstk, and every bench that lists the
       stage simulates its C-only extraction.
     - DRC, LVS and the residue bench in the stage's own configuration,
       every stage bench in the converter's
     - DRC clean in KLayout and Magic, LVS matched, and gain 1.868,
       1.878 and 1.852 on the extraction (signoff run of the stage's
       configuration in the work tree, SIGNOFF PASS). The planted fault
       that leaves off the followers' body tie fails LVS. The converter
       on the extracted stage gives 46.9, 46.4 and 48.6 dB (adc bench,
       single runs).
   * - R7
     - The reset switches of stage 1 kept 0.138 V of overdrive at ss_cold,
       under the 0.15 V goal, while stage 1's plates lifted the S/H output
       at the start of hold.
     - moderate
     - A 0.5/1 NMOS on each S/H output, driven by stage 1's reset pulse,
       drains 40 to 80 uA for the pulse only.
     - headroom bench at ss_cold, sha bench at ss_cold and ff_hot
     - Least switch overdrive 0.230 V and sink margin 0.069 V at ss_cold
       (headroom bench, single run, extracted stage at S1 w=3). Third
       harmonic -61.8 and -66.4 dBc at ss_cold and ff_hot (sha bench,
       single runs with the stage at S1 w=1 as load).
   * - R8
     - S1 at w=1 left part of C2's charge after the reset at ss_cold,
       which gave 0.334% of residue memory there, lifted the gate common
       mode at full scale, kept the converter's stage gain under 1.85 and
       let the gates climb over an overload.
     - serious
     - S1 at w=3 in the schematic and the drawing. The side column is
       restacked so the gate lands at S1G's drain, and the X cancel stub
       grows to 4.7 um for the wider S1's input feedthrough.
     - stage configuration (DRC, LVS, gain), residue, settling, startup,
       overrange and adc benches
     - Stage configuration SIGNOFF PASS in a work tree. Residue gain
       1.884, 1.901 and 1.868, linearity 0.058%, 0.014% and 0.080%,
       memory 0.004%, 0.005% and 0.017% at tt, ss_cold and ff_hot.
       Settling 14.0 ns at ss_cold, start-up drift 4.8 mV. Recovery after
       twice full scale in 2 samples at every corner (overrange bench).
       The converter's block run fits a stage gain of 1.871 and 1.878 at
       tt and ss_cold, and the converter gives 47.0 and 48.5 dB there (adc
       bench). All single runs on the extracted stage.
   * - R9
     - The flash made 8 to 10 wrong outer decisions, whose thresholds moved
       1.24 mV for each mV between the input and tap common modes, and the
       ladder sat 38 to 51 mV off the flash inputs.
     - serious
     - The flash comparator has a 15.7 kohm source resistor on each pair
       device and a wider tail switch, so its outer thresholds hold when
       the input and tap common modes differ.
     - flash and bias benches, every corner
     - No wrong decision at tt, ss_cold and ff_hot (single runs, extracted
       stage). The ladder, 29 to 35 mV above the flash inputs with level
       shifters of W/L 6/2, is centred by section 6. A bench outside the project's
       files, run once at tt, gave the flash comparator 0.06 mV of
       threshold shift for each mV of common mode and an offset sigma of
       10.4 mV over 112 comparators.
   * - R10
     - The comparator bench's stand-in followers ran at 60 uA from a
       1.3 V gate, 65 mV below the taps once the ladder moved, and one of
       50 samples failed its decision check.
     - moderate
     - The stand-in is the stage's follower, 8/0.5 at 80 uA, with its
       gates at 1.27 V, where its outputs share the taps' common mode.
       The comparator pairs are 6/1. They were taken back to 4/1 for a
       while for a start-up drift that turned out to be the solver's
       (Design failures, entries 51 and 54), and 4/1 then gave a sigma of
       10.0 mV with the ladder centred.
     - comparator bench, 50 samples at tt
     - Offset sigma 8.68 mV, and the mean less and plus three sigma lie at
       -44.0 and 8.1 mV, inside the 60 mV row (signoff sim of the
       comparator bench with its 50 samples at tt on commit 18f44ba).

   * - R11
     - The reset pulse read 2.89, 3.40 and 4.87 ns at the crossings, a
       spread wider than the 3 to 5 ns window, as its trip near the NMOS
       threshold and its minimum-width resistor both lengthen it at ff
       and hot.
     - moderate
     - An inverter whose NMOS is twice its PMOS senses the RC node, so the
       trip follows the supply.
     - clockgen bench at the sign-off corners and the crossings
     - 3.79, 4.33 and 3.46 ns at tt, ss_cold and ff_hot and 3.38, 3.31
       and 4.53 ns at the crossings (single runs on commit 91e94b3, and
       make crossings on commit 18f44ba).
   * - R12
     - The residue lost 1 mV at both ends of the range at ss and at ff
       with 1.7 V and low capacitance, 0.109% and 0.104% of linearity,
       where the stage output fell to 0.197 V with 24 mV of sink margin.
     - serious
     - The sink mirror unit is 6/1 at the same 20 uA, in the bias
       reference, the shifter sinks, the stage, the S/H and the drawing.
     - residue and headroom benches at the crossings, stage
       configuration
     - 0.050, 0.040 and 0.017% of linearity and 0.054, 0.071 and 0.164 V
       of sink margin at the three crossings (make crossings on commit
       18f44ba). Stage configuration SIGNOFF PASS on the new drawing
       (signoff run in a work tree on commit 3b8281d).
   * - R13
     - The start-up bench read drifts of 4 to 20 mV that followed changes
       far from the gates, and led to two designs being taken back.
     - moderate
     - The bench runs at a reltol of 1e-4, as the residue bench does, so
       the floating gates keep their charge from step to step.
     - startup bench, every corner
     - 0 mV of drift at tt, ss_cold and ff_hot (single runs on commit
       9590226), where the same bench at the default reltol moved the
       gate common mode by up to 12 mV from period to period with the
       same decisions.
   * - R14
     - The stage comparator read a mean offset of -18 mV at tt, with
       3-sigma bounds of -44.0 and 8.1 mV over 50 samples and a kick of
       33 mV on T5 against 18 mV at the inputs (CI run on commit
       a6b51ef). Its bench fed the inputs from stand-in followers, and the
       bias bench loaded VBN with 14 stand-in followers, both copying the
       stage's device sizes.
     - moderate
     - Single runs that each changed one suspect traced the offset to the
       input pair working 38 mV under the reference pair's common mode,
       not to unequal loads or kickback (Design failures, entry 56), so
       the comparator is unchanged. The comparator bench now drives the
       slice under test from a slice in its amplify phase and moves the
       driving slice's own DAC references for its search, at a reltol of
       1e-4. The bias bench loads the bias with the S/H, the six slices
       and the flash, chained as in the converter (entries 57 and 58).
     - comparator bench, 50 samples at tt, and bias bench at every corner
     - A copy of the D inverter on the other latch side left the offset at
       -18.12 mV, 100 pF on inputs and taps (no kick) gave -19.05 mV, and
       inputs at the taps' 0.508 V gave -0.78 mV (comparator bench, single
       runs on commit 0c8dff6 with one change each). On the rebuilt bench
       the 50 samples at tt give a mean of -18.2 mV, a sigma of 7.53 mV
       and 3-sigma bounds of -40.7 and 4.4 mV, and the bias bench a VBN
       kick of 45.7, 48.2 and 46.9 mV with recovery in 18.5, 19.2 and
       18.5 ns at tt, ss_cold and ff_hot (CI run on commit 96f7b35).
   * - R15
     - Slice 6's SG hung the flash's capacitors on stage 5 (40 ns).
     - serious
     - Output switch SO, open while sampling. Wider S0, shorter S02.
     - settling and residue benches
     - 15.6, 18.0 and 14.6 ns, linearity at most 0.063% (CI run on
       2347db4).
   * - R16
     - The next slice's floating sinks, charged through SG, held stage
       outputs off for 21.2 ns at ss, 1.7 V, 70 C.
     - serious
     - S3 above 5.3/1 sinks.
     - settling bench, crossings
     - 19.5 ns there (make crossings on a3cf855).
   * - R17
     - In the converter, slice 2's comparators tripped 44 mV inside their
       thresholds, as P let go of their inputs mid-integration.
     - serious
     - Tail 3/0.15, P 0.38 ns after CK.
     - trip bench
     - -11.7, -12.4, -9.6 mV at tt, ss_cold, ff_hot (single runs).

6. Open items and their attempts
================================

A goal that stays missed after three recorded attempts stays listed in
signoff/pending with its best figure. The table below gives the goals
that needed more than one attempt, with the analysis of each. The switch
overdrive at ss_cold, open after one attempt (R7), was a reading on a
reset pulse's falling edge (Design failures, entry 52) and is met.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Item
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Analysis and best figure
   * - Highest net at twice full scale, at most 1.95 V (overrange bench)
     - Anti-parallel nfet_01v8 diodes (20/0.5) across the S/H and slice
       outputs held the S/H output at 0.73 V differential, but the gates
       climbed to 2.38 V as charge stayed on C2 (extracted stage, tt).
       Not kept, as it leaks about 1.3 uA at ff_hot at full scale.
     - S1 at w=3 stops the charge building up over the overload and gives
       recovery in 2 samples, but the gates reach 2.80, 2.55 and 2.76 V at
       tt, ss_cold and ff_hot (extracted stage), and 2.53 V with the clamp
       (schematic stage, tt).
     - A pfet_01v8_lvt half (1/0.35) on each S1 empties the top plates
       from above VDD, 2.40 V without the clamp and 2.06 V with it
       (schematic stage, tt). Not drawn, as it still misses.
     - A stage gate reaches REFN plus twice the sampled excursion. At
       twice full scale the S/H delivers 0.94 V differential, so a gate
       passes 1.95 V unless something bounds the S/H output under about
       0.81 V, against 0.48 V at full scale. A diode clamp with that
       window leaks at full scale at ff_hot and needs 80 uA at the clamp
       point at ss_cold. The bound belongs before the S/H (the receiver's
       limiter) or to a clamp on a rail derived from the references.
       Best figure 2.06 V (schematic, tt, neither change kept).
   * - Ladder against the flash inputs' common mode, at most 20 mV (flash
       bench)
     - Level shifters of W/L 8/2 centred the ladder within 11 mV on the
       stage at S1 w=1.
     - Level shifters of W/L 5/2 centred it within 1.6 to 9.7 mV on the
       stage at S1 w=3 (CI run on commit 3c5f78e), but the start-up bench
       then read 20.5 mV of drift at ff_hot, so they were taken back.
     - The drift was the solver's, not the circuit's (Design failures,
       entry 54). With the start-up bench at a reltol of 1e-4 the
       shifters of W/L 5/2 return. The ladder sits 1.1, 0.8 and 9.9 mV
       from the flash inputs at tt, ss_cold and ff_hot, and the start-up
       drift is 0 mV at each (flash and start-up benches, single runs on
       commit 9590226).
     - Met at the three corners by the third attempt. Shifters of W/L 6/2
       had left the ladder 29 to 35 mV high, where the degenerated flash
       comparators still decided correctly.
   * - Ladder against the flash inputs' common mode at the crossings, at
       most 20 mV (flash bench, make crossings)
     - Shifters of W/L 8/2 left the ladder up to 74 mV off at ff, 1.9 V,
       70 C with high R and C (make crossings on commit d17bdc1, stage at
       S1 w=1).
     - Shifters of W/L 6/2 left it 70.9, 61.2 and 7.6 mV off at
       ss_cold_low_rc, ff_hot_1v7 and ff_hot_high_rc (make crossings on
       commit e7b31ad).
     - Shifters of W/L 5/2 leave it 41.5, 26.2 and -42.9 mV off there
       (make crossings on commit 18f44ba).
     - The stage outputs' common mode is 0.431, 0.475 and 0.544 V at the
       three crossings, as the gate common mode follows the ratio of the
       MIM capacitors to the fixed wire and junction capacitance, while
       the shifted references hold the ladder at 0.472 to 0.501 V. A
       spread of 113 mV against a window of 40 mV leaves no shifter width
       that fits. Tracking would need a replica of the stage's charge
       sharing in the shifters. The flash makes no wrong decision at any
       crossing. Best figure 42.9 mV (W/L 5/2). With REFP - REFN at 0.54 V
       and the ladder's end segments the ladder sits 44.4, 41.1 and
       -40.9 mV off (make crossings on commit 96f7b35). With the output
       switch SO (R15) and S3 above the sinks (R16) it sits 55.7, 56.5 and
       -27.3 mV off, and -10.3 mV at ss, 1.7 V and 70 C (make crossings on
       commit a3cf855).

7. Review of the drawn stage
============================

The review of the drawn stage checked the pipeline's range from the CI
run's own fits and worked cases through the plan for the model, the
estimator, the logic and the flow by arithmetic. Its findings continue
the numbering. Findings 20 to 22 concern the model, the estimator and
the CI's time and are covered with those parts. The table below gives
the others with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 23
     - A residue stays in range only while the stage's input lies within
       S/(G - 1), 0.485, 0.480 and 0.483 V at tt, ss_cold and ff_hot,
       against the S/H's full-scale output of 0.497 V. A 0 dBFS sine
       through the whole converter at tt gave codes from 3 to 253 only,
       so the code did not span 8 bits.
     - serious
     - REFP and REFN at 1.69 and 1.15 V, a difference of 0.54 V for
       0.50 V about the same 1.42 V. The thresholds, the level shifters
       and the ladder follow (finding 18).
     - residue bench, range_margin_pct ((S - abs(c))/(G - 1) over the
       S/H's full-scale output) at every corner and over 10 mismatch
       samples at tt, goal at least 2%. The overload sweep at amplitude
       1.00 on the whole converter for codes 0 and 255.
     - Margin 4.61, 4.31 and 5.01% at tt, ss_cold and ff_hot, and at
       least 3.51% over the 10 mismatch samples at tt (CI run on commit
       96f7b35, extracted stage). The whole converter reaches codes 0 and
       255 at full scale at the three corners (make overload on commit
       6b5c1db, extracted stage), once the weights take the S/H's gain
       inside the converter (row 19).
   * - 18
     - The last stage's DAC step was 3.36 flash steps at tt, so a stage-6
       transition moved the flash count by 3 or 4 and the sum fell by up
       to 0.49 LSB with exact weights.
     - serious
     - Two end segments of 0.77 of a segment each set the span of the
       ladder's taps to S, so that the flash step is S/4. They are sized
       at the flash's decision, where the tap differences sit 2.5% wider
       than at rest (Design failures, entry 62). The stage thresholds
       T5 - T3 fall with the step to about 0.11 V, the middle of the
       redundancy. The bias bench's goal of 120 to 130 mV on T5 - T3,
       set against the earlier Vref/4, gives way to the distance of the
       thresholds from the edges of the redundancy that they serve.
     - flash bench, s_over_step (goal 3.9 to 4.1) and threshold_margin_mv
       (the stage thresholds' distance from the edges of the redundancy,
       goal at least the 60 mV offset bound) at every corner, and the
       budget's pipeline over 300 seeds (make budget)
     - S over the flash step 4.015, 4.033 and 3.955 on the flash bench
       and 3.968, 4.004 and 3.964 on the bias bench at tt, ss_cold and
       ff_hot, and the stage thresholds 145.0, 142.3 and 150.1 mV inside
       the edges of the redundancy (CI run on commit 96f7b35, extracted
       stage). With the 60 mV bound a last residue stays within
       G (T5 - T3 + 60 mV), 0.32 V, inside the flash's outer thresholds
       at 3 steps, 0.35 V. The budget's pipeline (make budget on commit 96f7b35,
       model, 300 seeds at tt) shows that the step removes the stage-6
       reversals only while the flash thresholds are evenly spaced, and
       that most reversals come from stages 1 to 5, where a transition can
       flip the next decision by two (Design failures, entry 59). With
       least-squares weights the code falls 12.4 times over full scale on
       average at 47.98 dB. Weights bounded so that no transition lowers
       the sum remove every reversal for 0.46 mV2, 47.02 dB on average and
       46.14 dB at the 10th percentile. The step is worth 0.6 dB over the
       earlier 3.36 with either weights. The choice of weights is left to
       the estimator, and the monotonicity item stays listed.
   * - 19
     - Beyond x* = S/(G - 1) each stage multiplies the excess by G, so
       the last stages overload well before the first two, and the
       overrange bench (S/H and two slices) cannot give the converter's
       rating.
     - serious
     - A sweep of the whole converter (make overload, outside CI) from 1.00
       to 1.20 of full scale in steps of 0.02, both signs, at the three
       corners, records the highest net, which gate it is and the samples
       to recover after each overload, in the overload document in doc/.
       The weights read the S/H and slice 1 inside the whole converter,
       where the S/H's gain is 1.1% lower than with two slices alone
       (Design failures, entry 63).
     - make overload on the whole converter with the extracted stage
     - Every net holds 1.95 V up to 1.08, 1.06 and 1.08 of full scale at
       tt, ss_cold and ff_hot. Past that the stage 6 gate leads, at 2.09,
       1.96 and 2.01 V at the next step, and the sweep's highest net is
       2.66, 2.51 and 2.81 V at 1.20. At full scale the codes span 0 to
       255 with every gate at 1.77 V or less, and every case recovers at
       the first sample after the overload (make overload on commit
       6b5c1db, whose work tree held changes to documents only, so the
       document names it 6b5c1db-dirty). Before the decision outputs took
       the benches' 10 fF wire estimate, they rose to 1.96 V at ff_hot
       for any input (the same sweep on commit be34d6f).
