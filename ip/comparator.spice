* ==========================================================================
*  comparator.spice   PMOS-input StrongARM with reference pair
* ==========================================================================

.subckt comparator INP INN RP RN CK Q QB D VDD VSS

* ---- tail
* The pairs must have integrated before P falls, 0.38 ns after CK at tt,
* as S1 and the driving stage then let go of the inputs. A stronger tail
* integrates sooner but kicks the shared inputs and taps harder, and the
* stage keeps part of that kick, which lowers its gain.
XMT    TAIL  CK    VDD   VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ decides in 1.2 to 1.3 ns at tt (comparator bench)

* ---- input and reference pairs
* The pairs carry about 70% of the offset variance (a 10 mV gate shift
* moves the trip point 8.3 mV on the input pair, 7.1 mV on the reference
* pair and 6.9 mV on the latch PMOS). At 4/0.5 um the comparator gave
* 36.1 mV 3 sigma over 50 samples, and 4/1 gave a sigma of 7.5 mV. Once
* the wider S1 lowered the stage outputs and the ladder by 70 mV, the
* pairs ran at more overdrive and 4/1 gave 10.0 mV. At 6/1 it gives
* 8.68 mV (comparator bench, 50 samples at tt, CI run on commit a6b51ef).
XMIP   XB    INP   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58   $ sigma Vth 3.8 mV, 4.7 mV at w=4
XMIN   XA    INN   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
XMRP   XA    RP    TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
XMRN   XB    RN    TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---- latch
* 2 um2 (p) and 1 um2 (n) keep the latch's share of the offset under the
* pairs' share after the integration gain.
XMPA   OA    OB    XA    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMPB   OB    OA    XB    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNA   OA    OB    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNB   OB    OA    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- reset
* X and O nodes reset on CK itself. A delayed reset of X left the pairs
* integrating into two minimum switches, whose mismatch set the offset.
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
.ends comparator
