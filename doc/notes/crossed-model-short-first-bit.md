# model: the short channel's first bit at the trained code misses 1e-4 at fast and ff_wcs (open)

**Seen.** bench/model.py in `signoff sim bench/crossed.toml model` at each corner (2026-12-20,
started 06:06 to 06:11 UTC, commits 820c82d and 65c6d49, schematic quad, build/crossed/model.*),
which scans the burst resume at the CTLE code that the logic's bring-up trains on the model. The
short channel's first-bit error mean reads 5.1e-4 at fast (trained code 3, the model's rule
code 7) and 8.8e-4 at ff_wcs (trained code 1, the model's rule code 4), against 1e-4 in the row
burst_short_first_bit_corners. The other corners read 5.1e-6 to 8.8e-6, slow 7.3e-6 at code 3.
The better path stays at the floor (1e-300) everywhere.

**Cause.** Two things meet. On the short channel the delimiter's crossings after the idle spread
about the payload's first crossing, and a path just beyond it ties and is kept
(model-delimiter-first-bit.md). Less boost spreads them further. Scanned at every code on the
runs' block measurements (build/crossed/work/codes/scan.py CORNER short), the mean falls from
1.4e-3 to 2.1e-3 at code 0 to about 1e-5 near codes 4 to 6 at every corner, and the least code that holds
1e-4 depends on the corner:

| corner      | least code | its mean | code 7  |
|-------------|------------|----------|---------|
| slow        | 2          | 7.8e-5   | 4.5e-5  |
| ff_hot_lowv | 3          | 1.8e-5   | 2.2e-5  |
| ff_wcs      | 3          | 2.0e-5   | 3.7e-5  |
| tt          | 3          | 8.1e-5   | 1.7e-5  |
| slow_cold   | 3          | 9.2e-6   | 2.5e-5  |
| tt_bcs      | 4          | 8.6e-5   | 1.0e-5  |
| ss_bcs      | 4          | 3.5e-5   | 7.2e-6  |
| fast        | 5          | 1.8e-5   | 9.9e-6  |

The training cannot see this. It reads each code's margin in steps of 2 trim LSBs over 256 bits,
and a tie goes to the smaller code (rtl/rx_train.sv). On the short channel the heights at codes 1
to 7 differ by 20 mV or less, so several codes read the same margin: at ff_wcs 24, 30, 30, 28,
30, 28, 28, 28 for codes 0 to 7 (code 1 picked), at fast 16, 20, 20, 22, 20, 20, 22, 22 (code 3).

**Fix (not made here).** Codes 5 to 7 hold at every corner (4.5e-5 or less). Any of these would do,
none of them made yet: a tie in rx_train going to the larger code (on the
margins read here it picks codes 4 to 7, 4.5e-5 or less everywhere), a least code of 5 for the
training on the short channel, or the delimiter search judged at every corner that signoff/pending
names. The pending entry names fast only; ff_wcs misses as well.
