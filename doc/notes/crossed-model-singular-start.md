# model: block measurements stop at a recovered singular matrix with the new bias (open)

**Seen.** bench/model.py through `signoff sim bench/crossed.toml model --corner CORNER`
(bench/crossed.py, build/crossed/model.*) gives no result at ss_bcs, tt, slow and fast, 5 to 7 CPU s
into the run: `model: block measurements: MeasureError: ngspice: Warning: singular matrix: check
node n.xctle.xbias.xrb2.nr1#i1` (xctle.l1n at slow). ff_hot_lowv, tt_bcs and ff_wcs run through.
The slow run is the sign-off configuration's own model bench at its locked corner, so the rows
burst_* get no value in a sign-off run. The model's run at slow before commit 4f396a1 went
through.

**Cause.** bench/blocks.py's termination deck runs an AC analysis per termination code, each from
a cold-start operating point. With the follower-fed bias amplifier of 4f396a1, ngspice's first
Newton step meets a singular matrix at some corners and its dynamic gmin stepping then converges
(term/ngspice.log: the warning, then "Dynamic gmin stepping completed", then the AC data, rdiff
97.5 ohm at ss_bcs). Spice.run reads any output line with "singular matrix" as a fault.

**Fix (not made here).** bench/blocks.py is not the crossed table's file. Two changes would do: in
Spice.run, pass a singular-matrix warning that a completed gmin stepping follows within a few
lines, or give the termination deck a .nodeset for the bias nodes, as the front-end deck has for
vbn. The first was tried in a copy (build/crossed/work/blockfix/blocks.py, run by hand with
run.sh CORNER on the crossed runs' header and leaf netlists). All four corners then run through in
40 to 47 CPU s each. Long channel, code 7: 0.791 UI, 101.5 mV, 58.3 mV at +-130 ps at ss_bcs,
0.766 UI, 108.8 mV, 73.5 mV at tt, 0.723 UI, 118.3 mV, 66.8 mV at slow, 0.793 UI, 94.1 mV,
68.4 mV at fast. Path error rate at the worst step 5e-163 or less on the long channel and at the
floor on the short one. First-bit error mean 4e-24 or less (long) and 7.2e-6 to 9.9e-6 (short).
