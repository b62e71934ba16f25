# Channel: the written ladder lost 0.8 dB of the long line's 14 dB

Run: bench/channel.py, first cut: long_ladder_loss_db = 13.22 against long_loss_db = 14.00,
long_pulse_err_pct = 4.5; short 3.86 dB against 4.00, 2.2 %.

Cause: the model's dielectric was a constant C with G = 2 pi f C tan_d, which is not causal: no sum
of series R-C branches can give G rising as f while C stays constant. The branch fit weighted real
and imaginary parts by |Y| together, and G is only tan_d = 2 % of |Y|, so the fit traded the
conductance for the capacitance: at 1 GHz the fitted G was about 30 % of the model's, while |Y|
was within 1.4 %.

Fix: the model's dielectric is the wideband Debye form (Djordjevic and Sarkar), causal, with C and
tan_d equal to the stated values at 1 GHz and C falling about 2.9 % a decade; and the branch fit
weights each part by its own size (G against G, w C against w C). The written channel's loss is now
14.09 dB (long, 24 segments) and 4.00 dB (short), its pulse within 1.05 % and 0.52 %.
