* ==========================================================================
*  clockgen.spice   two-phase non-overlap clock generator and buffers
* ==========================================================================

.subckt clockgen CLK P1 P1B P1E P1R P2 P2B P2E P2R CK1 CK2 VDD VSS

* ---- gates ---------------------------------------------------------------
* Finger widths wn and wp, n fingers each, at minimum length unless l
* is given

.subckt clockgen_inv A Y VDD VSS wn=1 wp=2 n=1 l=0.15
XN  Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} m={n}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP  Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} m={n}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

.subckt clockgen_nor2 A B Y VDD VSS wn=1 wp=4
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B M   VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor2

* ---- one phase -----------------------------------------------------------
* GO low starts the phase. HOLD is the other side's buffered phase, so this
* phase rises only once the other has fallen at its loaded output.

.subckt clockgen_phase GO HOLD P PB PE PR CK VDD VSS
XGATE  GO   HOLD N    VDD VSS clockgen_nor2 wn=1    wp=4     $ latch gate, drives four inputs

* early fall
* CK and PE fall with N and P after the delay, when S1 and the driving
* stage let go of the comparators' inputs. The comparators must have
* integrated by then. S1 closed for longer keeps more of their kick on
* the stage's top plates, which raises its gain and lowers its linearity
* at low capacitance.
XDEL1  N    D1        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22  $ 0.38 ns at tt, 0.26 ns at l=0.15
XDEL2  D1   D2        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22
XDEL3  D2   D3        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22
XDEL4  D3   D4        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22
XDEL5  D4   D5        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22
XDEL6  D5   ND        VDD VSS clockgen_inv  wn=0.42 wp=0.84 l=0.22
XLATE  N    ND   LB   VDD VSS clockgen_nor2 wn=1    wp=4     $ falls with N, rises after ND
XEARLY N    VSS  EB   VDD VSS clockgen_nor2 wn=1    wp=4     $ same gate as XLATE, so PE rises with P

* Each load below is the count of the converter's gates and wire in the
* clock generator bench. The buffers were sized for estimates up to eight
* times larger, so their edges are fast.

* phase, 0.19 pF (S1, SG, S3 and DAC leg NAND inputs of half the slices and S/H, wire)
XP1    LB   P1        VDD VSS clockgen_inv  wn=2    wp=4.5           $ fanout 4
XP2    P1   P2        VDD VSS clockgen_inv  wn=4    wp=9     n=2     $ fanout 4
XP3    P2   P         VDD VSS clockgen_inv  wn=4    wp=10    n=8     $ 65 ps rise, 55 ps fall at tt

* complement, 0.08 pF (stack and hold switch gates, wire)
XB1    LB   B1        VDD VSS clockgen_inv  wn=2    wp=4.5           $ two stages, edges within 50 ps of P
XB2    B1   PB        VDD VSS clockgen_inv  wn=4    wp=9     n=3

* early phase, 0.07 pF (S0 control inverters, wire)
XE1    EB   E1        VDD VSS clockgen_inv  wn=1    wp=2.2
XE2    E1   E2        VDD VSS clockgen_inv  wn=3    wp=7
XE3    E2   PE        VDD VSS clockgen_inv  wn=4    wp=9     n=2     $ 60 ps fall sets the sampling edge

* comparator clock, 0.12 pF (13 comparators at 4 fF, wire)
XC1    EB   C1        VDD VSS clockgen_inv  wn=1    wp=2.2
XC2    C1   C2        VDD VSS clockgen_inv  wn=3    wp=7
XC3    C2   CK        VDD VSS clockgen_inv  wn=4    wp=9     n=3     $ 60 ps fall at tt

* reset pulse
* NB discharges RD through a poly resistor into a MOS gate capacitor, whose
* Cox moves 0.2% over the corners where a MIM capacitor moves 15%. An
* inverter senses RD, so the trip point follows the supply. A trip near the
* NMOS threshold read 2.9 to 4.9 ns at the crossings. The threshold and the
* minimum-width resistor both lengthen the pulse at ff and shorten it at
* ss, and only the sheet corner paired with each at sign-off offset them.
* The pulse now holds 3.3 to 4.5 ns over the sign-off corners and the
* crossings, and at ss_cold its 4.3 ns empties the 300 fF of C2 through S1
* and R2.
XR1    N    NB        VDD VSS clockgen_inv  wn=1    wp=2
XRES   NB   RD   VSS  sky130_fd_pr__res_high_po w=0.35 l=36      $ 38 kohm, 4 ns pulse
XCAP   VSS  RD   VSS  VSS sky130_fd_pr__nfet_01v8 w=5 l=2.6        $ 100 fF of gate
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
CRD    RD   VSS       3f                                          $ estimate, wire
XSN    RDB  RD   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15        $ twice the PMOS, evens ss against ff
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP    RDB  RD   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15        $ at equal widths ss ran 7% longer
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3    NB   RDB  R0   VDD VSS clockgen_nor2 wn=1    wp=4     $ high from N rising until RD falls
XR4    R0   R1        VDD VSS clockgen_inv  wn=2    wp=4.5
XR5    R1   PR        VDD VSS clockgen_inv  wn=4    wp=9     n=2     $ 0.21 pF of reset gates and wire
.ends clockgen_phase

* ---- clock input and the two phases --------------------------------------

XIN1   CLK  CLKB      VDD VSS clockgen_inv  wn=1    wp=2     $ light load on the 100 ohm clock source
XIN2   CLKB CLKT      VDD VSS clockgen_inv  wn=1    wp=2
XPH1   CLKB P2   P1 P1B P1E P1R CK1 VDD VSS clockgen_phase
XPH2   CLKT P1   P2 P2B P2E P2R CK2 VDD VSS clockgen_phase
.ends clockgen
