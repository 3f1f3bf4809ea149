flash thermometer code over a slow staircase
* ==========================================================================
*  flash.sp   flash thermometer code and tap thresholds on a staircase
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/flash.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice

.param vdd = 1.8
.csparam supply = {vdd}
.options num_threads=1

* ---- supplies and references
VDD     vdd     0       {vdd}
VREFP   refp    0       1.55
VREFN   refn    0       1.05
IBIAS   vdd     ibias   20u

XB      ibias   refp    refn    vbn     top     bot     vdd     0       bias

* ---- last stage output equivalent
* The followers of stage 6 at 60 uA, their gates stepped through 50 ohm.
* The gate difference climbs from -469 mV to +469 mV in 16 steps of
* 62.5 mV, one a period, each step at the start of CK2's reset.
VGP  sgp  0  pwl(
+ 0 1.3  35n 1.3  36n 1.06563  85n 1.06563  86n 1.09688  135n 1.09688
+ 136n 1.12813  185n 1.12813  186n 1.15938  235n 1.15938  236n 1.19063  285n 1.19063
+ 286n 1.22188  335n 1.22188  336n 1.25313  385n 1.25313  386n 1.28438  435n 1.28438
+ 436n 1.31563  485n 1.31563  486n 1.34688  535n 1.34688  536n 1.37813  585n 1.37813
+ 586n 1.40938  635n 1.40938  636n 1.44063  685n 1.44063  686n 1.47188  735n 1.47188
+ 736n 1.50313  785n 1.50313  786n 1.53438
+ )
VGN  sgn  0  pwl(
+ 0 1.3  35n 1.3  36n 1.53438  85n 1.53438  86n 1.50313  135n 1.50313
+ 136n 1.47188  185n 1.47188  186n 1.44063  235n 1.44063  236n 1.40938  285n 1.40938
+ 286n 1.37813  335n 1.37813  336n 1.34688  385n 1.34688  386n 1.31563  435n 1.31563
+ 436n 1.28438  485n 1.28438  486n 1.25313  535n 1.25313  536n 1.22188  585n 1.22188
+ 586n 1.19063  635n 1.19063  636n 1.15938  685n 1.15938  686n 1.12813  735n 1.12813
+ 736n 1.09688  785n 1.09688  786n 1.06563
+ )
RGP     sgp     gp      50
RGN     sgn     gn      50
XOP     vdd     gp      inp     inp     sky130_fd_pr__nfet_01v8  w=6  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XON     vdd     gn      inn     inn     sky130_fd_pr__nfet_01v8  w=6  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSOP1   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSOP2   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSOP3   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON1   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON2   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON3   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---- clock
* CLK rises at 10 ns + k 50 ns, so CK2 falls and the flash decides there.
VCLK    sclk    0       pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK    sclk    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* clock loads of the converter, as in the clock generator bench
CP1     p1      0       1.5p
CP2     p2      0       1.5p
CP1B    p1b     0       0.5p
CP2B    p2b     0       0.5p
CP1E    p1e     0       0.3p
CP2E    p2e     0       0.3p
CP1R    p1r     0       0.2p
CP2R    p2r     0       0.2p
CCK1    ck1     0       0.2p
CCK2    ck2     0       0.2p

* ---- flash
XF      inp inn top bot ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* ---- loads
* The comparators of one even slice kick T3 and T5 on CK1 as in the
* converter. The gates of the other ten stage comparators and the tap
* wiring to them are lumped.
XSH     inp     inn     t5      t3      ck1     sq      sqb     sd      vdd     0       comparator
XSL     inp     inn     t3      t5      ck1     slq     slqb    sld     vdd     0       comparator
CT3     t3      0       0.4p
CT5     t5      0       0.4p
* wires to the logic's bridge (estimate)
CF0     f0      0       10f
CF1     f1      0       10f
CF2     f2      0       10f
CF3     f3      0       10f
CF4     f4      0       10f
CF5     f5      0       10f
CF6     f6      0       10f

* ---- measures
* Step n is decided at the CK2 fall near 60 ns + n 50 ns and read from D
* 40 ns later. A decision is judged when its input lies more than 20 mV
* from its threshold (the staircase keeps about 58 mV). The thresholds
* are the tap differences T(k) - T(8-k) at the decisions.
.control
save v(ck2) v(inp) v(inn) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(xf.t1) v(xf.t2) v(t3) v(xf.t4) v(t5) v(xf.t6) v(xf.t7)
tran 0.1n 852n

let half = supply/2
let vd = v(inp) - v(inn)
let errors = 0
let judged = 0
let bad = 0
let threshold = vector(7)*0
let count = 0
let n = 0
while n lt 16
  let td = 59.5n + n*50n
  let tr = 100n + n*50n
  let vi = -10
  meas tran vi find vd at=$&td > /dev/null
  if abs(vi) gt 1
    let bad = 1
  end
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
echo "thermometer_errors = $&errors"
echo "judged_decisions = $&judged"
let k = 1
while k lt 8
  let value = threshold_mv[k-1]
  echo "threshold{$&k}_mv = $&value"
  let k = k + 1
end
quit 0
.endc

.end
