* ==========================================================================
*  bias.spice   sink mirror reference and reference level shifters
* ==========================================================================

.subckt bias IBIAS REFP REFN VBN REFP_LS REFN_LS VDD VSS

* ---- mirror reference ----------------------------------------------------
* IBIAS flows through RIN into the diode, so VBN does not depend on RIN.
* The only second state of the mirror is zero current with no IBIAS, which
* the input current itself leaves, so no start-up circuit is needed.

XRIN   IBIAS VBN  VSS  sky130_fd_pr__res_high_po w=0.35 l=1     $ 1.7 kohm, keeps pin wiring off VBN
XMU    VBN   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1      $ mirror unit, 20 uA
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
CVBN   VBN   VSS  20f                                          $ estimate, pin and local wire

* ---- REFP level shifter --------------------------------------------------
* Replica of the stage follower at its current density (10 uA/um), in deep
* n-well with the p-well on the source. The p-well to deep n-well diode is
* left out of the schematic. The kit's pw2dn model adds a false current of
* about 2 uA to a follower source in ngspice (sidewall term in transient,
* area term at the operating point), so the well is marked in the layout.

XFP    VDD   REFP REFP_LS REFP_LS sky130_fd_pr__nfet_01v8 w=4 l=0.5   $ 40 uA, stage density
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1   REFP_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1          $ sink unit
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2   REFP_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1          $ sink unit
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- REFN level shifter --------------------------------------------------

XFN    VDD   REFN REFN_LS REFN_LS sky130_fd_pr__nfet_01v8 w=4 l=0.5   $ 40 uA, stage density
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1   REFN_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1          $ sink unit
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2   REFN_LS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1          $ sink unit
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
