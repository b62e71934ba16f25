# flow: the offset trim's next bounds after the vote

**Failure.** rx_trim counted the cycle's decisions, added them to the ones held, took the
majority and only then formed the next bounds (lo, hi), their midpoint, the end of the search
and the rail test. On the flow's synthesis netlist at the slow library (ideal clock, 5 % derate)
u_off.g_trim[*].u_trim.lo missed by 4.85 ns, from u_cap.dq (first flow run, commit 60490df's RTL).

**Cause.** The bounds and the tests on them depend on the vote, which comes last, but were
formed after it.

**Fix.** The bounds, midpoint, end and rail test are formed for either vote from the registers
(lo, hi, cur), the majority and the check's outcomes (all 15 ones, none) for each count 0 to 4
of the cycle's decisions from the ones held, and the count of the cycle's decisions selects
among them. The logic is the same function.

**Result.** The trim's paths from u_cap.dq left the failing endpoints. On the flow's global-route
stage of commit 1ddc21f (slow library alone, placement parasitics, run /tmp/flow/run7) ten trim
paths still miss by up to 0.046 ns: the bounds from lo and the time-out from rx_offset's count
(doc/attempts/flow_setup_slow.md). Bench logic at tt: failures = 0.
