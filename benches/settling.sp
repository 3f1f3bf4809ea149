residue stage settling into the next stage after follower turn-on
* ==========================================================================
*  settling.sp   residue settling after follower turn-on
* ==========================================================================

.include ../ip/slice.spice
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
XL      refp_ls refn_ls t1 t2 t3 t4 t5 t6 t7 0 ladder

* ---- clock
* The stage under test samples while CLK is low (P2) and amplifies while
* it is high (P1). Two amplify phases are stretched to 100 ns, so that the
* residue reaches its final value before the phase ends.
VCLK    clks    0       pwl(0 0
+ 10n 0     10.1n {vdd}  35n {vdd}   35.1n 0   60n 0     60.1n {vdd}
+ 85n {vdd} 85.1n 0      110n 0      110.1n {vdd}  135n {vdd}  135.1n 0
+ 160n 0    160.1n {vdd} 185n {vdd}  185.1n 0  210n 0    210.1n {vdd}
+ 310n {vdd} 310.1n 0    335n 0      335.1n {vdd}  360n {vdd}  360.1n 0
+ 385n 0    385.1n {vdd} 485n {vdd}  485.1n 0  510n 0    510.1n {vdd})
RCLK    clks    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* ---- input
* Levels change 2 ns into each amplify phase, are held by the S/H in the
* next sampling phase and sampled there by the stage under test. The first
* judged period holds 0.2 mV above the threshold of comparator H after
* -FS, so its decision is late and opposite to the previous one. The
* second holds 0.2 mV below the threshold of L after +FS. SEL adds the tap
* difference T5 - T3 to the plain level. A first run measures the S/H's
* gain and offset at this corner, and the second aims its held values at
* the thresholds through them.
.param sample_gain = 1
.param sample_offset = 0
VLEVEL  level   0       pwl(0 0
+ 112n 0    113n -0.5    162n -0.5   163n 0       337n 0)
VSEL    sel     0       pwl(0 0
+ 162n 0    163n 1       212n 1      213n 0       337n 0     338n -1)
VOVER   over    0       pwl(0 0
+ 162n 0    163n 0.2m    212n 0.2m   213n 0.5     337n 0.5   338n -0.2m)
BDIF    dif     0       v = v(level) + (v(over) + v(sel)*(v(t5) - v(t3)) - {sample_offset}*abs(v(sel))) / {sample_gain}
ESP     sp      cm      dif     0       0.5
ESN     sn      cm      dif     0       -0.5
VCM     cm      0       0.45
RSP     sp      inp     50
RSN     sn      inn     50
XSHA    inp inn vip vin p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha

* ---- stage under test and the next stage as its load
XDUT    vip vin vop von p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh dl vdd 0 slice
XNEXT   vop von nop non p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn ndh ndl vdd 0 slice

* ---- defined start of the comparators' SR latches
.ic v(xdut.xch.la)=0 v(xdut.xch.lb)={vdd} v(xdut.xcl.la)=0 v(xdut.xcl.lb)={vdd}
+   v(xnext.xch.la)=0 v(xnext.xch.lb)={vdd} v(xnext.xcl.la)=0 v(xnext.xcl.lb)={vdd}

* ---- decision wires to the logic (estimate)
CDH     dh      0       10f
CDL     dl      0       10f
CNDH    ndh     0       10f
CNDL    ndl     0       10f

.control
set wr_singlescale
shell rm -f settling.txt
save v(p1) v(vop) v(von) v(dh) v(dl) v(vip) v(vin) v(t5) v(t3)

* held values of the first run, 1 ns before each judged sampling instant
tran 0.05n 390n
meas tran high_p find v(vip) at=209n
meas tran high_n find v(vin) at=209n
meas tran low_p  find v(vip) at=384n
meas tran low_n  find v(vin) at=384n
meas tran t5_high find v(t5) at=209n
meas tran t3_high find v(t3) at=209n
meas tran t5_low  find v(t5) at=384n
meas tran t3_low  find v(t3) at=384n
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

tran 0.05n 520n
let last = length(time) - 1
if time[last] < 519n
  echo "error: the transient stopped early"
  quit 1
end
meas tran aimed_high_p find v(vip) at=209n
meas tran aimed_high_n find v(vin) at=209n
meas tran aimed_low_p  find v(vip) at=384n
meas tran aimed_low_n  find v(vin) at=384n
let aimed_high = aimed_high_p - aimed_high_n
let aimed_low = aimed_low_p - aimed_low_n
let miss_high = (aimed_high - $threshold_high - 0.2e-3) * 1000
let miss_low  = (aimed_low + $threshold_low + 0.2e-3) * 1000
echo "aim_high_mv = $&miss_high"
echo "aim_low_mv = $&miss_low"
wrdata settling.txt v(p1) v(vop)-v(von) v(dh) v(dl) v(vip)-v(vin)
quit 0
.endc

.end
