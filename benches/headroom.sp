switch overdrive and sink margin over the swing of a full-scale sine
* ==========================================================================
*  headroom.sp   switch and sink voltages, replica thresholds
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/sha.spice
.include ../ip/slice.spice
.include ../ip/stage.spice
.include ../ip/comparator.spice
.include ../ip/flash.spice
.include ../ip/ladder.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
.options num_threads=1 klu

* ---- supplies, references and bias
VDD     vdd       0        {vdd}
VREFP   refp_src  0        {refp}
RREFP   refp_src  refp     5
VREFN   refn_src  0        {refn}
RREFN   refn_src  refn     5
IBIAS   vdd       ibias    {ibias}
XB      ibias refp refn vbn refp_ls refn_ls vdd 0 bias

* ---- clock
VCLK    sclk      0        pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK    sclk      clk      100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* clock loads of slices 3 to 6 and their comparators
CP1     p1        0        1.35p
CP2     p2        0        1.35p
CP1B    p1b       0        0.42p
CP2B    p2b       0        0.42p
CP1E    p1e       0        0.26p
CP2E    p2e       0        0.26p
CP1R    p1r       0        0.16p
CP2R    p2r       0        0.16p
CCK1    ck1       0        0.18p
CCK2    ck2       0        0.18p
* output switches SO of slices 3 to 6, about 11 fF each
CSO1    p1        0        44f
CSO2    p2        0        44f

* ---- input
* Full scale, 1.0 Vpp differential, at 5/16 of the clock, so 16 samples
* fall on 16 phases that include both peaks. The common mode sits at the
* top of its range, 0.50 V, where the S/H input switch, reset and S0 see
* their highest voltages. Nothing after the S/H depends on it.
VINP    sinp      0        sin(0.50  0.25 6.25meg 0 0 0)
VINN    sinn      0        sin(0.50 -0.25 6.25meg 0 0 0)
RINP    sinp      vinp     50
RINN    sinn      vinn     50

* ---- converter front end
XSH     vinp vinn s0p s0n p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha
XS1     s0p s0n s1p s1n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh1 dl1 vdd 0 slice
XS2     s1p s1n s2p s2n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn dh2 dl2 vdd 0 slice
XF      s2p s2n refp_ls refn_ls ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

CDH1    dh1       0        10f
CDL1    dl1       0        10f
CDH2    dh2       0        10f
CDL2    dl2       0        10f

* ---- replicas
* One device for every switch and sink size of the stage and of the S/H,
* outside the IP, so its model figures keep their names once the stage is
* extracted. In the sweep of RS each switch replica is fully on with its
* source at RS and 10 mV across it. In the sweep of KG the sink replicas'
* gate runs over the range of VBN with the drain at 0.5 V.
VRS     rs        0        0
VRDN    rdn       rs       10m
VRDP    rs        rdp      10m
VKG     kg        0        0.6
VKD     kd        0        0.5
XRS1    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58
XRSG    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XRRST   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58
XRR2    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
XRS0    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRS02   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
XRSO    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XRS3    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XRS4    rdp  0    rs  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRDAC   rdp  0    rs  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XRHIN   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.35 ad=2.9   as=2.9   pd=20.58 ps=20.58
XRHSG   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XRHRST  rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRHS0   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
XRHS3   rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XRHOLD  rdp  0    rs  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XRK     kd   kg   0   0    sky130_fd_pr__nfet_01v8      w=5.3  l=1    ad=1.537 as=1.537 pd=11.18 ps=11.18
XRHK    kd   kg   0   0    sky130_fd_pr__nfet_01v8      w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---- nets
.save v(vdd) v(vinp) v(vinn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
+ v(refp) v(refn) v(vbn) v(p1) v(p1b) v(p1r) v(p2) v(p2b) v(p2r)
+ v(xsh.xhp.g) v(xsh.xhn.g) v(xsh.xhp.ks) v(xsh.xhn.ks)
+ v(xsh.bap) v(xsh.bbp) v(xsh.ban) v(xsh.bbn) v(xsh.s0g)
+ v(xs1.xst.xhp_x) v(xs1.xst.xhp_g) v(xs1.xst.xhp_sink)
+ v(xs1.xst.xhn_x) v(xs1.xst.xhn_g) v(xs1.xst.xhn_sink)
+ v(xs1.xst.xhp_source) v(xs1.xst.xhn_source)
+ v(xs1.xst.bap) v(xs1.xst.bbp) v(xs1.xst.b2p) v(xs1.xst.ban) v(xs1.xst.bbn) v(xs1.xst.b2n)
+ v(xs1.xst.nh) v(xs1.xst.nhb) v(xs1.xst.nl) v(xs1.xst.nlb) v(xs1.xst.s0g)
+ v(xs2.xst.xhp_x) v(xs2.xst.xhp_g) v(xs2.xst.xhp_sink)
+ v(xs2.xst.xhn_x) v(xs2.xst.xhn_g) v(xs2.xst.xhn_sink)
+ v(xs2.xst.xhp_source) v(xs2.xst.xhn_source)
+ v(xs2.xst.bap) v(xs2.xst.bbp) v(xs2.xst.b2p) v(xs2.xst.ban) v(xs2.xst.bbn) v(xs2.xst.b2n)
+ v(xs2.xst.nh) v(xs2.xst.nhb) v(xs2.xst.nl) v(xs2.xst.nlb) v(xs2.xst.s0g)
+ v(rs) v(kg)
+ @m.xrs1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrsg.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrrst.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrr2.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrs0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrs02.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrs3.msky130_fd_pr__nfet_01v8[vth] @m.xrs4.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xrdac.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xrhin.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrhsg.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrhrst.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrhs0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrhs3.msky130_fd_pr__nfet_01v8[vth]
+ @m.xrhold.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xrso.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrk.msky130_fd_pr__nfet_01v8[vdsat] @m.xrhk.msky130_fd_pr__nfet_01v8[vdsat]

* ---- runs
* nets.txt holds every switch terminal over three settling periods and a
* 16-sample record, on a 0.25 ns grid. thresholds.txt holds each switch
* replica's threshold against its source voltage, and saturation.txt the
* sink replica's saturation voltage against its gate voltage.
.control
set wr_singlescale
set wr_vecnames
shell rm -f nets.txt thresholds.txt saturation.txt
tran 0.25n 950n 0 1n
let last = length(time) - 1
if time[last] < 949n
  echo "error: the transient stopped early"
  quit 1
end
linearize v(vdd) v(vinp) v(vinn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
+ v(refp) v(refn) v(vbn) v(p1) v(p1b) v(p1r) v(p2) v(p2b) v(p2r)
+ v(xsh.xhp.g) v(xsh.xhn.g) v(xsh.xhp.ks) v(xsh.xhn.ks)
+ v(xsh.bap) v(xsh.bbp) v(xsh.ban) v(xsh.bbn) v(xsh.s0g)
+ v(xs1.xst.xhp_x) v(xs1.xst.xhp_g) v(xs1.xst.xhp_sink)
+ v(xs1.xst.xhn_x) v(xs1.xst.xhn_g) v(xs1.xst.xhn_sink)
+ v(xs1.xst.xhp_source) v(xs1.xst.xhn_source)
+ v(xs1.xst.bap) v(xs1.xst.bbp) v(xs1.xst.b2p) v(xs1.xst.ban) v(xs1.xst.bbn) v(xs1.xst.b2n)
+ v(xs1.xst.nh) v(xs1.xst.nhb) v(xs1.xst.nl) v(xs1.xst.nlb) v(xs1.xst.s0g)
+ v(xs2.xst.xhp_x) v(xs2.xst.xhp_g) v(xs2.xst.xhp_sink)
+ v(xs2.xst.xhn_x) v(xs2.xst.xhn_g) v(xs2.xst.xhn_sink)
+ v(xs2.xst.xhp_source) v(xs2.xst.xhn_source)
+ v(xs2.xst.bap) v(xs2.xst.bbp) v(xs2.xst.b2p) v(xs2.xst.ban) v(xs2.xst.bbn) v(xs2.xst.b2n)
+ v(xs2.xst.nh) v(xs2.xst.nhb) v(xs2.xst.nl) v(xs2.xst.nlb) v(xs2.xst.s0g)
wrdata nets.txt all
dc vrs 0 1.9 0.05
wrdata thresholds.txt
+ @m.xrs1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrsg.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrrst.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrr2.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrs0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrs02.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrs3.msky130_fd_pr__nfet_01v8[vth] @m.xrs4.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xrdac.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xrhin.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrhsg.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrhrst.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xrhs0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xrhs3.msky130_fd_pr__nfet_01v8[vth]
+ @m.xrhold.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xrso.msky130_fd_pr__nfet_01v8_lvt[vth]
dc vkg 0.3 1.1 0.02
wrdata saturation.txt @m.xrk.msky130_fd_pr__nfet_01v8[vdsat] @m.xrhk.msky130_fd_pr__nfet_01v8[vdsat]
quit 0
.endc

.end
