# lane: burst resume on transistors, two bursts with a half-UI step between them

**Run.** Bench lane_long at tt runs a second transistor deck beside its first one (`signoff sim
signoff/ocapick.toml lane_long --corner tt -j 1`, extracted quad, the rest schematic;
bench/lane.py, start_resume and finish_resume). It takes the chain's codes, trims and clock phase,
and the same deck options, models and step control as the first deck. Its line is 16 idle bits,
burst 1 (the delimiter and two words of PRBS7 from the seed) at the lane's phase, a gap of 24 UI of
steady 0, burst 2 (the same delimiter and payload) sent half a UI later at the TX, and the first
deck's flush of 26 bits. rx_logic runs in Icarus on the captured words through
bench/lane_logic_tb.sv, which writes RUNMAX 8 and BURST_LEN 2 through the register bus. Both
payloads are compared with the sent bits from payload bit 0, and a bit that is not delivered counts
as an error. The figures carry the prefix resume_.

**Results.** The following table gives the figures of each burst in the runs of commit 605b755
(`--out /tmp/resume/run1` and `run2`, alike but for the CPU times). Margins are read on the
waveform at the sampler input at each path's decision instants, over the burst's delimiter and
payload.

| figure | burst 1 | burst 2 |
|---|---|---|
| payload bits compared, errors | 32, 0 | 32, 0 |
| paths that matched the delimiter | even and odd | even and odd |
| kept path (resume_picked_odd) | even (0) | even (0) |
| even path margin (mV) | 24.8 | 51.4 |
| odd path margin (mV) | 48.0 | 28.3 |

Both bursts were found on both paths and delivered whole: resume_errors 0 of resume_bits 64, no
window opened outside the two bursts. Every figure of the first deck read as in a run of the commit
before (figures.json of `--out /tmp/resume/run0`, commit 60490df, and of run1 and run2), except the
two CPU times, and its captured words were identical.

**Which path is kept.** The half-UI step swaps the two paths' phases. In burst 1 the even samples
lie late in their bit (0.32 UI after the eye centre, the lane's tie phase;
doc/notes/lane-tie-phase.md) and the odd ones 0.18 UI before the next centre. In burst 2 the even
samples take the odd path's former place and read the larger margin. The picker kept even both
times, because both paths matched exactly and their counts tie (`counts 0 7 11` and `counts 7 0
11`: each path's in-between samples all fall on one side of the transitions). On a tie the picker
keeps even whatever the phase (doc/registers.rst, section 6), so a step from a phase where both
paths match to another such phase never changes the kept path. In burst 1 even is the path with the
smaller margin, in burst 2 the one with the larger. The model predicts the same for burst 2: at its
step 106 (resume_model_step_2) it keeps even, with match margins of 47.6 mV (even) and 20.5 mV
(odd). For the picker to keep odd, the step would have to move the even samples onto a crossing,
where even fails to match: on the model at code 6 that is a delay of 0.74 to 0.91 UI from this
phase (steps 53 to 75), for example 0.75 UI (step 74, even 6.5 mV short of a match).

**Gap.** Both bursts end on their word count (BURST_LEN), so the payload's zero runs do not bind
RUNMAX, which then takes its least value, 8. The link rule asks RUNMAX + 16 UI from a burst's last
payload bit to the next delimiter (doc/registers.rst, section 8), so the gap is 24 UI. At the step
the line holds 24.5 UI of steady 0, because burst 2 is sent half a UI late. An end on the zero run
(BURST_LEN 0) would need RUNMAX 10 or more, because the delimiter's last 3 zeros and the payload's
first 6 make a run of 9, and then the gap would be 26 UI.

**Idle ahead of burst 1.** The first captured word after reset holds the deserialisers' reset state
(7717h in both decks), and the next one is all zeros. With 16 idle bits the delimiter starts in the
third captured word, behind 13 zeros on the even path and 12 on the odd path, so the searches arm
on RUNMAX 8 zeros at the second word. The first deck's 48 idle bits are kept as they are.

**Cost.** The second deck took resume_cpu_s = 481.8 and 480.7 CPU s in run1 and run2 (81.25 ns,
8,371 time points) and 501.5 s in run4 (commit 1d9c50b, every resume_ figure but the CPU time
alike) against a budget of 360 s, while the first deck took 641.4 to 672.8 s beside it. The
bench's wall time was 13.9 minutes of its 15-minute limit in each, against 13.4 minutes for the
first deck alone in run0. The attempts are in doc/attempts/lane_resume_cost.md.

## A one-word burst missed the next delimiter at the link rule's gap (not fixed)

**Seen.** The first form of the deck carried one word a burst (BURST_LEN 1) to keep within the CPU
budget. By hand, with the codes and clock phase of run0 (deck resume.sp, 65.25 ns, 423 CPU s of
analysis), the logic took burst 1 with 0 errors but opened no window for burst 2: `match 6`, one
pick, one word, resume_errors_2 = 16 of 16. The waveform was not the cause, because both paths read
burst 2 with 50.2 mV (even) and 27.2 mV (odd) of margin.

**Cause.** The picker takes 3 cycles from a match to its pick, and its burst state lasts at least
one cycle more, so it is idle again 4 cycles after the match (rtl/rx_picker.sv). A one-word payload
is in the history 2 cycles after the match, so the burst ends about 2 cycles after its last payload
bit, where a longer burst ends as its last payload bit enters the history. The searches arm only
while the picker is idle and the zero run still reaches the newest samples (rtl/rx_search.sv). With
24 UI of gap, the zeros had given way to burst 2's delimiter (captured word 88CCh) in the cycle in
which the picker returned to idle. rx_logic in Icarus through bench/lane_logic_tb.sv on ideal words
(even samples at the bit centres, odd ones equal to them) with the line of resume_bits and 16 to 23
idle bits gave the following at RUNMAX 8:

| payload | gap (UI) | alignments of 8 with both bursts delivered |
|---|---|---|
| 1 word, BURST_LEN 1 | 24 | 4 |
| 1 word, BURST_LEN 1 | 30 | 7 |
| 1 word, BURST_LEN 1 | 31 | 8 |
| 2 words, BURST_LEN 2 | 16 and 24 | 8 |

A one-word payload that ends on the zero run needs 31 UI as well for both bursts to be picked at
RUNMAX 8 to 10. At RUNMAX 16 and 32, 31 and 32 UI suffice, within the rule. The link rule of
doc/registers.rst, section 8, therefore does not hold for one-word bursts at RUNMAX below 16.

**Fix.** None in rtl/ or doc/registers.rst, which this bench does not own: the row
link_rule_one_word_burst in signoff/pending holds it. The two-burst deck carries two words a burst,
for which the rule holds with 8 UI to spare in the RTL alone, and the deck's cost grew from 423 to
482 CPU s.
