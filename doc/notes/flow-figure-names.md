# flow: the bench's figures carried the bench's name, and signoff read none of them

**Seen.** In the clean-clone CI run of commit 8a7c737, bench flow ran the stock flow to the end
and printed `flow.route_violations = 0` and the other figures, but every flow row and the energy
goals read "no line 'route_violations = number' was printed", and the run ended `SIGNOFF FAIL`.

**Cause.** signoff takes a row's figure `flow.route_violations` as the line `route_violations =`
of bench flow's output; the bench prefixed each name with its own. No earlier run of the bench
through signoff had reached its end, so the names were never read.

**Fix.** bench/flow.py prints each figure by its own name (commit fe26e40). The figures of that
run were 0 violations, setup -0.3106 / +1.1353 ns and hold +0.2234 / +0.0667 ns at slow / fast,
24.60 mW at typical, in 63.3 CPU minutes.
