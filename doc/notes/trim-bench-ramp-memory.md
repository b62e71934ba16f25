# trim: a ramp up alone read the sampler's decision memory as offset

**Seen.** Bench trim's first version found each sampler's threshold after the trim from a ramp
of -12 to +12 mV alone: the input at the clock edge before q first rose. At slow_cold, nominal
devices, it read +5.7 to +6.7 mV at code 1, where the trim's own search had read code 0 below zero
and code 1 above it, about one LSB (2.1 mV) apart (hand run /tmp/me/trim_new_sc).

**Cause.** A ramp up reaches each threshold after a long run of 0 decisions, and the comparator's
threshold depends on its last decision (doc/notes/sampler-memory-slow-cold.md): the reading is
the threshold plus that memory.

**Fix.** The ramp goes up and back down; the down crossing comes after a run of 1s. The residual
is the mean of the two crossings, and half their difference is printed as the memory
(memory_s0_mv to memory_s3_mv). In the clean-clone CI run of commit 76a4d16 the memory read up to
2.9 mV and the residuals 1.0 to 4.8 mV (tests/test_trim.py checks the reading on a stand-in with
a memory).
