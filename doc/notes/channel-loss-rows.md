# channel: the loss rows read the model's solved loss

**Seen.** bench/channel.py printed long_loss_db and short_loss_db from the model, whose skin
coefficient is solved (brentq) to 14.0 and 4.0 dB at 1 GHz, so the rows channel_long_loss and
channel_short_loss could never fail (doc/design_review.rst, Q9). The written ngspice channel's own
loss was printed (long_spice_loss_db 14.092 dB, short_spice_loss_db 4.0003 dB) and judged by no
row. The bench also kept its own copy of the 2 % limit that the rows channel_long_pulse and
channel_short_pulse hold.

**Cause.** The figure that the rows read was the model's target read back, and the written
channel, which the lane simulates, was compared with nothing.

**Fix.** The bench prints the model's figures for reference only, as long_model_loss_db and
short_model_loss_db (the line alone) and long_model_link_loss_db and short_model_link_loss_db
(with both 200 fF pads). long_spice_loss_db and short_spice_loss_db are the written channel's
own |S21| at 1 GHz in 50 ohm per leg, the figures for the loss rows. The bench's own limit is
gone. It still fails when ngspice fails, prints no finite loss or writes no usable waveform.

The ac run drives each leg with 1 V of EMF (2 V differential) from 50 ohm into 50 ohm, with the
four pad capacitors altered to 1 aF. A leg's S21 in 50 ohm is 2 V(out) / V(EMF). The legs are
identical and uncoupled, so v(outp) - v(outn) = 2 v(outp) is |S21| itself, and -db() of it is
the loss. tests/test_channel.py runs the deck on two known two-ports: 1 kohm in series a leg
(20.828 dB; 20.859 dB if the pads stayed in) and a matched 10 dB pi attenuator, which reads 10 dB
only between 50 ohm ends. Both read within 0.001 dB. A 100 ohm load or source, pads left in, half
the AC drive, one leg's drive of the wrong sign, or a pulse of the wrong sign each fails those
tests (checked on copies of the bench).

Run: `signoff sim signoff/ocapick.toml channel`, ngspice on the model's channels. The long channel
reads 14.092 dB (model 14.000 dB), and the short 4.0003 dB (model 4.000 dB). The pulse errors are
1.05 % and 0.52 %, as before.

**Open.** The long channel's 14.092 dB lies 0.008 dB inside the rows' 14.1 dB. The deck is right,
because the exact ABCD product of the written ladder (model.channel.ladder_transfer, no pads)
gives 14.0923 dB. The excess is the ladder's lumping, at most 0.6 dB a segment (24 segments).
From ladder_transfer alone (no simulation), 47 segments would give 14.012 dB, 94 give 13.992 dB
and 280 give 13.985 dB; the last -0.015 dB is the skin and dielectric fit. Finer segments cost
CPU time in every lane run (doc/notes/model-channel-ladder-cost.md). Solving R_s against the
written ladder instead of the continuous line could centre the loss without more segments (not
tried). Either change belongs to model/channel.py.
