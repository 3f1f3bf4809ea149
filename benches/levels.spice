* ==========================================================================
*  levels.spice   reference and bias levels that every bench applies
* ==========================================================================
* The reasons for these values are given with the bias in ip/bias.spice.

.param refp  = 1.69
.param refn  = 1.15
.param ibias = 20u
