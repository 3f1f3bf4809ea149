* ==========================================================================
*  flash.spice   3-bit back-end flash, ladder and seven comparators
* ==========================================================================

* Comparator k (output F(k-1)) compares VIP - VIN with T(k) - T(8-k), so the
* thresholds are -3/4, -1/2, -1/4, 0, 1/4, 1/2 and 3/4 of the ladder span.
* The outputs are the comparators' held decisions D, valid for a period.

.subckt flash VIP VIN TOP BOT CK T3 T5 F0 F1 F2 F3 F4 F5 F6 VDD VSS

XL     TOP  BOT  T1 T2 T3 T4 T5 T6 T7  VSS  ladder

* ---- comparators
XC1    VIP  VIN  T1  T7  CK  Q1  QB1  F0  VDD  VSS  comparator
XC2    VIP  VIN  T2  T6  CK  Q2  QB2  F1  VDD  VSS  comparator
XC3    VIP  VIN  T3  T5  CK  Q3  QB3  F2  VDD  VSS  comparator
XC4    VIP  VIN  T4  T4  CK  Q4  QB4  F3  VDD  VSS  comparator
XC5    VIP  VIN  T5  T3  CK  Q5  QB5  F4  VDD  VSS  comparator
XC6    VIP  VIN  T6  T2  CK  Q6  QB6  F5  VDD  VSS  comparator
XC7    VIP  VIN  T7  T1  CK  Q7  QB7  F6  VDD  VSS  comparator

* ---- input load
* 400 fF a side divides the comparators' kick at the inputs. Stage 6 was
* planned for a 460 fF next stage, so its settling keeps its budget.
XCIP   VIP  VSS  sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14
XCIN   VIN  VSS  sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14
CPIP   VIP  VSS  8f
CPIN   VIN  VSS  8f

* ---- estimated wire loads
* Input and tap lines run along the seven comparators, about 60 um each.
CWVIP  VIP  VSS  8f
CWVIN  VIN  VSS  8f
CWCK   CK   VSS  10f
CWT1   T1   VSS  4f
CWT2   T2   VSS  4f
CWT3   T3   VSS  4f
CWT4   T4   VSS  6f
CWT5   T5   VSS  4f
CWT6   T6   VSS  4f
CWT7   T7   VSS  4f
.ends flash
