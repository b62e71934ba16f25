# Channel: the skin branches missed the low band by 50 %

Run: model.channel.ladder('long') fit report, first cut: skin_fit_err = 0.50 over 10 MHz..20 GHz.

Cause: the R-L branch corners started at 30 MHz and the fit's error was taken relative to the skin
term alone; at 10 MHz, below the lowest corner, each branch's resistance falls as f^2 while
R_s sqrt(f) falls as sqrt(f), and the relative error of a small term blew up.

Fix: eight corners from 3 MHz to 100 GHz (4.4 a decade), the error taken relative to the whole
internal impedance R_dc + R_s sqrt(f)(1 + j): worst 2.5 % (long) and 2.2 % (short) over the band.
