Training
========

The background loop has to hold the pads' swing while the slice warms from -40 to 105 C and both
rails sag by 5 %. We check this with the real RTL in Icarus, closed around the calibration model,
and read the swing from the model's pad path at the codes that the logic drives. The replicas
only steer the loop, so the row sees the gap between what they report and what the pads get
(finding 44 of the design review).

How the bench runs
------------------

``benches/training.py`` is a command bench. At its corner it does the following:

1. It fits the calibration model over the box (both temperature ends, the corner's vcc and 5 %
   below) from the replica, comparator, leg and output-stage DC decks, with
   ``calibrate.fit``.
2. It plans the ramp from the codes that ideal trackers take along it, every 2.5 C.
3. It runs ``tests/logic/training_run.py`` in Icarus under cocotb: reset, bring-up at -40 C and
   the corner's vcc, then the ramp to 105 C and vcc less 5 % (vdd follows by the same fraction),
   then ten loop steps at the end point. The comparators see the model's replica path at the
   ramp's present point, which is moved once every decision pair (128 ns).
4. It reads the pads' swing from the model's pad path at the live codes, at every loop step and
   on both sides of every code change, and takes the worst deviation from the target.
5. It repeats the swing with the codes frozen at their bring-up values, and runs the
   output stage's reference-load deck (``stage_ref.sp``) at those codes at the ramp's two ends.

The RTL pass runs three times, once with the comparator offset that the deck gives at the
corner and once each with +13.1 and -13.1 mV on both comparators, the 3-sigma offset of the
replica page (finding R1). All three count in the figures.

Ramp and loop rates
~~~~~~~~~~~~~~~~~~~

The loop moves a live code by at most one step in 16 decision pairs, 2.048 us. The plan finds
the steepest code change per degree along the ramp, averaged over 10 C so that one code step
does not read as a cliff, and sets the ramp ten times slower than the loop can follow there.
At tt the termination code is the steeper one, 0.2 codes a degree, so the loop follows
2.44 C/us and the ramp runs at 0.244 C/us (594 us, 4641 decision pairs). Both rates are printed
(``ramp_c_per_us`` and ``tracking_c_per_us``).

Swing into the reference load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swing target is defined into a 100 ohm reference load across the pads (calibration page),
but the model's pad path is fitted from DC decks with the channel attached, where the pads read
about 2.9 % more. The bench takes the channel back out at DC: the data current sees both sides
in parallel with the far end, so the swing is scaled by the ratio of that load with 100 ohm to
the load with 100 ohm plus the ladder's DC resistance on each line (``wachtel.training.
reference_scale``). At tt, 105 C and 2.375 V the two DC decks (``stage_dc.sp`` with the channel,
``stage_ref.sp`` with 100 ohm) read 1.0297, 1.0329 and 1.0368 times apart at termination codes
44, 30 and 17 (DAC code 31, emphasis code 7), and the scale gave 1.0297, 1.0325 and 1.0356
there. The swing with the channel is printed beside each worst case.

Bits through the link
~~~~~~~~~~~~~~~~~~~~~

The link model (``model/link.py``) is fitted once with ``benches/link.py``'s ``fit``, at the
corner's own temperature and vcc and at the codes that ideal trackers take there on the
calibration model. At every loop step of every pass (every 16th decision pair) a window of
PRBS7 goes through it with ``swing_scale`` set to the pads' swing at the live codes over the
pads' swing at the fit's codes, both from the pad path with the channel attached. Each window
starts from rest, so its first 80 bits settle the channel and are sent but not compared. The
rest are compared with ``wachtel.farend.analyse`` at the best of 32 sampling phases, as the lane
is read, and the windows are sized to reach at least 10^6 compared bits. The PRBS7 runs on from
window to window from the fixed state 0x7F.

Note that the link model is linear in ``swing_scale`` and carries no noise or random jitter, so a
window's decisions change only where its eye closes. The count shows that no swing the loop
holds closes the far-end eye. It is not an error rate. The Link's network stays as fitted,
because the pads' swing already carries the termination's share of the level, and moving the
termination in the network too would count it twice.

Figures
-------

=========================  ====================================================================
Figure                     Meaning
=========================  ====================================================================
``swing_dev_pct``          worst pads' swing into 100 ohm against 20 mVppd x threshold code,
                           either side, over every pass, loop step and code change
``errors``, ``bits``       far-end errors and bits compared through the link model
``frozen_gap_pct``         the model's swing drift at the bring-up codes between the ramp's ends,
                           less the reference-load deck's drift at the same codes and points,
                           in points of % (absolute)
``frozen_swing_dev_pct``   worst deviation with the codes frozen, from the model
``ramp_c_per_us``          the ramp's rate
``tracking_c_per_us``      the loop's fastest tracking along the ramp
``loop_faults``            passes in which a loop set its fault bit
=========================  ====================================================================

The trace (``training_<corner>.png``) shows the live codes and the pads' swing against
temperature for the three passes and with the loop frozen. A run by hand writes it where
``--plot`` says, and a sign-off run writes it in its own run folder.

Results
-------

Model, fitted at tt from the schematic's DC decks (``CORNER=tt python3 benches/training.py``):

Tests
-----

``tests/test_training.py`` checks the swing deviation on both sides of the target and in both
orders, a swing twice the target, data disabled and garbled swings; the drift's sign and the
frozen gap in both orders; the reference-load scale against a hand calculation and its
direction; the steepest slope wherever it lies and garbled code histories; and the sampling
around code changes.
