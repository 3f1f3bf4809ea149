* ==========================================================================
*  stage.spice   charge-pump residue stage, one 1.5-bit slice
* ==========================================================================

* ---- two-input NAND --------------------------------------------------------

.subckt stage_nand2 A B Y VDD VSS
XNA    Y     A     MID   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.2 ns into a 3 fF leg gate
XNB    MID   B     VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA    Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB    Y     B     VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends stage_nand2

* ---- one half --------------------------------------------------------------
* IN is this half's input. BA, BB and B2 are the bottom plates, joined to
* the other half's by S0 in the parent. RA and RB are the references that
* the DAC legs of C1a and C1b apply for a high decision (NA, NB low), RAX
* and RBX those for the opposite one (NAX, NBX low). Plate, wire and well
* parasitics come from the extracted layout, which every bench simulates.
* SOURCE is the follower's source, which SO joins to OUT while the stage
* amplifies. SINK is the sinks' drain, which S3 joins to SOURCE then.

.subckt stage_half IN OUT BA BB B2 NA NAX NB NBX PS PSR PA PAB VBN RA RAX RB RBX VDD VSS

* capacitors, 150 fF units
* 100 fF units gave a gain of 1.81 at ff_hot once drawn, because the gate
* and stack-node wiring does not shrink with the units.
XC1A   X     BA    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ bottom plate driven by the DAC
XC1B   X     BB    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XC2A   G     B2    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ bottom plate on the stack node
XC2B   G     B2    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* sampling switches
* S1 also carries the reset of each top plate. At ss_cold it passes 0.8 V
* with 0.25 V of overdrive, and at w=1 part of C2's charge outlived the
* reset pulse, so the gate common mode rose at full scale.
XS1X   IN    PS    X     VSS   sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ empties the top plates in the 4 ns reset at ss_cold
XS1G   IN    PS    G     VSS   sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ same as S1X
XSG    G     PS    SOURCE VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, only 5 fF at the source

* bottom-plate reset
* The first draft's w=1 left part of the previous DAC level on the bottom
* plates after a 2 ns pulse, which moved the gate common mode by 50 mV.
XRA    IN    PSR   BA    VSS   sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 2.8 kohm x 150 fF at 0.8 V and ss_cold, 3.5 tau in 1.5 ns
XRB    IN    PSR   BB    VSS   sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58
XR2    IN    PSR   B2    VSS   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twice the capacitance

* stack switch
XS4    X     PAB   B2    VDD   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum load on B2, 11 kohm in series with 300 fF

* DAC legs
XLA    BA    NA    RA    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 kohm x 150 fF, 0.75 ns
XLAX   BA    NAX   RAX   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLB    BB    NB    RB    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLBX   BB    NBX   RBX   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* follower in deep n-well, sinks and S3
* The references sit 0.12 V above the first cut's, by the Vgs of this
* nfet_01v8 over the lvt device, so the gate common mode lands near 1.30 V
* after the charge that the stack node and the channel take at turn-on.
* The sink units were w=4 at first. At ss, 1.7 V, 0 C and low capacitance
* the output fell to 0.197 V with 24 mV of sink margin, and the residue
* lost about 1 mV at both ends of the range (linearity 0.109%). Wider units
* need less saturation voltage. At 5.3/1 with no drop in their sources they
* carry the current for which the ladder's level shifters were set.
* S3 sits above the sinks, so they hold their drains at VSS while the stage
* samples, and SG charges no channel from the previous stage's output.
XF     VDD   G     SOURCE SOURCE sky130_fd_pr__nfet_01v8    w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 10 uA/um, gm 720 uS into 600 fF, gain 0.983
XS3    SOURCE PA   SINK  VSS   sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 160 ohm, 11 mV at 68 uA
XK1    SINK  VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=5.3  l=1    ad=1.537 as=1.537 pd=11.18 ps=11.18  $ mirror unit, 17 uA
XK2    SINK  VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=5.3  l=1    ad=1.537 as=1.537 pd=11.18 ps=11.18  $ mirror unit
XK3    SINK  VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=5.3  l=1    ad=1.537 as=1.537 pd=11.18 ps=11.18  $ mirror unit
XK4    SINK  VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=5.3  l=1    ad=1.537 as=1.537 pd=11.18 ps=11.18  $ mirror unit

* output switch
* While the stage samples, SG ties the gate to the source, and with it
* whatever hangs on OUT. SO keeps the next slice's comparators, and the
* flash's input capacitors behind slice 6, off the previous stage's output
* in that phase. S3 and the sinks sit on the source, so SO carries no DC
* current.
XSO    SOURCE PA   OUT   VSS   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 270 ohm at 0.6 V and ss_cold, 1.1 kohm at the range's top
.ends stage_half

* ---- stage -----------------------------------------------------------------

.subckt stage VIP VIN VOP VON H HB L LB PS PSB PSE PSR PA PAB VBN REFP REFN VDD VSS

XHP    VIP VOP BAP BBP B2P NH NHB NL NLB PS PSR PA PAB VBN REFN REFP REFN REFP VDD VSS stage_half
XHN    VIN VON BAN BBN B2N NH NHB NL NLB PS PSR PA PAB VBN REFP REFN REFP REFN VDD VSS stage_half

* S0, one per capacitor pair
* The charge of the sampled residue flows through S0 only after the reset
* pulse, so its resistance sets the tail of the previous stage's settling.
* S0A and S0B keep the gate area of w=0.5 at l=0.5, half the first
* draft's, whose gate edge shifted the sampled common mode by 18 mV, twice
* that at the follower gate. S02 sits on the stack node, where its
* capacitance costs gain, so it is narrower and takes the shortest channel.
XS0A   BAP   S0G   BAN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 2.8 kohm at 0.6 V and ss_cold, against 10.1 kohm at w=0.5 l=0.5
XS0B   BBP   S0G   BBN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS02   B2P   S0G   B2N   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98   $ 1.7 kohm at 0.6 V and ss_cold, 0.18 um2 of gate

* S0 closes only after the reset pulse, so that reset and S0 never short
* the two inputs together while the previous stage settles.
XSEI   PSEN  PSE   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSEIP  PSEN  PSE   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0NA  S0G   PSEN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast fall sets the sampling instant
XS0NB  S0G   PSR   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0PA  S0M   PSR   VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XS0PB  S0G   PSEN  S0M   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* DAC leg drivers. A leg closes only while PA is high, so a fast decision
* cannot reach a bottom plate while S1 still holds the top plates.
XGH    H     PA    NH    VDD   VSS   stage_nand2
XGHB   HB    PA    NHB   VDD   VSS   stage_nand2
XGL    L     PA    NL    VDD   VSS   stage_nand2
XGLB   LB    PA    NLB   VDD   VSS   stage_nand2
.ends stage
