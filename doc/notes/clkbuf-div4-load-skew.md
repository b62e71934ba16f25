# clkbuf: the div4 load on ck0 skews it against the other phases

Cause: ck0 alone also drives the div4 clock (10 fF). With the same clkbuf on every phase, ck0's
rising edge arrives 6.5 ps later than an unloaded phase at tt and 9.9 ps later at slow
(build/work/sampler/ck_tt.sp, ck_slow.sp: sampler clk + 20 fF on one phase, + 30 fF on the other),
against 5 ps allowed. Duty cycle is 49.9 % (tt) and 49.4 % (slow), delay 95 / 134 ps, 20-80 %
edge 40 / 57 ps.
Fix (not yet in a netlist, needs the level that instantiates the clkbufs): put an equal 10 fF dummy
load (a div4-clock-input replica or cparasitic estimate until layout) on ck90, ck180 and ck270, so
the four phases see the same load; then skew is set by mismatch and wiring only.
