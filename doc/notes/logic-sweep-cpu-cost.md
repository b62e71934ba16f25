# logic: the bring-up sweep over its CPU budget (open)

**Failure.** bench/bringup.py's sweep, one cocotb simulation that trims once and then trains at
each phase in turn, cost 91 CPU s for 10 phases on the short channel against a target of 60.

**Run that showed it.** bringup.sweep by hand at tt with the block parameters of a bench model
run at tt, short channel, seed 7202, phases 0, 0.125, 0.25, 0.3125, 0.375, 0.4375, 0.5, -0.125,
-0.25 and -0.375 UI. A copy of the cocotb test with timers read 8.7 s for the channel model and
its own code choice, 1.3 ms a cycle of training, and 2.2 s a phase for the trace's openings.

**Cause.** The training measures both paths, so it runs 3,000 to 6,200 cycles a phase (39,000 over
the 10 phases). Each cycle costs Icarus about 0.45 ms on rx_logic alone (a stand-alone run of
10,000 cycles with random d took 4.5 s, much of it in loops inside functions such as the
package's lead_zeros), the model lane about 0.3 ms, and cocotb its Python clock and the reads of
cb and tr. The trace needs 16 stat-eye heights a phase, both paths at every code, at 0.14 s each.

**Fix so far.** bench/logic_cocotb.py runs the simulator's own clock (impl "gpi"), reads cb and tr
only after they change, and awaits the training's end on its edges rather than every cycle; the
openings are kept for the simulation, because a sweep's odd phases are often other phases' even
ones. The same sweep then cost 72.2 CPU s on the short channel and 76.2 CPU s on the long one
(seed 7201), with model/bitlane.py as it stood in the working tree. The results were unchanged by
the clock (a one-phase sweep read the same margins and cycles with either clock).

**Open.** Still above 60 s. What remains is the model (about 9 s of build and 17 s of openings),
Icarus on rx_logic (about 18 s; in the stand-alone run a casez form of lead_zeros alone took it
from 4.8 to 3.3 s, not adopted) and the model lane (about 12 s).
