# lane: the clock run's window ended before the extracted quad's q was up at slow (fixed)

**Seen.** With the quad's layout key on in signoff/ocapick.toml, bench lane_long at slow stopped
in its block measurements (`signoff sim signoff/ocapick.toml lane_long --corner slow,slow_cold`,
build/signoff/ocapick.sim.lane_long/spec/lane_long/slow/command.log): "clock run: q rose -0.027 V
of 1.14 V". The clock run (bench/blocks.py, measure_clock) applies 50 mV to sampler 0 of the
extracted quad, with its deserialiser on q, and required q to rise by 0.9 vdd within 500 ps of
the bench clock's start (T_CLOCK + 0.5 ns, 0.8 ns).

**Cause.** The window was shorter than the evaluation phase. In the same deck run by hand
(build/work/compact/blk), the clk pin crosses vdd/2 at 475 ps, rp at 659 ps, sp at 773 ps and
q at 866 ps, and the clock falls at the clk pin at about 955 ps. q was rising, but after the
window closed at 800 ps. The schematic quad's q had been up by about 650 ps, so the window had
never been reached.

**Fix.** The window now ends at the clock's falling crossing of vdd/2 at the clk pin, where the
reset turns the output drivers off and only the keeper holds q. The run lasts 1.1 ns instead of
1.0 ns, so that the falling edge lies inside it. The clock run still fails when q is not up
before the clock falls. The deser pin's charge is summed over the same window. The lane's
block measurements then passed at slow and slow_cold on the extracted quad (same command).
