residue stage settling into slice 6 and the flash after follower turn-on
* ==========================================================================
*  settling.sp   residue settling after follower turn-on
* ==========================================================================

.include ../ip/slice.spice
.include ../ip/flash.spice
.include levels.spice

.param vdd = 1.8
* The default reltol leaves charge errors of about 2 mV on the floating
* capacitor nodes, twice the linearity limit.
.options num_threads=1 reltol=1e-4

* ---- supplies, references and bias
VDD     vdd     0       {vdd}
VREFP   refp    0       {refp}
VREFN   refn    0       {refn}
IBIAS   vdd     ibias   {ibias}
XB      ibias   refp    refn    vbn     refp_ls refn_ls vdd     0       bias

* ---- clock
* 10 MHz, so that every residue reaches its final value within its phase.
* The stage under test samples while CLK is low (P2) and amplifies while
* it is high (P1). The next slice amplifies in P2.
VCLK    clks    0       pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK    clks    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* ---- input
* One level a period, changed 2 ns into P1 while the S/H tracks, held in P2
* and sampled there by the stage under test. Two periods at zero, then
* -FS, a level 0.2 mV above the threshold of comparator H, +FS and a level
* 0.2 mV below the threshold of L, each aimed at a late decision opposite
* to the previous one. Then 24 levels spread evenly over +-0.49 V, taken
* from both ends inwards by turns, so that each follows a residue of the
* other sign. SEL adds the tap difference T5 - T3 to the
* plain level. A first run measures the S/H's gain and offset at this
* corner, and the second aims its held values at the thresholds through
* them. The aim is the taps' difference at rest. The comparators' own
* thresholds are not searched, and the kick of the flash on the shared
* taps can move them by more than 0.2 mV, so the post script prints each
* aimed decision.
.param sample_gain = 1
.param sample_offset = 0
VLEVEL  level   0       pwl(0 0
+ 212n 0       213n -0.5      311n -0.5      312n 0        411n 0
+ 412n 0.5     511n 0.5       512n 0         611n 0
+ 612n -0.49   711n -0.49     712n 0.49      811n 0.49
+ 812n -0.4474 911n -0.4474   912n 0.4474    1011n 0.4474
+ 1012n -0.4048 1111n -0.4048 1112n 0.4048   1211n 0.4048
+ 1212n -0.3622 1311n -0.3622 1312n 0.3622   1411n 0.3622
+ 1412n -0.3196 1511n -0.3196 1512n 0.3196   1611n 0.3196
+ 1612n -0.2770 1711n -0.2770 1712n 0.2770   1811n 0.2770
+ 1812n -0.2343 1911n -0.2343 1912n 0.2343   2011n 0.2343
+ 2012n -0.1917 2111n -0.1917 2112n 0.1917   2211n 0.1917
+ 2212n -0.1491 2311n -0.1491 2312n 0.1491   2411n 0.1491
+ 2412n -0.1065 2511n -0.1065 2512n 0.1065   2611n 0.1065
+ 2612n -0.0639 2711n -0.0639 2712n 0.0639   2811n 0.0639
+ 2812n -0.0213 2911n -0.0213 2912n 0.0213   3011n 0.0213
+ 3012n 0)
VSEL    sel     0       pwl(0 0
+ 312n 0    313n 1    411n 1    412n 0    511n 0    512n -1   611n -1   612n 0)
VOVER   over    0       pwl(0 0
+ 312n 0    313n 0.2m 411n 0.2m 412n 0    511n 0    512n -0.2m 611n -0.2m 612n 0)
BDIF    dif     0       v = v(level) + (v(over) + v(sel)*(v(t5) - v(t3)) - {sample_offset}*abs(v(sel))) / {sample_gain}
ESP     sp      cm      dif     0       0.5
ESN     sn      cm      dif     0       -0.5
VCM     cm      0       0.45
RSP     sp      inp     50
RSN     sn      inn     50
XSHA    inp inn vip vin p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha

* ---- stage under test, slice 6 and the flash
* The chain of slices 5 and 6 and the flash in the converter, with the
* flash's ladder feeding every comparator. The stage under test drives
* slice 6 with the flash behind it, the heaviest load that any stage
* drives, and slice 6 drives the flash.
XDUT    vip vin vop von p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh dl vdd 0 slice
XNEXT   vop von nop non p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn ndh ndl vdd 0 slice
XFLASH  nop non refp_ls refn_ls ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* ---- defined start of the comparators' SR latches
.ic v(xdut.xch.la)=0 v(xdut.xch.lb)={vdd} v(xdut.xcl.la)=0 v(xdut.xcl.lb)={vdd}
+   v(xnext.xch.la)=0 v(xnext.xch.lb)={vdd} v(xnext.xcl.la)=0 v(xnext.xcl.lb)={vdd}

* ---- decision wires to the logic (estimate)
CDH     dh      0       10f
CDL     dl      0       10f
CNDH    ndh     0       10f
CNDL    ndl     0       10f
CF0     f0      0       10f
CF1     f1      0       10f
CF2     f2      0       10f
CF3     f3      0       10f
CF4     f4      0       10f
CF5     f5      0       10f
CF6     f6      0       10f

.control
set wr_singlescale
shell rm -f settling.txt
save v(p1) v(p2) v(vop) v(von) v(nop) v(non) v(dh) v(dl) v(vip) v(vin) v(t5) v(t3)

* held values of the first run, 1 ns before each aimed sampling instant
tran 0.1n 615n 0 0.1n
meas tran high_p find v(vip) at=409n
meas tran high_n find v(vin) at=409n
meas tran low_p  find v(vip) at=609n
meas tran low_n  find v(vin) at=609n
meas tran t5_high find v(t5) at=409n
meas tran t3_high find v(t3) at=409n
meas tran t5_low  find v(t5) at=609n
meas tran t3_low  find v(t3) at=609n
let held_high = high_p - high_n
let held_low = low_p - low_n
let tap_high = t5_high - t3_high
let tap_low = t5_low - t3_low
let gain = (held_high - held_low) / (tap_high + tap_low + 0.4m)
let offset = (held_high + held_low) / 2
let offset_mv = offset * 1000
echo "sample_gain = $&gain"
echo "sample_offset_mv = $&offset_mv"
alterparam sample_gain = $&gain
alterparam sample_offset = $&offset
set threshold_high = $&tap_high
set threshold_low = $&tap_low
reset

tran 0.1n 3115n 0 0.1n
let last = length(time) - 1
if time[last] < 3114n
  echo "error: the transient stopped early"
  quit 1
end
meas tran aimed_high_p find v(vip) at=409n
meas tran aimed_high_n find v(vin) at=409n
meas tran aimed_low_p  find v(vip) at=609n
meas tran aimed_low_n  find v(vin) at=609n
let aimed_high = aimed_high_p - aimed_high_n
let aimed_low = aimed_low_p - aimed_low_n
let miss_high = (aimed_high - $threshold_high - 0.2e-3) * 1000
let miss_low  = (aimed_low + $threshold_low + 0.2e-3) * 1000
echo "aim_high_mv = $&miss_high"
echo "aim_low_mv = $&miss_low"
wrdata settling.txt v(p1) v(p2) v(vop)-v(von) v(nop)-v(non) v(dh) v(dl)
quit 0
.endc

.end
