overrange recovery of the S/H and two slices after twice full scale
* ==========================================================================
*  overrange.sp   peak node voltage and recovery after overload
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
* The default reltol leaves charge errors of about 2 mV on the floating
* capacitor nodes, which the residue tolerance would read as a slow
* recovery.
.options num_threads=1 reltol=1e-4 klu

* ---- supplies, references and bias
VDD     vdd       0        {vdd}
VREFP   refp_src  0        {refp}
RREFP   refp_src  refp     5
VREFN   refn_src  0        {refn}
RREFN   refn_src  refn     5
IBIAS   vdd       ibias    {ibias}
XB      ibias refp refn vbn refp_ls refn_ls vdd 0 bias

* ---- clock
* CLK is high in the first half of each 50 ns period, so the S/H tracks
* there and samples near 25 ns + k 50 ns.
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

* ---- input
* 0.45 V common mode through 50 ohm a side. Levels change in the middle of
* P2, half a period before the track phase that takes them. Samples 0 to 5
* hold +0.35 V, 6 to 9 twice full scale (+1.0 V), 10 to 15 +0.35 V, 16 to
* 19 -1.0 V and 20 to 25 +0.35 V again. At +0.35 V both slices decide +1
* with 85 mV or more to spare at every threshold.
VINP    sinp      0        pwl(0 0.625 287.5n 0.625 287.6n 0.95 487.5n 0.95
+                              487.6n 0.625 787.5n 0.625 787.6n -0.05
+                              987.5n -0.05 987.6n 0.625)
VINN    sinn      0        pwl(0 0.275 287.5n 0.275 287.6n -0.05 487.5n -0.05
+                              487.6n 0.275 787.5n 0.275 787.6n 0.95
+                              987.5n 0.95 987.6n 0.275)
RINP    sinp      vinp     50
RINN    sinn      vinn     50

* ---- converter front end
* As in the converter, the S/H drives slice 1, slice 1 drives slice 2 and
* slice 2 drives the flash.
XSH     vinp vinn s0p s0n p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha
XS1     s0p s0n s1p s1n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh1 dl1 vdd 0 slice
XS2     s1p s1n s2p s2n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn dh2 dl2 vdd 0 slice
XF      s2p s2n refp_ls refn_ls ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* decision wires to the logic (estimate)
CDH1    dh1       0        10f
CDL1    dl1       0        10f
CDH2    dh2       0        10f
CDL2    dl2       0        10f

* ---- nodes
* Every net of the S/H and the two slices, ports included, by its
* schematic name.
.save v(sinp) v(sinn) v(vinp) v(vinn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
+ v(dh1) v(dl1) v(dh2) v(dl2) v(refp) v(refn) v(vbn) v(t3) v(t5)
+ v(p1) v(p1b) v(p1e) v(p1r) v(p2) v(p2b) v(p2e) v(p2r) v(ck1) v(ck2)
+ v(xsh.bap) v(xsh.bbp) v(xsh.ban) v(xsh.bbn) v(xsh.s0g) v(xsh.s0m) v(xsh.p1en)
+ v(xsh.xhp.g) v(xsh.xhp.ks) v(xsh.xhn.g) v(xsh.xhn.ks)
+ v(xs1.h) v(xs1.hb) v(xs1.l) v(xs1.lb)
+ v(xs1.xst.bap) v(xs1.xst.bbp) v(xs1.xst.b2p) v(xs1.xst.ban) v(xs1.xst.bbn) v(xs1.xst.b2n)
+ v(xs1.xst.nh) v(xs1.xst.nhb) v(xs1.xst.nl) v(xs1.xst.nlb)
+ v(xs1.xst.s0g) v(xs1.xst.s0m) v(xs1.xst.psen)
+ v(xs1.xst.xgh_mid) v(xs1.xst.xghb_mid) v(xs1.xst.xgl_mid) v(xs1.xst.xglb_mid)
+ v(xs1.xst.xhp_x) v(xs1.xst.xhp_g) v(xs1.xst.xhp_sink)
+ v(xs1.xst.xhn_x) v(xs1.xst.xhn_g) v(xs1.xst.xhn_sink)
+ v(xs1.xst.xhp_source) v(xs1.xst.xhn_source)
+ v(xs1.xch.tail) v(xs1.xch.xa) v(xs1.xch.xb) v(xs1.xch.oa) v(xs1.xch.ob)
+ v(xs1.xch.oan) v(xs1.xch.obn) v(xs1.xch.la) v(xs1.xch.lb) v(xs1.xch.nla) v(xs1.xch.nlb)
+ v(xs1.xcl.tail) v(xs1.xcl.xa) v(xs1.xcl.xb) v(xs1.xcl.oa) v(xs1.xcl.ob)
+ v(xs1.xcl.oan) v(xs1.xcl.obn) v(xs1.xcl.la) v(xs1.xcl.lb) v(xs1.xcl.nla) v(xs1.xcl.nlb)
+ v(xs2.h) v(xs2.hb) v(xs2.l) v(xs2.lb)
+ v(xs2.xst.bap) v(xs2.xst.bbp) v(xs2.xst.b2p) v(xs2.xst.ban) v(xs2.xst.bbn) v(xs2.xst.b2n)
+ v(xs2.xst.nh) v(xs2.xst.nhb) v(xs2.xst.nl) v(xs2.xst.nlb)
+ v(xs2.xst.s0g) v(xs2.xst.s0m) v(xs2.xst.psen)
+ v(xs2.xst.xgh_mid) v(xs2.xst.xghb_mid) v(xs2.xst.xgl_mid) v(xs2.xst.xglb_mid)
+ v(xs2.xst.xhp_x) v(xs2.xst.xhp_g) v(xs2.xst.xhp_sink)
+ v(xs2.xst.xhn_x) v(xs2.xst.xhn_g) v(xs2.xst.xhn_sink)
+ v(xs2.xst.xhp_source) v(xs2.xst.xhn_source)
+ v(xs2.xch.tail) v(xs2.xch.xa) v(xs2.xch.xb) v(xs2.xch.oa) v(xs2.xch.ob)
+ v(xs2.xch.oan) v(xs2.xch.obn) v(xs2.xch.la) v(xs2.xch.lb) v(xs2.xch.nla) v(xs2.xch.nlb)
+ v(xs2.xcl.tail) v(xs2.xcl.xa) v(xs2.xcl.xb) v(xs2.xcl.oa) v(xs2.xcl.ob)
+ v(xs2.xcl.oan) v(xs2.xcl.obn) v(xs2.xcl.la) v(xs2.xcl.lb) v(xs2.xcl.nla) v(xs2.xcl.nlb)

.tran 0.1n 1350n 0 1n

* ---- peaks and samples
* peaks.txt holds the highest voltage of every saved net. Sample k is
* taken near 25 ns + k 50 ns. Its held value is read 1 ns before the end
* of its P2, slice 1's residue and decisions 1 ns before the end of the
* next P1, and slice 2's 1 ns before the end of the P2 after that. Each
* line of samples.txt holds k, the source difference, the held difference,
* slice 1's residue, H and L, and slice 2's residue, H and L.
.control
set wr_singlescale
shell rm -f peaks.txt samples.txt
run
let last = length(time) - 1
if time[last] < 1349n
  echo "error: the transient stopped early"
  quit 1
end
foreach node vinp vinn s0p s0n s1p s1n s2p s2n dh1 dl1 dh2 dl2 refp refn vbn t3 t5
+ p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2
+ xsh.bap xsh.bbp xsh.ban xsh.bbn xsh.s0g xsh.s0m xsh.p1en
+ xsh.xhp.g xsh.xhp.ks xsh.xhn.g xsh.xhn.ks
+ xs1.h xs1.hb xs1.l xs1.lb
+ xs1.xst.bap xs1.xst.bbp xs1.xst.b2p xs1.xst.ban xs1.xst.bbn xs1.xst.b2n
+ xs1.xst.nh xs1.xst.nhb xs1.xst.nl xs1.xst.nlb xs1.xst.s0g xs1.xst.s0m xs1.xst.psen
+ xs1.xst.xgh_mid xs1.xst.xghb_mid xs1.xst.xgl_mid xs1.xst.xglb_mid
+ xs1.xst.xhp_x xs1.xst.xhp_g xs1.xst.xhp_sink xs1.xst.xhn_x xs1.xst.xhn_g xs1.xst.xhn_sink
+ xs1.xst.xhp_source xs1.xst.xhn_source
+ xs1.xch.tail xs1.xch.xa xs1.xch.xb xs1.xch.oa xs1.xch.ob
+ xs1.xch.oan xs1.xch.obn xs1.xch.la xs1.xch.lb xs1.xch.nla xs1.xch.nlb
+ xs1.xcl.tail xs1.xcl.xa xs1.xcl.xb xs1.xcl.oa xs1.xcl.ob
+ xs1.xcl.oan xs1.xcl.obn xs1.xcl.la xs1.xcl.lb xs1.xcl.nla xs1.xcl.nlb
+ xs2.h xs2.hb xs2.l xs2.lb
+ xs2.xst.bap xs2.xst.bbp xs2.xst.b2p xs2.xst.ban xs2.xst.bbn xs2.xst.b2n
+ xs2.xst.nh xs2.xst.nhb xs2.xst.nl xs2.xst.nlb xs2.xst.s0g xs2.xst.s0m xs2.xst.psen
+ xs2.xst.xgh_mid xs2.xst.xghb_mid xs2.xst.xgl_mid xs2.xst.xglb_mid
+ xs2.xst.xhp_x xs2.xst.xhp_g xs2.xst.xhp_sink xs2.xst.xhn_x xs2.xst.xhn_g xs2.xst.xhn_sink
+ xs2.xst.xhp_source xs2.xst.xhn_source
+ xs2.xch.tail xs2.xch.xa xs2.xch.xb xs2.xch.oa xs2.xch.ob
+ xs2.xch.oan xs2.xch.obn xs2.xch.la xs2.xch.lb xs2.xch.nla xs2.xch.nlb
+ xs2.xcl.tail xs2.xcl.xa xs2.xcl.xb xs2.xcl.oa xs2.xcl.ob
+ xs2.xcl.oan xs2.xcl.obn xs2.xcl.la xs2.xcl.lb xs2.xcl.nla xs2.xcl.nlb
  let top = vecmax(v($node))
  echo "$node $&top" >> peaks.txt
end
let bad = 0
let k = 0
while k lt 26
  let ts = 24n + k*50n
  let tsh = 49n + k*50n
  let tr1 = 74n + k*50n
  let tr2 = 99n + k*50n
  foreach name vsp vsn vhp vhn v1p v1n h1 l1 v2p v2n h2 l2
    let $name = -10
  end
  meas tran vsp find v(sinp) at=$&ts > /dev/null
  meas tran vsn find v(sinn) at=$&ts > /dev/null
  meas tran vhp find v(s0p) at=$&tsh > /dev/null
  meas tran vhn find v(s0n) at=$&tsh > /dev/null
  meas tran v1p find v(s1p) at=$&tr1 > /dev/null
  meas tran v1n find v(s1n) at=$&tr1 > /dev/null
  meas tran h1 find v(dh1) at=$&tr1 > /dev/null
  meas tran l1 find v(dl1) at=$&tr1 > /dev/null
  meas tran v2p find v(s2p) at=$&tr2 > /dev/null
  meas tran v2n find v(s2n) at=$&tr2 > /dev/null
  meas tran h2 find v(dh2) at=$&tr2 > /dev/null
  meas tran l2 find v(dl2) at=$&tr2 > /dev/null
  if (vhp lt -1) | (vhn lt -1) | (v1p lt -1) | (v1n lt -1) | (v2p lt -1) | (v2n lt -1)
    let bad = 1
  end
  if (h1 lt -1) | (l1 lt -1) | (h2 lt -1) | (l2 lt -1) | (vsp lt -1) | (vsn lt -1)
    let bad = 1
  end
  let vs = vsp - vsn
  let vh = vhp - vhn
  let r1 = v1p - v1n
  let r2 = v2p - v2n
  echo "$&k $&vs $&vh $&r1 $&h1 $&l1 $&r2 $&h2 $&l2" >> samples.txt
  let k = k + 1
end
if bad gt 0
  echo "error: a sample measure failed"
  quit 1
end
quit 0
.endc

.end
