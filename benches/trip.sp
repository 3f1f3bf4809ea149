trip points of slice 2's comparators in the converter
* ==========================================================================
*  trip.sp   slice 2's comparator trip points in the whole converter
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/adc.spice
.include ../ip/flash.spice
.include ../ip/slice.spice
.include ../ip/stage.spice
.include ../ip/sha.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
.csparam supply = {vdd}
* Floating capacitor nodes need the tighter reltol to hold their charge,
* as in the converter's block run.
.options num_threads=1 klu reltol=1e-4

* ---- supplies, references and bias, as in the converter bench
VDD     vdd       0         {vdd}
VREFP   refp_src  0         {refp}
RREFP   refp_src  refp      5
VREFN   refn_src  0         {refn}
RREFN   refn_src  refn      5
IBIAS   vdd       ibias     {ibias}

* ---- clock
* 20 MHz through 100 ohm. P1 is high while CLK is high. The S/H samples
* at the end of P1, slice 1 decides at the end of the next P2 and slice 2
* at the end of the P1 after it, 50 ns after the S/H.
VCLK    clock_src 0         pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK    clock_src clk       100

* ---- input
* 100 ohm differential source about 0.45 V. The search sets its level
* between samples.
.param common = 0.45
.csparam common_level = {common}
VINP    inp_src   0         {common + 0.15}
VINN    inn_src   0         {common - 0.15}
RINP    inp_src   inp       50
RINN    inn_src   inn       50

Xadc inp inn clk ibias refp refn vdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 f0 f1 f2 f3 f4 f5 f6 adc

* ---- search
* Two bisections share the run and take the S/H's samples in turn. The
* upper search holds the input between 0.24 and 0.36 V, so that slice 1
* decides high and its residue crosses the threshold of slice 2's
* comparator H (decision D3). The lower one holds it between -0.36 and
* -0.24 V, so that slice 1 decides low and its residue crosses that of
* comparator L (D2). Sample j is taken 25 ns + 50j ns and decided by
* slice 2 50 ns later. Its decision is read 6 ns after that and sets the
* input of sample j + 2, the same search's next. Each search takes two
* warm-up samples at its low end, then its two ends, then bisection. Each
* step logs the span point, slice 1's output difference and the tap
* difference 0.1 ns before CK1 falls, and the decision, as 2 D - VDD.
.control
set wr_singlescale
shell rm -f upper.txt lower.txt
save v(xadc.s1p) v(xadc.s1n) v(xadc.t3) v(xadc.t5) v(xadc.ck1) v(d2) v(d3)

let warm = 2
let steps = 13
let samples = 2*(warm + steps)
let span = 0.12
let base_upper = 0.24
let base_lower = -0.36
let low_upper = 0
let high_upper = span
let low_lower = 0
let high_lower = span
let x_upper = 0
let x_lower = 0
let half = supply/2

* inputs of samples 0 and 1
let level = base_upper
alter vinp dc = common_level + level/2
alter vinn dc = common_level - level/2
let read_at = 31n
let stop_time = 33n + 50n*samples
stop when time > $&read_at
tran 0.1n $&stop_time 0 1n

let k = 0
while k le samples
  * sample k - 1 is decided, sample k + 1 is set
  let judged = k - 1
  if judged ge 0
    let parity = judged - 2*floor(judged/2)
    let step = floor(judged/2) - warm
    if step ge 0
      let fall_after = 25n + 50n*k - 2n
      let ck_fall = -1
      meas tran ck_fall when v(xadc.ck1)=$&half fall=1 from=$&fall_after > /dev/null
      if ck_fall lt 0
        echo "error: CK1 does not fall after $&fall_after"
        quit 1
      end
      let sample_at = ck_fall - 0.1n
      let plus = -10
      let minus = -10
      let tap3 = -10
      let tap5 = -10
      meas tran plus find v(xadc.s1p) at=$&sample_at > /dev/null
      meas tran minus find v(xadc.s1n) at=$&sample_at > /dev/null
      meas tran tap3 find v(xadc.t3) at=$&sample_at > /dev/null
      meas tran tap5 find v(xadc.t5) at=$&sample_at > /dev/null
      let last = length(time) - 1
      let vin = plus - minus
      if parity eq 0
        let vref = tap5 - tap3
        let out = 2*v(d3)[last] - supply
        let x = x_upper
        echo "$&x $&vin $&vref $&out" >> upper.txt
        if step gt 1
          if out gt 0
            let high_upper = x
          else
            let low_upper = x
          end
        end
      else
        let vref = tap3 - tap5
        let out = 2*v(d2)[last] - supply
        let x = x_lower
        echo "$&x $&vin $&vref $&out" >> lower.txt
        if step gt 1
          if out gt 0
            let high_lower = x
          else
            let low_lower = x
          end
        end
      end
    end
  end
  let next = k + 1
  if next lt samples
    let parity = next - 2*floor(next/2)
    let step = floor(next/2) - warm
    let x = 0
    if step eq 1
      let x = span
    end
    if step gt 1
      if parity eq 0
        let x = (low_upper + high_upper)/2
      else
        let x = (low_lower + high_lower)/2
      end
    end
    if parity eq 0
      let x_upper = x
      let level = base_upper + x
    else
      let x_lower = x
      let level = base_lower + x
    end
    alter vinp dc = common_level + level/2
    alter vinn dc = common_level - level/2
  end
  let k = k + 1
  delete all
  if k le samples
    let read_at = 31n + 50n*k
    stop when time > $&read_at
    resume
  end
end
quit 0
.endc

.end
