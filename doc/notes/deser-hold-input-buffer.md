# deser4: rising q's hold too close at slow behind the real clock buffers

**Seen:** bench deser through the clock buffers, with rx_afe's clock loads and q swept from 100 to
600 ps after the buffered edge (`signoff sim signoff/ocapick.toml deser --corner slow`, before the
fix): the search put the first flop's hold requirement for a rising q at 61 ps (falling q about
5 ps), so a 96 ps arrival left about 35 ps against the 40 ps of deser_hold_margin. At tt the
requirement read 46 ps (52.8 ps of margin).

**Cause:** F0's master transmission gate takes q straight from the pin. Its NMOS closes one
inverter after ck (cb) and its PMOS two (c); a rising q passes the PMOS until c is up. With the
clock buffer carrying the quad's clock pin (about 50 fF), 25 fF of wire, the deserialiser and the
div4 input or its dummy, the k edge at slow is 120 ps (20-80 %), and c rises about 150 ps after
the k pin's midpoint.

**Fix:** two minimum inverters (0.3/0.6 um) between the d pin and F0's master (d -> db -> di),
which delay the master's input by about 50 ps at slow and load q with one small gate in place of
the gate's diffusion. The setup side had 400 ps to spare and keeps about 300. The ld strobe's
flop (R) is unchanged, so the bench takes its setup limit at F0's own input (di), behind the
buffer. Hand runs of the bench with the new netlists: hold margin 109 ps at slow and at
slow_cold (requirements below the search's floor then), setup margin 301 and 311 ps, order code
3210321043214321. The signoff figures at every corner are in doc/notes/deser-bench-sweep.md.
