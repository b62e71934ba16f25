# term: pad capacitance moves with the trim code

**Seen.** bench/term.sp through signoff (`signoff sim signoff/ocapick.toml term --corner X`):
pad node at 1 GHz, with the assumed 15 fF CTLE gate, 174..219 fF over the 8 codes at tt
(200.0 fF at the best code, 3), 188..234 at slow, 160..206 at fast, 183..227 at slow_cold.

**Cause.** An off trim branch leaves its switch's drain (about 6.5 fF per unit of 10 um PMOS +
2 um NMOS, drain shared between two fingers) on the pad through the ~1 kohm unit resistor, which
hides little of it at 1 GHz; an on branch puts it on the tap instead.

**Fix.** The cparasitic (bond pad 31 fF + wire) is sized to 93.7 fF so the node is 200 fF at the
tt best code. Smaller switches would narrow the spread but raise R_on's share of the branch and
with it the CM dependence (term-switch-ron.md); kept as is. The channel model should take the
pad capacitance from the bench at the code in use, not a fixed 200 fF.
