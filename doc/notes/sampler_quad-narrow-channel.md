# sampler_quad: a narrower core channel broke metal 2 spacing and metal 4 area (fixed)

Seen: the first drawing with the shields taken out of the core channel and vbp moved under the
NMOS row (build/work/quad_core/q.out, DRC in the kit's KLayout deck) gave M2.b 16 times, corner to
corner at 0.20 um, between an NMOS pin rising to the lowest core track and the metal 2 of a band
stack above it (XMLn's gate), and M4.d 4 times, at the via column of the latch-bias cap XCB.

Cause: with three tracks fewer, a band stack's metal 2, which reaches 0.6 um below its contact,
came down beside the top of an NMOS pin. The trim channel's tracks moved with vbp, so that XCB's
metal 4 drop to its track shrank to 0.31 um, under the minimum area.

Fix: the band stands 0.45 um past the top core track instead of 0.35 um, and every metal 4 drop
(procedure down and a cap's pin) is drawn at least 0.72 um long. DRC reads 0 on the quad.
