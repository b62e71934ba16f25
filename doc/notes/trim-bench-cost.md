# trim: the front end whole made the trim's transient 3.3 CPU s a ns

**Seen.** Bench trim's first deck instantiated rx_afe whole (termination, CTLE, clock buffers, the
quad, div4 and its dummies, the four deser4) with the pads in idle: 132 CPU s for 40 ns at slow,
and a first run of the trim did not end within the bench's 30 minutes. The quad with its clock
buffers and loads alone took 39 CPU s for the same 40 ns; with div4 and the deserialisers added
back, 141 s (hand runs, /tmp/me/speed).

**Cause.** The transistor deserialisers and dividers, not the CTLE, cost most of the time, and a
trim with its sign waits lasts about a microsecond.

**Fix.** The deck keeps the quad, its clkbufs and rx_afe's clock and output loads, with the
CTLE-like idle input of bench sampler. The deserialisers are a behavioural capture in
bench/trim_loop.sv (each q at its own clock's next rising edge, a word at every fourth k0 edge,
ck250 two k0 cycles later), which gives the trim its two cycles of pipeline. A run takes 1,314 to
1,518 CPU s in the clean-clone CI run of commit 76a4d16.
