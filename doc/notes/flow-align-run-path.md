# flow: the aligner's zero-run end after the byte select

**Failure.** rx_align tested the end of a burst as run_hit: the zeros held plus the leading zeros
of the selected byte against runmax_b, a 10-bit sum and compare after the 40-to-8 select. After
placement at the slow library u_align.zseen, streaming and done missed by 1.01 ns from
u_pick.sel (bench flow, place stage timed with placement parasitics).

**Cause.** The sum needs the byte only for its leading zeros, yet came after the select.

**Fix.** need = runmax_b - zeros held is formed from the registers beside the select, and the
end is "the byte's first need bits are 0" (always when need is 0 or less, never when it exceeds
8), once with the zeros held and once from 0 for the pick. It is the same function as run_hit.

**Result.** On the flow's global-route stage of commit 1ddc21f, timed by bench/flow/timing.tcl with
the slow library alone (placement parasitics, run /tmp/flow/run7), no path of u_align fails; the
worst there, -0.046 ns, lies in the offset trim (doc/notes/flow-slow-corner-closure.md). Bench
logic at tt: failures = 0, 83 cases, reset_unknown_outputs = 0.
