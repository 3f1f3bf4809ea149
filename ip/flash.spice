* ==========================================================================
*  flash.spice   3-bit back-end flash, ladder and seven comparators
* ==========================================================================

* Comparator k (output F(k-1)) compares VIP - VIN with T(k) - T(8-k), so the
* thresholds are -3/4, -1/2, -1/4, 0, 1/4, 1/2 and 3/4 of the taps' span S.
* The outputs are the comparators' held decisions D, valid for a period.
* The comparators are the degenerated variant below, whose thresholds hold
* at the outer taps.

.subckt flash VIP VIN TOP BOT CK T3 T5 F0 F1 F2 F3 F4 F5 F6 VDD VSS

XL     TOP  BOT  T1 T2 T3 T4 T5 T6 T7  VSS  ladder

* ---- comparators
XC1    VIP  VIN  T1  T7  CK  Q1  QB1  F0  VDD  VSS  flash_comparator
XC2    VIP  VIN  T2  T6  CK  Q2  QB2  F1  VDD  VSS  flash_comparator
XC3    VIP  VIN  T3  T5  CK  Q3  QB3  F2  VDD  VSS  flash_comparator
XC4    VIP  VIN  T4  T4  CK  Q4  QB4  F3  VDD  VSS  flash_comparator
XC5    VIP  VIN  T5  T3  CK  Q5  QB5  F4  VDD  VSS  flash_comparator
XC6    VIP  VIN  T6  T2  CK  Q6  QB6  F5  VDD  VSS  flash_comparator
XC7    VIP  VIN  T7  T1  CK  Q7  QB7  F6  VDD  VSS  flash_comparator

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

* ---- flash comparator ----------------------------------------------------
* The stage's StrongARM with a source resistor on each pair device. At the
* outer taps both pairs compare about 375 mV, where the undegenerated pairs
* move the trip point 1.24 mV for each mV that the input common mode sits
* above the taps (tt). With the resistors it moves 0.06 mV/mV at tt,
* 0.2 mV/mV at ss_cold and 0.04 mV/mV at ff_hot, measured 70 mV apart.
* Latch, reset and output stages are the stage comparator's.

.subckt flash_comparator INP INN RP RN CK Q QB D VDD VSS

* ---- tail
* The resistors already hold the current, so the tail is a plain switch.
* The kick stays under the stage comparator's (9.6 against 13.2 mV on a
* lone 400 fF input, tt).
XMT    TAIL  CK    VDD   VDD  sky130_fd_pr__pfet_01v8      w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ---- input and reference pairs
* The stage comparator's devices, so the load on stage 6 is unchanged. Each
* device's Vth mismatch reaches the offset in full. A threshold search over
* seeds 1 to 16 at tt gave 10.4 mV sigma (112 comparators), where the
* stage comparator gave 7.8 mV (seeds 1 to 8).
XMIP   XB    INP   SIP   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMIN   XA    INN   SIN   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMRP   XA    RP    SRP   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMRN   XB    RN    SRN   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- source resistors
* A wider resistor matches better, but its plate capacitance shorts it
* while the tail rises, and the sensitivity returns (w=2 nearly doubled it).
XRIP   SIP   TAIL  VDD  sky130_fd_pr__res_high_po  w=1  l=47     $ 15.7 kohm, 24 kohm gained little at ss_cold
XRIN   SIN   TAIL  VDD  sky130_fd_pr__res_high_po  w=1  l=47
XRRP   SRP   TAIL  VDD  sky130_fd_pr__res_high_po  w=1  l=47
XRRN   SRN   TAIL  VDD  sky130_fd_pr__res_high_po  w=1  l=47

* ---- latch
XMPA   OA    OB    XA    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMPB   OB    OA    XB    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNA   OA    OB    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNB   OB    OA    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- reset
XMRXA  XA    CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMRXB  XB    CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMROA  OA    CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMROB  OB    CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- output buffers
XMA1N  OAN   OA    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMA1P  OAN   OA    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB1N  OBN   OB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMB1P  OBN   OB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMA2N  Q     OAN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMA2P  Q     OAN   VDD   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2N  QB    OBN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB2P  QB    OBN   VDD   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- SR latch
XMLA1  LA    OAN   NLA   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLA2  NLA   LB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLA3  LA    OAN   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLA4  LA    LB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLB1  LB    OBN   NLB   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLB2  NLB   LA    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLB3  LB    OBN   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMLB4  LB    LA    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMDN   D     LB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDP   D     LB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- wire loads
CWT    TAIL  VSS   1f
CWXA   XA    VSS   1f
CWXB   XB    VSS   1f
CWOA   OA    VSS   1f
CWOB   OB    VSS   1f
CWQ    Q     VSS   1f
CWQB   QB    VSS   1f
.ends flash_comparator
