# sampler_quad: the bias rppd was no device in LVS (fixed)

Seen: LVS of the first drawn sampler: "the resistor at (-55.89,2.5) has no EXTBlock (111/0), so it
is no device", and vbp unmatched (build/signoff/scratch_one). A first post-step that drew EXTBlock
in the top cell, over the resistor's GatPoly only, changed nothing.

Cause: Magic writes rppd without EXTBlock, and writes its body as PolyRes (128/0), with GatPoly
(5/0) only at the heads. Magic's GDS reader recognises the resistor cell by cell, so the layer
must sit in the resistor's own cell; the kit's deck (Rppd.d) wants it 0.18 um around heads and body.

Fix: `make layout` runs cells/sampler_quad_gds.py extblock after Magic: in every cell, GatPoly and
PolyRes that touch SalBlock, grown by 0.18 um, become EXTBlock in that cell. LVS matched and DRC
was clean after it.
