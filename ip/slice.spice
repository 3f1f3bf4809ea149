* ==========================================================================
*  slice.spice   residue stage with its two comparators
* ==========================================================================

.subckt slice VIP VIN VOP VON PS PSB PSE PSR PA PAB CK T3 T5 VBN REFP REFN DH DL VDD VSS

* comparator H trips at VIP - VIN = T5 - T3 = +Vref/4
XCH    VIP VIN T5 T3 CK H HB DH VDD VSS comparator
* comparator L trips at VIP - VIN = T3 - T5 = -Vref/4
XCL    VIP VIN T3 T5 CK L LB DL VDD VSS comparator

XST    VIP VIN VOP VON H HB L LB PS PSB PSE PSR PA PAB VBN REFP REFN VDD VSS stage

* ---- estimated wire loads
* comparator outputs run about 40 um to the stage's DAC drivers
CWH    H     VSS   3f
CWHB   HB    VSS   3f
CWL    L     VSS   3f
CWLB   LB    VSS   3f
.ends slice
