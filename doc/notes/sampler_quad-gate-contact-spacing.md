# sampler_quad: keeper gate contacts too close to their dog-bone contacts (fixed)

Seen: the first drawn sampler failed M1.b (0.18 um) eight times, at both contacts of each keeper
XMK1-XMK4 (w 0.15 um, l 0.5 um): the gate-contact metal stood 0.12 um above the source and drain
metal it overlaps in x (scratch configuration build/work/quad_layout/scratch_one.toml, run folder
build/signoff/scratch_one).

Cause: the kit's Magic generator moves the gate contact away from a dog-bone diffusion contact only
for l under 0.3 um. At l = 0.5 um the poly contact's metal reaches over the diffusion contacts'
metal, 0.12 um below it; the gate bar to the via column ran at the same height.

Fix: a finger under 0.3 um wide with l of 0.3 um or more is generated with gate_to_polycont
0.3 um, and every gate bar is lifted to 0.31 um past the contact row before it turns to its via
column (cells/sampler_quad.tcl, generate and draw_mos). DRC clean in the same configuration.
