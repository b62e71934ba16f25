# model: block measurements stop at a recovered singular matrix with the new bias (closed)

**Seen.** bench/model.py in `signoff sim bench/crossed.toml model --corner CORNER` (2026-12-20,
started 04:32 UTC, commit 4f396a1, build/crossed/model.*) gave no result at ss_bcs, tt, slow and
fast, 5 to 7 CPU s into the run: `model: block measurements: MeasureError: ngspice: Warning:
singular matrix: check node n.xctle.xbias.xrb2.nr1#i1` (xctle.l1n at slow). ff_hot_lowv, tt_bcs and
ff_wcs ran through. The slow run is the sign-off configuration's own model bench at its locked
corner, so the rows burst_* got no value in a sign-off run. The model's run at slow before commit
4f396a1 went through.

**Cause.** bench/blocks.py's termination deck runs an AC analysis per termination code, each from
a cold-start operating point. With the follower-fed bias amplifier of 4f396a1, ngspice's first
Newton step meets a singular matrix at some corners and its dynamic gmin stepping then converges
(term/ngspice.log: the warning, then "Dynamic gmin stepping completed", then the AC data, rdiff
97.5 ohm at ss_bcs). Spice.run read any output line with "singular matrix" as a fault.

**Fix.** bench/blocks.py's spice_faults() now passes a singular-matrix warning that a completed
gmin stepping follows before the analysis gives its data (commit c663d54), and still reports one
that no completed stepping follows. The model bench then ran through at the four
crossings and at tt, slow, fast and slow_cold, in 85 to 112 CPU s each (`signoff sim
bench/crossed.toml model` at each corner, 2026-12-20, started 06:06 to 06:11 UTC, commits 820c82d
and 65c6d49, schematic quad).
