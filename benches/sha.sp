sample-and-hold distortion with a full-scale sine near Nyquist
* ==========================================================================
*  sha.sp   held samples of a 9.69 MHz full-scale sine into stage 1
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/sha.spice
.include ../ip/stage.spice
.include ../ip/bias.spice
.include ../ip/clockgen.spice
.include levels.spice

.param vdd = 1.8
* The default reltol leaves charge errors of about 2 mV on the floating
* capacitor nodes. KLU is several times faster than the default solver.
.options num_threads=1 reltol=1e-4 klu

* ---- supplies and references
VDD     vdd     0       {vdd}
VREFP   refp    0       {refp}
VREFN   refn    0       {refn}
IBIAS   vdd     ibias   {ibias}
XB      ibias   refp    refn    vbn     top     bot     vdd     0       bias

* ---- input
* 31/64 of 20 MHz, 1.0 Vpp differential (full scale) at 0.45 V common
* mode, from 50 ohm a side. It starts at 10 ns, one period before the
* first track phase that counts.
VINP    sinp    0       sin(0.45  0.25 9.6875meg 10n 0 0)
VINN    sinn    0       sin(0.45 -0.25 9.6875meg 10n 0 0)
RINP    sinp    vinp    50
RINN    sinn    vinn    50

* ---- clock
* CLK rises at 10 ns + k 50 ns. The S/H tracks while CLK is high, samples
* near its fall and holds while it is low.
VCLK    sclk    0       pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK    sclk    clk     100
XCG     clk p1 p1b p1e p1r p2 p2b p2e p2r ck1 ck2 vdd 0 clockgen

* clock loads of the rest of the converter, as in the clock generator
* bench less the S/H, stages 1 and 2 and stage 1's comparators here
CP1     p1      0       1.35p
CP2     p2      0       1.35p
CP1B    p1b     0       0.42p
CP2B    p2b     0       0.42p
CP1E    p1e     0       0.26p
CP2E    p2e     0       0.26p
CP1R    p1r     0       0.16p
CP2R    p2r     0       0.16p
CCK1    ck1     0       0.24p
CCK2    ck2     0       0.4p

* ---- sample-and-hold
XSH     vinp vinn vop von p1 p1b p1e p1r p2 p2b p2r vbn refp refn vdd 0 sha

* ---- stage 1
* Stage 1 samples the held output in P2. Its comparators fire after the
* held sample is read, so they are left out and its DAC legs stay open.
* Their gates load the output with about 20 fF a side.
XS1     vop von s1p s1n 0 0 0 0 p2 p2b p2e p2r p1 p1b vbn refp refn vdd 0 stage
CGP     vop     0       20f
CGN     von     0       20f
* Stage 2 samples stage 1's output in P1 only. A fixed capacitor on that
* output hung 460 fF on the S/H output in P2 through stage 1's S1 and SG
* and left a 7 ns settling tail.
XS2     s1p s1n s2p s2n 0 0 0 0 p1 p1b p1e p1r p2 p2b vbn refp refn vdd 0 stage
* stage 3's input, about 460 fF a side with its parasitics
XC3P    s2p     0       sky130_fd_pr__cap_mim_m3_1  w=15.16  l=15.16
XC3N    s2n     0       sky130_fd_pr__cap_mim_m3_1  w=15.16  l=15.16

* ---- held samples
* Sample k is taken near 35 ns + k 50 ns (P1E's fall) and read 1 ns before
* the end of its hold. Periods 0 to 3 settle the start and 4 to 67 are the
* 64-point record. Each line holds the sampling instant, the source's
* differential voltage there, and the held differential and common-mode
* outputs.
.control
set wr_singlescale
shell rm -f held.txt
save v(p1e) v(sinp) v(sinn) v(vop) v(von)
* 0.25 ns and reltol=1e-5 move the third harmonic by less than 0.4 dB.
tran 0.5n 3.41u 0 0.5n
let half = 0.9
let k = 4
let bad = 0
while k lt 68
  let from = 30n + k*50n
  let tread = 59n + k*50n
  let ts = -1
  meas tran ts when v(p1e)=$&half fall=1 td=$&from > /dev/null
  if ts lt 0
    let bad = 1
    let ts = from
  end
  let vsp = -10
  let vsn = -10
  let vhp = -10
  let vhn = -10
  meas tran vsp find v(sinp) at=$&ts > /dev/null
  meas tran vsn find v(sinn) at=$&ts > /dev/null
  meas tran vhp find v(vop) at=$&tread > /dev/null
  meas tran vhn find v(von) at=$&tread > /dev/null
  if (vsp lt -1) | (vsn lt -1) | (vhp lt -1) | (vhn lt -1)
    let bad = 1
  end
  let vs = vsp - vsn
  let vh = vhp - vhn
  let cm = (vhp + vhn)/2
  echo "$&ts $&vs $&vh $&cm" >> held.txt
  let k = k + 1
end
if bad gt 0
  echo "error: a held-sample measure failed"
  quit 1
end
quit 0
.endc

.end
