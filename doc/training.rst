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

Model, fitted at each corner from the schematic's DC decks, with the link model fitted from the
schematic's step and final mux decks (``CORNER=<corner> python3 benches/training.py``, outside
sign-off, the traces below copied from the run folder), on the swing replica with its long
emphasis units (replicas page). Swings are into the 100 ohm reference load, and the worst is
taken over the three passes.

==============================  ======================  ======================  ======================
Figure                          tt                      slow                    fast
==============================  ======================  ======================  ======================
bring-up codes (term, DAC)      17, 23                  28, 23                  8, 23
``swing_dev_pct``               3.14                    4.00                    3.21
worst swing (mVppd)             618.9 at -28.1 C,       624.0 at -33.8 C,       619.2 at -30.4 C,
                                term 19, DAC 24         term 29, DAC 24         term 9, DAC 24
worst, deck's offset alone (%)  2.67 at -38.6 C         4.00 at -33.8 C         3.21 at -30.4 C
swing range (mVppd)             586.4 to 618.9          590.4 to 624.0          590.9 to 619.2
end codes (term, DAC)           44 to 45, 30 to 31      59 to 60, 31            31 to 32, 30 to 31
frozen drift, model (%)         +3.73                   +3.65                   +5.31
frozen drift, decks (%)         +4.50                   +4.46                   +6.12
``frozen_gap_pct``              0.77                    0.81                    0.81
``frozen_swing_dev_pct``        6.55                    6.94                    7.22
``errors``, ``bits``            0 in 1 000 524          0 in 1 000 824          0 in 1 000 524
windows, swing scale            903, 0.969 to 1.023     1338, 1.017 to 1.075    903, 0.967 to 1.014
``ramp_c_per_us``               0.244                   0.163                   0.244
``tracking_c_per_us``           2.44                    1.63                    2.44
``loop_faults``                 0                       0                       0
CPU s, whole bench              980                     1155                    982
CPU s, box fit                  391                     426                     365
==============================  ======================  ======================  ======================

The swing row holds at every corner, with the least room at slow (4.00 %). In every pass the worst
point still lies cold, between -40 and -28 C, where the pads swing above the target. There the
driver's current at emphasis code 7 rises more over its code 0 current than at tt 27 C, because an
on slice's emphasis tail under the low emitter loses drain voltage, and the low pad's termination
reads above the replica's chord (calibration page). The replica's emphasis units now grow when cold
as well, which takes most of that gap out. The lowest swing along the ramps is 586.4 to 590.9
mVppd, 1.5 to 2.3 % under the target. The passes with +13.1 and -13.1 mV on both comparators give
the same codes as each other, because the logic averages the swapped decisions, and at tt they
leave the DAC code one above the offset-free pass for part of the cold end, which adds about 0.5
points there. The failures page keeps this case and the attempts on it (*Swing above the target at
emphasis code 7 near -40 C*).

.. image:: img/training_slow.png

Before the swing replica's long emphasis units, the same bench read 4.99, 6.45 and 4.26 % at tt,
slow and fast (the slow worst 638.7 mVppd at -25.9 C, termination 31, DAC 26), and the
clean-clone CI run of commit b706a91 (``signoff run signoff/tx.toml``) read 4.91, 6.30 and
4.21 %, so the row was missed at slow.

With the loop frozen at its bring-up codes, the model's swing drifts 3.7 to 5.3 % over the ramp,
and the output stage's reference-load deck drifts 0.8 points more at the same codes and ends. At
both ends the model sits within 0.12 % (cold) and 0.66 % (hot) of the deck. The frozen swing
leaves the 5 % band at every corner (up to 6.5 to 7.2 %), which is what the loop is there for.

The ramp runs ten times slower than the loop's fastest tracking at every corner. At slow the
termination code moves 0.3 codes a degree, so the ramp takes 891 us (6961 decision pairs)
against 594 us at tt and fast.

The far end through the link model shows no error in any window at any corner. The windows'
swing moves with the live codes by -3.3 to +7.5 % against the pads' swing at the link's fitted
codes, and the link carries no noise or random jitter, so this count shows that no swing the
loop holds closes the far-end eye. It is not an error rate.

The whole bench cost 980 to 1155 CPU s a corner on a shared machine (the box fit about 400 s,
the three Icarus passes 150 to 240 s in the earlier runs, the frozen decks, the link's fit and its
windows the rest).
Before the link windows kept their transfer and added each edge only where it moves, the windows
alone took about 1500 CPU s at tt.

Under signoff at tt (``signoff sim signoff/tx.toml training --corner tt``, with the project's
venv first on the path as in CI) the bench on the cells before the long emphasis units printed
the same figures as by hand and met the three rows and ``training_frozen_gap`` there, in 818 CPU
s. Sign-off has not been run at slow and fast, nor on the present cells.

Fault
-----

``tests/faults/threshold_reference_fingers.patch`` draws the threshold DAC's reference diode with
five fingers instead of four, so each finger carries 20 uA instead of 25 uA, every unit mirrors a
fifth less, and the swing loop settles on a threshold a fifth low. Applied to a copy of the project and run at tt (``CORNER=tt python3 benches/training.py``,
model from the patched schematic's decks), bring-up found DAC code 13 instead of 24, and the worst
swing was 477.8 mVppd, 20.36 % under the target, against 4.99 % without the patch. The other
figures held there (no error in 1 000 524 bits, frozen gap 0.90 points), because the model and the
decks both see the patched cell. That run was made on the cells before the swing replica's long
emphasis units, when the row was still missed at slow without the patch, so sign-off's fault
check had no passing row to turn. The row now holds at tt, slow and fast without the patch, but
the patch is not yet a [[fault]] entry in sign-off and has not been run on the present cells, so
it stays on the pending list.

Tests
-----

``tests/test_training.py`` checks the swing deviation on both sides of the target and in both
orders, a swing twice the target, data disabled and garbled swings; the drift's sign and the
frozen gap in both orders; the reference-load scale against a hand calculation and its
direction; the steepest slope wherever it lies and garbled code histories; and the sampling
around code changes. ``tests/test_training_bench.py`` sends windows through a stand-in link with
known bits, a flipped bit and data disabled, and checks that the far end with its transfer kept
equals the link's own. ``tests/test_model_calibration.py`` checks the pads' levels at the fitted
code, their scaling with the side's resistance and the split current, the side's DC current
against its conductance, and a pad past the measured legs.
