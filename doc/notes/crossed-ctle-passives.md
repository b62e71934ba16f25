# ctle: stage 2's pole and the top boost follow the passive corner (open)

**Seen.** bench/ctle.sp at the crossed corners (bench/crossed.py, runs in build/crossed/ctle.*):
stage 2's output pole is 2.31 GHz at ff_wcs (ff, 1.26 V, -40 C, worst passives), the same as the
slow corner's 2.32 GHz, against the plan's 2.5 GHz. It is 3.16 GHz at tt_bcs and at fast, and
2.69 GHz at tt. The boost at code 7 is 11.4 dB at ss_bcs (ss, 1.14 V, 125 C, best passives),
against 14.6 dB at slow and 14.8 dB at tt. Code 5, the lane's code at every locked corner, gives
9.8 dB there against 13.3 dB at tt.

**Cause.** Both follow the passives more than the transistors. The pole is R_L (rppd) over the
output's capacitance (the next stage's cap_cmim and the cparasitic estimates of the sampler load
and wire), each of which moves 10 % with the passive corner, so the pole spreads by about +-20 %.
The boost at 1 GHz depends on the degeneration zero 1/(R_S C_S), which lies about 1.5 times higher
at best-case than at worst-case passives, and on gm R_S, which is smaller there.

**What would mend it.** For the pole, a typical value of about 2.9 GHz: R_L about 8 % lower at the
same drop (8 % more current in stage 2, about 0.08 mA a side), or as much less output capacitance.
For the boost, a lane_long or model run at ss_bcs with code 7 shows whether 11.4 dB opens the long
channel's eye. If it does not, code 7 needs about 3 dB more at that corner, for example a larger
C_S at the top codes. Neither run was made here: the lane and model benches were left out.
