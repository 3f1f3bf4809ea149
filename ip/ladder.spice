* ==========================================================================
*  ladder.spice   flash reference ladder with end segments
* ==========================================================================

.subckt ladder TOP BOT T1 T2 T3 T4 T5 T6 T7 VSS

* ---- end segments
* The taps span S, the last stage's DAC step, where the level shifters
* give REFP - REFN. A stage-6 transition then moves the flash count by
* exactly four, so the corrected code keeps monotonic without a penalty
* on the weights. The tap differences swing by up to 8% with every phase
* edge, from the comparators' kick and from VBN's kick on the shifter
* sinks, so the ends are sized for the threshold spacing at the flash's
* decision rather than at rest, 0.84 of the shifted span (flash bench).
XRT    TOP  T8   VSS  sky130_fd_pr__res_high_po  w=1  l=22.7  $ 7.75 kohm with its heads
XRB    T0   BOT  VSS  sky130_fd_pr__res_high_po  w=1  l=22.7

* ---- segments
* 10.1 kohm each, 5.5 uA from the level shifters at 0.534 V. The middle
* tap sees 24 kohm, a 12 ns time constant with its 500 fF.
XR8    T8   T7   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR7    T7   T6   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR6    T6   T5   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR5    T5   T4   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR4    T4   T3   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR3    T3   T2   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR2    T2   T1   VSS  sky130_fd_pr__res_high_po  w=1  l=30
XR1    T1   T0   VSS  sky130_fd_pr__res_high_po  w=1  l=30

* ---- tap decoupling
* 500 fF each against the kick of up to eight comparators firing at once
XC7    T7   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC6    T6   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC5    T5   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC4    T4   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC3    T3   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC2    T2   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81
XC1    T1   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.81  l=15.81

* ---- wire loads
CW7    T7   VSS  2f
CW6    T6   VSS  2f
CW5    T5   VSS  2f
CW4    T4   VSS  2f
CW3    T3   VSS  2f
CW2    T2   VSS  2f
CW1    T1   VSS  2f
.ends ladder
