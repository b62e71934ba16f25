# lane: the even path missed the delimiter at the model's tie phase just after a crossing (fixed)

**Seen.** bench lane_long now runs at the step nearest the model's hardest one where both paths
match the delimiter on the model by a guard, so that the picker's tie runs on transistors
(doc/design_review.rst, Q16). With a 10 mV guard (`signoff sim signoff/ocapick.toml lane_long
--corner C`, each corner on its own, extracted quad) both paths matched at tt, slow and slow_cold,
but at fast only odd did: the logic printed `counts 1 6 10`, and the even samples read the
delimiter 1111011101011000 as 1111001101011000. The model gave even 12.3 mV at that step, and the
transistor waveform at the sampler input gave the failing sample (delimiter bit 5, a 1 after a 0)
+9.4 mV at the sampler's measured 50 % aperture point, 57.7 ps after the clock's crossing.

**Cause.** The sampler's aperture at fast is skewed: its 10, 50 and 90 % points lie -14.8, 57.7
and 98.2 ps after the clock (bench/blocks.py, blocks.json of the run). On a rising input the
decision follows the weighting's mean, not its 50 % point, and a weighting drawn piecewise-linear
through those three points has its mean about 10 ps earlier, worth about 6.5 mV on the 0.65 mV/ps
slope there. The model filters with a Gaussian centred on the 50 % point (model/frontend.py,
aperture), so near the crossings it reads a sample that follows a rising edge late and high. The
model also read 2.9 mV above the waveform, and the threshold at trim code 1 is +1.5 mV. The rest
of the shortfall, about 1.5 mV or more, is not analysed (the StrongARM does not integrate
linearly).

**Fix, first.** The lane's guard was raised to 20 mV (bench/lane.py, GUARD_V), which at fast put
the lane 4 steps (16 ps) further from the crossing; both paths then matched at fast. At slow_cold,
where the trained code 6 put the model's hardest step on the same side (even 0.37 UI before its
bit's centre, just after the crossing), even again read delimiter bit 5 as 0 with 23.2 mV on the
model and 19.2 mV on the waveform at the 50 % point. The aperture there is 169 ps wide (10, 50 and
90 % at 47, 135 and 216 ps) and hardly skewed, so after a run of the opposite value the StrongARM
weighs the preceding bit more than its small-signal aperture says.

**Fix.** The lane takes the tie's other edge, where the even samples lie late in their bit and
their aperture reaches back into the same bit (model/burst.py, tie_step with late_only): the
nearest step to that edge's hardest where both paths match by 20 mV on the model. There the
samplers read at or above the model at every corner (the waveform margins exceeded the model's by
3 to 10 mV at tt, slow and slow_cold). The tie just after a crossing still occurs in use, and there
the model's kept-path figures are optimistic by this amount. The model's aperture stays a Gaussian
about the 50 % point: a weighting measured with a large preceding bit would move every burst
figure and the delimiter's choice, and stands in signoff/pending (model_aperture_skew).
