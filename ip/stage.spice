* ==========================================================================
*  stage.spice   charge-pump residue stage, one 1.5-bit slice
* ==========================================================================

* ---- two-input NAND --------------------------------------------------------

.subckt stage_nand2 A B Y VDD VSS
XNA    Y     A     MID   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB    MID   B     VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA    Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB    Y     B     VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends stage_nand2

* ---- one half --------------------------------------------------------------
* IN is this half's input and INX the other half's. BA, BB and B2 are the
* bottom plates, joined to the other half's by S0 in the parent. RA and RB
* are the references that the DAC legs of C1a and C1b apply for a high
* decision (NA, NB low) and for the opposite one (NAX, NBX low).

.subckt stage_half IN OUT BA BB B2 NA NAX NB NBX PS PSR PA PAB VBN RA RAX RB RBX VDD VSS

* capacitors, 100 fF units
XC1A   X     BA    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1B   X     BB    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2A   G     B2    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2B   G     B2    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* sampling switches
XS1X   IN    PS    X     VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XS1G   IN    PS    G     VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSG    G     PS    OUT   VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* bottom-plate reset
XRA    IN    PSR   BA    VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRB    IN    PSR   BB    VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XR2    IN    PSR   B2    VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* stack switch
XS4    X     PAB   B2    VDD   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* DAC legs
XLA    BA    NA    RA    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLAX   BA    NAX   RAX   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLB    BB    NB    RB    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLBX   BB    NBX   RBX   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* follower in deep n-well, sink and S3
XF     VDD   G     OUT   OUT   sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
XK1    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XK2    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XK3    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XS3    KS    PA    VSS   VSS   sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XDNW   OUT   VDD   sky130_fd_pr__diode_pw2nd_05v5 area=29 pj=23

* ---- estimated parasitics
CPBA   BA    VSS   2f
CPBB   BB    VSS   2f
CPB2   B2    VSS   4f
CWX    X     VSS   1.5f
CWG    G     VSS   1f
CWBA   BA    VSS   1f
CWBB   BB    VSS   1f
CWB2   B2    VSS   1.5f
CWOUT  OUT   VSS   2f
.ends stage_half

* ---- stage -----------------------------------------------------------------

.subckt stage VIP VIN VOP VON H HB L LB PS PSB PSE PSR PA PAB VBN REFP REFN VDD VSS

XHP    VIP VOP BAP BBP B2P NH NHB NL NLB PS PSR PA PAB VBN REFN REFP REFN REFP VDD VSS stage_half
XHN    VIN VON BAN BBN B2N NH NHB NL NLB PS PSR PA PAB VBN REFP REFN REFP REFN VDD VSS stage_half

* S0, one per capacitor pair
XS0A   BAP   S0G   BAN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XS0B   BBP   S0G   BBN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XS02   B2P   S0G   B2N   VSS   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* S0 closes only after the reset pulse, so that reset and S0 never short
* the two inputs together while the previous stage settles.
XSEI   PSEN  PSE   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSEIP  PSEN  PSE   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0NA  S0G   PSEN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0NB  S0G   PSR   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0PA  S0M   PSR   VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XS0PB  S0G   PSEN  S0M   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* DAC leg drivers. A leg closes only while PA is high, so a fast decision
* cannot reach a bottom plate while S1 still holds the top plates.
XGH    H     PA    NH    VDD   VSS   stage_nand2
XGHB   HB    PA    NHB   VDD   VSS   stage_nand2
XGL    L     PA    NL    VDD   VSS   stage_nand2
XGLB   LB    PA    NLB   VDD   VSS   stage_nand2

* ---- estimated wire loads
CWS0G  S0G   VSS   1f
CWNH   NH    VSS   1f
CWNHB  NHB   VSS   1f
CWNL   NL    VSS   1f
CWNLB  NLB   VSS   1f
.ends stage
