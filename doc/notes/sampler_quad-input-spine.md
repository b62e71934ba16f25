# sampler_quad: the metal-4 input spine made the extracted input capacitance 17.9 fF (fixed)

**Seen.** With the quad's layout key on, bench sampler_fn read the input capacitance (one
sampler's share of the quad's) as 17.6 to 17.9 fF at tt, slow and slow_cold on the extraction,
against 15 fF and 9.3 to 10.4 fF on the schematic (`signoff sim signoff/ocapick.toml sampler_fn
--corner tt,slow,slow_cold`, build/work/compact/fn_ext.log).

**Cause.** The inputs ran down the quad's whole height as a metal-4 spine at x = -0.6 and +0.6 um,
in the band's free slot, beside the metal-4 feeds of the clock (x = 0) and of vbp (x = -1.3 and
+1.3 um). In the extraction (build/signoff/sampler_quad/netlists), inp carried 34.3 fF of wiring
over the four samplers, 12.0 fF of it to vbp and 7.0 fF to the four clocks, and inn 30.0 fF.

**Fix.** The spine is drawn on metal 5, 6 um apart about the centre, over the band's devices. Each
sampler's input track is reached through a via3 and a via4 beside it on a short metal-4 pad. The
quad's wiring on inp and inn fell to 17.7 and 14.6 fF (build/work/compact/sp3.0.out; 25.0 and
20.7 fF with the metal-5 spine at -0.6 and +0.6 um). Bench sampler_fn on the extraction then read
13.2 and 13.3 fF at tt and slow_cold (build/work/compact/fn_ext2.log). DRC and LVS pass.

The inputs are still unequal: inp lies next to vbp's track under the NMOS row and carries about
3 fF more than inn over the quad. vbp is steady, so the difference adds no offset. It shifts the
two inputs' poles slightly apart at the CTLE's output.
