.. ==========================================================================
..  failures.rst   design failures met, with cause and fix
.. ==========================================================================

===============
Design failures
===============

Each entry is a failure that a bench or run showed during design, with its
cause and the fix that is now in the circuit or the bench.


1. Well diode on the level-shifter followers
============================================

The bias bench's power-up values settled 3.6 to 4.6 mV away from the
operating point, and some transient steps failed with "timestep too small".
The kit's p-well to deep n-well diode, placed on each replica follower's
source to mark its well, carried a spurious current of microamps in the
ngspice transient, set by its perimeter. The diode was removed from the
bias schematic, and the well is marked in the layout instead. The power-up
and operating-point values now agree within 0.05 uV.

2. Bit order of the co-simulation vectors
=========================================

The first wrapper of the correction logic took the bridge's first node as
the least significant bit, so clk and rst_n landed on two flash bits and
the smoke deck wrote no codes. d_cosim maps the first node of a vector to
its most significant bit. The wrapper now takes clk from the top bit, and
the smoke deck checks two decision patterns against the Python reference.

3. Transient stalled on the stage's well diode
==============================================

The kit's p-well to deep n-well diode on each stage follower's source made
ngspice take about 25 iterations a step, and the residue bench stopped with
"timestep too small". A 5 fF capacitor from the follower source to VDD now
stands for the junction in the schematic, and the well is marked in the
layout. The first draft had also used the n+ to p-well diode, which is the
wrong junction.

4. Follower gate common mode 0.17 V low
=======================================

The stack node and the follower channel take charge when the follower turns
on, which left the gate common mode at 1.13 V instead of 1.30 V. With the
nfet_01v8 follower the output sat at 0.35 V, the sink kept only 0.1 V at
full scale, and the residue bench gave a gain of 1.847 and a linearity
error of 3.7%. The follower is now an nfet_01v8_lvt device, whose Vgs is
0.12 V lower, and S0 is half as wide. The gain rose to 1.89 and the
linearity error fell below 0.1% at every corner.

5. Charge error of the simulator on floating nodes
==================================================

With the default reltol the floating capacitor nodes carried errors of
about 2 mV, which read as a linearity error of 0.19% and a memory of 0.14%.
The residue and settling decks run with reltol of 1e-4, which brings the
two figures to 0.045% and 0.003%.

6. Incomplete bottom-plate reset
================================

A reset switch 1 um wide left part of the previous DAC level on the bottom
plates. The gate common mode then moved by about 50 mV with the previous
decision, and an input of -0.56 V was compressed by 13 mV. The reset
switches are now 2 um wide, and 4 um on C2.

7. Residue read on the next stage's clock edge
==============================================

The residue bench first read the output 50 ps before the next stage's S0
edge and caught that edge, which added millivolts of scatter. It now reads
0.5 ns before the edge.
