clock generator timing and power into converter loads
* ==========================================================================
*  clockgen.sp   clock generator timing and power into converter loads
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

* ---- loads of the converter (estimates) ------------------------------------
* P1, P2    S1, SG, reset and S3 or S4 gates of half the S/H and stages, wire
* P1B, P2B  PMOS gates of the amplify switches, wire
* P1E, P2E  S0 gates of half the S/H and stages, wire
* P1R, P2R  bottom-plate reset gates of half the S/H and stages, wire
* CK1       6 comparators of the even stages at 30 fF, 60 fF wire
* CK2       6 comparators of the odd stages and 7 of the flash, 60 fF wire

CP1    p1    0     1.5p
CP2    p2    0     1.5p
CP1B   p1b   0     0.5p
CP2B   p2b   0     0.5p
CP1E   p1e   0     0.3p
CP2E   p2e   0     0.3p
CP1R   p1r   0     0.2p
CP2R   p2r   0     0.2p
CCK1   ck1   0     0.25p
CCK2   ck2   0     0.45p

* ---- measures --------------------------------------------------------------
* Periods 3 to 5 are measured. CLK rises at 10 ns + k 50 ns and falls 25 ns
* later. Each edge time starts at -1, so a measure that fails is caught.

.control
save v(clk) v(p1) v(p1b) v(p2) v(p1e) v(p2e) v(p1r) v(p2r) v(ck1) v(ck2) i(vdd)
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
