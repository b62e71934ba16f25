# ctle: output CM 18 mV under its row at ff, 125 C, 1.14 V (closed)

**Seen.** bench/ctle.sp at the crossed corner ff_hot_lowv (ff, 1.14 V, 125 C, typical passives)
reads out_cm_v = 0.732 V against the row ctle_out_cm's 0.75 V (`signoff sim bench/crossed.toml
ctle --corner ff_hot_lowv`, 2026-12-20 03:49 UTC, commit aeca28e, schematic quad, in
build/crossed/ctle.ff_hot_lowv). The locked fast corner run at 125 C and 1.14 V reads 0.739 V
(`signoff sim bench/crossed.toml ctle --corner fast --at vdd=1.14 --at temp=125`). The locked
corners at every other combination of -40 and 125 C with 1.14 and 1.26 V hold, the closest being
tt at 125 C and 1.14 V (0.755 V).

**Cause.** The bias puts the output CM at its reference tap1, 0.665 of vdd, which is 0.758 V at
1.14 V and leaves 8 mV for the bias's own error. At ff_hot_lowv the OTA holds y 29.5 mV below tap1
(tt -2.5 mV, fast -12.3 mV, ff_wcs -20.9 mV, slow +4.0 mV). Its input device on the vbn side (MO2)
is in triode at every ff corner: at ff_hot_lowv vbn is 0.47 V, only 0.17 V above the pair's common
source, against a saturation voltage of 0.29 V, so the OTA's gain at vbn is about 4. Stage 2's
tails carry 0.9 % less than the replica, which gives back 3 mV. Operating points by hand:
build/crossed/work/cm.CORNER and ota.CORNER.

**What would mend it.** An OTA that keeps its gain at the lowest vbn, with its error above -7 mV
at 1.14 V and below +13 mV at 1.26 V at every corner: its inputs fed from matched rppd dividers
on y and tap1 so that the pair's source sits well below vbn, or the OTA driving a PMOS whose
diode sets vbn (ctle-bias-ota.md, Open). A row on ctle.out_cm_v with
at = {temp = [-40, 125], vdd = [1.14, 1.26]} would hold the fix at the locked corners.

**Closed.** The bias's amplifier is now a PMOS pair fed through NMOS source followers (commit
4f396a1, cells/bias.sch), as ctle-bias-hot-low-supply.md records with its loop figures. The
runs of `signoff sim bench/crossed.toml ctle` on it at each corner (2026-12-20, started 04:24 to
04:29 UTC, commit 4f396a1, schematic quad, build/crossed/ctle.*) read out_cm_v = 0.759 V at
ff_hot_lowv (0.732 V before), 0.800 V at tt_bcs (0.796), 0.762 V at ss_bcs (0.767), 0.841 V at
ff_wcs (0.819), 0.800 V at tt (0.795), 0.761 V at slow (0.762) and 0.840 V at fast (0.826). The row
ctle_out_cm_supply_temp, at = {temp = [-40, 125], vdd = [1.14, 1.26]} at tt, slow and fast, now
holds the fix: 0.7588 V (fast, 125 C, 1.14 V) to 0.8407 V (slow, -40 C, 1.26 V) over its mixes,
and 0.7591 to 0.8405 V over the same mixes at the crossed corners.
