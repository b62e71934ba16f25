# sampler_quad: the extracted quad doubled the cost of every bench that simulates it (fixed)

**Seen.** With the quad's layout key on in signoff/ocapick.toml, the benches simulate Magic's
extraction of the quad in place of its schematic. A mismatch sample of bench sampler took about
70 CPU s at tt against about 24 s on the schematic (8 samples in 562 CPU s, build/work/compact,
mm_tt.log). A lane run took 709-808 CPU s against 390-460 s. With 120 mismatch samples, four
sampler_fn corners and five lanes, CI grew by more than 150 CPU minutes.

**Cause.** Magic extracts each finger of a device as a device of its own. The quad's trim units,
latch bias, bias diode and wide switches are drawn as 1.2 um fingers, so the extraction holds
616 transistors where the schematic holds 312, and each Newton iteration evaluates them all. One
mismatch sample (build/work/compact/mmprof) took 43 s with the extraction as it stands and 20 s
with its parallel fingers merged, for the same 7,100 iterations.

**Fix.** `make layout` now extracts the quad itself (cells/sampler_quad_ext.tcl, Magic, flat,
capacitance only, as signoff's own extraction) and cells/sampler_quad_netlist.py merges each
device's parallel fingers into one instance with m set to the finger count and the fingers' mean
junction areas and perimeters. Both configurations simulate that netlist
(`extracted = "build/layout/sampler_quad_sim.spice"`). signoff still extracts the layout for its
LVS and checks that the project's netlist matches the schematic and holds its capacitance.

The merge must use m. One device of ng fingers with the summed areas carries the same current,
but the models give it less drain capacitance than the same fingers drawn apart: 2.67 fF against
3.28 fF for three 1.5 um NMOS fingers at 0.6 V (build/work/ownext/ng, c.sp). With m the two agree
exactly, in current and capacitance. The kit's mismatch scales as 1 / sqrt(m w l), so the merged
instance draws with the spread of its fingers' mean.

With the merged netlist, 8 mismatch samples at tt took 325 CPU s against 562 s
(build/work/ownext, mm_own2.log), and lane_long took 507 CPU s at tt and 456 s at slow (chain 134
and 132 s, transistor deck 373 and 324 s, lane_own.log), against 390-460 s on the schematic quad.

The extraction keeps the same 1,622 fF and 2,166 capacitors as signoff's once capacitors under
1 aF are left out. Eight pieces, two at each sampler's bias resistor, meet only capacitors, in
both extractions; they get 1 Pohm to vss for the operating point, as signoff's netlist has them.
Bench sampler_quad at tt reads 345.0 ps both on signoff's netlist merged by the same script and on
the project's (build/work/ownext, tm2.log and quad_own2.log); sampler_fn on the merged netlist in
the clean-clone CI gave the same figures to the printed digit as on signoff's unmerged one by hand
(336.903 ps at tt, 550.961 ps at slow_cold; build/work/compact/fn_ext3.log).
