# flow: the training's code choice was 50 gates deep

**Failure.** At the end of each training phase rx_train decided the phase (lo, hi, closed, code
end), merged the code's margin into the eight margins and chose the kept code over all eight (the
largest margin, then the first and last code within TRAIN_TIE of it, then their centre) in one
cycle. The choice fed best, odd, pass_n and best_n, and through them rdata and cb_reg. On the
flow's synthesis netlist at the slow library (1.08 V, 125 C, ideal clock, 5 % derate) the path
from u_train.t[0] to u_regs.rdata[3] took 11.1 ns of the 4 ns period: slack -7.46 ns, with
u_regs.cb_reg at -7.21 ns (first flow run, commit 60490df's RTL, synthesis report timed by
OpenSTA with bench/flow/rx_logic.sdc).

**Cause.** Every input of a phase's decisions is steady through the phase (PHASE = 44 cycles)
except the error flag (err or fault), yet the choice was formed after the flag in the last
cycle.

**Fix.** rx_train forms the phase's outcome for both values of the flag from the steady
registers and chooses the code for each in registered stages: the largest margin of the codes
already ended (pairs, then the rest), the largest with this phase's margin merged, then the
window, the centre and its path. The flag selects among the two results at the phase's end, so
done, pass_n and best_n load at the same edge as before. best and odd are now registers loaded
with the margins. A code's own margin is still MARGIN_NONE until the code ends, so the phase's
margin merges in by OR and the eight margins never pass through a multiplexer on n.

**Result.** On the flow's global-route stage of commit 1ddc21f, timed by bench/flow/timing.tcl with
the slow library alone (placement parasitics, run /tmp/flow/run7), no path of u_train fails; the
worst there, -0.046 ns, lies in the offset trim (doc/notes/flow-slow-corner-closure.md). Bench
logic at tt: failures = 0, 83 cases, reset_unknown_outputs = 0.
