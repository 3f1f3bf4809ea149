* ==========================================================================
*  adc.spice   whole analog core of the converter
* ==========================================================================

.subckt adc VINP VINN CLK IBIAS REFP REFN VDD VSS
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 F0 F1 F2 F3 F4 F5 F6

* --------------------------------------------------------------------------
*  Clocks and bias
* --------------------------------------------------------------------------

Xclock CLK P1 P1B P1E P1R P2 P2B P2E P2R CK1 CK2 VDD VSS clockgen
Xbias  IBIAS REFP REFN VBN REFP_LS REFN_LS VDD VSS bias

* --------------------------------------------------------------------------
*  Sample and hold
* --------------------------------------------------------------------------

Xsample VINP VINN S0P S0N P1 P1B P1E P1R P2 P2B P2R VBN REFP REFN VDD VSS sha

* --------------------------------------------------------------------------
*  Residue slices (odd sample in P2, even in P1)
* --------------------------------------------------------------------------

Xslice1 S0P S0N S1P S1N P2 P2B P2E P2R P1 P1B CK2 T3 T5 VBN REFP REFN D1  D0  VDD VSS slice
Xslice2 S1P S1N S2P S2N P1 P1B P1E P1R P2 P2B CK1 T3 T5 VBN REFP REFN D3  D2  VDD VSS slice
Xslice3 S2P S2N S3P S3N P2 P2B P2E P2R P1 P1B CK2 T3 T5 VBN REFP REFN D5  D4  VDD VSS slice
Xslice4 S3P S3N S4P S4N P1 P1B P1E P1R P2 P2B CK1 T3 T5 VBN REFP REFN D7  D6  VDD VSS slice
Xslice5 S4P S4N S5P S5N P2 P2B P2E P2R P1 P1B CK2 T3 T5 VBN REFP REFN D9  D8  VDD VSS slice
Xslice6 S5P S5N S6P S6N P1 P1B P1E P1R P2 P2B CK1 T3 T5 VBN REFP REFN D11 D10 VDD VSS slice

* --------------------------------------------------------------------------
*  Flash back end, with the ladder for every comparator
* --------------------------------------------------------------------------

Xflash S6P S6N REFP_LS REFN_LS CK2 T3 T5 F0 F1 F2 F3 F4 F5 F6 VDD VSS flash

* --------------------------------------------------------------------------
*  Estimated wire loads
* --------------------------------------------------------------------------

* estimate: phase lines run the length of the pipeline, about 600 um of met2
CwireP1  P1  VSS 60f
CwireP2  P2  VSS 60f
CwireP1B P1B VSS 60f
CwireP2B P2B VSS 60f
CwireP1E P1E VSS 60f
CwireP2E P2E VSS 60f
CwireP1R P1R VSS 60f
CwireP2R P2R VSS 60f
CwireCK1 CK1 VSS 60f
CwireCK2 CK2 VSS 60f
* estimate: decision lines to the correction logic, as the benches take
* them. Unloaded, the comparators' output inverters rose 61 mV above VDD
* through their own gate-drain capacitance.
CwireD0  D0  VSS 10f
CwireD1  D1  VSS 10f
CwireD2  D2  VSS 10f
CwireD3  D3  VSS 10f
CwireD4  D4  VSS 10f
CwireD5  D5  VSS 10f
CwireD6  D6  VSS 10f
CwireD7  D7  VSS 10f
CwireD8  D8  VSS 10f
CwireD9  D9  VSS 10f
CwireD10 D10 VSS 10f
CwireD11 D11 VSS 10f
CwireF0  F0  VSS 10f
CwireF1  F1  VSS 10f
CwireF2  F2  VSS 10f
CwireF3  F3  VSS 10f
CwireF4  F4  VSS 10f
CwireF5  F5  VSS 10f
CwireF6  F6  VSS 10f
* estimate: threshold taps and VBN reach every slice
CwireT3  T3  VSS 40f
CwireT5  T5  VSS 40f
CwireVBN VBN VSS 60f
.ends adc
