# Model: the long channel's skin tail wrapped into the pulse's pre-cursors

Run: model/link.py, first cut, long channel at code 5 on the synthetic blocks
(tests/cases/model_blocks_synthetic.json): every cursor from 4 UI ahead of the main one read
0.077 mV, where nothing can have arrived yet.

Cause: the pulse at the sampler input came from an FFT over a 64 ns window, as
model/channel.py's pulse does. The long line's skin term settles slowly: the pulse still carries
about 0.3 mV a UI at the pad 60 ns after the TX edge, and the window's periodic extension folded
that tail onto the start of the window, ahead of the arrival. The same tail is what an idle of
48 UI or more sums into its settled level, so dropping it also moves the idle's level.

Fix: a 128 ns window; the response ahead of the line's front (0.9 of its lossless flight, less
4 sigma of the sampler's aperture) is cleared, since nothing can have arrived there; the
sum over all time, H(0) x swing, is kept as `dc`, and an idle or any steady symbol further back
than the window adds dc less the window's sum (Link.tail()). The idle ahead of the delimiter
enters the burst scan as -(dc - sum of the cursors the delimiter and payload occupy), exact in
DC. On the same blocks the long channel's pre-cursors 2 UI or more ahead of the main cursor now
read 0, the one a UI ahead 0.02 mV (the slow front of the dispersed pulse).
