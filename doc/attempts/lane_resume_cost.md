# lane_resume_cost: the two-burst deck of bench lane_long within 6 CPU minutes at tt

Budget: the plan's, 360 CPU s for the two-burst deck at tt, kept by the line's length and not by
the simulation's accuracy (the first deck's options, step control and models). The deck costs
about 6 CPU s a ns of simulated time: 100 to 104 time points a ns and 4.0 Newton iterations a time
point at 14 to 15 ms each, the same as the first deck's. In the same runs the first deck's 108.5
ns took 641 to 649 CPU s.

## Attempt 1: one word a burst, the least idle
What was tried: 16 idle bits in place of the first deck's 48 (the first captured word after reset
holds the deserialisers' reset state, the second RUNMAX zeros), the link rule's shortest gap of
24 UI at RUNMAX 8, one word of PRBS7 a burst (BURST_LEN 1) and the first deck's 26-bit flush:
130 bits and the half-UI step, 65.25 ns.
Figure: 423 CPU s of analysis by hand, with the codes and clock phase of a lane_long run of
commit 60490df at tt (6,713 time points). The logic also missed
burst 2, because a one-word burst keeps the picker busy past the link rule's gap
(doc/notes/lane-resume.md; signoff/pending, link_rule_one_word_burst).

## Attempt 2: two words a burst
What was tried: as attempt 1 with two words a burst (BURST_LEN 2), the least payload at which the
link rule's gap holds: 162 bits and the step, 81.25 ns.
Figure: resume_cpu_s = 481.8 and 480.7 CPU s through `signoff sim signoff/ocapick.toml lane_long
--corner tt -j 1` (two runs of commit 605b755; 8,371 time points) and 501.5 s in a run of commit
1d9c50b, both bursts error-free in each.

Not met: the budget would hold about 60 ns of simulated time, and two bursts of two words behind
the interface's shortest gap need 81.25 ns. The remaining lines cannot be shortened without
changing what the run shows: the idle keeps 5 bits over the least that arms the searches, and a
flush of less than about 20 bits would leave burst 2's last word beyond the transient. The deck
runs beside the first, so the bench's wall time stays that of the chain and the first deck
(13.9 minutes of its 15-minute limit in each run).
