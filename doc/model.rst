Link model
==========

The link model is a Python package (``model/``). Its calibration part is built and is described
below. The channel and transmitter parts are not built yet and stand on the pending list, and
this page holds the rules they must follow, so that the transistor lane and the model agree
within 20 % on the far-end eye.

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

Calibration
-----------

``model/calibration.py`` stands for the analog side of the calibration loops at one corner. It
has two paths that are fitted apart from each other, because the replicas never see exactly
what the pads get:

* the replica path, which is what the comparators see: ``term_replica`` against rref, the swing
  replica's tail current into its load, and the threshold DAC's current into its own load;
* the pad path, which is what the line sees: each termination side's small-signal resistance at
  the pads' DC levels, the current that the data switches between the pads, and the pads'
  settled swing.

Both come from DC decks at the corner, each at the four points of a box: both temperature ends
(-40 and 105 C) and the corner's vcc and 5 % below (vdd falls by the same fraction). ``Model.at(temp,
vcc)`` blends the four fits bilinearly, so a point anywhere in the box costs a few milliseconds and
moves smoothly with temperature and supply. This is what the training bench sweeps.

The blocks bench and the lane only need the point at the corner's own vcc. There the blend gives
the two points 5 % below a weight of exactly zero, so a run inside the box at the corner's vcc
(tt at 27 C) fits the two temperature ends at that vcc alone and blends in temperature. The
point is the same to the last bit as the four-point blend gives, at half the cost. A run at
any other vcc inside the box fits all four points.

A termination side is the fixed leg plus six binary legs, each an rsil in series with its
HV PMOS switch. For the pad path we measure every leg's two parts apart, as small-signal
resistances at six drops below vcc (0.4 to 1.15 V), from ``term_legs.sp``. A side at code c and
drop d is then

.. code-block:: text

   R(c, d) = 1 / (G_f(d) + sum_k bit_k(c) G_k(d)),    G_k(d) = 1 / (r_rsil,k + r_switch,k(d))

which is exact for a small-signal reading, because each leg only sees its own drop. The drop is
where each pad sits with the data high and low, taken from the output stage at DC
(``stage_dc.sp``). The replica tables come from the calibration cells' own decks at every trial
code. They are fitted the same way (fixed leg plus binary legs, in conductance) and what the legs
do not explain is kept code by code as a ratio, so the fit returns the measured table exactly at
each point of the box. The replica legs are not split into rsil and switch, because their decks
give only the whole replica.

Between the box's points the model blends resistances, not conductances. rsil moves by 3100
ppm/K, so a leg is about 1.45 times as high at 105 C as at -40 C, and a blend of conductances would
sit 3 to 4 % low in the middle of the range.

The swing replica and the threshold run at one termination code, the code that the pad path's
legs put nearest 50 ohm at 0.7 V of drop, because the replica deck takes its live code before the
term loop has run. Their loads are read at every code, so that code only sets the swing replica's
headroom.

The swing replica's current is a base for each emphasis code plus six bit weights that are the
same at every emphasis code. The base at code 7 less the base at code 0 is the slices' share (the
keep and compensation units that the live emphasis code switches). The pads' switched current is
fitted from three DC runs of the output stage at each point (DAC codes 24 and 40 at emphasis 0,
and 32 at emphasis 7), as a base for each emphasis code and one step per DAC code. The pads'
swing follows from that current through both terminations against the 100 ohm far end, scaled
by what the run itself measured.

The CalibrationPoint that the logic reads is the replica path (for its decisions) with the pad
path's termination and swing beside it. The pads' own tables at the high and the low pad, and their
switched current, are carried beside the point (``Pads``), because they feed the gap below and not
the logic.

Replica-to-pad gap
~~~~~~~~~~~~~~~~~~

The calibration loops trim the replicas, and the line gets the pads. The model carries the
difference as two figures, printed at every fitted point by ``benches/calibrate.py``:

==================  ==========================================================================
Figure              Definition
==================  ==========================================================================
termination gap     a pad side's small-signal ohms at its DC level, against the replica's chord
                    resistance at its own drop divided by 4, at the live termination code; for the
                    high pad and the low pad, at emphasis codes 0 and 7
swing gap           the current that the data switches between the pads, against 8 times the swing
                    replica's tail current, at the live DAC code
==================  ==========================================================================

A positive termination gap means the pad reads higher than the replica says. A positive swing
gap means the pads get more current than the replica carries, so the pads swing above the target.

Inside the box
~~~~~~~~~~~~~~

A nominal run whose own temperature lies inside the box (tt at 27 C) can run the same decks once
more at its own point and print how far the blend sits from them at the live codes (``fit
check``, ``--fit-check`` of ``benches/calibrate.py`` and ``benches/blocks.py``, outside sign-off;
``make calibrate`` runs it). No row reads the check, so the sign-off runs leave it out. At the
slow and fast corners, and at -40 and 105 C at the corner's vcc, the run's own point is a corner
of the box, and the fit returns the tables measured there, so those runs take that point's
decks alone. Outside sign-off, ``benches/blocks.py --own-point`` does the same inside the box,
with no blend. Box points can run side
by side (``--workers``), each in a folder of its own.

Mismatch samples
~~~~~~~~~~~~~~~~

A mismatch sample takes its point from the replica and comparator decks at its own temperature
and vcc alone, with no fit and no pad path, so a sample costs one point of those decks, the logic
and the blocks bench's own DC decks at the live codes. Note that every deck draws its own
mismatch. The live termination in the output stage, the termination in ``term_ohm.sp`` and the
legs in ``term_legs.sp`` are different instances, so the samples show the spread of each, not one
chip with one set of devices. One comparator cell serves both loops, so both take its offset.

Results
~~~~~~~

The box at tt, fitted from the real replicas, the comparator, the pad decks and the logic
(``CORNER=tt python3 benches/blocks.py``, schematic, outside sign-off, the replica's sink 5.7 %
above rref's). The codes are
those that ideal trackers settle on at each fitted point with threshold code 30, and each
termination gap gives the high pad and then the low pad.

==============  =========  ===============  ======================  ======================  ====================
Point           term code  DAC code e0, e7  termination gap e0 (%)  termination gap e7 (%)  swing gap e0, e7 (%)
==============  =========  ===============  ======================  ======================  ====================
-40 C, 2.375 V  19         27, 25           -3.31, +3.96            -0.56, +9.52            +1.19, +2.59
-40 C, 2.5 V    17         25, 24           -3.30, +3.16            -0.90, +7.75            +1.38, +1.74
105 C, 2.375 V  44         32, 31           -3.86, +0.20            -2.71, +2.15            +0.38, +0.25
105 C, 2.5 V    43         31, 29           -3.82, -0.30            -2.82, +1.29            +0.28, -0.55
==============  =========  ===============  ======================  ======================  ====================

The termination gap is largest at the low pad at -40 C and emphasis code 7, because the
switches' small-signal resistance rises with the drop and that pad sits deepest below the
replica's 0.7 V. The replica's sink runs 5.7 % above rref's, so these gaps sit around zero
rather than all above it. The swing replica follows the pads' switched current within 2.6 % over
the box. At 27 C the blend sat within 0.25 % (replica), 0.80 % (swing current), 0.28 % (threshold
load), 0.10 % (pad termination) and 0.51 % (pad swing) of the decks run there, and the trackers
on the measured point settled one DAC code higher at emphasis code 7 (27 against 26). The logic's
live codes were those of ideal trackers on the same point file at every run. The whole blocks
run took 930 CPU s, most of it the calibration's five points and the comparator's transient deck
at each. The calibration now fits two points at 27 C and takes the comparator's offset from its DC
deck, which gave the same live codes at tt 27 C and -40 C. Its cost is given on the blocks page.
The blocks figures at every point are in ``doc/blocks.rst``.

Tests
~~~~~

``tests/test_model_calibration.py`` checks the trackers' trip codes and the logic's rounding,
the sign of each comparator input, an offset in both signs, the leg fit against known legs, the
resistance blend mid-way, the gap in both directions and a point file that is cut, garbled or
out of range. ``tests/test_calibrate.py`` checks the leg readings, the headers at other
temperatures and supplies, and the flow with stand-in points.
