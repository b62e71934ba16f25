# sampler: a change of the trim's sign bit settles in up to about 150 ns; the logic waits for it

**Seen.** In hand runs of bench sampler's deck (seed 1, extracted compact quad, ideal bit
sources), sampler 1's code was changed from 0 to -32 with the clocks running. Its decisions read
as at code 0 until 14.7 ns after the change and as at -32 from 16.7 ns at tt. At slow_cold with
the clock at 10 ns they read as at code 0 at 48.7 ns and as at -32 from 58.7 ns. The magnitude
bits act within one clock cycle. The logic then waited TRIM_SETTLE = 4 ck250 cycles (16 ns) after
each code change of the power-up trim.

**Failure.** Bench trim (rx_logic in Icarus driving the extracted quad through d_cosim, nominal
devices, the time-out register at its least) on the RTL of commit 62202be: at slow, samplers 0
and 2 searched to +1, failed the check at -1 and +3 and restarted at code 0, which read the other
way and sent the search to -32; CAL_BUSY fell after 134 cycles with CAL_FAIL 0101 and every code
at 0. At slow_cold all four failed (CAL_FAIL 1111). Runs /tmp/me/trim_old2_slow and
/tmp/me/trim_old2_slow_cold.

**Cause.** The sign bit moves the unit gates' common node vgp or vgn between vdd and vbp through
a 0.3/0.13 um transmission gate. Each of those nodes carries a 100 um2 MIM capacitor and 63 unit
gates. The node leaving for vdd gets there in about 10 ns through its pull-up, and the charge
sharing lifts vbp by 130 to 180 mV, which the bias brings back within 30 mV in 20 ns. The node
joining vbp stays slow: near mid-rail its transmission gate is nearly off, and at slow_cold the
node is still 120 mV above vbp 50 ns after the change, 20 mV at 100 ns, 4 mV at 140 ns and 1 mV at
180 ns (doc/notes/sampler-sign-settle-time.md). The trim's search changes the sign at its second
step when a sampler's offset is negative, and its check at c - 2 and c + 2 changes it for every
result from -2 to +1.

**Fix.** The logic waits for the sign. rx_trim stands its step timer for TRIM_SIGN_WAIT = 32 more
cycles at the start and after each step that changes the sign bit, so the first vote takes
decisions made about 130 ns after the change, and rx_offset's flush after the last sampler ends
lasts 36 cycles. rx_train stands its phase timer for TRAIN_SIGN_WAIT = 40 cycles after the bus
changes any sampler's sign bit, so the window's first decisions come about 170 ns after the
change, when the gate node lies within about 2 mV of vbp at slow_cold. The training's shifts of
up to 62 LSB need that: the settling of a threshold at that code was not measured at slow_cold,
where the decision memory hides it (doc/notes/sampler-sign-settle-time.md). An undisturbed trim takes 142 to 206 cycles, the
longest training 15,096 cycles after the pick, and a training burst must carry 121,232 payload
bits (doc/registers.rst, sections 5 and 6). The cell is unchanged.

**Result.** Bench trim on the mended RTL: every sampler passes at slow and slow_cold, nominal and
on mismatch samples (README, section 2.3). Bench logic: the stand-in sampler whose code acts
16 cycles (64 ns) late after a sign change trims results from -3 to +4 exactly
(trim_sign_late_positive, trim_sign_late_negative) and trains to the same codes and margins
(train_sign_late); fault trim_sign_wait_off, which takes the wait out, fails both trim cases.
