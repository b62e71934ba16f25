# sampler: no decision at trim code +63 with best-case passives (open)

**Seen.** bench/sampler_fn.sp's clk_to_q_c63_ps (code +63, 10 mV about its threshold) reads
1000 ps, no decision within the window, at tt_bcs and ss_bcs (best passives), against 501 ps at
tt, 436 ps at fast and 1000 ps at slow; only ff_hot_lowv (356 ps) and ff_wcs (366 ps) meet the
plan's 400 ps (`signoff sim bench/crossed.toml sampler_fn` at each corner, 2026-12-20, started
03:21 to 03:39 UTC, commits 35df0d2 and 406f559, schematic quad, build/crossed/sampler_fn.*).
With 50 mV about the threshold, q takes 408 ps at tt_bcs, 533 ps at ss_bcs, 507 ps at slow and
396 ps at tt (transients by hand, build/crossed/work/c63.CORNER).

**Cause.** The trim's PMOS units take their bias from an rppd (R_B), so best-case passives raise
the trim current: the range reads 188 mV at tt_bcs against 173 mV at tt, and 200 mV at ss_bcs
against 179 mV at slow. The full-scale load on the falling node slows regeneration, as
sampler-trim-large-codes.md found, and the decision memory at +63 grows with it
(hysteresis_c63_mv -6.6 mV at tt_bcs against -4.2 mV at tt, -20.0 mV at ss_bcs against -13.6 mV
at slow), so a 10 mV step leaves one decision with little or no overdrive.

**What would mend it.** The cure in sampler-trim-large-codes.md: cut each unit's current once the
comparator has decided, or a core strong enough that the full-scale trim current is a small
share of it. A trim bias that moves less with the passives would only bring the bcs corners back
to tt, which misses too. The rows read code 0 and hold; the training's threshold scan reaches
large codes, where slow decisions read as errors.
