# sampler: trim carry and range on the extracted quad at the crossed corners (open)

**Seen.** Bench sampler_fn in `signoff run bench/crossed.toml -j 2` (2026-12-20, commit eff3c90,
extracted quad, build/signoff/crossed) reads the threshold step from code +31 to +32
(carry_step_mv) as -6.54 mV at ff_hot_lowv, -3.61 mV at tt_bcs and -5.96 mV at ss_bcs, and
+0.29 mV at ff_wcs. The quad's schematic read +2.15 to +2.64 mV at the locked corners
(sampler-regeneration.md), and the earlier crossed runs on the schematic quad held the same check.
At ff_wcs the trim's range reads +156.7 / -150.0 mV against the plan's +-157 mV (+165 to +169 /
-159 to -163 mV at the other three crossings).

**Cause.** Not analysed. Two readings that may bear on it are given here without a conclusion.
In the same runs min_input_mv reads 4.04 mV at ff_hot_lowv and 11.6 mV at ss_bcs, and
hysteresis_mv 12.6 mV at ss_bcs, so at those corners the bisected thresholds at codes 31 and 32
may not be resolved thresholds (as sampler-trim-large-codes.md found at slow_cold on the
schematic). The range at ff_wcs, with worst-case passives, moves the other way from the bcs
crossings, whose trim current rises (crossed-sampler-full-scale-trim.md); the extracted quad's
range shortfall at the locked corners is in sampler_quad-trim-clock.md.

**Effect.** The training's threshold scan and the offset trim use codes within about +-20
(sampler_quad-trim-clock.md), so codes 31 and 32 and the range's ends are not reached in the lane.
