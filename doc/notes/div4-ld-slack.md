# div4: ld too late for the 500 ps hop to ck180 behind the real clock buffers

**Seen:** bench deser through the clock buffers (`signoff sim signoff/ocapick.toml deser --corner
slow`, before the fix): ld_ck180_slack_ps 140.9 against 150; tcq_ld_ns 0.365. A deck of div4 alone
behind the clock buffer, with rx_afe's k0 loads and ld on three deserialiser pins and 12 fF
(slow): ld rose 345 ps and fell 367 ps after the k0 pin's midpoint.

**Cause:** the real k0 edge is 120 ps (20-80 %) at slow, so div4's c rises 151 ps after the k0
midpoint; A_s1 then rises in 118 ps (20-80 %) through the 0.8/1.2 um slave gate, since it carries
ck250's inverter and the NOR's inputs; and the NOR's 1.2 um pull-down drives about 30 fF. A larger
NOR alone (n 2.0, p 4.8 um) gave 337 and 365 ps; the fix below with the second clock inverter at
1.5/3 um as well gave 314 and 320 ps, no better than without it.

**Fix:** A's and B's master inverters 1.2/2.4 um and slave gates 1.6/2.4 um, the NOR n 2.0 um and
p 4.8 um in series; div4's clock input is unchanged, so the dummies on k90-k270 still match it.
The same deck: ld rises 319 ps and falls 313 ps after k0. Hand runs of the bench with the new
netlists: ld_ck180_slack_ps 188 at slow and 200 at slow_cold; the signoff figures at every corner
are in doc/notes/deser-bench-sweep.md.
