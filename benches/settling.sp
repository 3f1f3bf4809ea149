residue stage settling into the next stage after follower turn-on
* ==========================================================================
*  settling.sp   residue settling after follower turn-on
* ==========================================================================

.include ../ip/slice.spice

.param vdd = 1.8
* The default reltol leaves charge errors of about 2 mV on the floating
* capacitor nodes, twice the linearity limit.
.options num_threads=1 reltol=1e-4

* ---- supplies, references and bias
VDD     vdd     0       {vdd}
VREFP   refp    0       1.55
VREFN   refn    0       1.05
IBIAS   vdd     ibias   20u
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
* Levels change 2 ns into each amplify phase and are sampled in the next
* sampling phase. The first judged period takes an input 0.2 mV above the
* threshold of comparator H after -FS, so its decision is late and opposite
* to the previous one. The second takes 0.2 mV below the threshold of L
* after +FS. SEL adds the tap difference T5 - T3 to the plain level.
VLEVEL  level   0       pwl(0 0
+ 112n 0    113n -0.5    162n -0.5   163n 0       337n 0)
VSEL    sel     0       pwl(0 0
+ 162n 0    163n 1       212n 1      213n 0       337n 0     338n -1)
VOVER   over    0       pwl(0 0
+ 162n 0    163n 0.2m    212n 0.2m   213n 0.5     337n 0.5   338n -0.2m)
BDIF    dif     0       v = v(level) + v(over) + v(sel)*(v(t5) - v(t3))
EMID    mid     0       t4      0       1
ESP     sp      mid     dif     0       0.5
ESN     sn      mid     dif     0       -0.5
RSP     sp      vip     50
RSN     sn      vin     50

* ---- stage under test and the next stage as its load
XDUT    vip vin vop von p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refp refn dh dl vdd 0 slice
XNEXT   vop von nop non p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn ndh ndl vdd 0 slice

* ---- decision wires to the logic (estimate)
CDH     dh      0       10f
CDL     dl      0       10f
CNDH    ndh     0       10f
CNDL    ndl     0       10f

.control
set wr_singlescale
shell rm -f settling.txt
save v(p1) v(vop) v(von) v(dh) v(dl) v(vip) v(vin)
tran 0.05n 520n
let last = length(time) - 1
if time[last] < 519n
  echo "error: the transient stopped early"
  quit 1
end
wrdata settling.txt v(p1) v(vop)-v(von) v(dh) v(dl) v(vip)-v(vin)
quit 0
.endc

.end
