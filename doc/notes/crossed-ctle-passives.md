# ctle: stage 2's pole and the top boost follow the passive corner (open)

**Seen.** bench/ctle.sp at the crossed corners (`signoff sim bench/crossed.toml ctle` at each
corner, 2026-12-20, started 04:24 to 04:29 UTC, commit 4f396a1, schematic quad,
build/crossed/ctle.*): stage 2's output pole is 2.315 GHz at ff_wcs (ff, 1.26 V, -40 C, worst
passives), the same as the slow corner's 2.316 GHz, against the plan's 2.5 GHz. It is 3.16 GHz at
tt_bcs and at fast, 3.20 GHz at ss_bcs and 2.69 GHz at tt. The boost at code 7 is 11.2 dB at
ss_bcs (ss, 1.14 V, 125 C, best passives), against 14.6 dB at slow and 14.8 dB at tt, and code 5
gives 9.6 dB there against 13.3 dB at tt. The first bias read 11.4 dB at ss_bcs, since the stages'
current then strayed from the replica.

**Cause.** Both follow the passives more than the transistors. The pole is R_L (rppd) over the
output's capacitance (the next stage's cap_cmim and the cparasitic estimates of the sampler load
and wire), each of which moves 10 % with the passive corner, so the pole spreads by about +-20 %.
The boost at 1 GHz depends on the degeneration zero 1/(R_S C_S), which lies about 1.5 times higher
at best-case than at worst-case passives, and on gm R_S, which is smaller there.

**On the model.** bench/model.py at the crossed corners (`signoff sim bench/crossed.toml model` at
each corner, 2026-12-20, started 06:06 to 06:11 UTC, commits 820c82d and 65c6d49, schematic quad,
build/crossed/model.*) answers the boost question. At ss_bcs the logic's training picks code 6 on
the long channel (the model's rule code 7) and the long channel opens: 0.787 UI and 95.7 mV at
1e-12, 51.3 mV at +-130 ps, better-path error rate 7e-139 at the worst step, against 0.723 UI,
118.3 mV, 66.8 mV and 1e-174 at slow at code 7. No more boost is needed on the model. The pole shows
instead in the width at code 7: 0.793 UI at tt_bcs and fast with best-case passives, 0.723 UI at
slow with worst-case ones, under the plan's 0.75 UI target. At the corners where the training picks
codes 5 and 6 the width reads 0.770 UI (ff_hot_lowv) to 0.811 UI (tt). The opening at +-130 ps,
which the width target stands for, is 51 mV or more at every corner against 17 mV. These are model
estimates from schematic block measurements. No lane run was made at a crossed corner.

**What would mend it.** For the pole and the width, a typical pole of about 2.9 GHz: R_L about 8 %
lower at the same drop (8 % more current in stage 2, about 0.08 mA a side), or as much less output
capacitance. The boost needs no change on the model's reading.
