bias levels, supply current and start-up from zero
* ==========================================================================
*  bias.sp   bias levels, supply current and start-up from zero
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/ladder.spice

.param vdd = 1.8
.csparam supply = {vdd}
.options num_threads=1

* ---- supplies and references
* Every source holds its value at the operating point and ramps from
* zero in 1 us in the transient, a power-up.
VDD     vdd     0       dc {vdd} pwl(0 0 1u {vdd})
VREFP   refp    0       dc 1.55 pwl(0 0 1u 1.55)
VREFN   refn    0       dc 1.05 pwl(0 0 1u 1.05)
IBIAS   0       ibias   dc 20u pwl(0 0 1u 20u)

XDUT    ibias refp refn vbn top bot vdd 0 bias

* ---- loads of the converter (estimates)
* VBN   42 sink gates of 4 um x 1 um at about 33 fF, 60 fF wire
* taps  the flash ladder, as in the converter
CVBN    vbn     0       1.45p
XLAD    top bot t1 t2 t3 t4 t5 t6 t7 0 ladder

* ---- measures
* The operating point gives the levels and the supply current. The power
* counts IBIAS as drawn from VDD, as the power row does. The transient
* starts with every node at zero and is read after 10 us.

.control
save v(vbn) v(top) v(bot) i(vdd)
op
let vbn_op  = v(vbn)
let top_op  = v(top)
let bot_op  = v(bot)
let idd     = -i(vdd)
if idd < 50u
  echo "error: the operating point has no follower current"
  quit 1
end
let refp_ls  = top_op
let refn_ls  = bot_op
let span_mv  = (top_op - bot_op)*1e3
let idd_ua   = idd*1e6
let power_uw = supply*(idd + 20u)*1e6

tran 10n 10u 0 10n uic
let vbn_up = -1
let top_up = -1
let bot_up = -1
meas tran vbn_up find v(vbn) at=10u > /dev/null
meas tran top_up find v(top) at=10u > /dev/null
meas tran bot_up find v(bot) at=10u > /dev/null
if vbn_up < 0 or top_up < 0 or bot_up < 0
  echo "error: a start-up measure failed"
  quit 1
end
let vbn_op  = op1.vbn_op
let refp_ls = op1.refp_ls
let refn_ls = op1.refn_ls
let span_mv  = op1.span_mv
let idd_ua   = op1.idd_ua
let power_uw = op1.power_uw
let startup_error_uv = abs(vbn_up - vbn_op)
if abs(top_up - refp_ls) > startup_error_uv
  let startup_error_uv = abs(top_up - refp_ls)
end
if abs(bot_up - refn_ls) > startup_error_uv
  let startup_error_uv = abs(bot_up - refn_ls)
end
let startup_error_uv = startup_error_uv*1e6

echo "vbn = $&vbn_op"
echo "refp_ls = $&refp_ls"
echo "refn_ls = $&refn_ls"
echo "ls_span_mv = $&span_mv"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
echo "startup_vbn = $&vbn_up"
echo "startup_refp_ls = $&top_up"
echo "startup_refn_ls = $&bot_up"
echo "startup_error_uv = $&startup_error_uv"
quit 0
.endc
.end
