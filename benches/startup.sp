start-up of the follower gate common mode from two bottom-plate states
* ==========================================================================
*  startup.sp   gate common mode drift from two power-up states
* ==========================================================================

.include ../ip/slice.spice
.include levels.spice
.param vdd = 1.8
.param start = 0
* The default reltol with a 1 ns step moved the floating gates' common
* mode by up to 12 mV from period to period.
.options num_threads=1 klu reltol=1e-4

* ---- supplies, references and bias
VDD     vdd       0        {vdd}
VREFP   refp_src  0        {refp}
RREFP   refp_src  refp     5
VREFN   refn_src  0        {refn}
RREFN   refn_src  refn     5
IBIAS   vdd       ibias    {ibias}
* ---- clock, 20 MHz through 100 ohm
VCLK    clk_src   0        pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK    clk_src   clk      100

* ---- constant input, 0.1 V differential through 50 ohm a side
VINP    inp_src   0        0.50
VINN    inn_src   0        0.40
RINP    inp_src   inp      50
RINN    inn_src   inn      50

XCLOCK  clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen
XBIAS   ibias refp refn vbn refp_ls refn_ls vdd 0 bias
XLADDER refp_ls refn_ls t1 t2 t3 t4 t5 t6 t7 0 ladder
XSHA    inp inn s0p s0n p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha
XS1     s0p s0n s1p s1n p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh1 dl1 vdd 0 slice
XS2     s1p s1n s2p s2n p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn dh2 dl2 vdd 0 slice

* ---- next stage as load, held in sampling
XLOAD   s2p s2n s3p s3n 0 0 vdd 0 p2 p2b p2e p2r p1 p1b vbn refp refn vdd 0 stage

* ---- power-up state of every bottom-plate node
.ic v(xs1.xst.bap)={start} v(xs1.xst.ban)={start} v(xs1.xst.bbp)={start}
+   v(xs1.xst.bbn)={start} v(xs1.xst.b2p)={start} v(xs1.xst.b2n)={start}
+   v(xs2.xst.bap)={start} v(xs2.xst.ban)={start} v(xs2.xst.bbp)={start}
+   v(xs2.xst.bbn)={start} v(xs2.xst.b2p)={start} v(xs2.xst.b2n)={start}
+   v(xsha.bap)={start} v(xsha.ban)={start} v(xsha.bbp)={start} v(xsha.bbn)={start}

.save v(xs1.xst.xhp_g) v(xs1.xst.xhn_g) v(xs2.xst.xhp_g) v(xs2.xst.xhn_g)
+     v(xsha.xhp.g) v(xsha.xhn.g)

.control
set wr_singlescale
set wr_vecnames
let early = 10
let late = 100
let drift = vector(6)
let level = vector(6)
let index = 0
foreach state 0 1.8
  alterparam start = $state
  reset
  tran 0.1n 5.1u 0 1n
  let sha_cm = (v(xsha.xhp.g) + v(xsha.xhn.g)) / 2
  let first_cm = (v(xs1.xst.xhp_g) + v(xs1.xst.xhn_g)) / 2
  let second_cm = (v(xs2.xst.xhp_g) + v(xs2.xst.xhn_g)) / 2
  * held and amplified values near the end of each phase
  meas tran sha_early  find sha_cm    at=549n
  meas tran sha_late   find sha_cm    at=5049n
  meas tran first_early  find first_cm  at=523n
  meas tran first_late   find first_cm  at=5023n
  meas tran second_early find second_cm at=549n
  meas tran second_late  find second_cm at=5049n
  let drift[index]     = sha_late - sha_early
  let drift[index + 1] = first_late - first_early
  let drift[index + 2] = second_late - second_early
  let level[index]     = sha_late
  let level[index + 1] = first_late
  let level[index + 2] = second_late
  let index = index + 3
end
let worst_drift = vecmax(abs(drift)) * 1000
let worst_level = vecmax(abs(level - 1.3)) * 1000
echo "drift_mv = $&worst_drift"
echo "cm_error_mv = $&worst_level"
print drift level
.endc
.end
