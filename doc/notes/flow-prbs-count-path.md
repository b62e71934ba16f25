# flow: the PRBS checker's error count after the aligner's select

**Failure.** rx_prbs took the aligner's payload byte (h[sel +: 8] of the kept path), predicted it,
counted the errors before and after its last 1 with two serial loops and added them to the count
with the pending errors, all in the cycle the byte arrived. On the flow's synthesis netlist at the
slow library (ideal clock, 5 % derate) u_prbs.count missed by 5.99 ns (first flow run, commit
60490df's RTL). With the error counts made parallel and the sums of the registers formed beside
them, the path from u_pick.sel still missed by 1.93 ns after placement (slow, placement
parasitics), and with the byte held one cycle the three-operand add after the count still missed
by 1.15 ns.

**Cause.** Select, prediction, error count, the commit of pending errors and the 17-bit
saturating add form one chain, too long for 4 ns at 1.08 V and 125 C.

**Fix.** The checker runs three stages behind its inputs: stage 1 holds the byte and its strobes,
stage 2 the byte's errors and its mask of bits up to the last 1, stage 3 the increment (committed
and pending errors), and the count adds the increment. A clear still zeroes the count at once and
drops the increments in the stages, so a read right after a clear reads 0 as before. The count
reaches ERRCNT three cycles later than before, long before the burst's flush ends.

**Result.** On the flow's global-route stage of commit 1ddc21f, timed by bench/flow/timing.tcl with
the slow library alone (placement parasitics, run /tmp/flow/run7), no path of u_prbs fails; the
worst there, -0.046 ns, lies in the offset trim (doc/notes/flow-slow-corner-closure.md). Bench
logic at tt: failures = 0, 83 cases, reset_unknown_outputs = 0.
