# logic: package compiled after its users

**Failure.** Icarus Verilog 13 needs a package compiled before any module that imports it. The
lane bench compiles `sorted(rtl/*.sv)`; with the package in rtl/rx_pkg.sv, rx_align.sv came first
and iverilog stopped with `rx_align.sv:7: syntax error`.

**Run that showed it.** `iverilog -g2012 rtl/rx_*.sv bench/logic_tb.sv` (shell glob order), in
build/work/rtl.

**Fix.** The package is `ocapick_pkg` in rtl/ocapick_pkg.sv, which sorts ahead of every rx_*.sv;
bench/logic.py keeps the compile order explicitly (RTL_FILES, rtl_sources()).

**Also met in the bench (Icarus 13):** `first_match` and `from` are keywords (SVA and
Verilog-AMS) and can't name a function or an argument; `$isunknown` on a concatenation of nets
reported unknown with every bit 0 or 1, so the bench tests `(^{...}) === 1'bx` instead; `unique
case` draws a "sorry" warning and is not used; array parameters (packed or unpacked) are not
supported, so the capture map is a flat vector of 5-bit fields.
