# flow_setup_slow: no negative setup slack at the slow library

Row: flow.setup_slack_slow_ns at least 0 (locked, signoff/ocapick.limits.toml), the routed rx_logic
timed by bench flow with the slow library alone (1.08 V, 125 C), the 5 % derate and the
propagated clock tree, on the flow's own extraction.

## Attempt 1: the RTL as it was
What was tried: bench/flow/config.mk and bench/flow/rx_logic.sdc on the RTL of commit 60490df.
Figure: -7.46 ns on the flow's synthesis netlist (ideal clock), u_train.t[0] to
u_regs.rdata[3]; the flow's repair after the clock tree stayed at -7.8 ns.

## Attempt 2: the failing paths restructured (commit 1b85304)
What was tried: the training's code choice in registered stages for both error flags, the PRBS
count three cycles behind its inputs, the trim's vote and the aligner's run test as selects among
values formed from registers, the bus starts on CONTROL's rules alone, the trim outputs
registered (doc/notes/flow-*.md).
Figure: -0.23 ns after the clock tree (slow alone, placement parasitics, run /tmp/flow/run5),
from u_off.g_trim[0].u_trim.ones to the trim's cur, and from u_train.j to the margins.

## Attempt 3: the phase decisions, the vote outcomes and one more stage (commits ea99470, 1ddc21f)
What was tried: the training's phase decisions registered for both flags, the trim's majority
and check outcomes kept beside the ones held, the training's window registered before its
centre, and the PRBS checker's error counts registered.
Figure: -0.046 ns on the flow's global-route stage (5_1_grt.odb, slow alone, placement
parasitics, run /tmp/flow/run7), ten paths in the offset trim: rx_trim's bounds from lo and
rx_offset's count through the time-out into the trims. The routed figure was not reached within
the time of this work: detailed routing takes over 20 minutes of wall time with 2 threads
(doc/attempts/flow_cost.md).

Next: the time-out registered one cycle ahead in rx_offset (count + 2 >= limit), and the trim's
midpoints registered with the bounds.

## Attempt 4: the routed design, with less density and no repair after global routing
What was tried: the configuration of doc/attempts/flow_cost.md, attempt 4, routed to the end
and timed by bench/flow/timing.tcl with the slow library alone on the flow's extraction (hand
runs /tmp/me/flowx, tree of sg13g2_buf_16, and /tmp/me/flowy, CTS_BUF_LIST of buf_2 to buf_8).
Figure: -0.469 and -0.311 ns routed, against +0.289 and +0.297 ns on the same designs after the
tree with placement parasitics. The worst path runs from u_prbs.inc3[0] to u_prbs.count[2]
through 26 sg13g2_buf_1 in series that the repair after the tree put on a long wire; routed,
that wire's detours cost 0.6 to 0.8 ns. The repair after global routing, which would see them,
took 830-900 CPU s in attempt 3 and did not reach the worst path either.

Next: u_prbs placed as one group (its counts beside its checker), or the PRBS count's input
registered once more at the checker, and the repair after global routing kept for that path.
