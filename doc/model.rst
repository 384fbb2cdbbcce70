Link model
==========

The link model is a Python package (``model/``). ``model/link.py`` carries a bit sequence from
the output stage through the pad inductors, the pads and the channel to the far-end receiver,
and reads the eye there as the transistor lane does. ``model/calibration.py`` stands for the
analog side of the calibration loops. Both take their parameters from short decks run at the
same corner, and the specification asks that the model match the transistors within 20 % on
far-end eye height and width.

Network
-------

The model works with the differential current that the driver's collectors put into the stage
node (``stp`` and ``stn``, where the termination sits). Everything from there to the receiver
is linear, so each side is an ABCD cascade evaluated on the FFT grid of the waveform:

* at the stage node, the termination's small-signal resistance with a capacitance beside it,
  and the inductor's own end capacitance;
* the pad inductor, written with the same expressions as its cell (modified Wheeler for L, the
  top metals' sheet resistance with the underpass, three skin sections and the oxide
  capacitance, half at each end), at the corner's temperature;
* the pad cell's capacitance, read at 8 GHz from ``pad.sp`` at the corner;
* the channel as the ladder's own pi sections and T line (``LADDER.side_abcd(lumped=True)``);
* the far-end pad and half the 100 ohm receiver.

The termination's resistance and the stage node's capacitance are the two fitted values. They
are the pair that carries the driver's current in the step deck (below) to the pad voltage of
the same deck with the least RMS error. Every other value comes from the cells' own
expressions or decks. Because the network is taken from the stage node, the inductor's L, R(f)
and end capacitances are in it, and the edge that the inductor holds back at the collectors is
part of the far-end waveform (finding 37 of the design review).

Transmitter
-----------

The driver is not linear in the emphasis code, so its current is built in two parts.

The main pair and the off slices form a sum of step responses. The step is taken from the step
deck at emphasis code 0 as the rise and the fall, each normalised from the low to the high
settled current, and averaged. Bit k's edge starts at k UI, and the B slots of the final mux
start late by its duty error, which ``final_mux_deck.py`` gives on a 1010 pattern (A all ones,
B all zeros) at the corner.

The emphasis slices must not be modelled that way. A slice's capacitor slews at its tail
current, so its current pulse is close to a rectangle of width tau = C_pre * 2 dV / I_e, and a
pulse can outlast the next bit. On a 1010 pattern the circuit then reverses the full emphasis
current at every edge, while a sum of step responses lets the old pulse cancel part of the new
one (at tau = 1.5 UI the sum is 23 % low at 8 GHz). We therefore carry the capacitor's voltage as
a state. With y the capacitor voltage normalised to the base step, and u the normalised base
difference (a linear edge of ``base_edge`` starting ``base_delay`` after the data edge),

.. code-block:: text

   dy/dt = (2 / tau) tanh(k (u - y))            i_slice = I_s tanh(k (u - y))

so the current is limited to I_s, the slice's switched current, and a full reversal takes tau
however closely edges follow one another. The seven slices are equal, so code n adds n times
one slice's current. The compensation units that an on slice adds to the main tail show as a
small change of the settled swing, which the model carries as ``shift_per_slice``.

The slices' five values (I_s, tau, k, the base edge's delay and length) are fitted to the step
deck at emphasis code 7 less the main part at code 7. The fit uses the two long steps alone.
The deck's second half (an isolated one, an isolated zero, 16 UI of 1010) is the check.

Step deck
~~~~~~~~~

``benches/link/step.sp`` is the blocks bench's output stage (``output_stage.inc``: bias cell,
code shifters, predriver, driver, termination, pad inductors and pads) with the channel, the
far-end pads and the receiver (``far_end.inc``). The predriver is fed by the final mux's level
behind 50 ohm with 15 ps edges, the pattern named in the deck, at the termination and
modulation codes given. The deck saves the driver's own current (the 0 V sources between the
driver and the stage node), the pads and the far end. ``benches/link.py`` runs it at emphasis
codes 0 and 7 with the corner's header and the cells' netlist (``blocks.filled``), then the pad
deck and the final mux deck. The fit takes about 75 CPU s a corner.

Far end and eye
---------------

``Link.far_end(bits, emphasis, swing_scale)`` gives the differential far-end voltage on a 1 ps
grid, bit 0 starting at 0 s. ``swing_scale`` multiplies the whole transmitter current, as a
change of the modulation or termination code moves the pads' swing. ``Link.eye`` reads that
waveform with ``wachtel.farend.analyse``, exactly as the lane does: 256 bits from bit 80 on, at
the best of 32 sampling phases, against the same PRBS7 (496 bits from the all-ones state).
``Link.best_emphasis`` sweeps the eight codes and takes the highest eye without errors.

An error rate from the model is an estimate. A transient has no noise and no random jitter, so
the bathtub adds a Gaussian random jitter of 0.5 ps rms to the far end's own crossings, which
carry the ISI and the final mux's duty error. Each crossing can cost the bit before it and the
bit after it. No vertical noise is assumed. The figure ``link.width_estimate_ui`` is the width
at an estimated rate of 1e-12.

Interface
~~~~~~~~~

===========================================  ==========================================================
Call                                         Gives
===========================================  ==========================================================
``benches/link.py: fit(folder, term, mod)``  the ``Link`` at the run's corner and the two codes, from the
                                             decks (every bench that needs a Link fits its own)
``Link.far_end(bits, emphasis, scale)``      (time in s, far-end volts), bit 0 at 0 s
``Link.eye(bits, emphasis, scale)``          ``wachtel.farend.FarEnd``, read as in the lane
``Link.best_emphasis(bits)``                 (code, the eye at every code)
``Link.pad(bits, emphasis, scale)``          (time in s, pad volts)
===========================================  ==========================================================

Results
~~~~~~~

``CORNER=<corner> python3 benches/link.py --bathtub`` (model fitted to the schematic decks). With no
codes given, the bench takes the termination and modulation codes that the logic finds at
emphasis code 7 on the replica decks at the corner's own point, as the blocks bench's
``--own-point`` does. At slow and fast these are the lane's codes. At tt the lane fits the whole
box and found one DAC code less (26).

The check figures compare the model with the step deck it was fitted from, over the deck's check
section at emphasis codes 0 and 7, and give the worse code:

==================================  =======  =======  =======  ===============================================
Figure                              tt       slow     fast     Meaning
==================================  =======  =======  =======  ===============================================
termination, modulation code        29, 27   58, 30   8, 24    the logic's codes at emphasis 7
termination, fitted (ohm)           47.8     47.6     47.6     a side, small-signal
stage node, fitted (fF)             151      111      190      beside the inductor's own 44 fF
pad (fF)                            152      163      140      ``pad.sp`` at 8 GHz
slice current I_s (mA)              2.97     2.67     3.09     each of seven, differential
reversal tau (UI)                   1.47     1.72     1.25
final mux duty error (ps)           0.011    0.007    0.007
``link.network_rms_mv``             7.3      6.2      7.9      pad voltage from the deck's own current
``link.isolated_err_pct``           3.3      3.1      3.3      peak of an isolated bit at the pad
``link.pulse_1010_err_pct``         3.8      1.1      5.6      1010 peak-to-peak at the pad
``link.pad_err_pct``                10.1     9.9      10.5     largest pointwise difference at the pad, % of
                                                               the swing; it lies on an edge, where it is
                                                               1 to 2 ps of timing (tt), and at the bit
                                                               centres the difference is 1.6 to 2.7 %
``link.far_err_pct``                2.1      1.7      2.5      largest pointwise difference at the far end,
                                                               % of its settled swing
``link.channel_pulse_err_pct``      0.0004   0.0004   0.0004   the model's channel pulse against the FFT of
                                                               ``channel.sp``'s AC sweep
cpu_s                               178      192      269      the whole bench, calibration included (the
                                                               link's own decks about 75 s)
==================================  =======  =======  =======  ===============================================

The far-end eye on the lane's PRBS7 at every emphasis code (model):

=====  ===============  ===============  ===============
Code   tt               slow             fast
=====  ===============  ===============  ===============
0      5 mV, 0.00 UI    13 mV, 0.16 UI   13 mV, 0.14 UI
1      53 mV, 0.46 UI   56 mV, 0.49 UI   62 mV, 0.49 UI
2      101 mV, 0.62 UI  100 mV, 0.64 UI  111 mV, 0.64 UI
3      151 mV, 0.74 UI  144 mV, 0.75 UI  162 mV, 0.74 UI
4      200 mV, 0.82 UI  188 mV, 0.83 UI  213 mV, 0.82 UI
5      248 mV, 0.87 UI  220 mV, 0.84 UI  264 mV, 0.89 UI
6      282 mV, 0.88 UI  246 mV, 0.84 UI  309 mV, 0.92 UI
7      306 mV, 0.88 UI  266 mV, 0.83 UI  334 mV, 0.92 UI
=====  ===============  ===============  ===============

The best code is 7 at every corner. At tt emphasis code 0 leaves one of the 256 bits wrong
(eye 5 mV, width 0), so the 14 dB channel needs the slices. The estimated width at 1e-12
(``link.width_estimate_ui``) is 0.78 UI at tt, 0.73 UI at slow and 0.82 UI at fast.

.. image:: img/link_bathtub_slow.png

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane fits its own Link at its corner and codes, picks the emphasis code on it and prints
both far-end eyes with the rows model_height_agreement and model_width_agreement (*The
transistor lane*, section Codes). The figures below come from the lane runs
``CORNER=<corner> python3 benches/lane.py --eye doc/img/eye_far_<corner>.png``. The lane is the
schematic lane and the model is fitted to the schematic step, pad and final mux decks, both at
the logic's codes and at emphasis code 7, which the model chose at every corner. The limit is
20 % on each.

========  =========  ===========  ============  ==========  ==========  ===========  =========
Corner    term, DAC  Lane height  Model height  Height      Lane width  Model width  Width
========  =========  ===========  ============  ==========  ==========  ===========  =========
tt        29, 26     283.2 mV     303.2 mV      7.0 %       0.856 UI    0.875 UI     2.2 %
slow      58, 30     244.5 mV     266.2 mV      8.9 %       0.818 UI    0.831 UI     1.6 %
fast      8, 24      323.0 mV     335.0 mV      3.7 %       0.917 UI    0.921 UI     0.4 %
========  =========  ===========  ============  ==========  ==========  ===========  =========

The tt row comes from a later run than slow and fast, with the final mux's clock followers back
on their LV tails (lane page, *Start at tt with the safe-state cells*). The fast lane ran under
Sparse 1.3 after KLU stopped. An earlier fast run under KLU, before the lane's cascode node
sets, read 316.0 mV and 0.881 UI, against which the model is 6.0 % high and 4.5 % wide (lane
page). The model reads the eye higher and wider than the transistors at every corner, by 12 to
22 mV. The model does not carry the lane's modulation step one DAC code down at bit 128, which
lowers the lane's swing over its second half.

Tests
~~~~~

``tests/test_link.py`` checks the inductor against its cell's figures, the response of a
resistor, an RC pole and a lossless line (its delay), the network's DC divider and its loss at
8 GHz, a slice that slews for its reversal time at full current (and twice as long at twice the
time, and negative on a falling edge), the state carried over a 1010 pattern against a sum of
pulses, the duty error's edges, the fits on links with known values, the error measures and the
bathtub on known waveforms, and the emphasis sweep with eyes in both orders.
``tests/test_link_bench.py`` checks the step deck's current sign, a missing or cut deck, the
check against a link's own decks, a model at twice the swing, and the lane agreement figure.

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
moves smoothly with temperature and supply.

The training bench sweeps only the ramp from -40 C at the corner's vcc to 105 C at 5 % below,
which is the box's diagonal. It fits those two corners and the line's middle, and ``LineModel``
blends between neighbours along the line in the same way, resistances as resistances, and refuses
a point off it. Two ends alone would differ from the box only by the term in the product of the
two moves (within 0.27 % of swing at tt), but both miss the output stage's bow over temperature,
1.3 to 1.6 % of swing at mid-ramp, which the middle point takes out (training page).

The blocks bench and the lane only need the point at the corner's own vcc. There the blend gives
the two points 5 % below a weight of exactly zero, so a run inside the box at the corner's vcc
(tt at 27 C) fits the two temperature ends at that vcc alone and blends in temperature. The
point is the same to the last bit as the four-point blend gives, at half the cost. A run at
any other vcc inside the box fits all four points.

A termination side is the fixed leg plus six binary legs, each an rsil in series with its
HV PMOS switch. For the pad path we measure every leg's two parts apart, as small-signal
resistances at six drops below vcc (0.35 to 1.4 V), from ``term_legs.sp``. A side at code c and
drop d is then

.. code-block:: text

   R(c, d) = 1 / (G_f(d) + sum_k bit_k(c) G_k(d)),    G_k(d) = 1 / (r_rsil,k + r_switch,k(d))

which is exact for a small-signal reading, because each leg only sees its own drop. The drop is
where each pad sits with the data high and low. At the fitted termination code it comes from the
output stage at DC (``stage_dc.sp``). At any other code the model finds the levels again,
because a code far from 50 ohm moves the pads by tenths of a volt and the switches' resistance
with them. For example, the loop frozen at its -40 C code leaves about 74 ohm a side at 105 C
(tt), where the pads sit 0.91 and 1.25 V under vcc instead of 0.60 and 0.92 V at the fitted code.
The fit keeps two figures for this at each emphasis code. One is the common current that a side
carries, read from the legs' DC current, which is their small-signal conductance integrated
from 0 V. The other is the split current per amp of switched current, which sets how far apart
the pads sit through the differential load. At a given termination and DAC code the model then
solves for the mean level that carries the common current and the difference that the split
current gives. The legs are measured up to 1.4 V, and a swing whose pads would sit past that is
refused when it is read. The replica tables come from the calibration cells' own decks at every trial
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
