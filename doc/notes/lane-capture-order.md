# Lane: the logic's capture map read the even pairs in the wrong order

Run: `signoff sim signoff/ocapick.toml lane_long --corner tt`, first transistor run of the lane.

Seen: the logic found no delimiter on either path; the deserialiser outputs held the burst
(each deser's stream, read alone, carried the sent bits) but the even path, interleaved as
{s0[k], s180[k], ...}, showed the delimiter's 0101 run one pair too long.

Cause: the plan's interleave assumed that a ck250 cycle's frame starts at a ck0 sample. In the
transistor front end every deserialiser loads one edge after it retimes the strobe, and the frame
starts at a ck180 sample: a cycle's even path is {s180[k], s0[k+1], s180[k+1], ...} =
{d8, d0, d9, d1, ...}, and the odd path {d12, d4, d13, d5, ...}. The deser bench prints this
order (order_code 3210321043214321) at all four corners.

Fix: the capture map in rtl/ocapick_pkg.sv (EVEN_SRC, ODD_SRC), its one place. Read back against
the sent bits by a search over both pair orders, the reversed nibble and a one-slot shift: only
{s180, s0} in the same cycle gave 0 errors on the even path. After the fix the same run delivered
127 of 127 payload bits with 0 errors.
