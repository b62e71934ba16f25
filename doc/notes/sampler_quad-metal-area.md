# sampler_quad: metal 2 islands under the minimum area (fixed)

Seen: M2.d (0.144 um2) 107 times in the first drawn sampler, at every source contact of the trim
unit arrays (0.2 x 0.29 um of metal 2), and later once at a contact left behind by a metal 1
jumper (build/signoff/scratch_one).

Cause: the generator puts a via and a metal 2 pad on every diffusion contact. Contacts strapped to
a supply rail in metal 1, and the second contact of two joined by a metal 1 jumper, keep that pad
and nothing else on metal 2.

Fix: contacts on vdd or vss are generated with no via (viadrn or viasrc 0, whichever side they
fall on after mirroring); a jumpered contact gets a 0.2 um metal 2 strip 0.2 um past its via; the
metal 2 and 3 pads of a downward via stack are 0.75 um long.
