comparator offset and decision time, one mismatch sample
* ==========================================================================
*  comparator.sp   offset search and decision time of comparator H
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/slice.spice
.include ../ip/stage.spice
.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
* At the default reltol the charge lost on the driving stage's floating
* gates moved its output common mode and the offset by 9 mV, and at 3e-4
* the trip point still moved by more than 0.2 mV from step to step.
.options num_threads=1 reltol=1e-4

* ---- search span
* The driving slice's DAC step is widened by (span/2 - s) for search point
* s, so s = span/2 gives the converter's step.
.param span = 0.24
.csparam span = {span}
.csparam refp_level = {refp}
.csparam refn_level = {refn}

* ---- supplies, references and bias
VDD     vdd     0       {vdd}
VREFP   refp    0       {refp}
VREFN   refn    0       {refn}
IBIAS   vdd     ibias   {ibias}
XB      ibias   refp    refn    vbn     top     bot     vdd     0       bias
XL      top     bot     t1 t2 t3 t4 t5 t6 t7    0       ladder

* ---- clock
* CLK is low for 15 ns, while the driving slice samples, and high for
* 25 ns, while it amplifies and the slice under test samples its output.
* The comparator fires as CLK falls, every 40 ns from 25.2 ns.
VCLK    sclk    0       pulse(0 {vdd} 0.2n 100p 100p 24.9n 40n)
RCLK    sclk    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* clock loads of slices 3 to 6 and their comparators, as in the headroom bench
CP1     p1      0       1.35p
CP2     p2      0       1.35p
CP1B    p1b     0       0.42p
CP2B    p2b     0       0.42p
CP1E    p1e     0       0.26p
CP2E    p2e     0       0.26p
CP1R    p1r     0       0.16p
CP2R    p2r     0       0.16p
CCK1    ck1     0       0.18p
CCK2    ck2     0       0.18p
* output switches SO of slices 3 to 6, about 11 fF each
CSO1    p1      0       44f
CSO2    p2      0       44f

* ---- driving slice
* Slice 1 of the converter, fed 0.31 V at 0.48 V common mode from 50 ohm
* a side. The input lies above its upper threshold, so its DAC subtracts a
* step and its comparators decide far from their thresholds. Its DAC references are its own, and the search
* moves them while it samples, so its input never changes.
VSP     ssp     0       0.635
VSN     ssn     0       0.325
RSP     ssp     sp      50
RSN     ssn     sn      50
VREFPD  refpd   0       {refp + span/4}
VREFND  refnd   0       {refn - span/4}
XDRIVE  sp sn inp inn p2 p2b p2e p2r p1 p1b ck2 t3 t5 vbn refpd refnd ddh ddl vdd 0 slice

* ---- slice under test
* Slice 2 of the converter. Its stage samples the driving slice's output,
* and its comparator H (RP = T5, RN = T3) is the one judged.
XDUT    inp inn outp outn p1 p1b p1e p1r p2 p2b ck1 t3 t5 vbn refp refn d dl vdd 0 slice

* ---- defined start of the SR latches
.ic v(xdrive.xch.la)=0 v(xdrive.xch.lb)={vdd} v(xdrive.xcl.la)=0 v(xdrive.xcl.lb)={vdd}
+   v(xdut.xch.la)=0 v(xdut.xch.lb)={vdd} v(xdut.xcl.la)=0 v(xdut.xcl.lb)={vdd}

* ---- decision wires to the logic (estimate)
CD      d       0       10f
CDL     dl      0       10f
CDDH    ddh     0       10f
CDDL    ddl     0       10f

* ---- search
* One transient holds the whole search. The first two decisions warm the
* slices up. Each later one is a search step: both ends first, then
* bisection. The decision is read 6 ns after CLK falls, while the driving
* slice samples with its DAC legs open, and its references move then for
* the next step. Each step logs s, the input and reference differences over
* the 0.2 ns before CLK falls, and q - qb when read. Two more decisions,
* 1 mV past the bracket's ends either way, give the decision time and
* kick. The trip point moves with the decisions before it, so 0.2 mV past
* the bracket's middle, and later past its ends, went the wrong way in one
* of 50 samples.
.control
set wr_singlescale
shell rm -f search.txt decide_high.txt decide_low.txt
save v(clk) v(ck1) v(p1) v(xdut.h) v(xdut.hb) v(inp) v(inn) v(t5) v(t3)

let warm = 2
let steps = 12
let period = 40n
let first = 25.2n
let low = 0
let high = span
let vin_low = 0
let vin_high = 0
let gain = 0
let s = low
let fire = 0
let total = warm + steps + 2
let read_at = first + 6n
let stop_time = first + (total - 1)*period + 4.5n
stop when time > $&read_at
tran 10p $&stop_time 0 1n

while fire lt total
  let fall = first + fire*period
  let step = fire - warm
  if step ge 0
    let vinp = -10
    let vinn = -10
    let vrp = -10
    let vrn = -10
    let sample_at = fall - 0.1n
    meas tran vinp find v(inp) at=$&sample_at > /dev/null
    meas tran vinn find v(inn) at=$&sample_at > /dev/null
    meas tran vrp find v(t5) at=$&sample_at > /dev/null
    meas tran vrn find v(t3) at=$&sample_at > /dev/null
    let vin = vinp - vinn
    let vref = vrp - vrn
    let last = length(time) - 1
    let out = v(xdut.h)[last] - v(xdut.hb)[last]
    if step lt steps
      echo "$&s $&vin $&vref $&out" >> search.txt
      if step = 0
        let vin_low = vin
        let s = high
      end
      if step = 1
        let vin_high = vin
        let gain = (vin_high - vin_low)/span
      end
      if step gt 1
        if out gt 0
          let high = s
        else
          let low = s
        end
      end
      if step ge 1
        let s = (low + high)/2
      end
      if step = steps - 1
        let s = high + 1m/gain
      end
    end
    if step = steps
      let fall_high = fall
      let s = low - 1m/gain
    end
    if step = steps + 1
      let fall_low = fall
    end
  end
  let cut = span/2 - s
  alter vrefpd dc = refp_level + cut/2
  alter vrefnd dc = refn_level - cut/2
  let fire = fire + 1
  let read_at = first + fire*period + 6n
  delete all
  if fire lt total
    stop when time > $&read_at
  end
  resume
end

* ---- kick
* The largest move of an input from CLK's fall until P1 falls to half
* supply, after which the slices' own phase edge moves the inputs, and the
* largest move of tap T5 within 4 ns, both at the decision above the trip.
let p1_fall = -1
meas tran p1_fall when v(p1)=0.9 fall=1 from=$&fall_high > /dev/null
let kick_end = fall_high + 4n
let before = -10
let top = -10
let bottom = -10
let tap_before = -10
let tap_top = -10
let tap_bottom = -10
let sample_at = fall_high - 0.1n
meas tran before find v(inp) at=$&sample_at > /dev/null
meas tran top max v(inp) from=$&fall_high to=$&p1_fall > /dev/null
meas tran bottom min v(inp) from=$&fall_high to=$&p1_fall > /dev/null
meas tran tap_before find v(t5) at=$&sample_at > /dev/null
meas tran tap_top max v(t5) from=$&fall_high to=$&kick_end > /dev/null
meas tran tap_bottom min v(t5) from=$&fall_high to=$&kick_end > /dev/null
if (p1_fall lt 0) | (before lt -1) | (top lt -1) | (bottom lt -1) | (tap_before lt -1) | (tap_top lt -1) | (tap_bottom lt -1)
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

* ---- decision records
* 0.5 ns before each judged CLK fall to 4 ns after
let n = length(time)
let from_high = floor(n - mean(time ge (fall_high - 0.5n))*n + 0.5)
let to_high = floor(n - mean(time gt (fall_high + 4n))*n + 0.5) - 1
let from_low = floor(n - mean(time ge (fall_low - 0.5n))*n + 0.5)
let to_low = floor(n - mean(time gt (fall_low + 4n))*n + 0.5) - 1
let time_high = time[from_high,to_high]
let clock_high = v(ck1)[from_high,to_high]
let q_high = v(xdut.h)[from_high,to_high]
let qb_high = v(xdut.hb)[from_high,to_high]
let time_low = time[from_low,to_low]
let clock_low = v(ck1)[from_low,to_low]
let q_low = v(xdut.h)[from_low,to_low]
let qb_low = v(xdut.hb)[from_low,to_low]
setplot new
let time_high = tran1.time_high
let clock_high = tran1.clock_high
let q_high = tran1.q_high
let qb_high = tran1.qb_high
setscale time_high
wrdata decide_high.txt clock_high q_high qb_high
setplot new
let time_low = tran1.time_low
let clock_low = tran1.clock_low
let q_low = tran1.q_low
let qb_low = tran1.qb_low
setscale time_low
wrdata decide_low.txt clock_low q_low qb_low
quit 0
.endc

.end
