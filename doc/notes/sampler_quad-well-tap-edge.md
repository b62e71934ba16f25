# sampler_quad: well tap at the sampler's edge without well enclosure (fixed)

Seen: NW.e (0.24 um of NWell around an nSD-NWell tie) five times on the first single sampler: at
the top edge, where the tap strip met the cell boundary, and at its ends, 0.2 um from the well's
edge (build/signoff/scratch_one).

Cause: the well ended at the sampler's top edge, which the mirrored neighbour shares in the quad;
the single sampler had nothing beyond it.

Fix: the well runs 0.3 um past the top edge (under the neighbour's own well in the quad) and the
tap strip stops 0.4 um short of the cell's ends. DRC clean on the sampler and the quad.
