Link model
==========

The model is not built yet, and it stands on the pending list. This page holds the rules it
must follow, so that the transistor lane and the model agree within 20 % on the far-end eye.

Channel
-------

The channel's S21 comes from the telegrapher's equations with the ladder's own R(f), L, G(f)
and C (``wachtel/channel.py``), and its pulse is checked against an FFT of the ladder's AC
sweep.

Transmitter
-----------

The main pair and the channel are linear enough that the far-end waveform can be built as a sum
of per-bit step responses measured on the driver at the corner, with the final mux's duty-cycle
error added.

The emphasis pair must not be modelled that way. Its capacitor slews at the tail current, so
its current pulse is a rectangle of width tau = C_pre * 2 dV / I_e rather than an exponential,
and a pulse can outlast the next bit (tau is about 1.25 UI at the typical corner and 1.5 UI at
the slow one). On a 1010 pattern the circuit then reverses the full emphasis current at every
edge, while a sum of step responses lets the old pulse cancel part of the new one. At tau =
1.5 UI the sum is 23 % low at 8 GHz. We therefore carry the capacitor voltage of the emphasis
pair as a state, limited by the tail current, and add the resulting current to the main pair's
superposition. The check against the driver uses a 1010 pattern and isolated bits at every
corner.
