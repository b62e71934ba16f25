# div4: a ck250 pulse during reset moved the deser bench's first capture

**Seen:** bench/deser.sp at slow_cold (by hand, lean div4): `order_ok = 0`, most bits matched no
sample offset; tt and slow were correct. ck250 rose at 2.42 ns, inside the reset, then ran
normally from 5.42 ns.

**Cause:** the synchroniser's slave nodes are dynamic and start from whatever the OP gives them;
at slow_cold r1 started high, so the counter ran for one cycle before the reset reached it. The
bench took its captures from "the second rising edge of ck250", which was then the edge at 5.4 ns,
before the first full word was loaded. The cell meets its function: ck250 and ld run in the fixed
phase from the first ck edge after the synchronised release, at every corner.

**Fix:** the bench takes its eight captures from the first rising edge after 7 ns (the first full
word at every corner). After the fix: `order_ok = 1`, order code 3210321043214321 at all four
corners (signoff sim, schematic). Reset must be held three ck cycles or more (the lane holds 4 ns).
