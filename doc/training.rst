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
opposite one (105 C, 5 % below), so the bench fits its decks at three points of that line, its
two ends and its middle, and blends between neighbours along it (``model.calibration.LineModel``).
The box that the bench fitted before took four points, and its bilinear blend along the diagonal
differs from a line through the two ends only by the term in the product of the two moves. We
compared the line through the two ends with the box on the tt decks (both ``CORNER=tt python3
benches/training.py``, model from the schematic's DC decks, on the swing replica before its long
emphasis units):

========================================  ============================================
Along the ramp at tt                      Line against box
========================================  ============================================
pads' swing at the box's ideal codes      within 0.27 %
ideal-tracker codes, 59 points            the same at 49, one step apart at 10
worst point (-28.1 C, term 19, DAC 25)    630.0 against 629.5 mVppd
ramp's ends                               the same fitted points
========================================  ============================================

Both blends miss the bow of the output stage over temperature. At mid-ramp (32.5 C, 2.4375 V)
the decks read the pads' swing 1.33 % below the box and 1.60 % below the two-point line at the
same codes, and their ideal trackers took DAC code 28 where both blends took 27
(``calibrate.fitted_point`` there). The middle point takes that error out, so the bench fits it
too. It costs about 30 CPU s of decks, and because the termination code then moves 0.3 codes a
degree in part of the ramp, the plan runs the ramp 1.5 times slower at tt and fast, which adds
windows. With the present cells the two-point line read 3.22, 3.89 and 3.27 % for
``swing_dev_pct`` at tt, slow and fast, and the three points read 2.95, 3.81 and 3.73 % (same
commands, runs side by side).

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

Model, fitted at each corner from the schematic's DC decks at the ramp's ends and middle, with
the link model fitted from the schematic's step and final mux decks (``CORNER=<corner> python3
benches/training.py``, outside sign-off, on the merge of the swing replica's long emphasis units
with the bench along the ramp, with the traces copied to ``doc/img``). Swings are into the 100
ohm reference load, and the worst is taken over the three passes.

==============================  ======================  ======================  ======================
Figure                          tt                      slow                    fast
==============================  ======================  ======================  ======================
bring-up codes (term, DAC)      17, 23                  28, 23                  8, 23
``swing_dev_pct``               2.95                    3.81                    3.73
worst swing (mVppd)             617.7 at -28.1 C,       622.8 at -34.9 C,       622.4 at -37.9 C,
                                term 19, DAC 24         term 29, DAC 24         term 8, DAC 24
worst, deck's offset alone (%)  2.64 at -38.7 C         3.25 at -29.2 C         2.97 at -30.4 C
swing range (mVppd)             585.8 to 617.7          589.5 to 622.8          588.4 to 622.4
end codes (term, DAC)           44 to 45, 30 to 31      59 to 60, 31            31 to 32, 30 to 31
frozen drift, model (%)         +3.73                   +3.65                   +5.31
frozen drift, decks (%)         +4.50                   +4.46                   +6.12
``frozen_gap_pct``              0.77                    0.81                    0.81
``frozen_swing_dev_pct``        6.39                    6.39                    7.21
``errors``, ``bits``            0 in 1 001 250          0 in 1 001 250          0 in 1 000 524
link's codes (term, DAC)        30, 27                  59, 31                  8, 23
windows, swing scale            1335, 0.973 to 1.026    1335, 0.991 to 1.048    903, 0.964 to 1.013
``ramp_c_per_us``               0.163                   0.163                   0.244
``tracking_c_per_us``           1.63                    1.63                    2.44
``loop_faults``                 0                       0                       0
``cpu_s``                       364                     399                     389
==============================  ======================  ======================  ======================

The swing row holds at every corner, with the least room at slow (3.81 %). In every pass the
worst point still lies cold, between -40 and -28 C, where the pads swing above the target. There
the driver's current at emphasis code 7 rises more over its code 0 current than at tt 27 C,
because an on slice's emphasis tail under the low emitter loses drain voltage, and the low pad's
termination reads above the replica's chord (calibration page). The replica's emphasis units now
grow when cold as well, which takes most of that gap out (failures page, *Swing above the target
at emphasis code 7 near -40 C*). The lowest swing along the ramps is 585.8 to 589.5 mVppd, 1.8 to
2.4 % under the target. The passes with +13.1 and -13.1 mV on both comparators give the same
codes at tt and slow, because the logic averages the swapped decisions. At fast they part in the
cold half of the ramp (3.73 and 3.04 %), and each leaves the DAC code one above the offset-free
pass for part of the cold end.

.. image:: img/training_slow.png

With the loop frozen at its bring-up codes, the model's swing drifts 3.7 to 5.3 % over the ramp,
and the output stage's reference-load deck drifts 0.77 to 0.81 points more at the same codes and
ends. At both ends the model sits within 0.12 % (cold) and 0.66 % (hot) of the deck. The frozen
swing leaves the 5 % band at every corner (6.4 to 7.2 %), which is what the loop is there for.

The ramp runs ten times slower than the loop's fastest tracking at every corner. At tt and slow
the termination code moves 0.3 codes a degree in part of the ramp, so the ramp takes 891 us
(6961 decision pairs) against 594 us at fast.

The far end through the link model shows no error in any window at any corner. The windows' swing
moves with the live codes by -3.6 to +4.8 % against the pads' swing at the link's fitted codes
(the second from the DC deck), and the link carries no noise or random jitter, so this count
shows that no swing the loop holds closes the far-end eye. It is not an error rate.

The clean-clone CI run of commit 49d42c2 (``signoff run signoff/tx.toml``) printed the same
figures at the three corners and met the three rows and ``training_frozen_gap``, in 424, 413 and
412 CPU s.

Cost
~~~~

Each stage prints its CPU time as it ends. These runs shared the machine with six other
simulations, which slows each of them too.

============================================  ========  ========  ========
CPU s                                         tt        slow      fast
============================================  ========  ========  ========
decks at the ramp's ends and middle           186       197       195
ramp plan and the three RTL passes, build     40        40        34
swing along the ramp, frozen decks            17        17        14
link fit and the DC deck at its codes         85        114       112
link windows                                  35        30        32
whole bench (``cpu_s``)                       364       399       389
============================================  ========  ========  ========

Before the bench went along the ramp it took 961 CPU s at tt on the same machine (box fit 411 s
at four points, the three passes in Icarus 213 s, the swing along the ramp 20 s, the frozen decks
13 s, the link's fit 74 s and its windows 229 s), and 861, 1029 and 806 CPU s at tt, slow and
fast in the clean-clone CI run of commit d98e9ed. The aim of about 300 CPU s a corner is not met
yet. What is left is mostly ngspice: the replica decks at -40 C (about 50 to 70 s of the fit) and
the link's step decks, which cost more at slow and fast.

Fault
-----

``tests/faults/threshold_reference_fingers.patch`` draws the threshold DAC's reference diode with
five fingers instead of four, so each finger carries 20 uA instead of 25 uA, every unit mirrors a
fifth less, and the swing loop settles on a threshold a fifth low. It is the second circuit
[[fault]] in sign-off, caught by ``training_swing``. Applied by hand to a copy of the merged tree
and run at tt with the two-point model (``CORNER=tt python3 benches/training.py``, model from the
patched schematic's decks), bring-up found DAC code 12 instead of 23, and the worst swing was
472.1 mVppd, 21.32 % under the target. The other figures held there (no error in 1 000 524 bits,
frozen gap 0.91 points), because the model and the decks both see the patched cell. In the
clean-clone CI run of commit 49d42c2 sign-off reran the bench on its patched copy and caught it
at every corner (20.9 to 21.5 %).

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
