switch on-resistance and overdrive over each switch's signal range
* ==========================================================================
*  switches.sp   on-resistance and overdrive of the stage switches
* ==========================================================================

.param vdd = 1.8
.options num_threads=1

* ---- sweep
* X runs from 0 to 1, and each switch passes LOW + X (HIGH - LOW). Gates
* sit at the closed level, VDD for NMOS and VSS for PMOS.
VDD     vdd     0       {vdd}
VX      x       0       0

* S1, reset and SG of the stage itself, 0.15 to 1.0 V
* The stage holds its sampling state with the reset pulse high, so every
* node of a half sits at its input and these switches carry no current.
* Their on-resistance is 1/gds at zero drain-source voltage.
VLIN    sig     lin     0.15
EIN     lin     0       x       0       0.85
VREFP   refp    0       1.55
VREFN   refn    0       1.05
XDUT    sig sig vop von 0 vdd 0 vdd vdd 0 vdd vdd 0 vdd 0 refp refn vdd 0 stage

* Devices below are copies at the sizes of the stage and the S/H. The post
* script checks them against both.

* S0, bottom plates joined, 0.15 to 1.0 V
VLS0    ss0     ls0     0.15
ES0     ls0     0       x       0       0.85
VDS0    ds0     ss0     1m
XS0     ds0     vdd     ss0     0       sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* S4, stack switch, 1.05 to 1.55 V
VLS4    ls4     0       1.05
ES4     ss4     ls4     x       0       0.5
VDS4    ss4     ds4     1m
XS4     ds4     0       ss4     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* DAC leg, 1.05 to 1.55 V
VLLG    llg     0       1.05
ELG     slg     llg     x       0       0.5
VDLG    slg     dlg     1m
XLG     dlg     0       slg     vdd     sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* S3, sink switch, 0 to 0.05 V
ES3     ss3     0       x       0       0.05
VDS3    ds3     ss3     1m
XS3     ds3     vdd     ss3     0       sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* S/H input switch, 0.2 to 0.7 V
VLSH    ssh     lsh     0.2
ESH     lsh     0       x       0       0.5
VDSH    dsh     ssh     1m
XSH     dsh     vdd     ssh     0       sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.35 ad=2.9   as=2.9   pd=20.58 ps=20.58

.control
set wr_singlescale
shell rm -f switches.txt
save v(vdd) v(sig) i(vds0) i(vds4) i(vdlg) i(vds3) i(vdsh)
+ @m.xdut.xhp.xs1x.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xs1x.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xhp.xra.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xra.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xhp.xsg.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xsg.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xs4.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xlg.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xs3.msky130_fd_pr__nfet_01v8[vth] @m.xsh.msky130_fd_pr__nfet_01v8_lvt[vth]
dc vx 0 1 0.01
wrdata switches.txt v(vdd) v(sig)
+ @m.xdut.xhp.xs1x.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xs1x.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xhp.xra.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xra.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xhp.xsg.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xhp.xsg.msky130_fd_pr__nfet_01v8_lvt[vth]
+ i(vds0) @m.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]
+ i(vds4) @m.xs4.msky130_fd_pr__pfet_01v8_lvt[vth]
+ i(vdlg) @m.xlg.msky130_fd_pr__pfet_01v8_lvt[vth]
+ i(vds3) @m.xs3.msky130_fd_pr__nfet_01v8[vth]
+ i(vdsh) @m.xsh.msky130_fd_pr__nfet_01v8_lvt[vth]
quit 0
.endc

.end
