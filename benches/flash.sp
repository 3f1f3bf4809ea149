flash decisions and common modes behind slices 5 and 6
* ==========================================================================
*  flash.sp   flash decisions, thresholds and common modes
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/flash.spice
.include ../ip/slice.spice
.include ../ip/stage.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
.csparam supply = {vdd}
.options num_threads=1

* ---- supplies and references
VDD     vdd     0       {vdd}
VREFP   refp    0       {refp}
VREFN   refn    0       {refn}
IBIAS   vdd     ibias   {ibias}
XB      ibias   refp    refn    vbn     top     bot     vdd     0       bias

* ---- stages 5 and 6
* Slices 5 and 6 as in the converter drive the flash. Slice 6's followers
* set the flash's input common mode, and slice 5's followers drive slice 6
* as they do in the converter, so the charge that slice 6 takes at the
* start of sampling moves its input as it does there. Both slices'
* comparators kick T3 and T5. Slice 5 samples a staircase from 50 ohm a
* side at 0.52 V common mode. Each level starts 2 ns into P1 and is
* decided by the flash at the end of the next P2. The levels aim at flash
* inputs from -3.75 to +3.75 flash steps in half steps, a quarter step
* from the nearest threshold, through a gain of 1.88 and a DAC step of
* 0.46 V in each slice. Slice 6 decides -1, 0 and +1 over them, with
* inputs of either sign under each decision, so its gain and step can be
* fitted apart. Slice 5 reaches 0.497 V, full scale.
VS5P    s5p     0       pwl(
+ 0n 0.27158  62n 0.27158  63n 0.27971  112n 0.27971  113n 0.28785  162n 0.28785
+ 163n 0.29598  212n 0.29598  213n 0.30411  262n 0.30411  263n 0.68708  312n 0.68708
+ 313n 0.50780  362n 0.50780  363n 0.51593  412n 0.51593  413n 0.52407  462n 0.52407
+ 463n 0.53220  512n 0.53220  513n 0.35292  562n 0.35292  563n 0.73589  612n 0.73589
+ 613n 0.74402  662n 0.74402  663n 0.75215  712n 0.75215  713n 0.76029  762n 0.76029
+ 763n 0.76842
+ )
VS5N    s5n     0       pwl(
+ 0n 0.76842  62n 0.76842  63n 0.76029  112n 0.76029  113n 0.75215  162n 0.75215
+ 163n 0.74402  212n 0.74402  213n 0.73589  262n 0.73589  263n 0.35292  312n 0.35292
+ 313n 0.53220  362n 0.53220  363n 0.52407  412n 0.52407  413n 0.51593  462n 0.51593
+ 463n 0.50780  512n 0.50780  513n 0.68708  562n 0.68708  563n 0.30411  612n 0.30411
+ 613n 0.29598  662n 0.29598  663n 0.28785  712n 0.28785  713n 0.27971  762n 0.27971
+ 763n 0.27158
+ )
RS5P    s5p     vip5    50
RS5N    s5n     vin5    50
XS5     vip5 vin5 vip6 vin6 p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn d5h d5l vdd 0 slice
XS6     vip6 vin6 inp inn p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn d6h d6l vdd 0 slice

* ---- defined start of the comparators' SR latches
.ic v(xs5.xch.la)=0 v(xs5.xch.lb)={vdd} v(xs5.xcl.la)=0 v(xs5.xcl.lb)={vdd}
+   v(xs6.xch.la)=0 v(xs6.xch.lb)={vdd} v(xs6.xcl.la)=0 v(xs6.xcl.lb)={vdd}

* decision wires to the logic (estimate)
CD5H    d5h     0       10f
CD5L    d5l     0       10f
CD6H    d6h     0       10f
CD6L    d6l     0       10f

* ---- clock
* CLK rises at 10 ns + k 50 ns, so CK2 falls and the flash decides there.
VCLK    sclk    0       pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK    sclk    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* clock loads of the converter as counted in the clock generator bench,
* less those of slices 5 and 6 and the flash, which are simulated
CP1     p1      0       194f
CP2     p2      0       169f
CP1B    p1b     0       65f
CP2B    p2b     0       78f
CP1E    p1e     0       64f
CP2E    p2e     0       63f
CP1R    p1r     0       145f
CP2R    p2r     0       125f
CCK1    ck1     0       70f
CCK2    ck2     0       50f

* ---- flash
XF      inp inn top bot ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* ---- loads
* The gates of the other eight stage comparators on T3 and T5 and the tap
* wiring to them are lumped.
CT3     t3      0       0.32p
CT5     t5      0       0.32p
* wires to the logic's bridge (estimate)
CF0     f0      0       10f
CF1     f1      0       10f
CF2     f2      0       10f
CF3     f3      0       10f
CF4     f4      0       10f
CF5     f5      0       10f
CF6     f6      0       10f

* ---- measures
* Step n is decided at the CK2 fall near 110 ns + n 50 ns and read from D
* 40 ns later. A decision is judged when its input lies more than 20 mV
* from its threshold. The thresholds are the tap differences T(k) - T(8-k)
* at the decisions. The common modes are the ladder's middle tap and the
* mean of the two flash inputs, averaged over the same instants, and the
* spread is the largest input common mode less the smallest.
.control
set wr_singlescale
shell rm -f slice6.txt
save v(ck2) v(inp) v(inn) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(xf.t1) v(xf.t2) v(t3) v(xf.t4) v(t5) v(xf.t6) v(xf.t7)
+ v(xs6.xst.xhp_g) v(xs6.xst.xhn_g)
+ v(p1e) v(p2e) v(vip6) v(vin6) v(d6h) v(d6l)
tran 0.1n 902n

* slice 6, the mean flash threshold spacing and the stage threshold
wrdata slice6.txt v(p1e) v(p2e) v(vip6)-v(vin6) v(inp)-v(inn) v(d6h) v(d6l) (v(xf.t7)-v(xf.t1))/3
+ v(t5)-v(t3)

let half = supply/2
let vd = v(inp) - v(inn)
let input_cm = (v(inp) + v(inn))/2
let gate_cm = (v(xs6.xst.xhp_g) + v(xs6.xst.xhn_g))/2
let errors = 0
let judged = 0
let bad = 0
let threshold = vector(7)*0
let ladder_sum = 0
let input_sum = 0
let input_high = 0
let input_low = 10
let gate_sum = 0
let count = 0
let n = 0
while n lt 16
  let td = 109.5n + n*50n
  let tr = 150n + n*50n
  let vi = -10
  let vc = -10
  let vm = -10
  let vg = -10
  meas tran vi find vd at=$&td > /dev/null
  meas tran vc find input_cm at=$&td > /dev/null
  meas tran vm find v(xf.t4) at=$&td > /dev/null
  meas tran vg find gate_cm at=$&td > /dev/null
  if (abs(vi) gt 1) | (vc lt 0) | (vm lt 0) | (vg lt 0)
    let bad = 1
  end
  let input_sum = input_sum + vc
  if vc gt input_high
    let input_high = vc
  end
  if vc lt input_low
    let input_low = vc
  end
  let ladder_sum = ladder_sum + vm
  let gate_sum = gate_sum + vg
  let k = 1
  while k lt 8
    let kr = 8 - k
    let vr = -10
    if k = 3
      meas tran vr find v(t3) at=$&td > /dev/null
    else
      if k = 5
        meas tran vr find v(t5) at=$&td > /dev/null
      else
        meas tran vr find v(xf.t$&k) at=$&td > /dev/null
      end
    end
    let vrr = -10
    if kr = 3
      meas tran vrr find v(t3) at=$&td > /dev/null
    else
      if kr = 5
        meas tran vrr find v(t5) at=$&td > /dev/null
      else
        meas tran vrr find v(xf.t$&kr) at=$&td > /dev/null
      end
    end
    let kf = k - 1
    let vf = -10
    meas tran vf find v(f$&kf) at=$&tr > /dev/null
    if (vr lt 0) | (vrr lt 0) | (vf lt -1)
      let bad = 1
    end
    let vth = vr - vrr
    let threshold[k-1] = threshold[k-1] + vth
    let out = vf gt half
    let expected = vi gt vth
    if abs(vi - vth) gt 20m
      let judged = judged + 1
      if out ne expected
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  let count = count + 1
  let n = n + 1
end

if bad gt 0
  echo "error: a flash measure failed"
  quit 1
end
if judged lt 100
  echo "error: too few decisions were judged"
  quit 1
end
let threshold_mv = 1e3*threshold/count
let ladder_cm = ladder_sum/count
let stage_cm = input_sum/count
let stage_gate_cm = gate_sum/count
let cm_difference_mv = 1e3*(ladder_cm - stage_cm)
let cm_error_mv = abs(cm_difference_mv)
let stage_cm_spread_mv = 1e3*(input_high - input_low)
let t5_minus_t3_mv = threshold_mv[4]
echo "thermometer_errors = $&errors"
echo "judged_decisions = $&judged"
let k = 1
while k lt 8
  let value = threshold_mv[k-1]
  echo "threshold{$&k}_mv = $&value"
  let k = k + 1
end
echo "t5_minus_t3_mv = $&t5_minus_t3_mv"
echo "ladder_cm = $&ladder_cm"
echo "stage_cm = $&stage_cm"
echo "stage_gate_cm = $&stage_gate_cm"
echo "cm_difference_mv = $&cm_difference_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "stage_cm_spread_mv = $&stage_cm_spread_mv"
quit 0
.endc

.end
