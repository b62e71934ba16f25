# sampler: kickback comes at the decision, and reaches the next sampler (open)

**Seen.** bench/sampler_fn.sp's kick_settle_ps exceeds the plan's 200 ps at tt (225 ps), fast
(231 ps), tt_bcs (226 ps) and ff_wcs (228 ps), and reads 0 at slow and ss_bcs (`signoff sim
bench/crossed.toml sampler_fn` at each corner, 2026-12-20, started 03:21 to 03:39 UTC, commits
35df0d2 and 406f559, schematic quad, build/crossed/sampler_fn.*). A transient by hand at tt
(build/crossed/work/kick.tt) shows the differential input within 0.4 mV through the integration,
then +1.0 mV at 220 ps and -0.9 mV at 280 ps after the clock edge, back within 0.1 mV by 380 ps. At
ss_bcs the swing is 0.7 mV and comes 300 to 380 ps after the edge (kick.ss_bcs).

**Cause.** The kick is the latch's regeneration coupling back through the input pair's
gate-drain capacitance as dip and din part, not a slow settling of the input. The figure reads
the time of the decision wherever the peak passes its 1 mV threshold, and 0 where it stays under
(0.69 mV at slow, 0.70 mV at ss_bcs).

**What would mend it.** A smaller kick: cross-coupled neutralising capacitors (dummy devices
from inp to din and from inn to dip, sized as the pair's gate-drain overlap), or a switch that
parts the pair's drains from the regenerating nodes once the decision starts. In the quad the
next sampler's edge comes 250 ps after, so its integration sees about 1 mV at tt and 0.7 mV at
the slow corners.
