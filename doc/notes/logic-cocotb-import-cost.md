# logic cocotb: the simulator's Python compiled numpy and scipy at every run

**Failure.** One bring-up (bench/bringup.py) cost 23 CPU s against a budget of about 20, and
11.5 s of it passed before the cocotb test started: importing the test module, which brings in
numpy, scipy and the model, took 9.0 s inside Icarus against 2.2 s in a plain interpreter.

**Run that showed it.** bench/bringup.py by hand at tt on the short channel, phase 0, with the
block parameters at tt. A throw-away cocotb module timing `import scipy.signal` under
cProfile read 15.6 s in the simulator, 7.1 s of it in `compile` and 4.1 s in pytest's assertion
rewriter, over 583 modules.

**Cause.** cocotb 2.1 installs pytest's assertion-rewriting import hook for every module that
matches COCOTB_REWRITE_ASSERTION_FILES, by default `*.py`, and the embedded interpreter runs with
dont_write_bytecode set. Every module imported, numpy's and scipy's included, was therefore parsed,
rewritten and compiled from source at each run, and the result was never cached.

**Fix.** bench/bringup.py's simulate() sets COCOTB_REWRITE_ASSERTION_FILES to the empty string,
so the hook is not installed. The cases raise their own failures and need no rewritten asserts.

**Result.** 15.2 CPU s a bring-up at the same settings (about 5 s of it the model's own code
choice, 1.2 s the openings of the trace), and 88 CPU s for the whole logic bench with the block
measurements.
