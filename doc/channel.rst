Channel
=======

The channel is our own model of the board trace and the edge connector between the pads and the
bench receiver. Each side of the pair is a 50 ohm line with no coupling to the other side, so the
differential S21 between 100 ohm ports is the S21 of one side between 50 ohm ports. A side is a
trace followed by a connector, and each follows the telegrapher's equations with

* R(f) = R_dc + K_s sqrt(f), plus an internal reactance K_s sqrt(f) of the same size,
* L and C from the impedance and the effective permittivity,
* G(f) = tan(delta) 2 pi f C.

The pads are not part of the channel. The lane places the pad cell at each end. No compliance
with any standard is claimed.

Parameters
----------

======================  ================  ================  =======================================
Parameter               Trace             Connector         Meaning
======================  ================  ================  =======================================
length                  305 mm            15 mm             trace about 12 inches
impedance               50 ohm            50 ohm            each side
effective permittivity  4.0               3.4               FR4-class stripline, LCP connector body
loss tangent            0.020             0.010
resistivity             1.72e-8 ohm m     1.1e-7 ohm m      copper foil, bronze contact beam
conductor               0.10 x 0.0175 mm  0.30 x 0.10 mm    width x thickness (half-ounce foil)
roughness factor        1.5               1.0               foil roughness and plane return on K_s
R_dc                    9.83 ohm/m        3.67 ohm/m
K_s                     1.95 mohm/m/rtHz  1.10 mohm/m/rtHz  both broad faces of the conductor
L                       334 nH/m          308 nH/m
C                       133 pF/m          123 pF/m
delay                   2035 ps           92 ps
======================  ================  ================  =======================================

These are typical values for FR4-class board, which loses about 1.1 dB per inch at 8 GHz. The
specification's 14 dB therefore takes about 12 inches of trace.

Ladder
------

``python3 -m wachtel.channel`` writes the ladder to ``benches/channel/channel.sp`` as the
subcircuit ``channel inp inn outp outn``, referenced to node 0. Edit the model, never the
generated file. The bench refuses a netlist that differs from what the model writes.

The ladder carries the whole loss but only an eighth of the delay. Its L and C per metre are
divided by 8 while R(f) and G(f) stay, and a lossless T line (``rel=10``) behind it carries the
other 1.861 ns. This cuts the number of sections by eight, and the pulse run to about 9 s of
CPU. Each side has 85 trace and 4 connector pi sections of 3 ps each.

=============  =========================================================================
Arm            Contents of one section
=============  =========================================================================
series         R_dc, L / 8, and seven parallel R-L branches fitted to (1 + j) K_s sqrt(f),
               poles from 10 MHz to 100 GHz at 1.5 a decade
shunt          bare C and six series R-C branches whose conductance is fitted to
               tan(delta) 2 pi f C, poles from 30 MHz to 100 GHz at 1.5 a decade
=============  =========================================================================

A constant loss tangent implies a capacitance that falls with frequency, by about
5 tan(delta) C between 30 MHz and 100 GHz, and the R-C branches carry that change. The bare C is
set so that the total is C / 8 at 8 GHz.

Compressing the delay has a price, because R(f) and G(f) are now large against the ladder's own
reactances. The ladder's impedance is 60 ohm at 100 MHz, where R_dc is no longer small against
the compressed wL, and 53 ohm at 20 GHz, where the R-C branches have given up most of their
capacitance. S11 peaks at -22 dB near 250 MHz, and above 10 GHz the ladder loses more than the
physical lines (1.9 dB more at 20 GHz). For this reason the model takes its S21 from the ladder's
own R(f), L, G(f) and C (``LADDER.s21``) rather than from the physical lines (``physical_s21``).

Results
-------

All figures below are from ``python3 benches/channel.py --plot doc/img/channel_loss.png`` at
the typical corner, on the schematic ladder. The AC sweep runs from 0 to 100 GHz in 50 MHz
steps between 50 ohm terminations on each side.

=====================================  ==========  =================================================
Figure                                 Value       Source
=====================================  ==========  =================================================
loss at 8 GHz (``channel.loss_db``)    14.254 dB   ngspice AC sweep of the ladder
loss at 8 GHz, ladder's telegrapher    14.210 dB   ``LADDER.s21``
loss at 8 GHz, physical lines          14.130 dB   ``physical_s21``
S21 at 0 Hz                            0.9704      3.05 ohm a side against 100 ohm
pulse peak, far end                    0.423 V     2.198 ns after the pulse is sent
``channel.pulse_err_pct``              0.092 %     transient against the FFT of the AC sweep
CPU time, AC sweep                     2.6 s       2001 points
CPU time, pulse transient              8.8 s       3.6 ns at 1 ps steps
=====================================  ==========  =================================================

The specification's row holds the loss at 8 GHz between 14.0 and 14.5 dB.

.. image:: img/channel_loss.png

The largest difference in insertion loss from the ngspice sweep is:

==========  =========================  ===============
Band        Ladder's telegrapher       Physical lines
==========  =========================  ===============
0-8 GHz     0.04 dB                    0.12 dB
0-16 GHz    0.30 dB                    1.06 dB
0-20 GHz    0.55 dB                    1.85 dB
==========  =========================  ===============

The difference from the ladder's telegrapher comes from the 3 ps sections. Where the model must
match the lane exactly, ``LADDER.s21(f, lumped=True)`` cascades the same pi sections as the
netlist and agrees with the sweep within 1e-4 dB.

Pulse check
-----------

The bench sends a one-UI pulse, 62.5 ps wide at half height with 10 ps linear edges, from 50 ohm
sources at +1 V and -1 V, so a matched port would receive 1 V differential. It compares the
transient at the far end with ``pulse_response``, which multiplies the AC sweep by the pulse's
spectrum and inverts it by FFT over a 20 ns period. The deviation is given in percent of the FFT
pulse's peak, and the bench exits with an error above 5 %.

``tests/test_channel.py`` runs the sweep and the pulse and checks the loss, the DC divider, the
ladder against its telegrapher and the pulse comparison. It also checks the measurement
functions on signals with known answers and on missing or cut inputs.
