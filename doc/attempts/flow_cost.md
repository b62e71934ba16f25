# flow_cost: bench flow within 10 CPU minutes

Budget: the plan's, the whole bench flow (synthesis to timing and power) within 10 CPU minutes
with 1 or 2 threads. The stock flow runs with NUM_CORES = 2 (bench/flow.py); each stage's CPU
time is in its log (logs/ihp-sg13g2/rx_logic/base/*.log of the run folder).

## Attempt 1: the stock flow on the RTL as it was
What was tried: bench/flow/config.mk with CORNERS = slow fast, SKIP_CTS_REPAIR_TIMING and the
repair in POST_CTS_TCL, the track pitches and layer adjustment of the platform's traps, on the
RTL of commit 60490df.
Figure: not measured to the end. The repair after the clock tree ran past 10 minutes at a worst
slack of -7.8 ns at the slow library (u_regs.rdata[3], from the training's code choice) and was
stopped; the RTL was restructured (doc/notes/flow-train-keep-path.md and the flow-* notes beside
it).

## Attempt 2: the paths that failed at the slow library restructured
What was tried: the training's choice, the PRBS count, the trim's vote, the aligner's run test and
the bus starts restructured, the trim outputs registered, CORE_UTILIZATION 55 (45 before).
Figure: the repair after the clock tree took 655 CPU s at 45 % (worst -0.98 ns, both libraries
in the flow's session) and 187 CPU s at 55 % (-0.22 ns); the repair after global routing then
took 758 CPU s and stopped at -0.51 ns, and the first pass of detailed routing took about 10
minutes of wall time with 2 threads. The bench's 30-minute time-out stopped the run (signoff
run /tmp/flow/run5).

## Attempt 3: the remaining paths pipelined
What was tried: the training's phase decisions and the trim's vote outcomes registered (commit
ea99470), then one more stage in the code choice and the error counts (commit 1ddc21f).
Figure: the repair after the clock tree falls to 133 and 80 CPU s (worst -0.20 and -0.07 ns in
the flow's session), but the repair after global routing still takes 899 and 828 CPU s, since
the global route's parasitics put the slow library's worst path at -0.46 and -0.32 ns and the
repair never reaches it, and detailed routing takes 20 minutes or more of wall time with 2
threads. Synthesis, floorplan and placement take about 2.5 CPU minutes; synthesis to global
routing took 1,058 CPU s in all for commit 1ddc21f (run /tmp/flow/run7), before detailed
routing, whose first pass took about 11 minutes of wall time at 190 % CPU.

Detailed routing's first pass alone took 22.7 CPU minutes (12 minutes of wall time) for commit
1ddc21f and left 3,754 violations, 1,461 shorts and 1,077 spacing violations of them on Metal2;
global routing had put 40 % of Metal2's and 33 % of Metal3's capacity to use against 5 % and
1.4 % of Metal4 and Metal5.

Not tried yet: SKIP_INCREMENTAL_REPAIR (no repair after global routing, so the routed slack rests
on the clock-tree stage's repair with placement parasitics), a smaller TNS_END_PERCENT, a larger
layer adjustment on Metal2 than on Metal4 and Metal5 so that global routing moves wires up, and
the detailed router's iteration count.

## Attempt 4: less density, Metal2 held back, no repair after global routing
What was tried: CORE_UTILIZATION 40 and PLACE_DENSITY 0.60, global routing holding back 50 %
of Metal2, 40 % of Metal3 and 20 % of Metal4 and Metal5, SKIP_INCREMENTAL_REPAIR, on the RTL of
commit 1ddc21f (the flow by hand with NUM_CORES = 2, synthesis to the final layout, in
/tmp/me/flowx; the same with CTS_BUF_LIST in /tmp/me/flowy).
Figure: 3,430 CPU s (57 CPU minutes) and about 31 minutes of wall time from synthesis to the
final layout: detailed routing 2,667 CPU s (23 minutes of wall time, 3,056 violations after the
first pass, 886 after the second, 0 at the end), global routing 384 s, the tree and its repair
207 s, synthesis 41 s, placement 79 s. Global routing still put 38 % of Metal2's capacity to
use. The bench stays about six times over its budget; the cell count (9,501 cells, 981 flops,
against the plan's 5,100 and 700) and detailed routing on Metal2 are what is left.

