# deser4: no operating point at slow_cold with dynamic output latches

**Seen:** bench/deser.sp at slow_cold (by hand, first lean cut: dynamic flops and 3-stack clocked
inverter output latches): gmin and source stepping failed, then "Transient op failed, timestep too
small"; tt and slow ran. One deser4 alone with ck held at 0 and a copy with the output latches
removed both found the OP; the latches were the part that broke it.

**Cause:** a clocked-inverter latch closed by ldo leaves its storage node and the inner stack
nodes with no DC path but off transistors, whose conductance at ss -40 C is far below what the
Newton solve can use. The dynamic shift flops have the same kind of nodes (s1 when ck is low),
fewer of them and each with an inverter-driven neighbour.

**Fix:** (1) the output latches are now transmission gates with a weak feedback inverter (L 0.26),
so x is static and holds the word for any time; the data come from the next stage's master, which
holds them until half a period after the load edge. (2) bench/deser.sp carries
`.option rshunt=1e13` (0.1 pA at 1.2 V), which gives the remaining dynamic nodes a DC path; a 2 fF
node moves 0.03 mV in its 0.5 ns hold. With both: OP found at all four corners (fast through
source stepping), order_ok = 1 (signoff sim, schematic). The lane deck includes these cells and
needs the same option (not yet in bench/lane.py).

**Leakage:** with the clock stopped, an s1 node drifts 0.155 V in 20 ns at ff 1.26 V 125 C
(about 4 mV in the 0.5 ns it holds in use) and 4 mV in 20 ns at slow (build/work/lean/leak.sp).
