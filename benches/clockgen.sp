clock generator timing, start-up and power into converter loads
* ==========================================================================
*  clockgen.sp   clock generator timing, start-up and power
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/clockgen.spice
.param vdd=1.8
.csparam supply={vdd}
.options num_threads=1

* ---- supply and clock ------------------------------------------------------

VDD    vdd   0     {vdd}
VCLK   clks  0     pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
RCLK   clks  clk   100

XDUT   clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* ---- start state of the two NOR latches -------------------------------------
* The operating point is solved with each latch output and its phase held
* at the state below, and the transient then releases them. The timing run
* starts from the state that the clock's low level sets anyway.

.param start1 = 0
.param start2 = 1
.ic v(xdut.xph1.n)={start1*vdd} v(p1)={start1*vdd}
+   v(xdut.xph2.n)={start2*vdd} v(p2)={start2*vdd}

* ---- loads of the converter ------------------------------------------------
* Every gate on each line, counted from the S/H, the six slices and the
* flash, with 60 fF of wire a line (the converter's estimate) and 10 fF
* more on CK2 inside the flash. Odd slices sample in P2 and amplify in P1,
* even slices the opposite, and the S/H tracks in P1. Switch channels sit
* at the levels they pass: 0.45 V at the S/H input, 0.55 V in the stages
* and 1.42 V at the PMOS switches.

VCHIN  chin  0     0.45
VCHLO  chlo  0     0.55
VCHHI  chhi  0     1.42

* P1: S/H input switches and SG, S1 and SG of slices 2, 4, 6, S3, SO and
* the DAC leg NAND inputs of slices 1, 3, 5
XP1SH  chin  p1    chin  0     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 m=2  ad=2.9   as=2.9   pd=20.58 ps=20.58
XP1SG  chlo  p1    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  m=8  ad=0.122 as=0.122 pd=1.42  ps=1.42
XP1S1  chlo  p1    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  m=12 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP1S3  0     p1    0     0     sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=6  ad=1.16  as=1.16  pd=8.58  ps=8.58
XP1SO  chlo  p1    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 m=6  ad=1.74  as=1.74  pd=12.58 ps=12.58
XP1NN  0     p1    0     0     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=12 ad=0.244 as=0.244 pd=2.26  ps=2.26
XP1NP  vdd   p1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=12 ad=0.244 as=0.244 pd=2.26  ps=2.26
CWP1   p1    0     60f

* P2: S/H sinks' S3, S1 and SG of slices 1, 3, 5, S3, SO and the DAC leg
* NAND inputs of slices 2, 4, 6
XP2SG  chlo  p2    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  m=6  ad=0.122 as=0.122 pd=1.42  ps=1.42
XP2S1  chlo  p2    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  m=12 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP2S3  0     p2    0     0     sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=8  ad=1.16  as=1.16  pd=8.58  ps=8.58
XP2SO  chlo  p2    chlo  0     sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 m=6  ad=1.74  as=1.74  pd=12.58 ps=12.58
XP2NN  0     p2    0     0     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=12 ad=0.244 as=0.244 pd=2.26  ps=2.26
XP2NP  vdd   p2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=12 ad=0.244 as=0.244 pd=2.26  ps=2.26
CWP2   p2    0     60f

* P1B: stack switches of slices 1, 3, 5
XP1BS  chhi  p1b   chhi  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 m=6  ad=0.29  as=0.29  pd=2.58  ps=2.58
CWP1B  p1b   0     60f

* P2B: S/H hold switches, stack switches of slices 2, 4, 6
XP2BH  chhi  p2b   chhi  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 m=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2BS  chhi  p2b   chhi  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 m=6  ad=0.29  as=0.29  pd=2.58  ps=2.58
CWP2B  p2b   0     60f

* P1E, P2E: the S0 control inverters of the S/H and slices 2, 4, 6, and
* of slices 1, 3, 5
XP1EN  p1ei  p1e   0     0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42  ps=1.42
XP1EP  p1ei  p1e   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=4  ad=0.244 as=0.244 pd=2.26  ps=2.26
XP2EN  p2ei  p2e   0     0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=3  ad=0.122 as=0.122 pd=1.42  ps=1.42
XP2EP  p2ei  p2e   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=3  ad=0.244 as=0.244 pd=2.26  ps=2.26
CWP1E  p1e   0     60f
CWP2E  p2e   0     60f

* P1R: S/H and slices 2, 4, 6. P2R: slices 1, 3, 5. Bottom-plate resets
* (2 um on C1a and C1b, 4 um on C2) and the S0 gate logic.
XP1RH  chin  p1r   chin  0     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  m=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XP1RA  chlo  p1r   chlo  0     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  m=12 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP1RB  chlo  p1r   chlo  0     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  m=6  ad=1.16  as=1.16  pd=8.58  ps=8.58
XP1RN  0     p1r   0     0     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=4  ad=0.244 as=0.244 pd=2.26  ps=2.26
XP1RP  vdd   p1r   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 m=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2RA  chlo  p2r   chlo  0     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  m=12 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP2RB  chlo  p2r   chlo  0     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  m=6  ad=1.16  as=1.16  pd=8.58  ps=8.58
XP2RN  0     p2r   0     0     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=3  ad=0.244 as=0.244 pd=2.26  ps=2.26
XP2RP  vdd   p2r   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 m=3  ad=0.58  as=0.58  pd=4.58  ps=4.58
CWP1R  p1r   0     60f
CWP2R  p2r   0     60f

* CK1: 6 comparators of slices 2, 4, 6. CK2: 6 of slices 1, 3, 5 and 7 of
* the flash. Each has a tail switch and four reset switches.
XCK1T  vdd   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 m=6  ad=0.435 as=0.435 pd=3.58  ps=3.58
XCK1R  0     ck1   0     0     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 m=24 ad=0.145 as=0.145 pd=1.58  ps=1.58
XCK2T  vdd   ck2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 m=13 ad=0.435 as=0.435 pd=3.58  ps=3.58
XCK2R  0     ck2   0     0     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 m=52 ad=0.145 as=0.145 pd=1.58  ps=1.58
CWCK1  ck1   0     60f
CWCK2  ck2   0     70f

* ---- measures --------------------------------------------------------------
* Periods 3 to 5 are measured. CLK rises at 10 ns + k 50 ns and falls 25 ns
* later. Each edge time starts at -1, so a measure that fails is caught.

.control
save v(clk) v(p1) v(p1b) v(p2) v(p1e) v(p2e) v(p1r) v(p2r) v(ck1) v(ck2) i(vdd)

* ---- start-up from the four latch states
* From the second clock period on, P1 must be high and P2 low 12 ns after
* each CLK rise, the reverse 12 ns after each fall, and the phases must
* not overlap.
let wrong = 0
let start_gap = 1
let start_bad = 0
foreach s1 0 1
  foreach s2 0 1
    alterparam start1 = $s1
    alterparam start2 = $s2
    reset
    tran 5p 210n 0 50p
    let half = supply/2
    * the forced state must be there at the start
    if (abs(v(p1)[0] - $s1*supply) > 0.1) | (abs(v(p2)[0] - $s2*supply) > 0.1)
      echo "error: the start state of the latches was not applied"
      quit 1
    end
    foreach k 1 2 3
      let rise = 10n + $k*50n
      let fall = rise + 25n
      let look_high = rise + 12n
      let look_low  = fall + 12n
      let from_rise = rise - 3n
      let from_fall = fall - 3n
      foreach name a1 a2 b1 b2 t2f t1r t1f t2r
        let $name = -10
      end
      meas tran a1  find v(p1) at=$&look_high > /dev/null
      meas tran a2  find v(p2) at=$&look_high > /dev/null
      meas tran b1  find v(p1) at=$&look_low  > /dev/null
      meas tran b2  find v(p2) at=$&look_low  > /dev/null
      meas tran t2f when v(p2)=$&half fall=1 td=$&from_rise > /dev/null
      meas tran t1r when v(p1)=$&half rise=1 td=$&from_rise > /dev/null
      meas tran t1f when v(p1)=$&half fall=1 td=$&from_fall > /dev/null
      meas tran t2r when v(p2)=$&half rise=1 td=$&from_fall > /dev/null
      if (a1 < half) | (a2 > half) | (b1 > half) | (b2 < half)
        let wrong = wrong + 1
      end
      if (a1 < -1) | (a2 < -1) | (b1 < -1) | (b2 < -1)
        let start_bad = 1
      end
      if (t2f < 0) | (t1r < 0) | (t1f < 0) | (t2r < 0)
        let start_bad = 1
      else
        if t1r - t2f < start_gap
          let start_gap = t1r - t2f
        end
        if t2r - t1f < start_gap
          let start_gap = t2r - t1f
        end
      end
    end
    echo "start state P1 $s1 P2 $s2: wrong levels so far $&wrong"
  end
end
if start_bad > 0
  echo "error: a start-up measure failed"
  quit 1
end
let start_gap_ns = start_gap*1e9
set startup_wrong = "$&wrong"
set startup_gap = "$&start_gap_ns"

* ---- timing run
alterparam start1 = 0
alterparam start2 = 1
reset
tran 5p 270n 0 50p

let half  = supply/2
let gap   = 1
let lead  = 1
let skew  = 0
let pulse = 1
let high  = 1
let bad   = 0

foreach k 2 3 4
  let start  = 10n + $k*50n - 2n
  let finish = start + 25n
  let later  = start + 50n
  foreach name t1r t1er t1rr t1rf t2f t2ef t1f t1ef t2r t2er t2rr t2rf t2fn
    let $name = -1
  end
  meas tran t2f  when v(p2)=$&half  fall=1 td=$&start  > /dev/null
  meas tran t2ef when v(p2e)=$&half fall=1 td=$&start  > /dev/null
  meas tran t1r  when v(p1)=$&half  rise=1 td=$&start  > /dev/null
  meas tran t1er when v(p1e)=$&half rise=1 td=$&start  > /dev/null
  meas tran t1rr when v(p1r)=$&half rise=1 td=$&start  > /dev/null
  meas tran t1rf when v(p1r)=$&half fall=1 td=$&start  > /dev/null
  meas tran t1f  when v(p1)=$&half  fall=1 td=$&finish > /dev/null
  meas tran t1ef when v(p1e)=$&half fall=1 td=$&finish > /dev/null
  meas tran t2r  when v(p2)=$&half  rise=1 td=$&finish > /dev/null
  meas tran t2er when v(p2e)=$&half rise=1 td=$&finish > /dev/null
  meas tran t2rr when v(p2r)=$&half rise=1 td=$&finish > /dev/null
  meas tran t2rf when v(p2r)=$&half fall=1 td=$&finish > /dev/null
  meas tran t2fn when v(p2)=$&half  fall=1 td=$&later  > /dev/null
  foreach name t1r t1er t1rr t1rf t2f t2ef t1f t1ef t2r t2er t2rr t2rf t2fn
    if $name < 0
      let bad = 1
    end
  end

  foreach span t1r-t2f t2r-t1f
    let value = $span
    if value < gap
      let gap = value
    end
  end
  foreach span t1f-t1ef t2fn-t2ef
    let value = $span
    if value < lead
      let lead = value
    end
  end
  foreach span t1er-t1r t1r-t1er t2er-t2r t2r-t2er
    let value = $span
    if value > skew
      let skew = value
    end
  end
  foreach span t1rf-t1rr t2rf-t2rr
    let value = $span
    if value < pulse
      let pulse = value
    end
  end
  foreach span t1f-t1r t2fn-t2r
    let value = $span
    if value < high
      let high = value
    end
  end
end

* ---- edge times in period 3
* Delays run from CLK at the pin. Transitions are 10 to 90%. Each skew
* is the later edge minus the earlier, so all of them print positive.

let low   = 0.1*supply
let top   = 0.9*supply
let start = 10n + 3*50n - 2n
let later = start + 25n
foreach name tclkr tclkf tp1r tp2r tp1f tp1bf tp1er tp1ef tp2ef tck1r tck1f tck2f tp1rr tr10 tr90 tf90 tf10 te90 te10 tc90 tc10
  let $name = -1
end
meas tran tclkr when v(clk)=$&half  rise=1 td=$&start > /dev/null
meas tran tclkf when v(clk)=$&half  fall=1 td=$&start > /dev/null
meas tran tp1r  when v(p1)=$&half   rise=1 td=$&start > /dev/null
meas tran tp1f  when v(p1)=$&half   fall=1 td=$&later > /dev/null
meas tran tp1bf when v(p1b)=$&half  fall=1 td=$&start > /dev/null
meas tran tp1er when v(p1e)=$&half  rise=1 td=$&start > /dev/null
meas tran tp1ef when v(p1e)=$&half  fall=1 td=$&later > /dev/null
meas tran tp2r  when v(p2)=$&half   rise=1 td=$&later > /dev/null
meas tran tp2ef when v(p2e)=$&half  fall=1 td=$&start > /dev/null
meas tran tck1r when v(ck1)=$&half  rise=1 td=$&start > /dev/null
meas tran tck1f when v(ck1)=$&half  fall=1 td=$&later > /dev/null
meas tran tck2f when v(ck2)=$&half  fall=1 td=$&start > /dev/null
meas tran tp1rr when v(p1r)=$&half  rise=1 td=$&start > /dev/null
meas tran tr10  when v(p1)=$&low    rise=1 td=$&start > /dev/null
meas tran tr90  when v(p1)=$&top    rise=1 td=$&start > /dev/null
meas tran tf90  when v(p1)=$&top    fall=1 td=$&later > /dev/null
meas tran tf10  when v(p1)=$&low    fall=1 td=$&later > /dev/null
meas tran te90  when v(p1e)=$&top   fall=1 td=$&later > /dev/null
meas tran te10  when v(p1e)=$&low   fall=1 td=$&later > /dev/null
meas tran tc90  when v(ck1)=$&top   fall=1 td=$&later > /dev/null
meas tran tc10  when v(ck1)=$&low   fall=1 td=$&later > /dev/null
foreach name tclkr tclkf tp1r tp2r tp1f tp1bf tp1er tp1ef tp2ef tck1r tck1f tck2f tp1rr tr10 tr90 tf90 tf10 te90 te10 tc90 tc10
  if $name < 0
    let bad = 1
  end
end

let drawn = -supply*i(vdd)
let power = -1
meas tran power avg drawn from=110n to=210n > /dev/null

if bad > 0
  echo "error: a clock edge is missing"
  quit 1
end
if power < 0
  echo "error: the power measure failed"
  quit 1
end

let gap_ns   = gap*1e9
let lead_ns  = lead*1e9
let skew_ns  = skew*1e9
let pulse_ns = pulse*1e9
let high_ns  = high*1e9
let power_uw = power*1e6
let idd_ua   = power/supply*1e6

let p1_delay_ns     = (tp1r - tclkr)*1e9
let p2_delay_ns     = (tp2r - tclkf)*1e9
let p2_fall_ns      = (tp2ef - tclkr)*1e9
let p1_rise_ns      = (tr90 - tr10)*1e9
let p1_fall_ns      = (tf10 - tf90)*1e9
let p1e_fall_ns     = (te10 - te90)*1e9
let ck1_fall_ns     = (tc10 - tc90)*1e9
let p1b_skew_ns     = abs(tp1bf - tp1r)*1e9
let ck_rise_skew_ns = abs(tck1r - tp1er)*1e9
let ck1_fall_skew_ns = abs(tck1f - tp1ef)*1e9
let ck2_fall_skew_ns = abs(tck2f - tp2ef)*1e9
let reset_start_ns  = abs(tp1rr - tp1r)*1e9

echo "startup_wrong_levels = $startup_wrong"
echo "startup_nonoverlap_ns = $startup_gap"
echo "nonoverlap_ns = $&gap_ns"
echo "early_lead_ns = $&lead_ns"
echo "early_rise_skew_ns = $&skew_ns"
echo "reset_pulse_ns = $&pulse_ns"
echo "reset_start_skew_ns = $&reset_start_ns"
echo "phase_high_ns = $&high_ns"
echo "p1_delay_ns = $&p1_delay_ns"
echo "p2_delay_ns = $&p2_delay_ns"
echo "p2e_delay_ns = $&p2_fall_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1e_fall_ns = $&p1e_fall_ns"
echo "ck1_fall_ns = $&ck1_fall_ns"
echo "p1b_skew_ns = $&p1b_skew_ns"
echo "ck_rise_skew_ns = $&ck_rise_skew_ns"
echo "ck1_fall_skew_ns = $&ck1_fall_skew_ns"
echo "ck2_fall_skew_ns = $&ck2_fall_skew_ns"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
quit 0
.endc
.end
