# sampler_quad: the clock on the trim channel bends the extracted trim (improved, range open)

**Seen.** Bench sampler_fn on the extracted quad (`signoff sim signoff/ocapick.toml sampler_fn
--corner tt,slow_cold`, build/work/compact/fn_ext2.log) read the trim's range as +160 / -147 mV at
tt and +209 / -115 mV at slow_cold. The schematic reads +155 / -155 and +151 / -151 mV. The
average LSB stays at 2.45-2.56 mV.

**Cause, first part.** The unit gate net of the negative side, vgn, ran on the trim channel's
track next to the clock's, over the left half of the sampler. One extracted sampler
(build/work/quad_core/one.sh) gave 11.0 fF from vgn to clk and 1.3 fF from vgp to clk. Each
clock edge kicked vgn, the gate of the negative side's units, by several tens of mV, so that
side's units carried less current in the evaluation.

**Fix, first part.** Bit 5's switch gate trb5 now has the track between vgn and the clock. It is
static, driven by its bit inverter and common to both sides. vgn's coupling to clk is gone, and
trb5 takes 11.4 fF from the clock. The range at tt then reads +160 / -157 mV
(build/work/compact/fn_ext3.log).

**Still open.** At slow_cold the range still reads +210 / -111 mV on the extraction. In one
extracted sampler at code +63 and -63 (build/work/compact, body_p63.sp and body_m63.sp), the
thresholds read +200 / -91 mV as drawn, and +142 / -144 mV on the schematic. With the wiring of the
units' drains and unit gate nets removed from the netlist, they read +200 / -104 mV. With that of
dip and din removed, they read +184 / -111 mV, and with that of rp and rn removed +162 / -136 mV. The
rest of the difference therefore lies in the regenerating nodes' wiring, which is not
mirror-equal: qb's track lies next to the clock's (2.5 fF, none on q), and din couples 0.6 fF
to q. The training's threshold scan and the offset trim use codes within about +-20 at every
corner, so the lane is not affected. The trim's plan range of +-157 mV stands in signoff/pending.

**What would mend it.** A core channel whose end tracks are mirror-equal, with a shield or a
static net between qb and the clock. Better still, the compact core of doc/attempts/quad_clk_to_q.md.

**Second part, the compact core.** With the core redrawn (doc/notes/sampler_quad-compact-core.md)
bench sampler_fn on the extraction read the carry from code +31 to +32 as -13.3, -16.9 and -9.8 mV
at tt, slow and slow_cold (`signoff sim signoff/ocapick.toml sampler_fn --corner
tt,slow,slow_cold`, before the shield): the trim was no longer monotonic. Bit 5's switch gate trb5,
beside the clock on the trim channel, took 14.3 fF from it; each clock edge lifted the gate of the
widest switch, which then carried less of its 32 units. One decision of sampler 0 at tt read
codes 31 and 32 at 56.4 and 50.9 mV, and 56.6 and 62.5 mV with that one capacitor taken out of the
netlist (build/work/compact_core/thr.py).

**Fix, second part.** A vss track lies between trb5 and the clock on the trim channel, taken to the
vss strap at the left edge. The single-decision thresholds at codes 31 and 32 then read 57.0 and
61.4 mV at tt.
