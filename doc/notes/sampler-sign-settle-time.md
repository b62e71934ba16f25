# sampler: a trim sign change settles in 36 to 75 ns at slow, tt and fast; slow_cold not read (open)

**Run.** bench/sign_settle.sp on the extracted quad, nominal devices, no mismatch, at commit
62202be plus this bench, then listed in signoff/ocapick.toml and now in its own configuration
outside CI (bench/sign_settle.toml, `make sign-settle`): slow_cold through `signoff sim
signoff/ocapick.toml sign_settle --corner slow_cold -j 1 --out /tmp/hsign/so_slow_cold`; slow, tt and fast by hand with plain ngspice on the
same deck behind the kit's corner libraries (mos, res, cap, hbt of the corner, `.option klu`), the
same header as signoff's apart from the seed line, with a `wrdata` of the chain added
(/tmp/hsign/dev/full_CORNER.sp). `signoff sim ... --corner slow -j 1 --out /tmp/hsign/so_slow`
gave the slow figures again, digit for digit. All four samplers take the same code step; sampler 0
is read.

**Method.** The four clocks run throughout at 1 GHz. Two transients find the settled threshold at
each c2 (codes +3, +9, +33, +63 in one, -3, -7, -31, -32, -61 in the other, 30 ns a code after
120 ns at the first): a search in time moves the input after every decision of sampler 0, with a
step halving from 16 mV to 0.1 mV, and the threshold is the middle of the highest level decided 0
and the lowest decided 1 over the last 12 decisions. One LSB is the threshold's change per code
from +9 to +33. A third transient then runs one chain of steps (0 -> -32, -1 -> +3, +1 -> -3,
-7 -> +9, +9 -> -7, -31 -> +33, +33 -> -31, -61 -> +63, +63 -> -61, with 30 ns windows that
change the magnitude alone between them), each window 80 to 260 ns long. Sampler 0 sees its
settled threshold at c2 plus +1, -0.5, +0.5 and -1 LSB on successive decisions. A figure is the
time from the trim pins' edge to the ck0 edge of the last wrong decision of that criterion
(q read 0.5 ns after the edge). Each criterion is read on 2 of every 4 decisions, one a side, so a
figure can be up to 4 ns short. A wrong decision at 0.5 LSB in the last quarter of a window voids
that window's figures.

## Figures

The following table gives the settling times in ns as 1 LSB / 0.5 LSB. "void" marks a window
whose check failed, "no ref" a c2 whose search found no threshold.

| step c1 -> c2 | slow_cold | slow | tt | fast |
|---|---|---|---|---|
| -1 -> +3 | void | 37.5 / 47.5 | void | no ref |
| +1 -> -3 | void | 36.5 / 50.5 | no ref | void |
| 0 -> -32 | no ref | no ref | 56.5 / 74.5 | 36.5 / 42.5 |
| +9 -> -7 | void | 42.5 / 52.5 | no ref | void |
| -7 -> +9 | void | 45.5 / 59.5 | void | no ref |
| +33 -> -31 | void | no ref | 52.5 / 66.5 | 36.5 / 42.5 |
| -31 -> +33 | void | 63.5 / 73.5 | 51.5 / 57.5 | 35.5 / 41.5 |
| +63 -> -61 | void | no ref | no ref | no ref |
| -61 -> +63 | no ref | no ref | no ref | no ref |

The following table gives the settled thresholds and the LSB in mV.

| code | slow_cold | slow | tt | fast |
|---|---|---|---|---|
| +3 | 8.60 | 11.92 | 7.80 | no ref |
| -3 | -7.05 | -12.72 | no ref | -5.11 |
| +9 | 20.09 | 27.29 | 19.47 | no ref |
| -7 | -16.28 | -24.70 | no ref | -7.50 |
| +33 | 71.25 | 84.63 | 71.53 | 71.17 |
| -31 | -66.63 | no ref | -67.24 | -60.87 |
| -32 | no ref | no ref | -59.20 | -57.21 |
| +63 | no ref | no ref | no ref | no ref |
| -61 | -142.19 | no ref | no ref | no ref |
| LSB | 2.13 | 2.39 | 2.17 | 2.34 (doubtful) |

The LSB from +9 to +33 is 2.2 to 2.4 mV on the extracted quad with the clocks running, not the
3.0 and 2.6 mV of the schematic figures; from +3 to +9 it reads 1.9 (tt) to 2.6 mV (slow). At
fast the search of +9 found no threshold, so its LSB rests on +9's last search level; the deck
does not yet fall back where +9 fails, and the fast figures use that LSB.

At slow the late decisions of every measured window lie on the right side at +-0.5 LSB, so those
references hold. At slow_cold every window failed the check. Read from the decisions in the run's
log, the wrong decisions of the last quarter lie on one side only at +-1 LSB (for -1 -> +3 all
five at -1 LSB), and at 0.5 LSB on both sides in the windows of +9 and -7. For -7 -> +9 and
+9 -> -7 the last wrong decision at 1 LSB came 110 and 103 ns after the edge with none in the last
quarter, but the check voids them.

At tt the searches of -3, -7, +63 and -61 ended with 12 alike decisions while the level moved
1.0 to 1.1 mV in 0.1 mV steps, so the search's bracket was lost either to the decision memory or to
a threshold still drifting; these runs do not separate the two. At tt the late wrong decisions of
-1 -> +3 and -7 -> +9 lie at -0.5 LSB alone, all of them, which is a reference off by about half
an LSB rather than a step still settling.

**Why slow_cold and the large codes give no figure.** The comparator's threshold depends on its
last decision (doc/notes/sampler-memory-slow-cold.md: +-1.2 mV at slow_cold, code 0;
doc/notes/sampler-trim-large-codes.md: 13.6 mV at slow and 6.8 mV at slow_cold at code +63). The
search then walks a band of that width in 0.1 mV steps and its 12 decisions see part of it, so its
middle is off by up to half the band, and the pattern puts each level after the opposite decision.
At slow_cold half the band at code 0 is already more than 0.5 LSB (1.07 mV), and at codes of 31
and more the band exceeds what the search covers. The settling of the sign is then smaller than
the memory and cannot be read at 0.5 LSB this way.

## Cause, from the node waveforms

The following table gives sampler 0's trim nodes at slow_cold after the 0 -> -32 and -61 -> +63
steps (mV, means over 1 ns; hand runs of the extracted quad from an operating point at c1, step at
60 ns, input at zero, /tmp/hsign/dev/s0m32.sp and sm61p63.sp). vgn is the unit gate net of the
negative sign, vgp that of the positive.

| after the edge, ns | 0 -> -32: vbp | vgp | vgn | -61 -> +63: vbp | vgp | vgn |
|---|---|---|---|---|---|---|
| before | 441.0 | 441.0 | 1140.0 | 440.7 | 1139.9 | 441.2 |
| 3 | 571.5 | 722.4 | 893.4 | 618.1 | 904.6 | 764.0 |
| 10 | 512.0 | 1122.9 | 766.7 | 520.5 | 769.9 | 1124.1 |
| 20 | 469.2 | 1139.4 | 691.9 | 469.0 | 688.8 | 1139.4 |
| 50 | 456.0 | 1139.8 | 576.0 | 456.0 | 574.6 | 1139.7 |
| 100 | 447.1 | 1139.8 | 466.1 | 447.3 | 468.0 | 1139.8 |
| 140 | 442.0 | 1139.9 | 444.9 | 442.2 | 446.1 | 1139.8 |
| 180 | 441.1 | 1139.9 | 441.8 | 441.1 | 442.4 | 1139.8 |
| 280 | 441.0 | 1139.9 | 441.3 | 441.0 | 441.8 | 1139.8 |

The node leaving for vdd gets there in about 10 ns through its pull-up. The charge sharing lifts
vbp by 130 to 180 mV within 3 ns, and the bias brings it back to within 30 mV by 20 ns. The node
joining vbp is what stays slow: it is still 120 mV above vbp at 50 ns and 20 mV at 100 ns, and
vbp's remaining excess follows the current that node pushes through its transmission gate. Near
mid-rail the gate's NMOS sees about 0.7 V of gate drive and its PMOS little or none (from the node
voltages; the devices' operating points were not printed), so the node discharges through a
nearly off device. The gate node settling through the transmission gate
sets the slow part, not the bias. At slow the same chain shows the same shape faster (vgn 31 mV
above vbp at 50 ns, 2 mV at 100 ns after 0 -> -32).

## Use in the logic

The logic's sign waits are set from these figures (rtl/ocapick_pkg.sv,
doc/notes/sampler-trim-sign-settle.md). The trim's first vote after a sign change takes decisions
made about 130 ns after it, past every figure above, and its codes there lie within 4 of zero.
The training's first decisions after a sign change come about 170 ns after it. At slow, -31 ->
+33 settles to 0.5 LSB in 73.5 ns, when the joining node lies about 8 mV above vbp (31 mV at 50 ns
and 2 mV at 100 ns, taken as exponential). At slow_cold the node lies about 2 mV above vbp at
170 ns, so with the same weight of the node in the threshold a shift of 62 LSB would stand
within about 0.25 LSB there. That weight at slow_cold is an assumption, not a reading.

## Cost

A corner costs about 21 CPU minutes at slow and 27 at tt (hand runs) and 25 at slow_cold
(signoff), against a budget of about 15. The two reference transients (450 ns) take about
6 minutes, the search making them about twice as dear a ns as the chain, and the chain (1,931 ns)
the rest. Every corner runs the same windows, sized for slow_cold. A chain of 0 -> -32, +9 -> -7
and -31 -> +33 alone (760 ns) with the references of -32, -7 and +33 would cost about 10 minutes:
the +-3 steps settle before the k = 8 steps where both read, the reverse steps lie within 9 ns of
their pairs, and no corner gave the k = 62 steps a reference.

## Open

Not run: the widened transmission gates on the schematic (no time left). The decision memory
keeps slow_cold and the codes beyond 31 from a figure at 0.5 LSB; a reading there needs a
criterion that allows for it, for instance the same pattern's settled decisions in place of the
threshold.
