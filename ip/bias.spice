* ==========================================================================
*  bias.spice   sink mirror reference and reference level shifters
* ==========================================================================

* ---- reference levels
* REFP and REFN are applied at 1.69 V and 1.15 V. Their mean of 1.42 V
* places the stage gates near 1.30 V after the follower's turn-on loss.
* Their difference of 0.54 V sets the DAC step S, about 0.85 of it once
* the gate and stack-node parasitics share the charge. Each stage keeps its
* residue in range while its input stays within S/(G - 1), and 0.50 V
* left that 3% short of the S/H's full-scale output of 0.497 V, so the
* code stopped at 3 and 253. At 0.54 V the range is 0.520 V at tt, 4.6%
* past full scale (residue bench).

.subckt bias IBIAS REFP REFN VBN REFP_LS REFN_LS VDD VSS

* ---- mirror reference ----------------------------------------------------
* IBIAS flows through RIN into the diode, so VBN does not depend on RIN.
* The only second state of the mirror is zero current with no IBIAS, which
* the input current itself leaves, so no start-up circuit is needed.

XRIN   IBIAS VBN  VSS  sky130_fd_pr__res_high_po w=0.35 l=1     $ 1.7 kohm, keeps pin wiring off VBN
XMU    VBN   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=1      $ mirror unit, 20 uA
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
CVBN   VBN   VSS  20f                                          $ estimate, pin and local wire
* S3 of six or eight sinks of four units switching at once kicked VBN by
* 102 mV. 0.5 pF holds the kick to 60 mV and VBN still returns within
* 1 mV in 21 ns. 1.8 pF cut the kick to 25 mV but left 4.5 mV 20 ns
* after the edge (bias bench, tt).
XCVBN  VBN   VSS  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8       $ 0.5 pF

* ---- level shifters ------------------------------------------------------
* Each shifter drops its reference by one stage follower Vgs plus the
* 130 to 160 mV that a stage gate loses at follower turn-on, so the ladder
* taps share the stage outputs' common mode. A long device at W/L = 2.5
* has that drop with the extracted stage at S1 w=3 and puts the middle tap
* within 10 mV of the mean flash input at every corner (flash bench).
* W/L = 3 left it 29 to 35 mV high, and W/L = 4 suited the stage at S1
* w=1, whose gates lost 70 mV less. Both sit in deep n-well with the
* p-well on the source. The p-well to deep n-well diode is left out of the
* schematic. The kit's pw2dn model adds a false current of about 2 uA to a
* follower source in ngspice (sidewall term in transient, area term at the
* operating point), so the well is marked in the layout.
*
* The ladder draws about 5.5 uA from REFP_LS into REFN_LS. The REFP sink
* is smaller and the REFN sink larger by that current plus 2 uA, so the
* followers carry about 38 and 42 uA and their Vgs differ by the 13 mV
* that the unequal drain voltages of followers and sinks would otherwise
* take from the span. Equal 40 uA sinks gave a span of 0.46 V.

XFP    VDD   REFP REFP_LS REFP_LS sky130_fd_pr__nfet_01v8 w=5 l=2     $ shift of Vgs plus turn-on loss
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP    REFP_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.75 l=1       $ 32.5 uA, 1.625 mirror units
+ ad=2.8275 as=2.8275 pd=20.08 ps=20.08
XFN    VDD   REFN REFN_LS REFN_LS sky130_fd_pr__nfet_01v8 w=5 l=2     $ as XFP
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN    REFN_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14.25 l=1      $ 47.5 uA, 2.375 mirror units
+ ad=4.1325 as=4.1325 pd=29.08 ps=29.08
.ends bias
