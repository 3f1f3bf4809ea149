residue stage transfer over a held input staircase
* ==========================================================================
*  residue.sp   stage residue, decisions and memory over a staircase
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
* CLK high from 10 ns, period 50 ns. The stage under test samples in P2
* (CLK low) and amplifies in P1.
VCLK    clks    0       pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
RCLK    clks    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* ---- input staircase
* One level a period, changed 2 ns into P1 while the S/H tracks. Two
* periods at zero, 34 levels from -0.56 V to +0.56 V, then the memory
* pairs: 0.2 V after +0.55 V and 0.2 V after -0.55 V. The S/H holds each
* level in P2 for the stage under test, as in the converter.
VSTAIR  stair   0       pwl(
+ 12n 0  61n 0  62n 0  111n 0  112n -0.56  161n -0.56  162n -0.5261
+ 211n -0.5261  212n -0.4921  261n -0.4921  262n -0.4582  311n -0.4582
+ 312n -0.4242  361n -0.4242  362n -0.3903  411n -0.3903  412n -0.3564
+ 461n -0.3564  462n -0.3224  511n -0.3224  512n -0.2885  561n -0.2885
+ 562n -0.2545  611n -0.2545  612n -0.2206  661n -0.2206  662n -0.1867
+ 711n -0.1867  712n -0.1527  761n -0.1527  762n -0.1188  811n -0.1188
+ 812n -0.0848  861n -0.0848  862n -0.0509  911n -0.0509  912n -0.017
+ 961n -0.017  962n 0.017  1011n 0.017  1012n 0.0509  1061n 0.0509
+ 1062n 0.0848  1111n 0.0848  1112n 0.1188  1161n 0.1188  1162n 0.1527
+ 1211n 0.1527  1212n 0.1867  1261n 0.1867  1262n 0.2206  1311n 0.2206
+ 1312n 0.2545  1361n 0.2545  1362n 0.2885  1411n 0.2885  1412n 0.3224
+ 1461n 0.3224  1462n 0.3564  1511n 0.3564  1512n 0.3903  1561n 0.3903
+ 1562n 0.4242  1611n 0.4242  1612n 0.4582  1661n 0.4582  1662n 0.4921
+ 1711n 0.4921  1712n 0.5261  1761n 0.5261  1762n 0.56  1811n 0.56
+ 1812n 0.55  1861n 0.55  1862n 0.2  1911n 0.2  1912n -0.55  1961n -0.55
+ 1962n 0.2  2011n 0.2 )
ESP     sp      cm      stair   0       0.5
ESN     sn      cm      stair   0       -0.5
VCM     cm      0       0.45
RSP     sp      inp     50
RSN     sn      inn     50
XSHA    inp inn vip vin p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha

* ---- stage under test, slice 6 and the flash
* The chain of slices 5 and 6 and the flash in the converter, with the
* flash's ladder feeding every comparator. The stage under test drives
* slice 6 with the flash behind it, and slice 6's own residue is read
* where the flash samples it.
XDUT    vip vin vop von p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh dl vdd 0 slice
XNEXT   vop von nop non p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn ndh ndl vdd 0 slice
XFLASH  nop non refp_ls refn_ls ck2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* ---- defined start of the comparators' SR latches and the phases
* CLK starts low, so P1 starts low and P2 high. Without the phase latches'
* state the operating point fell back on ngspice's transient start at
* ss_cold, which can fail outright.
.ic v(xdut.xch.la)=0 v(xdut.xch.lb)={vdd} v(xdut.xcl.la)=0 v(xdut.xcl.lb)={vdd}
+   v(xnext.xch.la)=0 v(xnext.xch.lb)={vdd} v(xnext.xcl.la)=0 v(xnext.xcl.lb)={vdd}
+   v(xcg.xph1.n)=0 v(p1)=0 v(xcg.xph2.n)={vdd} v(p2)={vdd}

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
shell rm -f residue.txt
save v(p1e) v(p2e) v(vip) v(vin) v(vop) v(von) v(nop) v(non) v(dh) v(dl) v(ndh) v(ndl) v(stair)
tran 0.5n 2040n
let last = length(time) - 1
if time[last] < 2039n
  echo "error: the transient stopped early"
  quit 1
end
wrdata residue.txt v(p2e) v(p1e) v(vip)-v(vin) v(vop)-v(von) v(dh) v(dl) (v(vop)+v(von))/2 v(stair) v(nop)-v(non) v(ndh) v(ndl)
quit 0
.endc

.end
