# logic: training keeps the short channel's smallest tied code, first bit 8.2e-4 at slow (fixed)

**Cause.** The training measures each code's margin with the samplers' trim as its ruler, in steps
of two LSB, and kept the smallest code of the best margin. The short channel's eye is open wide at
every code from 1 up, so the margins tie across the range, and the smallest code, the least boost,
won. After the sampler's mend (doc/notes/sampler-regeneration.md) bench model read the short
channel's first-payload-bit error mean 8.2e-4 at slow (code 1 kept, margins 28 then 32 at codes 1
to 7) and 5.0e-4 at tt (code 2 kept, margins 24, 28, 30, 28, 30, 30, 30, 30), against 1e-4. The
first payload bit after the idle needs the boost that the ties gave away. The same scan at each
code on the same blocks (build/work/coord/codes.py) gave, at slow, 8.2e-4 at code 1, 5.6e-5 at
code 2 and 6.3e-6 to 4.2e-5 at codes 3 to 7, and at tt 9.1e-4, 5.0e-4 and 5.6e-5 at codes 1 to 3
and 7.3e-6 to 1.5e-5 at codes 4 to 7.

**Fix.** rx_train (rtl/rx_train.sv) keeps the centre of the codes of the best margin, counted
from the first such code to the last, (first + last + 1) / 2. An even count goes to the larger
boost. A code inside that window whose margin reads a step lower does not split it. In the tt run
above code 3 reads 28 beside 30 at code 2, where the model's half-openings at the two codes are
equal (27.6 LSB), so such a dip is the ruler's step and the window's noise. The RTL keeps the
first and last tied code as the codes stream in, so the choice costs two 3-bit registers and an
adder. The rule is stated in doc/registers.rst, section 6. The model's own choice
(ChannelModel.choose_code) keeps its rule, the largest opening at 1e-12 with ties to the smaller
code.

Bench model on the same block measurements as the failing runs (bench/model.py with --blocks, the
blocks.json of build/signoff/ocapick.sim.model/spec/model/slow and tt at 10:55, runs in
build/work/tie/ab/slow and tt) keeps code 4 at slow and 5 at tt on the short channel. The table
below gives the figures before (the failing runs) and after.

| figure (model estimates)              | slow before | slow after | tt before | tt after |
|---------------------------------------|-------------|------------|-----------|----------|
| short channel: code kept              | 1           | 4          | 2         | 5        |
| short: first-bit error mean           | 8.2e-4      | 7.4e-6     | 5.0e-4    | 7.3e-6   |
| short: first-bit error, worst step    | 3.4e-2      | 5.9e-4     | 2.1e-2    | 7.7e-4   |
| short: kept path, worst step          | 8.6e-3      | 1.4e-2     | 1.0e-2    | 1.1e-2   |
| long channel: code kept               | 5           | 6          | 6         | 7        |
| long: better path, worst step         | 8.8e-223    | 1.9e-196   | 1.1e-248  | 1.7e-235 |
| long: first-bit error mean            | 1.2e-31     | 1.2e-27    | 1.2e-29   | 2.1e-26  |
| long: first-bit error, worst step     | 1.0e-29     | 1.0e-25    | 1.3e-27   | 1.8e-24  |
| long: kept path, worst step           | 5.8e-9      | 4.4e-9     | 6.4e-8    | 3.9e-8   |
| long: eye width at 1e-12 (UI)         | 0.783       | 0.754      | 0.785     | 0.762    |

Bench model through signoff (`signoff sim signoff/ocapick.toml model --corner slow`, then
`--corner tt`, runs in build/signoff/ocapick.sim.model/spec/model) was run on the cells of the
working tree at 14:00, with the sampler's latch under change by its own work. The short
channel's margins read 30 then 36 at codes 1 to 7 at slow, and 28, 34, 34, 34, 36, 36, 36, 36 at
tt. The training kept codes 4 and 6, and the long channel kept 7 at both corners, its single best
margin under either rule. The table below gives the short channel's first-bit error mean at the
kept code and, from the same blocks (build/work/tie/codes), at the code the old rule would keep.

| short channel, first-bit error mean (model) | slow         | tt           |
|---------------------------------------------|--------------|--------------|
| old rule                                    | 6.4e-4 (1)   | 1.5e-6 (4)   |
| new rule, rows burst_short_first_bit*       | 1.9e-6 (4)   | 2.9e-6 (6)   |

The long channel moves towards the model's code 7 and keeps every burst_long row it held. The
kept-path rows (burst_long_kept_ber, burst_short_kept_ber) miss 1e-12 before and after, and the
short channel's first bit at the worst step misses the stretch row's 1e-9 before and after. The
model's eye width on the long channel falls by about 0.03 UI at the higher code. The lane benches
train through the same RTL, so lane_long and lane_short now run at the new codes; they were not
run with this change.
