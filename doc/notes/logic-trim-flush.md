# logic: the offset trim's last zeros arm the searches after it

**Failure.** The trim holds both delimiter searches disarmed with their zero-run counts at 0 while
it runs (doc/design_review.rst, L3), but its last step is the check at c + 2, where every decision
is 0 for 8 cycles. Those zeros are still in the deserialisers and the capture register when the
trim ends, so the searches counted 24 to 32 of them as soon as the hold was released and armed on
the first zeros of the idle that followed. A delimiter in the noise right after the trim was then
taken as a burst.

**Run that showed it.** bench/logic_tb.sv, case trim_disarms_search (stand-in front end, 3 cycles
from a sample to d): with the hold ending with the samplers' last step, the search armed within 8
cycles of CAL_BUSY falling (`armed right after the trim`), and the false delimiter placed 40 bits
into the noise was picked (`payload bit 0 wrong`: the burst's words were the noise's).

**Fix.** rx_offset keeps CAL_BUSY, and with it the searches' hold, for TRIM_SETTLE (4) cycles
after the last sampler has finished, with every sampler at its result, so the pipeline is flushed
before any zero counts. rx_trim holds the result code (0 on a failure) from its last step on.

**Covered by.** trim_disarms_search: a steady 0 arms both searches before the trim, the trim
disarms them, no arm or count is seen through the trim and the 8 cycles after it, the false
delimiter in the noise is ignored, and the burst after 48 zeros is delivered from payload bit 0.
