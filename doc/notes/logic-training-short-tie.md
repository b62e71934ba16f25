# logic: training keeps the short channel's smallest tied code, first bit 8.2e-4 at slow (open)

**Seen.** After the sampler's mend (doc/notes/sampler-regeneration.md), bench model at the four
corners (`signoff sim signoff/ocapick.toml model --corner tt,slow,fast,slow_cold -j 4`, runs in
build/signoff/ocapick.sim.model/spec/model) read the short channel's first-payload-bit error mean
8.2e-4 at slow and 5.0e-4 at tt against 1e-4. The logic's training kept code 1 at slow and code 2
at tt, where the model's own choice is 3 and 5; before the mend it kept code 3 at slow (7.3e-6).
The same scan at each code on the same blocks (ChannelModel.burst with the delimiter 0x1AEF,
build/work/coord/codes.py) gives, at slow, 8.2e-4 at code 1, 5.6e-5 at code 2 and 6.3e-6 to
4.2e-5 at codes 3 to 7; at tt 9.1e-4, 5.0e-4 and 5.6e-5 at codes 1 to 3 and 7.3e-6 to 1.5e-5 at
codes 4 to 7.

**Cause.** The training measures each code's margin with the samplers' trim as its ruler, in steps
of two LSB, and keeps the smallest code of the best margin. The short channel's eye is open wide at
every code from 1 up, so the margins tie across the range, and the smallest code, the least boost,
wins. The mended sampler's LSB (2.54 mV at slow against 2.78 mV) moved where the steps fall; the
first payload bit after the idle needs the boost that the ties give away.

**What would mend it.** A tie rule that keeps the centre of the tied window (codes 1 to 7 give 4),
or the largest tied code, in rx_training; the long channel's model choice is 7 at every corner, so
neither rule costs it. Not changed here, because the logic bench's training cases, the register
description and the bring-up on the model all state the present rule; the row stands in
signoff/pending.
