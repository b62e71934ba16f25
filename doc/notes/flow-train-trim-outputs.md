# flow: the training's shifted trim codes at the tr outputs

**Failure.** During training, tr carried trim_code(trim_value(tr_reg) + shift) for the tested
path, formed from the state in the same cycle. After the clock tree at the slow library the
flow's repair stopped at -1.69 ns on tr[1] with the trim outputs due 0.5 ns before the next edge
(bench flow, CTS stage, both libraries in the flow's session).

**Cause.** The state decode, the 9-bit add, the clip and the code conversion lie between a
register and the port.

**Fix.** The shifted codes and the select (shifting, shift_odd) are registered, so the tested
samplers move a cycle after the phase that sets them. The change reaches the training's check
in 7 to 9 cycles in place of 6 to 8, inside TRAIN_SETTLE (12). Outside training tr still
follows tr_reg at once. The trims' budget counts from the mean clock arrival at the registers.

**Result.** On the flow's global-route stage of commit 1ddc21f, timed by bench/flow/timing.tcl with
the slow library alone (placement parasitics, run /tmp/flow/run7), no path of u_train or the tr
outputs fails; the worst there, -0.046 ns, lies in the offset trim
(doc/notes/flow-slow-corner-closure.md). Bench logic at tt: failures = 0, 83 cases,
reset_unknown_outputs = 0.
