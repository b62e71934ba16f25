# Lane: the energy per bit counted returned charge as drawn and cut its window to the grid

Found: moving the lane's energy lines from bench/lane.py into model/measure.py
(energy_pj_per_bit), with tests against currents of known charge. No lane run showed it.

Seen: the lane took the supply power as vdd x (|i(vdda)| + |i(vddc)|), sample by sample, and
integrated it only over the samples inside the payload's window while dividing by all 127 bits.
A supply current that flows back into a source for a moment (for example charge that a clock
input's edge couples into its buffer's supply) was added to the energy instead of taken from
it, and a current of the wrong sign gave the same figure as the right one. The window lost up
to one time step at each end (50 ps each of 63.5 ns at the deck's largest step).

Cause: the magnitude of each current was used where the power that a source delivers is
-vdd x i in ngspice's sign, as the deser and CTLE benches take it (bench/deser.sp, power_mw).
The window was a mask on the simulator's own time points.

Fix: energy_pj_per_bit integrates -vdd x (i(vdda) + i(vddc)) over exactly the window, its ends
interpolated, and fails on a delivered energy of zero or less. The figure can only fall by the
change of sign and can only rise by the window's ends. No lane run has been made since, so the
change on energy_pj_per_bit is not measured. tests/test_measure.py checks a returned pulse of
charge, a pulse inside and outside the window, a ramp on a coarse grid and currents of the wrong
sign.
