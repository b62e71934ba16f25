# sampler: 2.4 mV of decision memory at slow_cold, code 0 (open)

Seen: bench/sampler_fn.sp by hand at slow_cold (build/work/sampler2/final_slow_cold): the
threshold of an evaluation is -1.17 mV after a decision of 1 and +1.19 mV after a 0
(hysteresis_mv = -2.4); tt 0.04 mV, slow 0.4 mV, fast 0.04 mV. Code 0 reads +0.73 mV there.

Not the trim: the same cell with every trim device taken out gives +-1.40 mV
(build/work/sampler2/h_nt). Not the reset: dip/din and rp/rn are back within 12 uV of each other at
the next clock edge, and a 1.0 um reset PMOS gives +-1.25 mV (rst10). Not the input: the CTLE-like
node has settled to 2 uV (vin). The output stage adds to it: the earlier NOR-latch output gave
+-1.9 mV (h_cF), the present driven output +-1.2 mV, a second inverter before the q/qb pull-downs
+-1.16 mV (oD). The rest sits in the StrongARM core, which this work leaves as it is.

Effect: 1.2 mV a side is under half an LSB; the trim loop's majority of 15 decisions at one input
sees one history, so it is biased by at most that much. Open: find the core node that carries it.
