# ctle: output pole below 2.5 GHz at the slow corners

**Seen.** The output pole with its real load (bench/ctle.sp: admittance of each stage's output at
1 GHz, G / 2 pi C, code 0) was 2.08 GHz for both stages at tt with 0.75 mA a side and input pairs of
W 64 um: about 170 fF on 440 ohm (75 fF of sampler load and wire, the rest the input devices'
drains and gate-drain overlap and the next stage's input).

**Cause.** The load drop is fixed at vdd/3 by the output CM, so R_L = (vdd/3) / (I/2); at 0.75 mA
R_L is 533 ohm, and the wide input devices that the headroom needs (ctle-headroom.md) load the drain.

**Fix (partial).** 0.9 mA a side (R_L 444 ohm, 12 bias units a tail) and W 48 um inputs, with the
level shift raised to 0.35 to keep the tails' headroom: poles 2.93 / 2.68 GHz (stage 1 / stage 2)
at tt, 3.37 / 3.15 fast, 2.57 / 2.31 slow, 2.60 / 2.34 slow_cold.

**Open.** Stage 2 is at 2.3 GHz at slow and slow_cold, below the 2.5 GHz target. The supply
current is 3.82 mA at tt (4.6 mW with the bias) against the 3.6 mW budget. Narrower inputs raise
the pole but fail the 0.15 V tail headroom at slow_cold (W 32 um: 0.14 V).
