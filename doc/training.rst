Training
========

The background loop has to hold the pads' swing while the slice warms from -40 to 105 C and both
rails sag by 5 %. We check this with the real RTL in Verilator, closed around the calibration model,
and read the swing from the model's pad path at the codes that the logic drives. The replicas
only steer the loop, so the row sees the gap between what they report and what the pads get
(finding 44 of the design review).

How the bench runs
------------------

``benches/training.py`` is a command bench. At its corner it does the following:

1. It fits the calibration model along the ramp from the replica, comparator, leg and
   output-stage DC decks at the ramp's two ends, -40 C at the corner's vcc and 105 C at 5 %
   below, with ``calibrate.fit_points`` (see *Model along the ramp*).
2. It plans the ramp from the codes that ideal trackers take along it, every 2.5 C.
3. It runs ``tests/logic/training_run.py`` in Verilator under cocotb: reset, bring-up at -40 C and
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

The passes run in Verilator because it simulates this RTL about three times as fast as Icarus,
and most of the rest is cocotb's own work. On the plan and model files of the tt run before this
change the three passes gave the same 14 403 records in Verilator as that run had in Icarus,
bit for bit, with the same bring-up and no late change. ``--simulator icarus`` runs them in Icarus
outside sign-off. The logic bench and its reset test stay in Icarus, which models unknown values.
The build needs
Verilator 5.036 or later and a C++ compiler, and costs about 25 CPU s of the bench.

Model along the ramp
~~~~~~~~~~~~~~~~~~~~

The ramp is a straight line from one corner of the fitted box (-40 C, the corner's vcc) to the
opposite one (105 C, 5 % below), so the bench fits its decks at those two points alone and
blends between them along the line (``model.calibration.LineModel``). The box's bilinear blend
differs from that along its diagonal only by the term in the product of the two moves, which the
two points that the line leaves out carried. We compared both on the tt decks, the box from the
bench's run before this change and the line from the run after it (both ``CORNER=tt python3
benches/training.py``, model from the schematic's DC decks):

========================================  ============================================
Along the ramp at tt                      Line against box
========================================  ============================================
pads' swing at the box's ideal codes      within 0.27 %
ideal-tracker codes, 59 points            the same at 49, one step apart at 10
worst point (-28.1 C, term 19, DAC 25)    630.0 against 629.5 mVppd
ramp's ends                               the same fitted points
========================================  ============================================

Both blends miss the bow of the output stage over temperature. At mid-ramp (32.5 C, 2.4375 V)
the decks run at that point read the pads' swing 1.33 % below the box and 1.60 % below the line
at the same codes, and their ideal trackers take DAC code 28 where both blends take 27
(``calibrate.fitted_point`` there). The worst swing lies within 15 C of -40 C, close to the
fitted point there. ``LineModel`` takes a middle point as it is, and ``--middle-point`` fits one
outside sign-off. At tt that run read 4.72 % for ``swing_dev_pct`` at the same worst point and
codes (628.3 mVppd), no error in 1 001 250 bits and the same frozen gap, and it planned a ramp
1.5 times slower (0.163 C/us), because the termination code then moves 0.3 codes a degree in part
of the ramp. It cost 436 CPU s against 374 without the middle point. The bench keeps the two ends,
which stay closest to the box's figures, and the pending list keeps the middle point open.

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
corner's own temperature and vcc, at the codes that ideal trackers take where the ramp passes
that temperature. At every loop step of every pass (every 16th decision pair) a window of
PRBS7 goes through it with ``swing_scale`` set to the pads' swing at the live codes over the
pads' swing at the fit's codes, both with the channel attached. The first comes from the pad
path, and the second from the output stage's DC deck (``stage_dc.sp``) at the corner, where the
link's step decks run, because the line does not pass the corner's own point at tt and slow.
The scale therefore carries the model's distance from the decks (within 0.1 and 0.65 % at the
ramp's ends at tt). Each window starts from rest, so its first 80 bits settle the channel and
are sent but not compared. The rest are compared with ``wachtel.farend.analyse`` at the best of
32 sampling phases, as the lane is read, and the windows are sized to reach at least 10^6
compared bits. The PRBS7 runs on from window to window from the fixed state 0x7F, so the
windows repeat their bits every 127 windows. The link works out each distinct window's far end
once, with the emphasis slices of all of them slewed together (``Link.remember``), and each
window then scales it by its own swing and is compared on its own.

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

Model, fitted at each corner from the schematic's DC decks at the ramp's ends, with the link
model fitted from the schematic's step and final mux decks (``CORNER=<corner> python3
benches/training.py``, outside sign-off, with the traces copied to ``doc/img``). Swings are into
the 100 ohm reference load, and the worst is taken over the three passes.

==============================  ======================  ======================  ======================
Figure                          tt                      slow                    fast
==============================  ======================  ======================  ======================
bring-up codes (term, DAC)      17, 24                  28, 24                  8, 24
``swing_dev_pct``               4.99                    6.17                    4.29
worst swing (mVppd)             630.0 at -28.1 C,       637.0 at -39.5 C,       625.8 at -25.4 C,
                                term 19, DAC 25         term 28, DAC 25         term 10, DAC 25
worst, deck's offset alone (%)  4.48 at -38.6 C         5.70 at -33.8 C         3.89 at -36.9 C
swing range (mVppd)             590.3 to 630.0          596.8 to 637.0          591.5 to 625.8
end codes (term, DAC)           44 to 45, 31            59 to 60, 32            31 to 32, 30 to 31
frozen drift, model (%)         +3.74                   +3.67                   +5.33
frozen drift, decks (%)         +4.51                   +4.45                   +6.14
``frozen_gap_pct``              0.77                    0.78                    0.81
``frozen_swing_dev_pct``        8.60                    8.57                    9.19
``errors``, ``bits``            0 in 1 000 524          0 in 1 000 824          0 in 1 000 524
link's codes (term, DAC)        30, 27                  59, 32                  8, 24
windows, swing scale            903, 0.980 to 1.046     1338, 0.988 to 1.056    903, 0.952 to 1.008
``ramp_c_per_us``               0.244                   0.163                   0.244
``tracking_c_per_us``           2.44                    1.63                    2.44
``loop_faults``                 0                       0                       0
==============================  ======================  ======================  ======================

Against the bench before the model went along the ramp, the passes to Verilator and the link's
swing to its DC deck, the figures moved little. At tt the same commit read 4.91 % for
``swing_dev_pct`` (629.5 mVppd at the same point and codes), 0 errors in the same 1 000 524
bits, 0.77 points of frozen gap and 8.42 % with the loop frozen (``CORNER=tt python3
benches/training.py``). The clean-clone CI run of commit d98e9ed read 6.30 and 4.21 % at slow and
fast, and frozen gaps of 0.78 and 0.81 points. At slow the worst point moved from -25.9 C to the
cold end, where the line and the box share the fitted point.

Cost
~~~~

Each stage's CPU time is printed as it ends. These runs shared the machine with five to seven
other simulations, which slows each of them too.

============================================  ========  ========  ========
CPU s                                         tt        slow      fast
============================================  ========  ========  ========
decks at the ramp's two ends                  184       188       186
ramp plan and the three RTL passes, build     43        50        51
swing along the ramp, frozen decks            19        24        22
link fit and the DC deck at its codes         99        134       135
link windows                                  28        39        31
whole bench (``cpu_s``)                       374       438       427
============================================  ========  ========  ========

Before this change the bench took 961 CPU s at tt on the same machine (box fit 411 s at four
points, the three passes in Icarus 213 s, the swing along the ramp 20 s, the frozen decks 13 s,
the link's fit 74 s and its windows 229 s), and
861, 1029 and 806 CPU s at tt, slow and fast in the clean-clone CI run of commit d98e9ed. The aim
of about 300 CPU s a corner is not met yet. What is left is mostly ngspice: the replica decks at
-40 C (about 75 s of the fit) and the link's step decks, which cost more at slow and fast.

The swing row holds at tt and fast and is missed at slow, by 1.17 points. In every pass the worst
point lies cold, between -40 and -25 C, where the pads swing above the target. The loop trims the
replicas, and at emphasis code 7 and -40 C the low pad's termination reads well above the
replica's chord (calibration page), so the pads get about 4 to 6 % more than the replicas say
even at the ideal codes. As the slice warms the gap closes, and at 105 C the swing ends within 1.6 % of
the target. The passes with +13.1 and -13.1 mV on both comparators give the same codes as
each other, because the logic averages the swapped decisions. They leave the DAC code one above
the offset-free pass for part of the cold end, which adds about 0.4 points there. The failures
page keeps this case (*Swing above the target at emphasis code 7 near -40 C*).

.. image:: img/training_slow.png

With the loop frozen at its bring-up codes, the model's swing drifts 3.7 to 5.3 % over the ramp,
and the output stage's reference-load deck drifts 0.7 to 0.8 points more at the same codes and
ends. At both ends the model sits within 0.1 % (cold) and 0.66 % (hot) of the deck. The frozen
swing leaves the 5 % band at every corner (up to 8.6 to 9.2 %), which is what the loop is there
for.

The ramp runs ten times slower than the loop's fastest tracking at every corner. At slow the
termination code moves 0.3 codes a degree, so the ramp takes 891 us (6961 decision pairs)
against 594 us at tt and fast.

The far end through the link model shows no error in any window at any corner. The windows' swing
moves with the live codes by -4.8 to +5.6 % against the pads' swing at the link's fitted codes (the
second from the DC deck), and the link carries no noise or random jitter, so this count shows that
no swing the loop holds closes the far-end eye. It is not an error rate.

Under signoff at tt (``signoff sim signoff/tx.toml training --corner tt``, with the project's
venv first on the path as in CI) the bench printed the same figures as the tt run above and met
the three rows and ``training_frozen_gap`` there, in 373 CPU s with the passes in Verilator.
Note that ``swing_dev_pct`` at tt, 4.99 %, now sits 0.005 points under the specification's 5 %,
where the box gave 4.91 %. Sign-off has not been run at slow and fast.

Fault
-----

``tests/faults/threshold_reference_fingers.patch`` draws the threshold DAC's reference diode with
five fingers instead of four, so each finger carries 20 uA instead of 25 uA, every unit mirrors a
fifth less, and the swing loop settles on a threshold a fifth low. Applied to a copy of the project and run at tt (``CORNER=tt python3 benches/training.py``,
model from the patched schematic's decks), bring-up found DAC code 13 instead of 24, and the worst
swing was 477.8 mVppd, 20.36 % under the target, against 4.99 % without the patch. The other
figures held there (no error in 1 000 524 bits, frozen gap 0.90 points), because the model and the
decks both see the patched cell. The row is already missed at slow without the patch, so sign-off's
fault check, which needs a row that passes without the fault, has nothing to turn there. The
patch is therefore not yet a [[fault]] entry in sign-off, and it stays on the pending list until
the slow swing holds.

Tests
-----

``tests/test_training.py`` checks the swing deviation on both sides of the target and in both
orders, a swing twice the target, data disabled and garbled swings; the drift's sign and the
frozen gap in both orders; the reference-load scale against a hand calculation and its
direction; the steepest slope wherever it lies and garbled code histories; and the sampling
around code changes. ``tests/test_training_bench.py`` sends windows through a stand-in link with
known bits, a flipped bit and data disabled, checks that the far end with its transfer kept
equals the link's own, that the windows run the PRBS7 on from one to the next, and that windows
whose far end was worked out once count as fresh ones. ``tests/test_link.py`` checks the slices
slewed together against each slewed alone and a remembered far end against a fresh one at
several scales. ``tests/test_model_calibration.py`` checks the pads' levels at the fitted
code, their scaling with the side's resistance and the split current, the side's DC current
against its conductance, a pad past the measured legs, the pads' figures at one code against the
point's tables, and the line: its ends, resistances blended as resistances, a middle point, a
point off the line, and where it departs from the box.
