bias levels, start-up from zero and the sink kick on VBN
* ==========================================================================
*  bias.sp   bias levels, start-up and the sink kick on VBN
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/sha.spice
.include ../ip/slice.spice
.include ../ip/stage.spice
.include ../ip/comparator.spice
.include ../ip/flash.spice
.include ../ip/ladder.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
.csparam supply = {vdd}
.options num_threads=1

* ---- run selection
* rise = 1 ramps every source from zero in 1 us (power-up run), and
* clocked = 1 runs the clock (kick run). Otherwise CLK stays low, so P2
* is high and the sinks of slices 2, 4, 6 and of the S/H conduct.
.param rise = 0
.param clocked = 0

* ---- supplies and references
* The bias has a supply of its own, so its current is read apart from the
* converter's.
VDD     vdd     0       dc {vdd}  pwl(0 {vdd*(1-rise)}  1u {vdd})
VDDL    vddl    0       dc {vdd}  pwl(0 {vdd*(1-rise)}  1u {vdd})
VREFP   refp    0       dc {refp} pwl(0 {refp*(1-rise)} 1u {refp})
VREFN   refn    0       dc {refn} pwl(0 {refn*(1-rise)} 1u {refn})
IBIAS   0       ibias   dc {ibias} pwl(0 {ibias*(1-rise)} 1u {ibias})

XDUT    ibias refp refn vbn refp_ls refn_ls vdd 0 bias

* ---- clock
VCLK    clks    0       pulse(0 {vdd*clocked} 10n 0.1n 0.1n 24.9n 50n)
RCLK    clks    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vddl 0 clockgen

* ---- converter
* The S/H, the six slices and the flash, chained as in the converter, load
* VBN with their 14 sinks and the shifted references with the ladder. The
* input is held at 0.35 V differential and 0.45 V common mode, which sends
* the six stages through decisions of every value, so the kick run also
* gives the stages' DAC step against the flash step.
VINP    sinp    0       dc 0.625  pwl(0 {0.625*(1-rise)} 1u 0.625)
VINN    sinn    0       dc 0.275  pwl(0 {0.275*(1-rise)} 1u 0.275)
RINP    sinp    vinp    50
RINN    sinn    vinn    50

XSH     vinp vinn s0p s0n p1 p1b p1e p1r p2 p2b p2r vbn refp refn vddl 0 sha
XS1     s0p s0n s1p s1n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn d1 d0 vddl 0 slice
XS2     s1p s1n s2p s2n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn d3 d2 vddl 0 slice
XS3     s2p s2n s3p s3n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn d5 d4 vddl 0 slice
XS4     s3p s3n s4p s4n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn d7 d6 vddl 0 slice
XS5     s4p s4n s5p s5n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn d9 d8 vddl 0 slice
XS6     s5p s5n s6p s6n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn d11 d10 vddl 0 slice
XF      s6p s6n refp_ls refn_ls ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vddl 0 flash

* ---- defined start of the SR latches
.ic v(xs1.xch.la)=0 v(xs1.xch.lb)={vdd} v(xs1.xcl.la)=0 v(xs1.xcl.lb)={vdd}
+   v(xs2.xch.la)=0 v(xs2.xch.lb)={vdd} v(xs2.xcl.la)=0 v(xs2.xcl.lb)={vdd}
+   v(xs3.xch.la)=0 v(xs3.xch.lb)={vdd} v(xs3.xcl.la)=0 v(xs3.xcl.lb)={vdd}
+   v(xs4.xch.la)=0 v(xs4.xch.lb)={vdd} v(xs4.xcl.la)=0 v(xs4.xcl.lb)={vdd}
+   v(xs5.xch.la)=0 v(xs5.xch.lb)={vdd} v(xs5.xcl.la)=0 v(xs5.xcl.lb)={vdd}
+   v(xs6.xch.la)=0 v(xs6.xch.lb)={vdd} v(xs6.xcl.la)=0 v(xs6.xcl.lb)={vdd}

* ---- wire loads of the converter (its estimates)
CWP1    p1      0       60f
CWP2    p2      0       60f
CWP1B   p1b     0       60f
CWP2B   p2b     0       60f
CWP1E   p1e     0       60f
CWP2E   p2e     0       60f
CWP1R   p1r     0       60f
CWP2R   p2r     0       60f
CWCK1   ck1     0       60f
CWCK2   ck2     0       60f
CWT3    t3      0       40f
CWT5    t5      0       40f
CWVBN   vbn     0       60f

* ---- measures
* The operating point gives the levels and the bias's own supply current.
* The power counts IBIAS as drawn from VDD, as the power row does. The
* power-up transient starts with every node at zero and is read after
* 10 us. The kick run reads VBN around the phase edges of periods 3 and 4.
* The kick is the largest departure within 15 ns of an edge from VBN just
* before it, and the recovery is the last time after the edge that VBN is
* more than 1 mV from its value 24 ns after the edge.

.control
save v(vbn) v(refp_ls) v(refn_ls) v(t3) v(t5) i(vdd) v(p1) v(p2)
+ v(p1e) v(p2e) v(xf.t1) v(xf.t7) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
+ v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(d0) v(d1) v(d2)
+ v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
set wr_singlescale
shell rm -f stages.txt
op
let vbn_op  = v(vbn)
let top_op  = v(refp_ls)
let bot_op  = v(refn_ls)
let idd     = -i(vdd)
if idd < 50u
  echo "error: the operating point has no follower current"
  quit 1
end
let refp_ls  = top_op
let refn_ls  = bot_op
let span_mv  = (top_op - bot_op)*1e3
let ladder_cm = (top_op + bot_op)/2
let quarter_mv = (v(t5) - v(t3))*1e3
let idd_ua   = idd*1e6
let power_uw = supply*(idd + 20u)*1e6
set vbn_value = "$&vbn_op"
set refp_value = "$&refp_ls"
set refn_value = "$&refn_ls"
set span_value = "$&span_mv"
set cm_value = "$&ladder_cm"
set quarter_value = "$&quarter_mv"
set idd_value = "$&idd_ua"
set power_value = "$&power_uw"

* ---- power-up
alterparam rise = 1
reset
tran 10n 10u 0 10n uic
let vbn_up = -1
let top_up = -1
let bot_up = -1
meas tran vbn_up find v(vbn) at=10u > /dev/null
meas tran top_up find v(refp_ls) at=10u > /dev/null
meas tran bot_up find v(refn_ls) at=10u > /dev/null
if vbn_up < 0 or top_up < 0 or bot_up < 0
  echo "error: a start-up measure failed"
  quit 1
end
let startup_error_uv = abs(vbn_up - op1.vbn_op)
if abs(top_up - op1.refp_ls) > startup_error_uv
  let startup_error_uv = abs(top_up - op1.refp_ls)
end
if abs(bot_up - op1.refn_ls) > startup_error_uv
  let startup_error_uv = abs(bot_up - op1.refn_ls)
end
let startup_error_uv = startup_error_uv*1e6
set startup_vbn = "$&vbn_up"
set startup_refp = "$&top_up"
set startup_refn = "$&bot_up"
set startup_error = "$&startup_error_uv"

* ---- sink kick
alterparam rise = 0
alterparam clocked = 1
reset
tran 20p 260n 0 100p
* each stage's input and output, its decisions H and L, and the mean
* flash threshold spacing
wrdata stages.txt v(p1e) v(p2e) v(s0p)-v(s0n) v(s1p)-v(s1n) v(s2p)-v(s2n)
+ v(s3p)-v(s3n) v(s4p)-v(s4n) v(s5p)-v(s5n) v(s6p)-v(s6n) v(d1) v(d0) v(d3) v(d2)
+ v(d5) v(d4) v(d7) v(d6) v(d9) v(d8) v(d11) v(d10) (v(xf.t7)-v(xf.t1))/3
let kick = 0
let recovery = 0
let bad = 0
foreach edge 160n 185n 210n 235n
  let from_edge = $edge - 2n
  let to_edge = $edge - 0.2n
  let window = $edge + 15n
  let settled_at = $edge + 24n
  let before = -1
  let settled = -1
  let high = -1
  let low = -1
  meas tran before avg v(vbn) from=$&from_edge to=$&to_edge > /dev/null
  meas tran settled find v(vbn) at=$&settled_at > /dev/null
  meas tran high max v(vbn) from=$edge to=$&window > /dev/null
  meas tran low min v(vbn) from=$edge to=$&window > /dev/null
  if (before < 0) | (settled < 0) | (high < 0) | (low < 0)
    let bad = 1
  end
  if high - before > kick
    let kick = high - before
  end
  if before - low > kick
    let kick = before - low
  end
  let deviation = abs(v(vbn) - settled)
  let last = -1
  meas tran last when deviation=1m cross=last from=$edge to=$&settled_at > /dev/null
  if last > 0
    if last - $edge > recovery
      let recovery = last - $edge
    end
  else
    let peak = -1
    meas tran peak max deviation from=$edge to=$&settled_at > /dev/null
    if (peak < 0) | (peak > 1m)
      let bad = 1
    end
  end
end
if bad > 0
  echo "error: a kick measure failed"
  quit 1
end
let kick_mv = kick*1e3
let recovery_ns = recovery*1e9

echo "vbn = $vbn_value"
echo "refp_ls = $refp_value"
echo "refn_ls = $refn_value"
echo "ls_span_mv = $span_value"
echo "ladder_cm = $cm_value"
echo "t5_minus_t3_mv = $quarter_value"
echo "idd_ua = $idd_value"
echo "power_uw = $power_value"
echo "startup_vbn = $startup_vbn"
echo "startup_refp_ls = $startup_refp"
echo "startup_refn_ls = $startup_refn"
echo "startup_error_uv = $startup_error"
echo "vbn_kick_mv = $&kick_mv"
echo "vbn_recovery_ns = $&recovery_ns"
quit 0
.endc
.end
