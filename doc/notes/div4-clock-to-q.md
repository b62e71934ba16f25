# div4: ck250 and ld clock-to-output at slow in the first cut

**Seen:** bench/deser.sp at slow (by hand, first cut): ck250 410 ps after ck0's falling edge,
ld 372 ps after ck0's rising edge (from the div4 ck pin).

**Cause:** the same flip-flop and local clock sizes as the first deser4 cut (clock inverters
1/2 um, master inverter 0.3 um, slave gate 0.3 um).

**Fix:** clock inverters 1.5/3 um (six flip-flops), the flip-flop changes of deser-clock-to-q.md.
Bench at slow (signoff sim, schematic): ck250 335 ps, ld 304 ps. Both only move the capture window as a whole: the setup
and hold margins at ck250's rising edge are set by the hop structure and stay 1.25 / 1.98 ns.
