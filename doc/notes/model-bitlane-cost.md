# Model: the bit-level lane cost 0.7 ms a cycle, against about 0.15 ms for a phase sweep

**Failure.** A sweep of trainings over 8-12 clock phases a channel has 2 CPU minutes a corner
for about 80,000 cycles, and model.bitlane.BitLane.cycle alone took 0.58-0.68 ms a call.

**Run that showed it.** 3,000 calls of BitLane.cycle on random data in one process, with the
block parameters at slow (build/signoff/ocapick.sim.model/spec/model/slow/blocks.json), each
channel at its model code, phase 0, OPENBLAS_NUM_THREADS=1, best of three, on the 8-core machine
shared with other jobs (load 4-6). Also bench/bringup.py on the long channel, phase 0, seed 7101.

**Cause.** Each call made about 50 numpy calls on small arrays, each costing more in overhead than
in arithmetic: np.isin on the symbols, a clipped fancy index of the symbol window, and for each
path the RJ interpolation of 8 whole cursor rows (8 x 268), their product with the symbols and
the row sums. The d word was then built bit by bit in Python.

**Fix.** For each CTLE code, the cursors at every grid shift of the RJ table (+-20 points) of both
phases are kept as one matrix (268 x 82), with the history index of each sample's symbols. A
frame's cursor sums at all shifts of both paths come from one matrix product, and the RJ
interpolation reads two of these sums a sample. The 16 samples of a frame are handled as one
array, and the thresholds are kept until tr or the offsets change. The d word comes from one
product with the bits' weights.

**Draw order.** A frame now draws its 32 normals (even RJ and noise, then odd RJ and noise) and
then a coin for each sample in the metastable band. Before, the even path's coins came between
the two paths' normals, so the words differ from the old ones only after the first even sample
inside the band. The band is 19 uV wide at slow. Data at phases -0.25, 0 and +0.25 UI gave
identical words over 20,000 cycles on each channel. An idle line with the thresholds at the idle
level first differed at cycle 5,993, and the shares of ones then agreed within 0.3 standard errors.
The bring-ups at slow (long and short, phase 0, seed 7101) gave identical registers and training
traces. tests/test_model_bitlane.py checks the band's share of ones against its known value in
both draw orders.

**Result.** BitLane.cycle costs 0.11-0.15 ms a call in the same runs (4.0-6.0 times faster). Inside
the cocotb bring-up, where Icarus and cocotb run between calls, it costs 0.27-0.35 ms, down from
0.77-1.0 ms, and the bring-up costs 18.3-21.6 CPU s, down from 23.4-24.5. A lane built on a
ChannelModel whose eye already has its fine centre costs about 1 ms, plus about 1 ms a code for
its table at first use. The first lane on a model pays for the eye's fine centre (1.0 s short,
1.7 s long at slow). A lane built without centre_code now runs choose_code once a model instead
of once a lane (0.7-0.9 s each time after the first).
