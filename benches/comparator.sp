comparator offset and decision time, one mismatch sample
* ==========================================================================
*  comparator.sp   offset search and decision time of comparator H
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
.options num_threads=1

* ---- supplies and references
VDD     vdd     0       {vdd}
VREFP   refp    0       {refp}
VREFN   refn    0       {refn}
IBIAS   vdd     ibias   {ibias}
XB      ibias   refp    refn    vbn     top     bot     vdd     0       bias
XL      top     bot     t1 t2 t3 t4 t5 t6 t7    0       ladder

* ---- stage output equivalent
* The followers of a stage at 80 uA drive the inputs through their 50 ohm
* gate sources, loaded by the next stage's 400 fF of capacitors. The gates
* sit at 1.27 V, the stage's gate common mode in the flash bench at tt,
* so the inputs share the common mode of the taps as in the converter.
VGP     sgp     0       1.27
VGN     sgn     0       1.27
RGP     sgp     gp      50
RGN     sgn     gn      50
XOP     vdd     gp      inp     inp     sky130_fd_pr__nfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XON     vdd     gn      inn     inn     sky130_fd_pr__nfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XSOP1   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSOP2   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSOP3   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSOP4   inp     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSON1   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSON2   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSON3   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XSON4   inn     vbn     0       0       sky130_fd_pr__nfet_01v8  w=6  l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58
XCOP    inp     0       sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14
XCON    inn     0       sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14

* ---- clock
* CLK starts low, so CK2 is high and the comparators sit in reset at the
* operating point, as after a full reset in the converter. CLK rises at
* 0.2 ns and the decision that follows is the one judged.
VCLK    sclk    0       pulse(0 {vdd} 0.2n 100p 100p 24.9n 50n)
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
CCK1    ck1     0       0.24p
CCK2    ck2     0       0.4p

* ---- comparators
* The device under test is comparator H (RP = T5, RN = T3). Its sibling L
* shares the inputs and taps, as in a stage.
XH      inp     inn     t5      t3      ck2     q       qb      d       vdd     0       comparator
XL2     inp     inn     t3      t5      ck2     ql      qlb     dl      vdd     0       comparator

* ---- loads
* one NAND input of the stage's DAC leg drivers on each output
XDQN    nq      q       0       0       sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDQP    nq      q       vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDQBN   nqb     qb      0       0       sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDQBP   nqb     qb      vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDLN    nql     ql      0       0       sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDLP    nql     ql      vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDLBN   nqlb    qlb     0       0       sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDLBP   nqlb    qlb     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
* wire to the logic's bridge (estimate)
CD      d       0       10f
CDL     dl      0       10f

* ---- search
* The gate difference x spans 0 to 260 mV about the 115 mV of T5 - T3. Both
* ends run first, then 12 bisection steps to 63 uV. Each step logs x, the
* input and reference differences over the 0.2 ns before CLK rises, and
* q - qb at the end. The trip point moves by about 1 mV with the time
* step, alike for every sample, so the search and the decision runs share
* one 10 ps step. The post script checks the bracket and the log.
.control
* gate common mode, as VGP and VGN
let gate = 1.27
set wr_singlescale
shell rm -f search.txt decide_high.txt decide_low.txt
save v(ck2) v(q) v(qb) v(inp) v(inn) v(t5) v(t3)

let span = 0.26
let low = 0
let high = span
let step = 0
let steps = 14
let vin_low = 0
let vin_high = 0
while step lt steps
  if step = 0
    let x = low
  else
    if step = 1
      let x = high
    else
      let x = (low + high)/2
    end
  end
  alter vgp dc = gate + x/2
  alter vgn dc = gate - x/2
  tran 10p 3n
  let vinp = -10
  let vinn = -10
  let vrp = -10
  let vrn = -10
  meas tran vinp avg v(inp) from=0 to=0.2n > /dev/null
  meas tran vinn avg v(inn) from=0 to=0.2n > /dev/null
  meas tran vrp avg v(t5) from=0 to=0.2n > /dev/null
  meas tran vrn avg v(t3) from=0 to=0.2n > /dev/null
  let vin = vinp - vinn
  let vref = vrp - vrn
  let last = length(time) - 1
  let out = v(q)[last] - v(qb)[last]
  echo "$&x $&vin $&vref $&out" >> search.txt
  if step = 0
    let vin_low = vin
  end
  if step = 1
    let vin_high = vin
  end
  if step gt 1
    if out gt 0
      let high = x
    else
      let low = x
    end
  end
  destroy all
  let step = step + 1
end

* ---- decision time and kick
* 0.2 mV past the trip point either way, the slowest case of the stages
let gain = (vin_high - vin_low)/span
let x = (low + high)/2 + 0.2m/gain
alter vgp dc = gate + x/2
alter vgn dc = gate - x/2
tran 10p 4n
wrdata decide_high.txt v(ck2) v(q) v(qb)
* kick, the largest move of an input and of tap T5 after CLK rises
let before = -10
let top = -10
let bottom = -10
meas tran before avg v(inp) from=0 to=0.2n > /dev/null
meas tran top max v(inp) from=0.2n to=4n > /dev/null
meas tran bottom min v(inp) from=0.2n to=4n > /dev/null
let tap_before = -10
let tap_top = -10
let tap_bottom = -10
meas tran tap_before avg v(t5) from=0 to=0.2n > /dev/null
meas tran tap_top max v(t5) from=0.2n to=4n > /dev/null
meas tran tap_bottom min v(t5) from=0.2n to=4n > /dev/null
if (before lt -1) | (top lt -1) | (bottom lt -1) | (tap_before lt -1) | (tap_top lt -1) | (tap_bottom lt -1)
  echo "error: a kick measure failed"
  quit 1
end
let kick = 1000 * (top - before)
if before - bottom gt top - before
  let kick = 1000 * (before - bottom)
end
let tap_kick = 1000 * (tap_top - tap_before)
if tap_before - tap_bottom gt tap_top - tap_before
  let tap_kick = 1000 * (tap_before - tap_bottom)
end
echo "kick_mv = $&kick"
echo "tap_kick_mv = $&tap_kick"
destroy all
let x = (low + high)/2 - 0.2m/gain
alter vgp dc = gate + x/2
alter vgn dc = gate - x/2
tran 10p 4n
wrdata decide_low.txt v(ck2) v(q) v(qb)
quit 0
.endc

.end
