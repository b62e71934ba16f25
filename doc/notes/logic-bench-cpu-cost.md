# logic: the bench costs about 250 CPU s, most of it in the block measurements and Icarus (open)

**Seen.** bench logic took 245 to 257 CPU s at tt (`signoff sim signoff/ocapick.toml logic --corner
tt -j 1`, commit 8029f59): about 104 s for the block measurements at tt
(doc/notes/blocks-quad-cpu-cost.md), 63 to 71 s for bench/logic_tb.sv in Icarus and about 91 s
for the cocotb cases. CI runs it twice, once more for the picker_tie_odd fault.

**Cause.** Both simulations of the logic spend most of their time in Icarus on rx_logic itself.
In bench/logic_tb.sv's stand-in front end, each sample calls the trim conversion, the noise and
the line's level as automatic functions. Working each sampler's threshold out once a cycle and
making the stand-in's helpers static left the output identical and the time within the machine's
noise (64.8 against 64.3 CPU s, run side by side), and so did static in place of automatic
functions in a copy of rtl/ (62.4 against 63.1 CPU s). Neither was adopted. The cocotb cases are
bound by their cycles as the bring-up's sweeps are (doc/notes/bringup-cpu-cost.md).

**Fix.** The changes of doc/notes/bringup-cpu-cost.md that the cases share: scipy.signal left to
the lane's eye, PRBS7 built by period, and d written at once.

**Result.** The old and the new tree run side by side at tt took 256.6 and 250.1 CPU s (user and
system of the whole `signoff sim`), with 103.6 and 102.6 s in the blocks. The Icarus output
(run.log) and the cocotb cases' records are identical.
