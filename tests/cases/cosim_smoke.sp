correction logic through d_cosim, two decision patterns
* ==========================================================================
*  cosim_smoke.sp   correction logic through d_cosim, two decision patterns
* ==========================================================================
*
* Run in a folder that holds the compiled wrapper adc_cosim and weights.hex.
* Pattern A holds until 620 ns and pattern B after it. Bits are 0 or 1.8 V.
*
* bit     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11  f0 f1 f2 f3 f4 f5 f6
* A        1  1  0  1  1  0  0  1  0  0  1   1    1  1  1  1  0  0  0
* B        0  0  1  1  1  1  0  0  0  1  1   0    1  1  0  0  0  0  0

.options num_threads=1

* ---- clock, 20 MHz, rising at 10 ns + k 50 ns, and reset
Vclk    clk   0  pulse(0 1.8 10n 100p 100p 24.9n 50n)
Vrst    rst   0  pwl(0 0 130n 0 130.1n 1.8)

* ---- stage decisions
Vd0     d0    0  pwl(0 1.8 620n 1.8 620.1n 0)
Vd1     d1    0  pwl(0 1.8 620n 1.8 620.1n 0)
Vd2     d2    0  pwl(0 0   620n 0   620.1n 1.8)
Vd3     d3    0  1.8
Vd4     d4    0  1.8
Vd5     d5    0  pwl(0 0   620n 0   620.1n 1.8)
Vd6     d6    0  0
Vd7     d7    0  pwl(0 1.8 620n 1.8 620.1n 0)
Vd8     d8    0  0
Vd9     d9    0  pwl(0 0   620n 0   620.1n 1.8)
Vd10    d10   0  1.8
Vd11    d11   0  pwl(0 1.8 620n 1.8 620.1n 0)

* ---- flash thermometer
Vf0     f0    0  1.8
Vf1     f1    0  1.8
Vf2     f2    0  pwl(0 1.8 620n 1.8 620.1n 0)
Vf3     f3    0  pwl(0 1.8 620n 1.8 620.1n 0)
Vf4     f4    0  0
Vf5     f5    0  0
Vf6     f6    0  0

* ---- bridge and logic
* The first node of each vector is its most significant bit.
Abridge [clk rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 f0 f1 f2 f3 f4 f5 f6]
+ [clk_d rst_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d] bridge
.model bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

Alogic [clk_d rst_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0] logic
.model logic d_cosim simulation="ivlng" sim_args=["adc_cosim"]

.control
tran 1n 1200n
quit 0
.endc
.end
