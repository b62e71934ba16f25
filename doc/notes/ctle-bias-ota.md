# ctle: bias OTA stuck, then a systematic CM offset

**Seen.** (1) With the OTA's inputs at W 8 L 1 and its PMOS mirror at W 2 L 3, the bias did not
regulate: the mirror needed Vsg 0.78 V at 10 uA, its diode node fell to the tail node, MO1 went
into triode and out_cm_v read 0.997 V at tt (bench/ctle.sp by hand). (2) With the PMOS at W 6 L 1.5
and inputs at W 1.5 L 2 the loop closed, but y stood 7.7 mV below tap1 at tt and 16.8 mV at fast
(bias alone with 40 tail gates on vbn, build/work/ctle/diag3b.sp, four corners).

**Cause.** A 5-transistor OTA with gain of about 20: its output (vbn, 0.50-0.57 V) sits 0.1-0.25 V
from the mirror's diode voltage, and that difference divided by the gain appears at the input.

**Fix (first cut).** PMOS mirror W 3 L 2 brings its diode voltage near vbn: y - tap1 is -2.6 mV tt,
+3.7 mV slow, +2.9 mV slow_cold, -12.6 mV fast. Output CM (bench/ctle.sp): 0.794 / 0.760 / 0.760 /
0.825 V at tt / slow / slow_cold / fast, inside 0.8 +- 0.05 V with 10 mV or more to spare; the
vdd-proportional reference alone accounts for +-40 mV of that spread.

**Open.** The offset is still corner-dependent and mismatch is not yet simulated; a higher-gain
OTA (cascoded mirror, or the OTA driving a PMOS into a diode that sets vbn) would remove it.

**Closed.** The OTA was replaced by followers into a PMOS pair, which holds y within -0.8 to
+2.2 mV of tap1 at every corner and mix of supply and temperature
(doc/notes/ctle-bias-hot-low-supply.md).
