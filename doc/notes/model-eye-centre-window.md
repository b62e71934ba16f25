# Model: the eye centre jumped by 0.65 UI between two CTLE codes on the short channel

Run: model/stateye.py, first cut, synthetic blocks, short channel: the centre found at code 1 lay
168 grid points (164 ps) before the sampled pulse's peak and at code 2 168 points after it.

Cause: the centre was the middle of the widest interval at or below 1e-12 within +-0.75 UI of the
pulse's peak. On the short channel the sampled pulse is nearly flat for most of a UI, so its peak
can fall anywhere on the top, and an eye 0.9 UI wide was cut by the search window on one side or
the other. A second slip showed in the tests: on a shut eye the centre fell back on the first
phase of least BER, the start of a flat run.

Fix: the search spans +-1 UI around the peak, and a shut eye's centre is the middle of the widest
run within a tenth of a decade of the least BER. tests/test_model_stateye.py checks both on a
flat-topped pulse (an open and a shut eye centre at the middle of the UI).
