# ctle: stage 1's pair in triode in the idle at 1.0 V CM, ff, 125 C, 1.14 V (open)

**Seen.** bench/ctle.sp's pair_vds_idle_cm10_v (the idle's 0.39 V differential at a 1.0 V pad CM)
reads 0.132 V at the crossed corner ff_hot_lowv, against 0.19 to 0.22 V at the other corners
(`signoff sim bench/crossed.toml ctle` at each corner, 2026-12-20, started 04:24 to 04:29 UTC,
commit 4f396a1, schematic quad, build/crossed/ctle.*). An operating point by hand
(build/crossed/work/sat.ff_hot_lowv) puts the conducting device's saturation voltage at 0.247 V,
with gm over gds of 1.9. At tt, fast and ff_wcs the same device sits within 6 mV of the edge of
saturation (gm over gds 6.5 to 7.0) and at slow 31 mV inside it (4.9), as ctle-idle-headroom.md
records for the locked corners (sat.CORNER). With the first bias amplifier the figure read
0.117 V, with a saturation voltage of 0.256 V and gm over gds of 1.4 (sat_firstbias.ff_hot_lowv).

**Cause.** At this crossing the upper pad (1.195 V) stands above the 1.14 V supply, the lifts put
that gate at 1.17 V, and stage 1's output CM is low (0.754 V).

**Mended in part.** The bias amplifier of ctle-bias-hot-low-supply.md raised stage 1's output CM
from 0.722 to 0.754 V here (crossed-ctle-out-cm.md), but the device's Vds rose by only 14 mV. The
CTLE's current fell from 3.83 to 3.58 mA with the old bias error gone, so the device's Vgs fell
and its source rose by 16 mV. The shortfall is 0.116 V.

**What would mend it.** A lift that rises less with the input CM, or more drain headroom in
stage 1, which the divider alone cannot give. No row holds this figure, and the model bench does
not see the state, since it takes the CTLE's DC transfer at pad CMs of 0.8 and 0.7 V.
