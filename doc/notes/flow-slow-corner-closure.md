# flow: closing rx_logic at 4 ns on the slow library

**Failure.** On the RTL of commit 60490df the flow's synthesis netlist, timed at the slow library
(1.08 V, 125 C) with the 5 % derate and an ideal clock, missed 4 ns by up to 7.46 ns, with the
training's code choice, the PRBS count, the offset trim's search, the aligner's run test and the
bus starts all failing. The flow's repair could not close any of them and ran for over 10 CPU
minutes after the clock tree.

**Cause.** Each path formed a decision after its last input in one cycle; at 1.08 V and 125 C
the IHP cells allow about 12 to 15 gate levels between flops in 4 ns.

**Fix.** The paths were restructured one by one (doc/notes/flow-train-keep-path.md,
flow-prbs-count-path.md, flow-trim-vote-path.md, flow-align-run-path.md, flow-bus-start-path.md,
flow-train-trim-outputs.md). Synthesis at the typical library now gives 9,501 cells, 981 of them
flops and no latches (7,862 cells and 705 flops before; both counts include the 1,000 or so
buffers of the flow's speed script). The bus budgets count from the mean clock arrival at the
registers, and CORE_UTILIZATION is 55 %.

**Result.** With the RTL of commit 1ddc21f, timed by bench/flow/timing.tcl on the flow's
global-route stage (5_1_grt.odb, placement parasitics, one library a session): setup -0.046 ns
and hold +0.214 ns at slow, setup +1.195 ns and hold +0.061 ns at fast; mean clock latency 0.90
ns at slow and 0.46 ns at fast. The ten paths still failing at slow lie in the offset trim
(rx_trim's bounds from lo, and rx_offset's count through the time-out into the trims), all
within 0.05 ns. The bench's own figures on the routed design are in its run (doc/attempts/
flow_setup_slow.md while the row is pending).
