# Model: the first-cut delimiter 0x8AAD misses the short channel's first-bit row

Run: bench model at slow (`signoff sim signoff/ocapick.toml model --corner slow`, blocks on the
schematic, delimiter 0x8AAD from rtl/ocapick_pkg.sv): short_first_bit_error_mean 9.3e-4 against
the locked 1e-4, worst step 6.5e-2; long 2.3e-5. The kept path's worst step: 2.7e-2 (long) and
1.9e-2 (short).

Cause: 0x8AAD was chosen by rule (12 transitions, bit 0 = 1, distance 4), not by its crossing
times. Its alternating middle puts most transitions at one crossing time, and on the short channel
every crossing after the idle lies within -10 to +9 ps of the nominal one while the first
payload crossing sits inside that spread. A path a few ps beyond the payload crossing matches
exactly, ties with the other path and is kept (design-review R4, L1): the first payload bit is
then wrong with the RJ's tail. On the long channel the idle's low baseline makes the rising
crossings about 40 ps later than the falling ones, which 0x8AAD uses only partly.

Fix: bench/delimiter_search.py ranks the 16-bit words that meet the rules (bit 0 = 1, no exact
match at another shift, distance 3 or more from every other window) by the burst scan at slow.
It picks 0x1AEF (line order 1111011101011000, 7 transitions). After the idle the line's baseline
still sits low (the long channel's skin tail), so its falling edges after runs of ones cross
early and its rising edges after single zeros late: -66 to +65 ps from the nominal crossing on
the long channel against the PRBS7 payload's -47 to +46 ps, and -10 to +8 ps on the short one
against -9 to +7.5 ps (noiseless, slow). Model estimates with 1 mV and 3 ps RJ, first-bit mean (long / short): slow 1.7e-24 /
7.3e-6, slow_cold 3.1e-23 / 5.8e-6, tt 2.6e-26 / 8.7e-6, fast 6.7e-34 / 9.6e-6; the better path
stays below 1e-12 at every step. The kept path's worst step improves to 2.2e-8 (long) and 9.5e-3
(short) at slow; on the short channel no word can reach 1e-12 (doc/delimiter_search.txt, L5).
The rule of 11 transitions or more gives way: the scan prefers 7.
