# div4: the decoded load strobe too slow for the ck0-to-ck180 hop at slow

**Seen:** lean div4, ld = nor(A_s1, B_s1) with NOR n 0.6 um / p 2.4 um and the flops' standard
slave: at slow with the lane's ld load (3 deser pins + 10 fF + 12 fF wire, build/work/lean/divt.sp)
ld rose 337 ps and fell 444 ps after the ck0 pin; bench/deser.sp printed tcq_ld_ns 0.41. deser180
samples ld 500 ps after ck0 (its local clock adds about 60-120 ps), so the fall left about 0.15 ns.

**Cause:** the NOR's inputs are the slave storage nodes of A and B; A_s1 also carries the 1/2 um
ck250 inverter, and the 0.6 um pull-down had the whole ld wire.

**Fix:** A and B get a 0.8/1.6 um master inverter and a 0.8/1.2 um slave TG; the NOR is n 1.2 um,
p 3.2 um in series. Same deck: ld rises 306 ps, falls 324 ps; ck250 294 ps. bench/deser.sp at slow:
tcq_ld_ns 0.31 (the static design had 0.30).
