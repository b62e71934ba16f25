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
       2 to 255 (the reset value is 4096 cycles)
   * - 0Dh, 0Eh
     - ERRCNT_LO, ERRCNT_HI
     - R
     - 00h
     - PRBS7 error count, 16 bits, saturating at FFFFh
   * - 0Fh
     - TRAIN
     - R
     - 00h
     - bits 2:0 the code chosen (valid with TRAIN_FAIL clear), bit 3 the path measured (1 odd),
       bit 4 NO_DELIMITER, bit 5 BURST_ENDED, bit 6 NO_CODE
   * - 10h-17h
     - MARGIN0-MARGIN7
     - R
     - FFh
     - margin of boost code n in trim LSBs (0 to 62, even); 80h: errors at k = 0; FFh: not
       measured
   * - 18h-1Fh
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
carries the boost under test and the kept path's two samplers carry their trimmed codes moved by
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
     - to an address from 18h to 1Fh
   * - 1
     - READ_ONLY
     - to STATUS, CAL_FAIL, ERRCNT_LO, ERRCNT_HI, TRAIN or MARGIN0-MARGIN7
   * - 2
     - VALUE
     - a reserved bit set (CONTROL bits 7:4, TERM and CTLE bits 7:3, TRIMn bit 7), TRIM_START
       and TRAIN_START in one write, RUNMAX below 8, TIMEOUT below 2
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
takes the majority of 15 decisions. The result c is then checked: all 15 decisions must be 1 at
c - 2 and all 15 must be 0 at c + 2. A failed check, or a result within 2 codes of either rail
(beyond +-60), starts the whole search again. One attempt takes 72 cycles. A sampler whose trim
never passes before the time-out fails, and its code is set to 0. The trim ends when every sampler
has passed or failed, and 4 cycles later (the deserialisers are flushed with the samplers at their
results) TRIM0-TRIM3, CAL_FAIL and CAL_DONE are loaded and CAL_BUSY falls. An undisturbed trim
ends 78 cycles after the write (bench case ``trim_converges``).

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
- at least 31,040 payload bits (1,940 words, 15.52 us at 2 Gb/s), then steady 0.

BURST_LEN is not applied to a training burst: it ends on a zero run, seen on the path that was not
kept (whose samplers keep their trimmed codes) with a run of RUNMAX or 16 zeros, whichever is
more. Its words are delivered like any burst's, and are not data while the thresholds move.

From the cycle after the pick, each boost code n from 0 to 7 is driven in turn. For each, the
kept path's two samplers (even: ck0 and ck180; odd: ck90 and ck270) are moved to their trimmed
codes + k and then - k, clipped at the rails. Each setting waits 12 cycles and then watches the
PRBS7 checker for 32 cycles (256 bits). A shift k passes when both windows are free of errors.
k = 0 is tested first, in one window; then a bisection over k = 2 to 62 in steps of 2 finds the
largest k that passes (5 tests). MARGINn is that k, or 80h when k = 0 fails.

The code chosen is the centre of the codes of the largest margin, counted from the first such code
to the last, (first + last + 1) / 2. An even count therefore goes to the larger of the two middle
codes. The least boost of a tied window can cost the short channel its first payload bit after the
idle, so the rule leans towards boost (doc/notes/logic-training-short-tie.md). A code inside the
window whose margin reads lower still belongs to the window, because the opening varies smoothly
with the boost and such a reading is taken as the 2-LSB step or the window's noise. The centre
can then be that code. For example, margins of 24, 28, 30, 28, 30, 30, 30 and 30 for codes 0 to 7
give the window 2 to 7 and code 5. The code is written to CTLE and TRAIN, and TRAIN_DONE is set.

The training fails, sets TRAIN_FAIL and TRAIN_DONE, and leaves CTLE unchanged when

- no training burst is picked within TIMEOUT x 64 cycles of the start (NO_DELIMITER);
- the burst ends before the training does (BURST_ENDED; doc/design_review.rst, S2);
- no code passes at k = 0 (NO_CODE; doc/design_review.rst, S3).

In every case ``cb`` and the trims return to their registers.

The longest training, with every test passing on both sides, takes 3,872 cycles after the pick
and checks payload bits 0 to 30,975. The burst's end is seen only after its end run (16 zeros at
RUNMAX 16 or less), while the aligner trails the newest samples by 16 to 31 bits, so over the 8
delimiter alignments on both paths the bench's stand-in front end needs at most 31,008 payload
bits; 31,040 is the interface's minimum. The bench (``bench/logic_tb.sv``, cases ``train_min_burst_even`` and
``train_min_burst_odd``) runs the longest training on exactly 31,040 bits at RUNMAX 8.

7. PRBS7 checker
----------------

At each pick the checker restarts from the seed state 7Fh and predicts every payload bit of the
burst from bit 0 on, without reading the received bits (doc/design_review.rst, R2). It compares
the kept path's aligned payload, 8 bits a cycle, and feeds the training. While CHECK_EN is set it
adds the errors of every burst except a training burst to ERRCNT. A burst of BURST_LEN words is
counted over all its words. A burst that ends on its zero run is counted up to its last received
1, because the idle zeros after the payload are not payload. CHECK_CLEAR sets the count to 0.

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
