# ctle: stage 1's pair in triode in the idle at 1.0 V CM, ff, 125 C, 1.14 V (open)

**Seen.** bench/ctle.sp's pair_vds_idle_cm10_v (the idle's 0.39 V differential at a 1.0 V pad CM)
reads 0.117 V at the crossed corner ff_hot_lowv, against 0.17 to 0.21 V at the other corners
(bench/crossed.py, build/crossed/ctle.*). An operating point by hand
(build/crossed/work/sat.ff_hot_lowv) puts the conducting device's saturation voltage at 0.256 V,
with gm over gds of 1.4. At tt and fast the same device sits at the edge of saturation (0.20 V
against 0.21 V, gm over gds about 6), as ctle-idle-headroom.md records.

**Cause.** At this crossing the upper pad (1.195 V) stands above the 1.14 V supply, the lifts put
that gate at 1.17 V, and stage 1's output CM is low (0.722 V), partly through the bias error of
crossed-ctle-out-cm.md.

**What would mend it.** Mending the bias gives back about 30 mV of the 0.14 V shortfall. The rest
needs a lift that rises less with the input CM, or more drain headroom in stage 1, which the
divider alone cannot give. No row holds this figure.
