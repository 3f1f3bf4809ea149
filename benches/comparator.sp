comparator offset and decision time, one mismatch sample
* ==========================================================================
*  comparator.sp   offset search and decision time of comparator H
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/comparator.spice
.include ../ip/ladder.spice

.param vdd = 1.8
.options num_threads=1

* ---- supplies and references
VDD     vdd     0       {vdd}
VREFP   refp    0       1.55
VREFN   refn    0       1.05
IBIAS   vdd     nbias   20u

* ---- bias equivalent
* Kit-device copy of the bias block, so that the ladder and the stage
* outputs sit at the common mode of each corner.
XMB     nbias   nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XFP     vdd     refp    top     top     sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XFN     vdd     refn    bot     bot     sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XSP1    top     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSP2    top     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSN1    bot     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSN2    bot     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---- ladder
XL      top     bot     t1 t2 t3 t4 t5 t6 t7    0       ladder

* ---- stage output equivalent
* Followers at 60 uA drive the inputs, loaded by the next stage's 400 fF.
VGP     sgp     0       1.3
VGN     sgn     0       1.3
RGP     sgp     gp      50
RGN     sgn     gn      50
XOP     vdd     gp      inp     inp     sky130_fd_pr__nfet_01v8  w=6  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XON     vdd     gn      inn     inn     sky130_fd_pr__nfet_01v8  w=6  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSOP1   inp     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSOP2   inp     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSOP3   inp     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON1   inn     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON2   inn     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSON3   inn     nbias   0       0       sky130_fd_pr__nfet_01v8  w=4  l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XCOP    inp     0       sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14
XCON    inn     0       sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14

* ---- clock
* High (reset) from the start, falling at 5 ns and 55 ns. The second
* decision is the one judged, after a full reset like the converter's.
VCK     sck     0       pulse({vdd} 0 5n 100p 100p 24.9n 50n)
RCK     sck     ck      100

* ---- comparators
* The device under test is comparator H (RP = T5, RN = T3). Its sibling L
* shares the inputs and taps, as in a stage.
XH      inp     inn     t5      t3      ck      q       qb      d       vdd     0       comparator
XL2     inp     inn     t3      t5      ck      ql      qlb     dl      vdd     0       comparator

* ---- loads
* DAC leg drivers, about 5 fF each
XDQN    nq      q       0       0       sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDQP    nq      q       vdd     vdd     sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XDQBN   nqb     qb      0       0       sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDQBP   nqb     qb      vdd     vdd     sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XDLN    nql     ql      0       0       sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDLP    nql     ql      vdd     vdd     sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XDLBN   nqlb    qlb     0       0       sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDLBP   nqlb    qlb     vdd     vdd     sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
* wire to the logic's bridge (estimate)
CD      d       0       10f
CDL     dl      0       10f

.control
set wr_singlescale
shell rm -f search.txt decide_high.txt decide_low.txt
save v(ck) v(q) v(qb) v(inp) v(inn) v(t5) v(t3)

* ---- search
* The gate difference x spans 0 to 260 mV. Both ends run first, then a
* bisection to 63 uV. Each step logs x, the input and reference
* differences just before the judged edge, and q - qb at the end.
let span = 0.26
let low = 0
let high = span
let step = 0
while step < 14
  if step = 0
    let x = low
  else
    if step = 1
      let x = high
    else
      let x = (low + high)/2
    end
  end
  alter vgp dc = 1.3 + x/2
  alter vgn dc = 1.3 - x/2
  tran 20p 60n
  let window = (time > 53.9n) * (time < 54.9n)
  let vin = mean(window*(v(inp) - v(inn)))/mean(window)
  let vref = mean(window*(v(t5) - v(t3)))/mean(window)
  let last = length(time) - 1
  let out = v(q)[last] - v(qb)[last]
  echo "$&x $&vin $&vref $&out" >> search.txt
  if step = 0
    let vin_low = vin
  end
  if step = 1
    let vin_high = vin
  end
  if step > 1
    if out > 0
      let high = x
    else
      let low = x
    end
  end
  destroy all
  let step = step + 1
end

* ---- decision time
* Runs at 1 mV past the trip point either way, scaled by the follower gain.
let gain = (vin_high - vin_low)/span
let offset = 1m/gain
let x = (low + high)/2 + offset
alter vgp dc = 1.3 + x/2
alter vgn dc = 1.3 - x/2
tran 5p 60n
let window = (time > 53.9n) * (time < 54.9n)
let vin = mean(window*(v(inp) - v(inn)))/mean(window)
let vref = mean(window*(v(t5) - v(t3)))/mean(window)
let last = length(time) - 1
let out = v(q)[last] - v(qb)[last]
echo "$&x $&vin $&vref $&out" >> search.txt
wrdata decide_high.txt v(ck) v(q) v(qb)
destroy all
let x = (low + high)/2 - offset
alter vgp dc = 1.3 + x/2
alter vgn dc = 1.3 - x/2
tran 5p 60n
let window = (time > 53.9n) * (time < 54.9n)
let vin = mean(window*(v(inp) - v(inn)))/mean(window)
let vref = mean(window*(v(t5) - v(t3)))/mean(window)
let last = length(time) - 1
let out = v(q)[last] - v(qb)[last]
echo "$&x $&vin $&vref $&out" >> search.txt
wrdata decide_low.txt v(ck) v(q) v(qb)
.endc

.end
