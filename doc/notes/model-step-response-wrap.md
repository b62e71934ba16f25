# Model: the FFT step response wrapped around its window

Run: `.venv/bin/python -m pytest -q tests/test_channel.py`, test_step_response_settles_to_dc_divider:
0.50 V at the receiver before the step could have arrived (expected 0).

Cause: step_response drove the FFT with a step that was still high at the end of the window; the
FFT treats the input as periodic, so the window's end is a falling edge whose response wraps to
the start and holds the output up before the step arrives.

Fix: the step is the running integral of the response to the edge's slope (a pulse one edge long),
whose response decays inside the window, so nothing but that small tail wraps.
