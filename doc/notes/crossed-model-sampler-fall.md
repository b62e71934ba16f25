# model: no falling clock to q at 1 mV on the extracted quad at ff, 125 C, 1.14 V (open)

**Seen.** In `signoff run bench/crossed.toml -j 2` (2026-12-20, commit eff3c90, extracted quad,
build/signoff/crossed) the model bench gave no value at ff_hot_lowv: `model: block measurements:
MeasureError: no falling crossing of 0.57 after 4.205e-10`. The block measurement that failed is
the sampler's clock to q with q falling, 1 mV under the code-0 threshold, started from q high
(bench/blocks.py, measure_sampler). Its waveform (spec/model/ff_hot_lowv/sampler/c2q_fall_1e-3.txt)
shows q dipping from 1.14 V to 0.66 V, above the 0.57 V threshold, about 0.35 ns after the clock
edge and back at 1.14 V by 1.2 ns, with the clock still high. The other three crossings measured
both edges. Bench sampler_fn in the same run reads min_input_mv = 4.04 mV at ff_hot_lowv (0.84 mV
at tt_bcs, 11.6 mV at ss_bcs, 0.38 mV at ff_wcs) and hysteresis_mv = -0.21 mV.

**Effect.** The five model rows of bench/crossed.toml (burst_long_kept_ber, burst_short_kept_ber,
the two first-bit rows and model_open_130ps) got no value at ff_hot_lowv, so signoff judged none of
them at any crossing.

**Cause.** Not analysed. The dip shows that the sampler neither decided 0 nor held a clean 1, so
the measurement's 1 mV overdrive lies within what the extracted sampler resolves at this corner or
within its memory after a 1; which of the two has not been run.
