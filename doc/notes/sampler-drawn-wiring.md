# sampler: sized without wiring, the drawn quad's regeneration missed 400 ps (superseded by the compact core)

**Seen.** The extracted quad read 439, 1000 (no rising decision within the clock's high phase),
334 and 626 ps at tt, slow, fast and slow_cold from clock to q at 5 mV (bench sampler_quad,
doc/attempts/quad_clk_to_q.md, attempt 2), where the schematic read 233, 331, 168 and 332 ps.
With the quad's layout key on, bench lane_long stopped at slow in its block measurements, because
q had not risen at 50 mV within the clock run's window (doc/notes/lane-clock-run-window.md).

**Cause.** Each regenerating node carries 11.5-12.4 fF of drawn wiring against about 11.5 fF of
devices, and the sampler was sized for its devices alone. One extracted sampler with the wiring of
rp, rn, dip and din scaled in the netlist (build/work/compact, ext_s*, 5 mV, one sampler, 10 fF
on q) reads the following clock to q in ps (rise / fall).

| wiring on rp, rn, dip, din | slow | slow_cold |
|---|---|---|
| as drawn | 615 / 694 | 559 / 703 |
| one half | 450 / 476 | 458 / 474 |
| one third | 413 / 427 | 425 / 426 |
| none | 349 / 327 | 348 / 324 |

So even a core drawn with a third of the wiring misses 400 ps at slow with these sizes. The time
splits in two parts. At one third of the wiring and slow, dip reaches 0.3 V 83 ps after the clock,
rp 258 ps after it, and q 413 ps after it. The output chain (rp to sp to spb to q) takes the last
155 ps, because its inverters were sized for a 10 fF load and q carries about 20 fF of drawn and
routed wire.

**Fix.** The sizes were chosen against the drawn wiring, by scaling devices in the extracted
netlist (build/work/compact, dev.py, variants E1 to E15 and Va to Vd) and then redrawing.

| device | before | after | reason |
|---|---|---|---|
| cross-coupled NMOS XM3, XM4 | 1.5 um | 4.5 um (3 x 1.5) | regeneration gm against the wiring |
| cross-coupled PMOS XM5, XM6 | 0.3 um | 0.9 um | the same |
| reset PMOS XM7, XM8 | 0.6 um | 1.8 um (2 x 0.9) | rp/rn back to vdd past the larger latch |
| inverters XMI (P / N) | 1.5 / 0.3 um | 3.0 / 0.6 um | sp's rise into the doubled stage |
| inverters XMJ (P / N) | 0.3 / 0.8 um | 0.6 / 1.6 um | spb's fall into MQP |
| drivers MQP / MQN | 1.6 / 0.8 um | 3.2 / 1.6 um | q's drawn and routed load |

Figures after the fix, in ps:

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| quad on the extraction, slowest of four (bench sampler_quad, clean-clone CI) | 345 | 434 | 259 | 547 |
| one sampler, schematic, 10 fF on q (build/work/compact, sch_va) | 227 | 312 | 165 | 370 |

The extraction's 434 and 547 ps at slow and slow_cold are still over 400 ps, so the row stays in signoff/pending.
The lane, on the other hand, now runs on the extraction at every corner (README, section 2.1).

**Cost.** The larger latch kicks more onto the shared input. On the schematic bench above, the
kick reads 1.1 to 2.6 mV and stays over 1 mV for 256 to 345 ps, against 0.8 to 1.2 mV and
0 to 188 ps before. That is over the 200 ps plan budget, where the sampler's mend had left it under
(signoff/pending, sampler_kick_settle). In one drawn sampler the wiring of q grew by 0.4 fF, that of qb
by 0.7 fF and that of each regenerating node by about 2.2 fF (rp 12.4 to 14.7 fF, din 11.5 to
13.7 fF; build/work/quad_core/one.sh).

**What would mend it.** A core drawn as shared-diffusion rows with local metal-1 gates, as in
doc/attempts/quad_clk_to_q.md, together with these sizes: at half the wiring the scaled netlist
read 369 / 378 ps at slow and 416 / 408 ps at slow_cold (variant E10).

**Since.** The core is now drawn compact and sized against that drawing; its wiring and figures
are in doc/notes/sampler_quad-compact-core.md and doc/attempts/quad_clk_to_q.md (attempts 5 to 8).
