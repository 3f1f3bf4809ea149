* ==========================================================================
*  sha.spice   bottom-plate sample-and-hold with follower outputs
* ==========================================================================

* Each half tracks its input on the top plates of CA and CB in P1. The
* reset pulse P1R first zeroes both capacitors, then S0 joins the bottom
* plates of the two halves and opens on P1E's fall, the sampling instant.
* In P2 the bottoms of CA and CB go to REFP and REFN, so each gate holds
* (REFP + REFN)/2 plus half the sampled differential input, and the
* follower drives the first stage. SG ties the gate to the follower source
* while tracking, so no charge of the previous sample stays on its Cgs.

* ---- one half --------------------------------------------------------------

.subckt sha_half IN OUT BA BB P1 P1B P1R P2 P2B P2R VBN REFP REFN VDD VSS

* capacitors, 100 fF units
XCA    G     BA    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07   $ bottom plate to REFP in hold
XCB    G     BB    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07   $ bottom plate to REFN in hold

* input switch
* Its channel charge lands on the gate island when it opens and pulls the
* gate common mode down, so its area stays small. At 0.35 um, widths of
* 7, 10 and 14 um gave -67.4, -68.5 and -68.6 dBc third harmonic at
* ss_cold, and 14 um gave -68.3 against -69.1 dBc at ff_hot.
XS1    IN    P1    G     VSS   sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.35 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ passes 0.2 to 0.7 V, flat optimum of distortion
XSG    G     P1    OUT   VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, only 5 fF at OUT

* bottom-plate reset
XRA    IN    P1R   BA    VSS   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as in the stage, under 4.2 kohm x 100 fF at ss_cold
XRB    IN    P1R   BB    VSS   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* hold switches
XHA    BA    P2B   REFP  VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 kohm x 100 fF at 1.05 V, 0.5 ns
XHB    BB    P2B   REFN  VDD   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
* Each hold switch dumps its channel charge on the bottom plates as it
* opens, while the gate and plates float until P1. Without the dummies the
* plates rose to 2.0 V in every period and the gate to 2.3 V after an
* overload (overrange bench).
XDA    BA    P2    BA    VDD   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ dummy, half the hold switch
XDB    BB    P2    BB    VDD   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ dummy, half the hold switch

* follower in deep n-well, sink and S3, as in the stage
XF     VDD   G     OUT   OUT   sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 10 uA/um, output common mode 0.52 to 0.56 V
XK1    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58  $ mirror unit, 20 uA, gm/gds 160, as in the stage for headroom
XK2    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58  $ mirror unit
XK3    OUT   VBN   KS    VSS   sky130_fd_pr__nfet_01v8      w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58  $ mirror unit
XS3    KS    P2    VSS   VSS   sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 200 ohm, 12 mV at 60 uA

* reset drain
* Stage 1 resets its plates to this output at the start of hold, and their
* charge lifted the output by 0.3 V for longer than the pulse, which left
* its reset switches 0.14 V of overdrive at ss_cold. This switch adds 40
* to 80 uA for the pulse only, 15 ns before stage 1 samples, so it moves
* no held value.
XSD    OUT   P2R   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=1    ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 40 uA at 0.3 V, 80 uA at 0.8 V

* ---- estimated parasitics
CPBA   BA    VSS   2f
CPBB   BB    VSS   2f
CWG    G     VSS   1.5f
CWBA   BA    VSS   1f
CWBB   BB    VSS   1f
CWOUT  OUT   VSS   2f
* p-well to deep n-well junction, 7 um x 4 um. A capacitor stands for the
* well diode, whose kit model stalled the transient at ss_cold. The well
* is marked in the layout.
CDNW   OUT   VDD   5f
.ends sha_half

* ---- sample-and-hold -------------------------------------------------------

.subckt sha VINP VINN VOP VON P1 P1B P1E P1R P2 P2B P2R VBN REFP REFN VDD VSS

XHP    VINP  VOP   BAP   BBP   P1 P1B P1R P2 P2B P2R VBN REFP REFN VDD VSS sha_half
XHN    VINN  VON   BAN   BBN   P1 P1B P1R P2 P2B P2R VBN REFP REFN VDD VSS sha_half

* S0, one per capacitor pair
XS0A   BAP   S0G   BAN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ as in the stage, small gate edge on the sampled common mode
XS0B   BBP   S0G   BBN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* S0 closes only after the reset pulse, so that reset and S0 never short
* the two inputs together.
XSEI   P1EN  P1E   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSEIP  P1EN  P1E   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0NA  S0G   P1EN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast fall sets the sampling instant
XS0NB  S0G   P1R   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0PA  S0M   P1R   VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XS0PB  S0G   P1EN  S0M   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- estimated wire loads
CWS0G  S0G   VSS   1f
.ends sha
