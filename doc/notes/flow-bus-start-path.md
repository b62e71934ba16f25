# flow: the trim and training starts behind every write rule

**Failure.** rx_regs raised trim_start, train_start and check_clear from ok, the absence of any
write refusal, whose rules cover every address (ranges of RUNMAX and TIMEOUT, read-only and
owned registers). After placement at the slow library the trim's registers and rx_offset's
counter missed by 0.93 ns from wdata[6], with the bus inputs at 1.0 ns after the edge (bench
flow, place stage timed with placement parasitics).

**Cause.** Only CONTROL's own rules (bits 7 to 4 clear, not both starts, not busy) bear on a
start, but the start waited for all of them.

**Fix.** control_ok tests CONTROL's rules alone with the address, which is exactly ok for a
CONTROL write, and the starts and the clear take it. The host's budget is stated as it drives
the bus, from its own flops: 0.2 to 0.6 ns after the edge, against the mean clock arrival at the
logic's registers (bench/flow/rx_logic.sdc).

**Result.** On the flow's global-route stage of commit 1ddc21f, timed by bench/flow/timing.tcl with
the slow library alone (placement parasitics, run /tmp/flow/run7), no path of u_regs or from the
bus inputs fails; the worst there, -0.046 ns, lies in the offset trim
(doc/notes/flow-slow-corner-closure.md). Bench logic at tt: failures = 0, 83 cases,
reset_unknown_outputs = 0.
