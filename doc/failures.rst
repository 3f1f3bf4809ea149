.. ==========================================================================
..  failures.rst   design failures met, with cause and fix
.. ==========================================================================

===============
Design failures
===============

Each entry is a failure that a bench or run showed during design, with its
cause and the fix that is now in the circuit or the bench.


1. Well diode on the level-shifter followers
============================================

The bias bench's power-up values settled 3.6 to 4.6 mV away from the
operating point, and some transient steps failed with "timestep too small".
Both followed the kit's well diode, placed on each replica follower's
source to mark its well. In a bench of the diode alone its transient
current changed with its perimeter, by up to microamps. The diode was
removed from the bias schematic, and the well will be marked in the
layout instead. The power-up and operating-point values now agree within
0.05 uV.

2. Bit order of the co-simulation vectors
=========================================

The first wrapper of the correction logic took the bridge's first node as
the least significant bit, so clk and rst_n landed on two flash bits and
the smoke deck wrote no codes. d_cosim maps the first node of a vector to
its most significant bit. The wrapper now takes clk from the top bit, and
the smoke deck checks two decision patterns against the Python reference.

3. Transient stalled on the stage's well diode
==============================================

The kit's p-well to deep n-well diode on each stage follower's source made
ngspice take about 25 iterations a step, and the residue bench stopped with
"timestep too small". A 5 fF capacitor from the follower source to VDD now
stands for the junction in the schematic, and the well will be marked in
the layout. The first draft had also used the n+ to p-well diode, which is the
wrong junction.

4. Follower gate common mode 0.17 V low
=======================================

The stack node and the follower channel take charge when the follower turns
on, which left the gate common mode at 1.13 V instead of 1.30 V. With the
nfet_01v8 follower the output sat at 0.35 V, the sink kept only 0.1 V at
full scale, and the residue bench gave a gain of 1.847 and a linearity
error of 3.7%. The follower is now an nfet_01v8_lvt device, whose Vgs is
0.12 V lower, and S0 is half as wide. The gain rose to 1.89 and the
linearity error fell below 0.1% at every corner. The revision after the
first cut returned the follower to nfet_01v8 and raised REFP and REFN by
the 0.12 V difference in Vgs instead (entry 21).

5. Charge error of the simulator on floating nodes
==================================================

With the default reltol the floating capacitor nodes carried errors of
about 2 mV, which read as a linearity error of 0.19% and a memory of 0.14%.
The residue and settling decks run with reltol of 1e-4, which brings the
two figures to 0.045% and 0.003%.

6. Incomplete bottom-plate reset
================================

A reset switch 1 um wide left part of the previous DAC level on the bottom
plates. The gate common mode then moved by about 50 mV with the previous
decision, and an input of -0.56 V was compressed by 13 mV. The reset
switches are now 2 um wide, and 4 um on C2.

7. Residue read on the next stage's clock edge
==============================================

The residue bench first read the output 50 ps before the next stage's S0
edge and caught that edge, which added millivolts of scatter. It now reads
0.5 ns before the edge.

8. Comparator offset set by a delayed reset
===========================================

The first comparator reset its X nodes from CK delayed by two inverters.
For that time the tail was already on, so the input pairs integrated into
two minimum reset switches whose mismatch set the offset, with a sigma of
20 mV over 8 samples. The X nodes now reset on CK itself, which gave a
sigma of about 5 mV over 5 samples before the pairs were resized for
kickback.

9. Flash thresholds moved by comparator kickback
================================================

With input pairs of 8/1 um the tail rose 0.7 V when CK2 fell and kicked
the shared flash inputs by up to 0.26 V. The stage 6 follower pulls them
back with only 60 uA, so 18 of 108 flash decisions were wrong. The pairs
are now 4/0.5 um with a 1.5 um tail, and 400 fF at each flash input
absorbs the kick. The flash bench shows no wrong decision at any corner.

10. Clock switches at the pair drains
=====================================

Moving the comparator's clock switch from the tail to the pair drains
removed the tail swing, but the precharged drain nodes dumped their charge
onto the X nodes at once and the latch fired without integrating, with
offsets up to 100 mV. The tail switch was kept.

11. S/H input switch charge on the floating gate
================================================

An input switch of 20/0.5 um left about 35 fC on the floating gate when it
opened. The gate common mode fell from 1.30 to 1.14 V, and the third
harmonic of the held samples was -45 dBc at tt. The switch is now
10/0.35 um.

12. S/H stalled at ss_cold
==========================

With the kit's well diode on the S/H follower's source, the ss_cold
transient stopped with "timestep too small". A 5 fF capacitor stands for
the junction, as in the stage.

13. S/H distortion read through the bench's own error
=====================================================

The S/H bench first gave a third harmonic of -53.5 dBc and an SNDR of
48 dB. Both came from charge errors at the default reltol with Gear
integration and 1 ns steps. With reltol of 1e-4, KLU and a 0.5 ns maximum
step the same circuit reads -68.8 dBc at tt.

14. Wrong load model in the S/H bench
=====================================

A fixed 460 fF capacitor on stage 1's output stood for stage 2, but in P2
it hung on the S/H output through stage 1's S1 and SG and left a settling
tail of about 7 ns. A real stage 2, which samples only in P1, now loads
stage 1. The S/H gain rose from 0.948 to between 0.967 and 0.973.

15. Low S/H output common mode at ss_cold
=========================================

With an nfet_01v8 follower the S/H output common mode was 0.39 V at
ss_cold, and the low side's sink was near the edge of saturation. The
lvt follower of the stage gives 0.52 V, with the lowest output at 0.28 V.
Since the references were raised by 0.12 V, the S/H again uses an
nfet_01v8 follower, with its output common mode at 0.52 to 0.56 V.

16. Converter weights fitted on the first period
================================================

The converter bench's block run read its first level in the first period
after the operating point, before the circuit had settled. That level lay
3.6 to 9.8 mV off the line, pulled the fitted stage gain at ff_hot from
1.88 to 1.84, and the weights followed. The staircase now starts after two
idle periods.

17. Third harmonic of -37 dBc from the converter's reltol
=========================================================

The whole converter gave an SNDR of 37 dB at ff_hot and 42 dB at ss_cold,
with a smooth cubic error of about 2 codes. A rerun of the same deck at
ff_hot that also saved the held samples showed a cubic term of 0.26 V/V3
in the S/H, while the S/H bench at reltol 1e-4 showed none. At the default
reltol of 1e-3 the S/H's floating nodes carry charge errors that grow with
the signal. In a 24-period run at a reltol of 3e-4 the cubic term fell to
0.007 V/V3 and the error left after a straight-line fit to 0.15 mV rms,
at 1.7 times the CPU time. The converter deck now runs at 3e-4.

18. Whole-converter transient far over its time budget
======================================================

The first whole-converter deck needed about 0.66 s of CPU a timepoint and
would have run for hours. Its print step of 50 ps also set the largest
step, XSPICE devices cut trtol from 7 to 1, and the default sparse solver
was used. The deck now sets a 1 ns largest step, xtrtol of 7 and KLU, and
the transient takes 743 to 834 CPU seconds a corner.

19. Measures on voltage differences in the converter's block run
================================================================

The block run first measured v(inp,inn) and similar differences with meas,
which ngspice does not accept there, so every measure failed and the bench
stopped. The deck now writes the node voltages with wrdata, and the bench
interpolates them in Python.

20. Comparison in an ngspice control line read as a redirect
============================================================

In a draft of the comparator bench, let window = (time > 53.9n) sent the
output to a file named 53.9n), so every measure failed and the ends of
the offset search were never checked. The bench now uses meas on whole
signals and the gt, lt and ne operators.

21. Stage gain in the converter under the residue bench's
=========================================================

The converter's own block run gave a stage gain 0.03 to 0.04 below the
residue bench, 1.847 at ff_hot against the 1.85 goal. The bench drove the
stage from an ideal source through 50 ohm, while in the converter a
follower of about 2 kohm drives it. At tt the bench gave 1.8995 from 50 ohm,
1.887 from 2 kohm and 1.882 from the S/H itself. Delaying the comparators'
firing past S0's opening left 1.8827, so their kick was not the cause. The
gain follows the width of S1 (1.866, 1.882 and 1.909 for w=0.42/0.15, 1/0.5
and 3/0.5), whose channel charge lands on the floating plates in a share
set by the source resistance. The residue and settling benches now drive
the stage from the S/H, and the stage was resized (entry 22).

22. Gain of the drawn stage at ff_hot
=====================================

The first drawing of the stage gave a residue gain of 1.834, 1.8515 and
1.811 at tt, ss_cold and ff_hot on the extracted netlist, against 1.8825,
1.896 and 1.863 on the schematic. Each gate node carried 2.2 fF to VSS,
0.55 fF to VDD and 0.99 fF to the other half's gate, against the 1 fF
estimate, and a gate femtofarad costs about 0.008 of gain. The units are
now 150 fF, so the fixed wiring weighs less, and the follower and its sink
were scaled to 80 uA to keep the settling time. On the schematic the gain
at ff_hot rose from 1.864 to 1.889 and the settling time at ss_cold was
9.1 ns.

23. Input feedthrough into the floating plates of the drawn stage
==================================================================

Metal the full length of the source and drain strips of S1, SG and the
reset switches coupled each input to its floating plates by about 0.6 fF
a half. The next input, which moves while the stage amplifies, then read
as 0.19% of residue memory and 0.13% of linearity error at tt. Metal now
sits only at opposite ends of each strip, which gave 0.088% and 0.054%.

24. Gate and stack-node runs of the drawn stage
===============================================

The first spine route ran both halves' gate tracks 0.8 um apart and took
the gate through the met3 crossovers, which gave a gain of 1.8185 at tt.
The stack node now takes the crossovers and the gate runs are 5.2 um
apart (gain 1.832). The stack-node runs 0.3 um apart coupled the halves
by 1.15 fF, and 0.69 fF at 3 um.

25. Gate common mode rising with the residue
============================================

At ss_cold the gate common mode of a stage rose from 1.29 V to 1.52 V at
the ends of the input range, and one gate reached 1.87 V at 1.7 V supply,
while the middle of the range sat where planned (residue and flash
benches with 150 fF units, schematic). The reset pulse empties each
capacitor through S1 and its reset switch, and S1 at w=1 passes 0.8 V
with only 0.25 V of overdrive there, so about half of C2's charge was
left after 2 ns. The common-mode part of that charge has no other path
out and grows with the previous residue. The reset pulse is now 4 ns.
With S1 at w=3 as well the rise at 0.46 V of input fell from 170 mV to
71 mV on the schematic, but the wider S1 did not fit the drawn side
column (DRC at the via3 beside the array), so the stage keeps w=1 and
the rise is listed as open.

26. Reset pulse that followed the passives
==========================================

The reset pulse came from a MIM capacitor and an inverter and measured
1.5 to 2.8 ns over the corners. An NMOS gate capacitor, whose Cox moves
0.2% over the corners, sensed by a ratioed pair that trips near the NMOS
threshold, now holds it within 10% of its value at every corner.

27. Ladder taps above the stage outputs
=======================================

Level-shifter replicas copied from the stage follower at its own density
left the ladder taps 47 to 78 mV above the stage outputs, because a
replica sees no turn-on loss. Long devices of W/L 3 drop that loss as
well and track the stage outputs over the corners within 8 mV.

28. Ladder current taken from the level shifters
================================================

Equal 40 uA sinks under the two level shifters lost the 5.7 uA that the
ladder draws and 13 mV to their unequal drain voltages, so T5 - T3 was 110
to 116 mV against 125 mV. The REFP sink is now smaller and the REFN sink
larger by that current, which gives 124 to 127 mV.

29. Clock loads overestimated in the clock generator bench
==========================================================

The clock generator bench loaded each phase with up to 1.5 pF, eight
times the gates and wire counted from the netlists. With the counted
loads the non-overlap at ff_hot fell from 0.40 to 0.29 ns, which is still
above its 0.2 ns goal.

30. VBN kick with four-unit sinks
=================================

With the stage sinks grown to four units, S3 of six or eight sinks
switching at once kicked VBN by 102 mV at tt, over its 100 mV goal. A
0.5 pF MIM capacitor on VBN holds the kick to 60 mV, and VBN still
returns within 1 mV in 21 ns (bias bench, tt).

31. Threshold of the settling bench's first run lost at its reset
=================================================================

The settling bench measures the S/H's gain and offset in a first run and
aims the held input at a comparator threshold in a second. Vectors made
in the first run belong to its plot and are gone after reset, so the
check of the aim failed with an invalid expression. The thresholds now
pass to the second run as control variables.

32. Hold-switch charge on the floating S/H plates
=================================================

Each S/H hold switch dumped its channel charge on its bottom plate as it
opened, while the plates and the gate float until the next track phase.
The plates rose to 2.0 V in every period, and the gate to 2.3 V after an
overload (overrange bench). A dummy of half the switch's size on each
plate, driven by P2, now takes the charge back.

33. PMOS half in the S/H input switch
=====================================

A 2/0.35 pfet_01v8_lvt in parallel with the S/H input switch held the
gate 0.11 V lower after an overload, but it cost the third harmonic 5.9
dB at ss_cold with the 150 fF stage as load (-62.4 against -68.3 dBc). It
was removed. Doubling the S/H sink instead gave -56.9 dBc and a lowest
output of 0.21 V at ss_cold, and was not kept either.

34. Headroom read on slewing edges
==================================

The first headroom post judged every instant of each on-interval and
read the slew at the start of a phase as an overdrive of 0.026 V and a
sink margin of -0.12 V at tt. It now judges the second half of each
on-interval, where the node has settled.

35. Overrange recovery counted on the held sample
=================================================

The overrange post counted as wrong the sample that the S/H holds while
the next overload step arrives, and reported 7 samples of recovery at
ff_hot. That sample is now left out of the count.

36. Top-plate metal read as substrate load
==========================================

Magic reads met4 over the capm area as met4 over the substrate, which
put 1.25 fF on each 150 fF unit and 2.5 fF on each gate. Each plate is
now reached by two 0.8 um met4 straps, about 0.12 fF for both.

37. A wider lower metal does not shield in the extraction
==========================================================

A 0.8 um met3 band under a met4 run cut the run's load to the substrate
only from 0.78 to 0.73 fF per 10 um, so a stack-node run under the gate
only added to C2. The stack-node runs were cut to 0.3 um, and met2
shields tied to X took B2's load to VSS from 5.6 to 2.9 fF.

38. DAC step mismatch read as nonlinearity
==========================================

X coupled 0.3 fF more to BA than to BB, because its spine run passed the
other half's BB plate, and the linearity error of the drawn stage was
0.13% at ff_hot. The X crossing moved and a trim tab evens the two
couplings, which gives 0.023%.

39. Latch-up spacing after the spine narrowed
==============================================

Narrowing the spine left S1X 15.3 um from the nearest p-tap, over
Magic's latch-up rule. A p-tap now sits beside S1X.

40. Stage nets lost in the extracted netlist
============================================

The flash, headroom, overrange and startup benches probed nets inside a
stage half by their schematic path (xst.xhp.g), and failed with "no such
vector" once the stage was simulated as its flat extraction, which names
them xst.xhp_g. The benches now use the extracted names.

41. Drawing behind a schematic change
=====================================

S1 was widened to w=3 in the schematic while the drawing was redrawn
for the 150 fF units, and LVS then found each S1 at w=1 in the layout.
At w=3 the drawn side column broke the via3 and capm spacing beside the
array, so the schematic returned to w=1 (entry 25).

42. Gate landing off the plate with a wider S1
===============================================

The side column is stacked from the top down, and G's met4 landing sat
0.1 um above SG's drain. With S1X and S1G at w=3 everything below them
moved down 4 um, and the landing's strap crossed the lower capm edge of
the plate beside it, which KLayout and Magic flagged as via3 against capm
(the failure of entry 41). G now lands at S1G's drain, the top of its met1
run, which stays on the plate, and the script stops if the landing leaves
it. The drawing holds S1 at w=3 and passes DRC and LVS.

43. Input feedthrough of the wider S1
=====================================

At w=3 each S1 gained about 0.5 fF of overlap from its input to X and to
G. The next input, which moves while the stage amplifies, then read as
-0.078%, -0.071% and -0.070% of residue memory at tt, ss_cold and ff_hot
on the extracted stage. Each um of the X cancel stub adds 0.1 fF from the
other input, and the stub went from 0.7 to 4.7 um, which gives 0.004%,
0.005% and 0.016%.

44. Headroom replica behind the switch width
============================================

The headroom bench's S1 threshold replica stayed at w=1 when S1 went to
w=3, so the post stopped on its size check and two tests failed. The
replica now follows S1.

45. Plate charge on the S/H output at the start of hold
=======================================================

Stage 1 resets its plates to the S/H output at the start of hold, and the
charge that they bring from the DAC levels lifted that output by about
0.3 V for longer than the 4 ns pulse. The 60 uA sink took it away too
slowly, and the reset switches kept only 0.138 V of overdrive at ss_cold
(headroom bench). A 0.5/1 NMOS driven by stage 1's reset pulse now drains
40 to 80 uA from each S/H output during the pulse only. Four switched
mirror units gave much the same, but a plain switch loads no bias line.

46. Top plates that outlive the reset after an overload
=======================================================

At twice full scale a stage's gate ends its amplify phase near 2 V, and
S1 must bring it down to an input near 1 V within the reset pulse. With
0.25 V of overdrive at w=1 it could not, so each overloaded period left
charge on C2, the stack node drifted down and the gates climbed to 2.7 V
(overrange bench, tt). With S1 at w=3 the converter is correct again at
the second sample. A PMOS half on S1 stopped the climb (2.40 V on the
schematic at tt) but was not drawn, since the peak still misses 1.95 V
with it.

47. Output clamp that leaks at full scale
=========================================

Anti-parallel nfet_01v8 diodes (20/0.5) across the S/H and slice outputs
held the S/H output at 0.73 V differential at twice full scale, but the
gates still reached 2.38 V. Scaled from an I-V sweep of a 1/1 device, the
clamp would draw about 1.3 uA at ff_hot at 0.5 V differential, over 1 mV
at the S/H output at the full-scale peaks. It was not kept.

48. Ladder below the extracted stage's outputs
==============================================

The level-shifter followers of W/L 6/2 had been sized on the schematic
stage. With the extracted stage the ladder's middle tap sat 38, 51 and 51
mV below the mean flash input common mode at tt, ss_cold and ff_hot (flash
bench). Followers of W/L 8/2 centred it on the stage at S1 w=1, and once
S1 went to w=3 the stage gates lost another 70 mV at turn-on, which left
the ladder 83 mV high at tt. Followers of W/L 5/2 held the difference to
1.6, 2.6 and 9.7 mV (CI run on commit 3c5f78e), but see entry 51.

49. Outer flash thresholds moved by the common mode
===================================================

At the outer taps both pairs of a flash comparator compared about 375 mV,
where the two devices of a pair differ in transconductance, so the trip
point moved 1.24 mV for each mV between the input and tap common modes
(tt). The last stage's output common mode rose by up to 160 mV at full
scale at ss_cold with S1 at w=1, and 9, 8 and 10 outer decisions were
wrong at tt, ss_cold and ff_hot. Centring the ladder alone still left 6
wrong at ss_cold. The flash comparators now have a 15.7 kohm source
resistor on each pair device, which holds the shift to 0.06, 0.2 and 0.04
mV/mV, and the flash bench shows no wrong decision at any corner. Their
offset sigma rose from 7.8 to 10.4 mV, because each pair device's
threshold mismatch now reaches the offset in full.

50. Comparator bench behind the ladder
======================================

The comparator bench drove its inputs from stand-in followers at 60 uA
with 1.3 V gates. Once the ladder moved, those inputs sat 65 mV below the
taps, and one of 50 samples failed the decision check at the bisected
trip, which would have left the offset row unmeasured. The stand-in is now
the stage's own follower at 80 uA, with its gates at the stage's gate
common mode from the flash bench.

51. Start-up drift read from a decision near its threshold
===========================================================

The CI run on commit 3c5f78e read 20.5 mV of gate common-mode drift at
ff_hot on the start-up bench, which had read 0.001 mV. With the stage
comparators at 6/1 and the ladder lowered by level shifters of W/L 5/2,
stage 1's H comparator sat close to the bench's 0.1 V input, and its
decision and the plate charge that follows it differed between the
periods compared. Single runs at ff_hot gave 0 mV with the pairs back at
4/1, 0.001 mV with the shifters back at 6/2 and 25 mV without the S/H
drain. A 0.16 V input gave 0.7 mV at ff_hot but 15.5 mV at ss_cold, and
6/1 pairs with 6/2 shifters gave 19.3 mV at tt. The bench input stays at
0.1 V, and both the pairs (4/1) and the shifters (6/2) are back, which
gives 1.7, 4.4 and 5.4 mV at tt, ss_cold and ff_hot (single runs).
The cause given above was wrong. Entry 54 traces the drift to the
solver's tolerance, with stage 1's decisions the same in every period.

52. Switch overdrive read on a reset pulse's falling edge
=========================================================

The headroom bench gave 0.132 V of least switch overdrive at ss_cold, on
an S/H reset switch with its source at 0.739 V. The sample that set it
lay on the falling edge of P1R, with the gate at 1.556 V and 0.8 V one
grid step later, because the bench counted a gate within 10% of its rail
as fully on and the 0.25 ns grid now and then put a sample inside that
band on an edge. One step earlier the same switch had 0.27 V. The bench
now counts a gate within 3% of its rail as on, which gives 0.239, 0.375
and 0.511 V at ss_cold, tt and ff_hot (headroom bench, single runs on
commit e7b31ad). The reset switch of stage 1 that set 0.138 V before the
S/H drain came in was judged with the same 10% band.

53. Reset pulse that missed the crossings
=========================================

The reset pulse held 3.72 to 3.74 ns at the sign-off corners but measured
2.89, 3.40 and 4.87 ns at ss_cold_low_rc, ff_hot_1v7 and ff_hot_high_rc
(clockgen bench, crossings). Those widths spread by 1.68, wider than the
window of 3 to 5 ns, so no resistor value could fit them. A trip near the
NMOS threshold makes the pulse longer at ff and hot and shorter at ss and
cold. The minimum-width poly resistor does the same, 3.5% higher at ff
through its line width and 0.5e-3 per degree higher when hot. At the
sign-off corners the sheet corner paired with each process pointed the
other way and hid both. An inverter with an NMOS twice the PMOS width now
senses RD, so its trip follows the supply. The pulse measures 3.31 to
4.53 ns over the six corners and 3.79 ns at tt (clockgen bench, single
runs on commit 91e94b3), where the remaining spread is mostly the
resistor's sheet corner.

54. Start-up drift from the solver's tolerance
==============================================

The start-up bench read gate common-mode drifts of 4 to 20 mV that came
and went with changes far from the gate (entry 51). A run at ss_cold
that printed stage 1's decisions in each of 100 periods showed the same
decision in every period, while the gate common mode at the same instant
of each period jumped by up to 12 mV. With a 0.1 ns step the same run
settled within three periods and then moved by 0.07 mV, and with the
bench's 1 ns step and a reltol of 1e-4 by 0.03 mV. The default reltol
leaves charge errors on the floating gates, as on the residue bench. The
start-up bench now runs with a reltol of 1e-4, and reads 0 mV of drift at
tt, ss_cold and ff_hot with level shifters of W/L 5/2 (single runs on
commit e48ad91 with the changes of this entry), which therefore return.
With the ladder centred, the stage comparators' 4/1 pairs gave an offset
sigma of 10.0 mV over 50 samples, on the goal, so their 6/1 pairs return
too and give 8.68 mV (CI run on commit a6b51ef).

55. Sink headroom at ss with low capacitance
============================================

The residue bench on the extracted stage read 0.109% linearity at ss,
1.7 V, 0 C and low R and C, and 0.104% at ff, 1.7 V and 70 C, against
the 0.1% limit (make crossings on commit e7b31ad). The residue lost about
1 mV at both ends of the range. At the ss crossing the stage output sat
at 0.438 V in common mode and fell to 0.197 V, where the four 4/1 sink
units kept only 24 mV of margin (headroom bench). References 30 mV
higher gave 0.056% on the same bench, so the loss came from the sink.
The mirror unit is now 6/1 at the same 20 uA, in the bias reference, the
shifter sinks (9.75 and 14.25 um), the stage, the S/H and the drawing.
This gives 0.071% and 0.067% at the two crossings, and a sink margin of
0.049 V there and 0.099 V at ss_cold. Linearity is 0.034, 0.035 and
0.046% at tt, ss_cold and ff_hot, against 0.059% at tt and 0.069% at
ff_hot before. The VBN kick is 58.8 mV with 21.0 ns recovery at tt
(single runs on commit 3b8281d).

56. Comparator offset from the inputs' common mode
==================================================

The comparator bench read a mean offset of -18.1 mV at tt, with a kick of
22.5 mV at the inputs and 45.1 mV on tap T5. Its stand-in followers,
with their gates at 1.27 V, held the inputs at 0.470 V, while T3 and T5
sat at 0.508 V about their middle. The input pair thus ran with more
overdrive than the reference pair, and the trip point moved by about
0.5 mV for each mV between the two common modes. Single runs of the bench
of commit 0c8dff6 at tt, one suspect changed at a time, gave the offsets
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change to the bench
     - Offset, mV
   * - none
     - -18.12
   * - a copy of the D inverter on the other SR latch side
     - -18.12
   * - 100 pF on both inputs and both taps, so that nothing is kicked
     - -19.05
   * - gates at 1.309 V, so that the inputs sit at the taps' 0.508 V
     - -0.78
   * - the same with 100 pF on both inputs and both taps
     - -0.03
   * - 100 pF on both inputs and both taps, gates at 1.29 and 1.33 V
     - -9.66 and 11.73
   * - 100 pF on the taps only, and on the inputs only
     - -1.79 and -33.20

The unequal loads of the latch sides (Q, QB and the SR latch that drives
D) leave no offset that these runs can see, and kickback moves it by less
than 1 mV as long as both inputs and both taps are kicked. Kicked alone,
the inputs and the taps each lose 8 to 10 mV of differential at the
decision, which is why either 100 pF on its own moves the offset far. The
cause is the common-mode difference, which a run of that bench with VGP,
VGN and the deck's gate level at 1.309 V shows. The comparator is left as
it is, and the bench now drives it from a stage (entries 57 and 58).

57. Comparator bench on the default tolerance
=============================================

The comparator bench now drives the slice under test from a slice in its
amplify phase and holds the whole search in one transient. At the default
reltol it read an offset of -13.0 mV at tt, against -21.7 mV at a reltol
of 1e-4. At the default reltol the figure also moved with the largest
time step (-20.7, -19.4 and -20.0 mV at 0.2, 0.1 and 0.05 ns), while at
1e-4 it held within 0.1 mV between 1 and 2 ns. A reltol of 5e-4, and
one of 3e-4 with a 2 ns step, left the trip point moving by more than 0.2 mV from one search step to
the next, so the decision 0.2 mV above it fell the wrong way. The charge
that the default tolerance loses on the driving stage's floating gates
moves its output common mode, as on the start-up bench (entry 54). The
bench runs at a reltol of 1e-4 (single runs outside the project's files,
on the deck of commit 0e5d4e5 with the extracted stage). A sample then
takes 53 s of CPU, over the 30 s aimed at, and the 28 s at the default reltol
gave the wrong figure.

58. Stage outputs below the stage comparators' taps
===================================================

With the stage as driver, the comparator's mean offset at tt grew from
-18.1 to -21.7 mV. A scratch run of the driving slice over seven periods
at a reltol of 1e-4 (extracted stage, tt) put its gates at 1.262 V and
its outputs at 0.476 V once settled, while T3 and T5 sat at 0.508 V about
their middle, 32 mV higher. The first period after the operating point
read 1.251 V at the gates, so the bench discards two decisions before its
search. The flash bench's ladder sits 3.1 mV from the flash inputs at
tt (single run on commit 0c8dff6), but it reads the middle tap at the
flash's decisions, where eleven comparators have kicked the ladder and
its taps are 21 mV under the operating point. The stage comparators'
taps T3 and T5 carry the kick of the converter's nineteen comparators,
and the comparator bench's taps that of its four. The offset stays well
inside the redundancy of plus or minus a quarter of the reference, and
the ladder and the shifters are left as they are.

59. Monotonic weights still cost about 1 dB with the flash step at S/4
======================================================================

The error budget's behavioural pipeline was run with the flash step at
one quarter of the last stage's DAC step and at the earlier 1/3.36, over
300 draws of the measured comparator offsets (make budget on commit
12a1945, model, stage figures from the residue bench on the extracted
stage at tt on commit 0c8dff6). With least-squares weights the corrected
sum still fell 53.8 times over full scale on average (178 at worst) and
the rounded code 11.0 times, against 80.5 and 20.6 with the earlier step.
The S/4 step cancels a stage 6 transition only while the flash thresholds
are evenly spaced, so 10.9 of those falls a seed remain at stage 6. Most
come from stages 1 to 5. A transition there flips the next stage's
decision from +1 to -1, worth 2 w(k+1), while its own weight is G w(k+1),
and the flash count makes up the rest in whole steps or not, depending on
a flash offset (after a stage 5 transition the last residue sits 1.5 mV
above the middle threshold). Bounding every transition removes every
reversal but adds 0.59 mV2 on average and 1.11 mV2 at the 90th
percentile. With the budget's other terms that gives 46.38 dB mean and
45.60 dB at the 10th percentile at tt, and 85 of 300 draws under 46 dB,
where least-squares weights give 47.50 dB. No fix is in the design. The
S/4 step is still worth 0.7 dB with either kind of weights, and the
choice between a monotonic code and the 46 dB rows stays open with the
estimator.

60. Transitions missed by the calibration ramp
==============================================

The first constrained fit took its bounds from the changes between
neighbouring points of the calibration ramp. A transition narrower than
one ramp step never shows alone there, so its bound was missing. At tt
with the S/4 step, 22, 4, 1, 1 and 0 of 300 draws kept reversals with
ramps of 2^14, 2^16, 2^18, 2^20 and 2^22 points (make budget's code on
commit 12a1945, model). The budget now takes its bounds from the exact
transfer, in which every comparator crossing is solved from the
piecewise-linear residues, and prints how many draws the ramp's own
bounds would leave reversed.

61. Code stopped short of full scale
====================================

A 0 dBFS sine through the whole converter at tt gave codes from 3 to 253
only, several samples pinned at each end (CI run on commit 1eaaf58). A
residue stays in range while the stage's input lies within S/(G - 1),
which the fits put at 0.485, 0.480 and 0.483 V at tt, ss_cold and
ff_hot, while the S/H delivers 0.497 V at full scale. Past about 0.976 of
full scale every stage multiplied the excess by G, the flash saturated
and the last gates left their range. REFP and REFN now sit at 1.69 and
1.15 V about the same 1.42 V, a difference of 0.54 V for 0.50 V. The
range is 0.520, 0.518 and 0.522 V, 4.6, 4.3 and 5.0% past the S/H's
full-scale output (residue bench, single runs on commits 0c8dff6 and
e925fbe, extracted stage).

62. Ladder ends sized from the taps at rest
===========================================

The first end segments (l = 19.1) set the taps' span to 0.86 of the
shifted references, the ratio of the DAC step to REFP - REFN from the
residue and bias benches, which is 4.00 flash steps at rest. The flash
bench read 3.93 at tt. The tap differences swing by up to 8% with every
phase edge, from the comparators' kick and from VBN's kick on the
shifter sinks, and at the flash's decision the threshold spacing was
117.7 mV against 114.9 mV at rest (a deck with the taps written out,
outside the project, on the flash bench's netlist at tt). The ends are
now l = 22.7, sized at the decision, and read 4.015, 4.033 and 3.955 at
tt, ss_cold and ff_hot (flash bench, single runs on commit e925fbe).

63. Code 0 missed at full scale
===============================

The overload sweep at tt on commit 8f06b78 (whole converter, extracted
stage) gave code 1, not 0, for a held input of minus full scale, and 255
for plus full scale. Both ends were reached at 1.02 times full scale. The
recovery levels of plus and minus 0.25 V read codes 191 and 65, 126 codes
apart against 128, so the corrected code's gain is 1.6% low. A copy of the
sweep's deck with two amplitudes, which also wrote the decisions and the
S/H outputs, rebuilt every code from the decisions and the weights. It
held 0.2458 V at the S/H output for a 0.25 V input, where the adc bench's
block run holds 0.2487 V, so the S/H's gain is 0.983 in the whole
converter against the 0.994 that the weights take from the block run. The
held gate difference is already 0.2499 V against 0.2528 V, so the two part
as the S/H goes into hold. The block run drives the S/H and two slices
without the clock loads of slices 3 to 6 and the phase wire loads of the
converter. One ns after the clock's falling edge its P2 stood at 1.2 V,
where the converter's had not begun to rise. The same block deck with
the overrange bench's lumped loads of slices 3 to 6 and the converter's
wire loads gave a sample gain of 0.975. Without the logic and xtrtol, and
with the block run at a reltol of 3e-4, the gains moved by 0.15% at
most. These diagnostic runs were single runs at tt outside signoff, on the
decks that signoff wrote. No fix is made here, as the block run sets the
adc bench's weights and figures. The sample gain must come from the S/H as
the whole converter clocks it, and lumped loads do not stand in for that.

64. Decision runs on the wrong side of the trip point
=====================================================

The comparator bench's sample 22 of 50 at tt stopped with no decision
time, so the offset rows had no figure and the sign-off failed (CI run on
commit be34d6f). Its bisection bracketed the trip point within 0.12 mV
of search, yet both decision runs, 0.2 mV above and below the bracket's
middle, decided low. The bench holds its search in one transient, and the
trip point moves by up to 0.3 mV with the decisions before it. The
decision runs now start 0.2 mV past the end of the bracket that decided
the same way, and the same sample then gave 1.65 ns (its deck rerun
outside the project with that change).

65. Range print that voided the planted fault
=============================================

With the planted stack-switch fault the residue bench fits a gain of
0.055, and the range margin's check of the gain stopped the post script,
so the gain row had no figure and the fault was not seen to fail it (CI
run on commit be34d6f). The bench now prints the gain and leaves out the
range when the gain is at most 1, so the gain row fails on its figure and
the range rows fail as not measured.

66. Decision outputs above the supply
=====================================

The first full overload sweep read its highest net at full scale on a
decision output, 1.861 V at tt and 1.963 V at ff_hot, 61 to 63 mV above
VDD for any input (make overload on commit be34d6f). The comparators'
output inverters drove the converter's D and F lines with no load, so
their own gate-drain capacitance lifted the output as the input fell.
The benches load these lines with 10 fF to the logic, and ip/adc.spice
now carries the same wire estimate. The full-scale peak at ff_hot is then
1.932 V, and every net holds 1.95 V up to 1.08 of full scale at ff_hot
(make overload on commit 6b5c1db).

67. Stage 5 loaded by the flash through slice 6's SG
====================================================

In the converter, stage 5 drives slice 6, whose output carries the
flash's 400 fF input capacitors a side. While slice 6 samples, its SG
tied that output to its gate and S1G tied the gate to stage 5's output,
so stage 5 recharged the flash from slice 6's previous residue through
the 0.42/0.5 SG as it settled. What was left when slice 6 sampled
depended on that residue. The residue and settling benches drove one
slice whose output was open, and missed it. Rebuilt as the converter's
chain of slices 5 and 6 and the flash, they gave a settling time of
36.9, 40.0 and 34.6 ns, a residue deviation of 0.253, 0.384 and 0.183%
of full scale (0.112, 0.195 and 0.065% for slice 6) and a residue memory
of 0.90, 1.41 and 0.66% at tt, ss_cold and ff_hot (signoff sim on commit
8395ffe, extracted stage). The follower's source and sinks now sit on
their own node, which SG ties to the gate while the stage samples, and
the output switch SO (nfet_01v8_lvt, 6/0.15, driven by PA) joins that
node to the output only while the stage amplifies. Nothing on a stage's
output then reaches the previous stage.

68. Settling at the ends of the input range
===========================================

With a 4/0.15 SO added, a copy of the rebuilt settling bench read
20.2 ns at ss_cold for the levels of plus and minus 0.49 V, where the old
bench's two levels next to the thresholds had read 15.1 ns (scratch decks
outside the project, on a copy of the extracted stage with SO written
in). The next slice's reset pulse ties both plates of each capacitor to
its input, so the charge of the new residue flows only afterwards, when
S0 joins the two halves' bottom plates, and S0 (0.5/0.5, 10.1 kohm at
0.6 V and ss_cold) set the tail. S0 is now 1/0.25 (2/0.25 for the C2
pair), the same gate area at a quarter of the resistance, and with SO at
6/0.15 the same copy read 17.5 ns at ss_cold. At ss, 1.7 V and 70 C it
read 20.6 ns, where the copy with the 4/0.15 SO alone had read 24.1 ns.

69. Flash inputs started above the supply
=========================================

With SO in place the flash bench stopped at ss_cold with "a flash
measure failed" (CI run on commit 0eb3b4d). Its operating point failed
by gmin and by source stepping, and ngspice's transient fallback started
the flash's negative input at 7.2 V and two latch nodes of slice 5's
comparators at 11.4 V. With the output that far above the follower's
source, SO's gate at VDD leaves it almost off, so the flash inputs were
still 2.1 V apart at the first decision. No supply can put a net there.
The bench now starts the SR latches of slices 5 and 6 in a defined state,
as the residue and settling benches do. The fallback then starts the
flash inputs at 0.01 and 0.32 V, and the bench reads no wrong decision
and a ladder 15.8 mV from the flash inputs at ss_cold (signoff sim of
the flash bench, extracted stage), with the figures at tt and ff_hot
unchanged.

70. Stage gain in the converter under the budget's floor
========================================================

With SO and the wider S0 (entries 67 and 68) in place, the converter's
block run fitted slice 1's gain at 1.870, 1.890 and 1.849 at tt, ss_cold
and ff_hot (CI run on commit 82001f0, extracted stage), under the error
budget's 1.85 at ff_hot, where it had read 1.858 before. Copies of that
run at ff_hot with one switch changed at a time (scratch decks outside
the project, on the extracted stage) put 0.0035 of the loss on S02 and
0.0008 on SO. S02 joins the two halves' stack nodes, where its
capacitance lowers the gain. Halving its width at the same gate area
(1/0.5) gained 0.0032 in those copies, and the shortest channel at that
width (1/0.15) 0.0015 more. S02 is now 1.2/0.15 in place of 2/0.25, with
1.7 kohm at 0.6 V and ss_cold against 1.3 kohm. The converter's block run
then fits 1.855 at ff_hot, and the settling bench reads 18.0 ns at
ss_cold against 17.9 ns before (signoff sim on the extracted stage,
single runs).

71. Residue bench started by the transient fallback
===================================================

With S02 at 1.2/0.15 the residue bench's operating point at ss_cold
failed by gmin and by source stepping and came from ngspice's transient
fallback. On the planted stack switch fault that fallback failed too, so
the fault gave no gain figure at ss_cold and was not caught (CI run on
commit bcd091e). The failed solutions held the clock generator's phases
at tens of volts. The bench now starts the two phase latches in the state
that CLK's low level sets, as the clock generator bench does. The
operating point then converges by dynamic gmin stepping at ss_cold, for
the stage (gain 1.9007 against 1.9006 before) and for the planted fault
(gain 0.038), in their decks rerun outside the project with that change
on the extracted stage.

72. Decision runs on the wrong side of the trip point, again
============================================================

The comparator bench's sample 49 of 50 at tt stopped with no decision
time, so the offset rows had no figure (CI run on commit bcd091e). Its
decision run 0.2 mV under the end of the bracket that had decided low
decided high, so the trip point had moved by more than 0.2 mV with the
decisions before it. The decision runs now start 1 mV past the bracket's
ends, and all 50 samples give a decision time, of 1.41 to 1.57 ns
(signoff sim of the comparator bench at tt, extracted stage).

73. Stage outputs held off by the next slice's sinks
====================================================

At ss, 1.7 V and 70 C with high resistance and capacitance the settling
bench read 21.2 ns against 20 ns (signoff sim on commit 59ee197,
extracted stage), and the whole converter, clocked at 10 MHz over ten
levels between plus and minus 0.35 and 0.47 V, gave stage 1 20.5 ns and
stages 2 to 5 17.0 to 18.1 ns (scratch deck outside the project, same
corner). The stage's gate was within 0.1 mV of its final value 20 ns
after turn-on while its output was still 1.1 mV off, and the next
slice's gate 1.8 mV off, so current still flowed into the next slice
through S1. With S3 under the sinks, their sources floated while the
next slice sampled, and SG charged the sinks' channels and sources from
the previous stage's output through S1, with a tail that lengthened from
3 to 5 ns. Copies of the bench with one change each (scratch decks
outside the project, extracted stage, levels of plus and minus 0.49 V)
bore this out. Without SG in the next slice the stage settled 1.7 and
2.4 ns sooner at the two levels, while S1, S0 or SO at twice their width
gained 0.1 to 0.2, 0.4 to 0.5 and 0.8 to 0.9 ns, and a reset pulse of
about half the length gained 1.1 ns on one level and none on the other.
S3 now joins the follower's source to the sinks' drains, whose sources
sit on VSS, so the sinks hold their drains at VSS while the stage
samples and SG charges only junctions. Without S3's drop
in their gate drive, 6/1 units carried 78 uA in place of 66 uA and
lowered the outputs' common mode by 18 mV, so the units are now 5.3/1,
which holds it within 2 mV. The settling bench then reads 19.5 ns at
that crossing and 14.8, 17.0 and 13.6 ns at tt, ss_cold and ff_hot, and
the whole converter gives stage 1 18.7 ns and stages 2 to 5 16.6 to
17.4 ns (signoff sim of the settling bench and the same scratch deck,
extracted stage, single runs).

74. Comparators deciding after P let go of their inputs
=======================================================

In the whole converter, slice 2's comparators tripped inside their
thresholds by 43.7 mV on average at tt, so that the mean less and plus 3
sigma over 16 samples read -71.0 and 60.8 mV (trip bench, signoff sim
on commit 5461fc7, extracted stage). Each comparator fires on CK as S0
opens, and P fell 0.26 ns later, when S1 opens and the driving stage's
S3 and SO let go of the comparator's inputs. With a tail of 1.5 um the
pairs were still integrating then, so the channel charge of those
switches and the comparator's own kick landed on inputs that nothing
drove.

Three repairs of the clock alone were tried and taken back (single runs,
extracted stage). A P falling 0.52 to 1.06 ns after CK gave offsets of
-18 to -20 mV at tt, ss_cold and ff_hot, but S1 then stayed closed
through the kick, and the stage kept more of it. At ss, 1.7 V and 0 C
with low R and C the range margin fell from 2.6% to 1.0 to 1.3%, and at
ff, 1.7 V and 70 C the linearity rose from 0.035% to 0.10 to 0.17%. S1
and SG on P as before, with S3, SO, the DAC legs, S4 and the S/H's hold
on a late phase 1.05 ns after CK, gave -37 mV at tt, and the S/H's
full-scale output rose 0.6% at the first crossing, whose range margin
fell to 1.8%. The same with CK 0.5 ns after S1 opens gave -8.8 mV for
slice 2, but the slice that the S/H drives, fired without its top plates
on the inputs, took a 32 mV kick and decided 40 mV past its thresholds
(residue bench gain 1.919 at tt).

A tail of 3 um alone gave -24.8 mV at tt, as the pairs integrate before
P falls, but the stage kept more of the stronger kick and its gain fell
0.5%, to 1.843 in the converter's block run at ff_hot (adc bench). A
longer lead raises the gain and a stronger tail lowers it, so the two
are combined. The tail is 3/0.15 and the six delay inverters have 0.22
um channels, so P falls 0.38, 0.49 and 0.31 ns after CK at tt, ss_cold
and ff_hot (clock generator bench). Single runs then gave -11.7, -12.4
and -9.6 mV for comparator H and the mirror for L at tt, ss_cold and
ff_hot (trip bench), a block-run gain of 1.853 and 47.2 dB at ff_hot
(adc bench), linearity of 0.049% at tt and 0.085 and 0.088% at the two
low-capacitance crossings, with range margins of 2.58 and 3.99% there
(residue bench), and 17.0 ns of settling at ss_cold (settling bench),
all with the extracted stage, in copies of commit 5461fc7 with these two
changes.
