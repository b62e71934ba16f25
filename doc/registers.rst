rx_logic registers and interface
================================

rx_logic holds the front end's codes (termination trim ``tc``, CTLE boost ``cb``, sampler trims
``tr``) in a small register block on ck250, and runs the offset trim and the CTLE training that
write them. The block is reached through a 5-bit address, 8-bit data bus (``addr``, ``wdata``,
``we``, ``rdata``); the ports are listed in ``rtl/rx_logic.sv``. This document gives the register
map, the result of every access, and the rules that the transmitter and the host must keep.

1. Bus
------

A write takes place at the ck250 rising edge at which ``we`` is high. ``rdata`` is registered:
after each rising edge it holds the register that ``addr`` selected before that edge, so a read
returns one cycle after its address is set, and a write is seen by a read addressed in the next
cycle. Reads have no side effects. An address that is not mapped reads 0.

2. Register map
---------------

Every register has the reset value given below, reached by ``rst_n`` low.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 62

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 00h
     - CONTROL
     - R/W
     - 00h
     - bit 0 TRIM_START, bit 1 TRAIN_START, bit 3 CHECK_CLEAR: write 1 to act, read 0;
       bit 2 CHECK_EN: the PRBS7 checker counts; bits 7:4 reserved
   * - 01h
     - STATUS
     - R
     - 00h
     - bit 0 CAL_BUSY, bit 1 TRAIN_BUSY, bit 2 LOCKED (a burst is delivered), bit 3 PATH_ODD
       (path of the last burst), bit 4 CAL_DONE, bit 5 TRAIN_DONE, bit 6 TRAIN_FAIL, bit 7 ERROR
       (an ERROR bit is set)
   * - 02h
     - ERROR
     - R/W
     - 00h
     - sticky flags of refused writes (section 4); any write clears all of them
   * - 03h
     - CAL_FAIL
     - R
     - 00h
     - bits 3:0: sampler i failed its last trim
   * - 04h
     - TERM
     - R/W
     - 03h
     - bits 2:0: termination trim ``tc``; 3 is the term bench's best code at tt
   * - 05h
     - CTLE
     - R/W
     - 03h
     - bits 2:0: CTLE boost ``cb`` (0 the least boost); written by a training that passes
   * - 06h-09h
     - TRIM0-TRIM3
     - R/W
     - 00h
     - bits 6:0: sampler i's trim code ``tr[7i+6:7i]`` (section 3); written by the offset trim
   * - 0Ah
     - RUNMAX
     - R/W
     - 20h
     - zeros that arm the searches and end a burst in default mode; 8 to 255
   * - 0Bh
     - BURST_LEN
     - R/W
     - 00h
     - words a burst; 0 = the burst ends on RUNMAX zeros (default mode)
   * - 0Ch
     - TIMEOUT
     - R/W
     - 40h
     - time-out of the trim and of the training's wait for its burst, in steps of 64 cycles;
       3 to 255 (the reset value is 4096 cycles)
   * - 0Dh, 0Eh
     - ERRCNT_LO, ERRCNT_HI
     - R
     - 00h
     - PRBS7 error count, 16 bits, saturating at FFFFh
   * - 0Fh
     - TRAIN
     - R
     - 00h
     - bits 2:0 the code chosen and bit 3 the path that gave its margin (1 odd), both valid with
       TRAIN_FAIL clear; bit 4 NO_DELIMITER, bit 5 BURST_ENDED, bit 6 NO_CODE
   * - 10h-17h
     - MARGIN0-MARGIN7
     - R
     - FFh
     - margin of boost code n in trim LSBs (0 to 62, even), the better path's; 80h: errors at
       k = 0 on both paths; FFh: not measured
   * - 18h
     - MARGIN_PATH
     - R
     - 00h
     - bit n: the odd path gave MARGINn; 0 for the even path and while MARGINn is 80h or FFh
   * - 19h-1Fh
     - none
     - R
     - 00h
     - not mapped: reads 0, a write is refused

3. Codes
--------

A trim code is sign and magnitude: bit 6 set lowers the sampler's threshold by bits 5:0 trim LSBs,
bit 6 clear raises it, and 00h is the untrimmed sampler. The nominal LSB is 2.5 mV at the sampler
input; bench ``sampler_fn`` prints the measured step at each corner. The trim and the training work
on the signed value -63 to +63.

The codes that reach the front end are the registers' values, except while a sequence owns them:
during a trim ``tr`` carries the codes under test, and during the training's measurement ``cb``
carries the boost under test and the tested path's two samplers carry their trimmed codes moved by
+k or -k. Each returns to its register when the sequence ends.

4. Refused accesses
-------------------

A write that breaks a rule changes nothing but one ERROR bit, which stays set until a write to
ERROR. When a write breaks more than one rule, the first in the table below is flagged.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - ERROR bit
     - Name
     - Write refused
   * - 0
     - UNMAPPED
     - to an address from 19h to 1Fh
   * - 1
     - READ_ONLY
     - to STATUS, CAL_FAIL, ERRCNT_LO, ERRCNT_HI, TRAIN, MARGIN0-MARGIN7 or MARGIN_PATH
   * - 2
     - VALUE
     - a reserved bit set (CONTROL bits 7:4, TERM and CTLE bits 7:3, TRIMn bit 7), TRIM_START
       and TRAIN_START in one write, RUNMAX below 8, TIMEOUT below 3
   * - 3
     - BUSY
     - TRIM_START or TRAIN_START while a trim or a training runs; the running sequence goes on
       unchanged
   * - 4
     - OWNED
     - TRIM0-TRIM3 while a trim or a training runs, CTLE while a training runs

Writes to BURST_LEN and RUNMAX are accepted at any time. A burst copies both at its pick and ends
by its copies, so a value written during a burst acts from the next burst. TERM is never owned.
TIMEOUT written while a sequence runs acts from the next start.

5. Offset trim
--------------

The trim is started by a write of TRIM_START; reset alone does not start it. The transmitter must
hold electrical idle (both legs at the line's CM) from before the start until TIMEOUT x 64 cycles
after it, because it cannot see when the trim ends.

The four samplers are trimmed side by side, each on its own decisions (sampler i on ``d[4i+3:4i]``).
A successive approximation over -63 to +63 looks for the smallest code whose decisions at zero
input are 0. Each step sets the code, waits 4 cycles for the deserialiser and the capture, and
takes the majority of 15 decisions. The first step, and every step whose code changes the sign
bit, waits 32 cycles more, because the sign moves the trim's unit gates between vdd and the
trim's bias through transmission gates that settle in up to about 150 ns at slow_cold
(doc/notes/sampler-trim-sign-settle.md). The result c is then checked: all 15 decisions must be 1
at c - 2 and all 15 must be 0 at c + 2. A failed check, or a result within 2 codes of either rail
(beyond +-60), starts the whole search again. One attempt takes 72 cycles and 32 more for each
sign wait, at most 168. A sampler whose trim never passes before the time-out fails, and its code
is set to 0. The trim ends when every sampler has passed or failed, and 36 cycles later (the
deserialisers are flushed with the samplers at their results, and a sign that a result changed has
settled) TRIM0-TRIM3, CAL_FAIL and CAL_DONE are loaded and CAL_BUSY falls. An undisturbed trim
ends 142 to 206 cycles after the write, 206 where a result lies from -2 to +1 (bench case
``trim_converges``; bench ``trim`` on transistors at slow and slow_cold).

While the trim runs, both delimiter searches are disarmed and their zero-run counts held at 0, and
a burst being delivered ends (its remaining words are lost). Only RUNMAX zeros after CAL_BUSY falls
arm the searches (doc/design_review.rst, L3).

A line that changes during an attempt (data giving way to idle) can leave a result one code from
the threshold that still passes the check at c - 2 and c + 2.

6. CTLE training
----------------

The training is started by a write of TRAIN_START. It takes the first burst picked after the
start as its training burst, which the transmitter sends as follows:

- at least RUNMAX zeros of steady 0, then the delimiter;
- a payload of PRBS7 (x^7 + x^6 + 1, r[n] = r[n-6] xor r[n-7]) from the seed state 7Fh, the seven
  bits before payload bit 0 all ones, so the payload begins 0000001 0000011;
- at least 121,232 payload bits (7,577 words, 60.62 us at 2 Gb/s), then steady 0.

BURST_LEN is not applied to a training burst: it ends on a zero run, seen on the path not under
test (whose samplers keep their trimmed codes) with a run of RUNMAX or 16 zeros, whichever is
more. The run is not taken in the 12 cycles after each new setting (52 after one that changes a
sign bit), while the watched path's newest samples may still come from a shifted threshold, so the
end can be seen up to 52 cycles late (doc/notes/logic-training-watch-hold.md). Its words are delivered like any burst's, and are not
data while the thresholds move.

From the cycle after the pick, each boost code n from 0 to 7 is driven in turn and measured on
both paths, the kept path first. A path is measured by moving its two samplers (even: ck0 and
ck180; odd: ck90 and ck270) to their trimmed codes + k and then - k, clipped at the rails, while
the other path's samplers keep theirs. Each setting waits 12 cycles, 40 more where it changes the
sign bit of any sampler's code (section 5), and then checks the tested path's own samples for 32 cycles (256 bits) against PRBS7 as a self-synchronising sequence: every
sample must equal the xor of the samples 6 and 7 before it, and no run of seven zeros may occur,
which PRBS7 never holds. The check needs no delimiter alignment, so it reads both paths alike,
and an idle line of zeros fails it. A shift k passes when both windows are free of errors.

On the kept path, k = 0 is tested first, in one window; then a bisection over k = 2 to 62 in
steps of 2 finds the largest k that passes (5 tests). The other path has only to beat that
margin: it is tested first at the kept path's margin + 2 (at k = 0 when the kept path failed
there), and a pass starts a bisection upward to its own largest k. It is not tested when the kept
path reached 62. MARGINn is the larger of the two margins, the kept path's on a tie, or 80h when
both paths fail at k = 0, and MARGIN_PATH bit n gives the path. The picker keeps even whenever
both paths match the delimiter exactly, whatever the phase, so a margin of the kept path alone can
be read on the crossings, where the least boost reads the widest opening
(doc/notes/logic-training-phase.md).

The code chosen is the centre of the codes whose margin lies within one scan step (2 trim LSBs)
of the largest margin, counted from the first such code to the last, (first + last + 1) / 2. An
even count therefore goes to the larger of the two middle codes. A margin one step below the
largest is not a measured difference, because the margins are found in steps of 2 LSB on 256-bit
windows, and where they are flat the code that reads the single largest is set by the windows'
noise (doc/notes/logic-training-flat-margins.md). The least boost of a tied window can cost the
short channel its first payload bit after the idle, so the rule leans towards boost
(doc/notes/logic-training-short-tie.md). A code inside the window whose margin reads lower still
belongs to the window, because the opening varies smoothly with the boost. The centre can then be
that code. The window is taken from all eight margins once the last code is measured.

For example, margins of 28, 34, 34, 34, 34, 34, 34 and 36 for codes 0 to 7 give the window 1 to 7
and code 4, where the largest margin alone would give code 7. Margins of 10, 28, 18, 18, 30, 12, 6
and 2 give the window 1 to 4 and code 3, whose own margin is lower. The code is written to CTLE
and TRAIN, with the path of its margin, and TRAIN_DONE is set.

The training fails, sets TRAIN_FAIL and TRAIN_DONE, and leaves CTLE unchanged when

- no training burst is picked within TIMEOUT x 64 cycles of the start (NO_DELIMITER);
- the burst ends before the training does (BURST_ENDED; doc/design_review.rst, S2);
- no code passes at k = 0 (NO_CODE; doc/design_review.rst, S3).

In every case ``cb`` and the trims return to their registers.

The longest training takes 15,096 cycles after the pick. At every code the kept path passes at
k = 0 and fails each of its 5 tests only in the second window (44 + 5 x 88 cycles), and the other
path passes from k = 2 on (6 x 88 cycles), 8,096 cycles in all. With trimmed codes of 0 every
setting after the first changes a sign bit, which adds 175 waits of 40 cycles. The check reads
the newest samples of the history, so the last window ends on the burst's last payload bits, and
the burst's end is seen only after its end run (16 zeros at RUNMAX 16 or less). The settings and
windows take at most 64,784 payload bits of the bench's stand-in front end over the 8 delimiter
alignments with either path kept. With 32 bits of margin, 56,000 bits for the sign waits, and 416
bits (52 cycles) in which a sign that the training's end changes settles before a next burst can
begin, the interface's minimum is 121,232 bits. The bench
(``bench/logic_tb.sv``, cases ``train_min_burst_even`` and ``train_min_burst_odd``) runs the
longest training on exactly 121,232 bits at RUNMAX 8.

7. PRBS7 checker
----------------

At each pick the checker restarts from the seed state 7Fh and predicts every payload bit of the
burst from bit 0 on, without reading the received bits (doc/design_review.rst, R2). It compares
the kept path's aligned payload, 8 bits a cycle; the training uses a check of its own (section
6). While CHECK_EN is set it adds the errors of every burst except a training burst to ERRCNT. A
burst of BURST_LEN words is counted over all its words. A burst that ends on its zero run is
counted up to its last received 1, because the idle zeros after the payload are not payload.
CHECK_CLEAR sets the count to 0.

The count changes only while a burst is delivered, so both bytes are read between bursts or with
CHECK_EN clear. A test burst carries PRBS7 from the seed for its whole length.

8. Link rules
-------------

The logic's results hold when the transmitter and the host keep these rules.

- Between bursts the transmitter holds a steady 0, and the gap from a burst's last payload bit to
  the next delimiter is at least RUNMAX + 16 UI.
- In default mode the payload's zero runs stay below RUNMAX, counting the delimiter's last zeros
  with the payload's first.
- At power-up, after reset: electrical idle, TRIM_START, idle for the whole time-out, then a steady
  0 of RUNMAX zeros or more before the first delimiter (a training burst or data).
- A training burst is sent as section 6 gives it.
