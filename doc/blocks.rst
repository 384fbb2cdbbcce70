Blocks bench
============

The blocks bench measures the output stage on its own at one corner and temperature, as the lane
wires it, at the codes that the logic finds on the calibration model: the bias cell from 100 uA,
every code bit through its own code_shift, the predriver fed through the final mux's 50 ohm loads
with 15 ps edges (10 to 90 %), the driver, the termination, the pad inductor and a pad cell on
each side. Where a figure is taken through
the channel, the channel model and the far end follow the pads as in the lane (a pad cell on each
far-end line and 50 ohm a side to a 10 pF centre tap).

Every simulation is a plain ngspice deck under ``benches/blocks``. ``benches/blocks.py`` only
puts the corner's model sections (or ``$SIGNOFF_HEADER``) and the cell netlists (or
``$SIGNOFF_NETLIST``) in place of the deck's own, sets the codes on the deck's ``.param`` lines,
runs it and reads what it printed and wrote. The output stage itself sits in
``output_stage.inc`` and the channel with the far end in ``far_end.inc``, so that no two decks
can differ there. ``benches/return_loss.py``, the spread sweep behind ``make return_loss``, builds
its cases from the same return-loss and inductor decks.

Codes
-----

The bench starts with ``benches/calibrate.py``, which the lane calls too. It runs the replica
decks, the comparator's DC deck and the pad decks below at both temperature ends (-40 and 105 C)
at the corner's vcc, fits the calibration model (``doc/model.rst``), writes the CalibrationPoint
for the run's own temperature into the run folder and runs the logic's bring-up in Icarus against
it, once with the emphasis register at 0 and once at 7. The model's box also has the points 5 %
below the corner's vcc, which the training bench needs, but at the corner's own vcc the blend
gives them no weight, so this bench leaves them out. A run at a corner of that box (every point
but tt at 27 C) runs the decks at that point alone, because the fit's point there is that
point's own parameters. The swing is
calibrated at the emphasis code it runs at, so the two bring-ups can end on different DAC codes.
The bench prints the trip codes, the live codes, the codes that ideal trackers would find on the
same point, the replica-to-pad gap and the CPU on stderr. A bring-up that ends with a fault or
with data disabled fails the bench.

Every figure that a row judges is taken at the live codes: the termination code and the DAC code
found at emphasis code 0 for the transients and the return loss, and each emphasis code's own DAC
code for the calibrated swing.

Decks
-----

==========================  ===================================================================  ========================
Deck                        What it does                                                         Runs a point
==========================  ===================================================================  ========================
``termination_codes.sp``    all 64 termination codes at 0.5 V below vcc, by DC operating point   1
``return_loss.sp``          data held static (dp high), a 50 ohm a side port at the pads, AC     6 to 8
                            sweep from 100 MHz to 8 GHz, prints its own worst return loss
``pad.sp``                  the pad cell at 8 GHz at 0.5, 1.1 and 0.1 V below vcc                1
``inductor.sp``             the pad inductor alone, DC and 8 GHz                                 1
``launch.sp``               4 UI of zeros, 16 of ones, 16 of zeros, 10 UI of 1010, through the   4
                            channel, 4 ps time step
``tone.sp``                 2 UI of zeros and 10 UI of 1010, the last part of ``launch.sp``      6
``stage_dc.sp``             the output stage and far end at DC, data held high and then low      2, and 3 a box point
``term_ohm.sp``             four terminations at one code, small-signal at 1 MHz, each side at   1
                            its own DC level below vcc
``term_legs.sp``            the termination's legs one at a time at six drops below vcc, rsil    1 a box point
                            and switch read apart at the node between them
==========================  ===================================================================  ========================

The decks run by hand at the typical corner. The kit's ``.spiceinit`` puts its model folder on
ngspice's source path, so copy it into a scratch folder (``build/hand``, say), add ``set
num_threads=1`` and run the deck from there with ``PDK_ROOT`` set and ``PDK=ihp-sg13g2``, for
example ``ngspice -b ../../benches/blocks/launch.sp``. Change a code on the deck's ``.param`` line
(``emph_code``, ``term_code``, ``mod_code``) or the inductor's spread point (``lscale``, ``cscale``,
``q``). The launch deck prints its settled levels and the main cells' worst V_CE, the tone deck its
peak-to-peak swing, the return-loss deck its worst return loss, and the pad and inductor decks their
figures.

Figures
-------

The return-loss row takes the live termination code, and the lane's former code (26) and the
50 ohm codes of the fast corner at -40 C (6) and the slow corner at 105 C (53) are run beside it.

The termination and swing rows come from DC decks. ``stage_dc.sp`` gives each side's DC level at
the termination cell (stp, stn, behind the pad inductor) with the data held high and then low,
at emphasis codes 0 and 7, and ``term_ohm.sp`` reads each side's small-signal resistance at the
live code at each of those levels. That makes eight values of ``term_ohm``, each printed on its
own line, because each value printed under a name is judged. The swing is the pads' differential
level with the data high less that with the data low. Its target is 20 mVppd times the threshold
code, 600 mVppd at the reset value 30, with 50 ohm a side and the 100 ohm far end, which is a DC
definition. The launch deck's settled swing is not: its runs of ones and zeros last 1 ns, and the
channel's round trip is about 4 ns, so its levels are set by the line and the pattern before,
not by the far end. The bench prints the difference (``swing_dc_launch_gap_pct``).

============================  ======================================================================  ===============
Figure                        Definition                                                              Row
============================  ======================================================================  ===============
``term_ohm``                  each side's small-signal resistance at the live code, at both pads'     termination,
                              DC levels and emphasis codes 0 and 7, eight values                      termination_mismatch
``swing_err_pct``             the pads' DC swing against 20 mVppd x threshold code, at emphasis       swing_accuracy,
                              codes 0 and 7, each at its own live DAC code, two values                swing_mismatch
``swing_mvppd``               settled pad swing at emphasis code 0, last 3.5 UI of each 16 UI run     launch_swing
``boost_max_db``              8 GHz amplitude at the pads over the last three 1010 periods, code 7    boost_range
                              against code 0
``boost_step_min_db``         smallest rise of that boost from one code to the next                   boost_monotonic
``dc_shift_pct``              change of the settled swing from code 0 to code 7                       dc_level
``return_loss_db``            worst Sdd11 from 100 MHz to 8 GHz at emphasis codes 0 and 7, the        return_loss
                              calibrated termination code and the inductor at lscale 0.85
``pad_ff``                    pad cell at 8 GHz, 0.5 V below vcc                                      pad_capacitance
``return_loss_db_all_codes``  the same over termination codes 6, 26, 53 and the calibrated one
``behind_ff``                 capacitance a side behind the inductor at 8 GHz, worst case (also
                              given at the calibrated code)
``driver_real_ms``            the driver's conductance a side at 8 GHz, lowest (also given at the
                              calibrated code)
``inductor_ohm_dc``           the nominal inductor's series resistance at DC at this temperature
``inductor_ohm_8g``           the same at 8 GHz
``soa_warnings``              ngspice SOA readings over all ten transient runs
``main_vce_max_v``            worst V_CE of the main cells after the first UI, over every emphasis
                              code and over code 7 with the inductor at lscale 1.15 and at Q 5
``slice_vce_max_v``           the same for the emphasis slices
``main_vbc_max_v``            worst V_BC of the main cells over the same runs
``slice_vbc_max_v``           the same for the emphasis slices
``main_tail_min_v``           lowest main tail node over the same runs
``term_ohm_min``, ``_max``     lowest and highest of the eight ``term_ohm`` values
``swing_dc_e0_mvppd``         the pads' DC swing at emphasis code 0 (``_e7`` at code 7)
``modulation_code_e0``        the live DAC code found at emphasis code 0 (``_e7`` at code 7), beside
                              ``termination_code_calibrated``, the live termination code
``swing_dc_launch_gap_pct``   DC swing at emphasis code 0 against ``swing_mvppd``
``cpu_s``                     CPU seconds of the bench and its ngspice runs
============================  ======================================================================  ===============

The stress runs take two points of the inductor's spread. At emphasis code 7 its lowest Q (5)
gave the highest V_CE and its highest inductance (lscale 1.15) the highest V_BC, each by 7 mV or
more, at tt and at the fast corner (schematic, each at its own temperature, from
``CORNER=NAME python3 benches/blocks.py --stress-spread``, which runs every point at code 7 and
prints the output cells' figures). Q 20 is the spiral's own Q, so it matches the nominal point.

Each entry gives V_CE and V_BC in volts, worst over the cells of its kind.

===========  =============  =============  =============  =============
Point        tt main        tt slices      fast main      fast slices
===========  =============  =============  =============  =============
nominal      1.526, 0.287   1.461, 0.430   1.519, 0.337   1.460, 0.442
lscale 0.85  1.502, 0.259   1.466, 0.405   1.494, 0.307   1.446, 0.412
lscale 1.15  1.547, 0.312   1.457, 0.454   1.540, 0.365   1.480, 0.470
cscale 0.7   1.531, 0.301   1.463, 0.444   1.525, 0.350   1.466, 0.455
cscale 1.3   1.521, 0.274   1.459, 0.417   1.514, 0.324   1.453, 0.429
Q 5          1.555, 0.304   1.483, 0.447   1.547, 0.354   1.503, 0.459
Q 20         1.526, 0.287   1.461, 0.430   1.519, 0.337   1.460, 0.442
===========  =============  =============  =============  =============

The boost of codes 1 to 6 comes from ``tone.sp`` and that of codes 0 and 7 from ``launch.sp``.
Both measure the same three periods after 4 UI of 1010 that follow a run of zeros. The emphasis
pulse is about 1.3 UI wide, and at tt the amplitude moved by under 1 mV when the window started
after 8 UI of 1010 instead of 4.

Results
-------

Calibrated figures
~~~~~~~~~~~~~~~~~~

Schematic, all outside sign-off, with the termination replica's sink 5.7 % above rref's, the
swing replica's long emphasis units and the swing taken into the 100 ohm reference load: tt at
27 C and slow at 105 C from ``CORNER=<corner> python3 benches/blocks.py`` (every deck), the
other points from ``--dc-only`` with ``--temp T`` where T is not the corner's own (the
calibration and the DC decks, at their own point, which is a corner of the box), and the
mismatch samples from ``--seed N``. The
termination values span the eight ``term_ohm`` cases. The gaps compare the pads with the
replicas at the live codes, at emphasis codes 0 and 7: the termination at the high pad and at
the low pad against a quarter of term_replica, then the pads' switched current against eight
times the swing replica's.

==========  ====  =========  ============  =============  ======================  ==================  ==================  =====
Point       term  DAC e0/e7  term_ohm      swing_err_pct  DC swing e0/e7 (mVppd)  gap e0 (%)          gap e7 (%)          CPU s
==========  ====  =========  ============  =============  ======================  ==================  ==================  =====
tt 27 C     29    28 / 26    47.8 to 50.7  0.72, 0.46     604.3 / 597.2           -3.63 +1.05 +0.91   -2.06 +3.60 -0.43   363
tt -40 C    17    25 / 23    48.0 to 52.3  2.06, 2.46     612.4 / 614.8           -3.41 +2.89 +1.38   -1.03 +7.29 +0.45   129
tt 105 C    43    31 / 29    47.7 to 50.0  0.86, 2.21     594.8 / 586.7           -3.92 -0.49 +0.22   -2.97 +0.98 -1.28   146
slow 105 C  58    31 / 29    47.6 to 50.4  3.37, 3.33     579.8 / 580.0           -3.95 +0.03 +0.32   -2.79 +2.18 -0.11   485
slow -40 C  28    25 / 23    47.9 to 53.7  0.67, 2.52     596.0 / 615.1           -3.47 +4.29 +0.99   -0.34 +10.94 +2.33  90
fast -40 C  8     25 / 23    47.6 to 50.9  2.80, 1.69     616.8 / 610.2           -3.62 +1.44 +1.33   -1.76 +4.55 -0.75   131
fast 105 C  30    31 / 29    47.8 to 49.7  1.43, 0.76     608.6 / 595.4           -3.85 -0.86 +0.01   -3.03 +0.27 -2.04   153
==========  ====  =========  ============  =============  ======================  ==================  ==================  =====

At every point the two trackers of each loop ended on the same code, and the logic's live codes
were those that ideal trackers give on the same point file. The termination holds 46 to 54 ohm
everywhere, with its least room at the low pad at emphasis code 7 at slow -40 C (53.7 ohm), and
the swing holds its 5 % at both emphasis codes at every point. The low pad still reads up to
10.9 % above the replica's chord there, because the switches' small-signal resistance rises with
the drop, so the sink ratio centres the spread rather than removing it. The long emphasis units
moved the DAC code at emphasis code 7 one down at tt -40 C, slow 105 C, slow -40 C and fast
-40 C, which brought the swing there from 4.11, 1.77, 3.92 and 3.45 % (the earlier runs of this
table, with the 0.2 um units) to 2.46, 3.33, 2.52 and 1.69 %. The least room is now at slow
105 C, where the pads swing 3.33 % under the target at emphasis code 7. The points that kept their
codes moved by under 0.1 points, from other changes of the cells since those runs. The CPU
figures come from a loaded machine.

Mismatch samples at tt and 27 C, with the kit's mismatch sections (``--seed 1`` to ``8``, seed 1
at commit fc334bb and the others at 8a6f0fb, both with the calibration taking the comparator's DC
offset). The samples before it, with
the transient deck's offset, ended on the same codes except two: seed 1 at DAC code 25 at emphasis
code 7 (2.71 %) and seed 3 at termination code 28 (48.5 to 51.8 ohm, 2.97 and 3.24 %). The two
offsets differ by 0.5 and 0.6 mV there, which moved the mean of the two trackers across a half
step.

====  ====  =========  ============  =============  =================  =====
Seed  term  DAC e0/e7  term_ohm      swing_err_pct  comparator offset  CPU s
====  ====  =========  ============  =============  =================  =====
1     30    27 / 26    46.9 to 50.0  1.85, 1.08     +2.71 mV           50
2     29    28 / 27    47.8 to 51.2  3.63, 4.45     +0.43 mV           54
3     29    28 / 27    47.8 to 50.9  2.14, 2.38     +1.89 mV           42
4     30    30 / 29    47.0 to 50.4  3.53, 3.77     +2.62 mV           38
5     28    28 / 27    48.4 to 51.6  0.51, 0.88     -1.66 mV           37
6     29    28 / 26    47.7 to 50.4  3.57, 5.02     +0.87 mV           43
7     29    29 / 28    47.7 to 50.9  2.56, 2.89     -9.20 mV           40
8     30    27 / 26    46.8 to 50.1  0.34, 0.42     +4.02 mV           38
====  ====  =========  ============  =============  =================  =====

Since the safe-state cells added devices, every seed draws differently, so the table above no
longer gives the present samples. In the clean-clone CI run of commit d98e9ed, with the 0.2 um
emphasis units, samples 4, 5 and 6 read 5.05, 5.23 and 7.14 %, and the rest 0.1 to 4.4 %. With
the long emphasis units those three samples read as follows (``CORNER=tt python3
benches/blocks.py --seed N``, schematic); the other five have not been run again.

====  ====  =========  ============  =============  ==========================  =================  =====
Seed  term  DAC e0/e7  term_ohm      swing_err_pct  DC swing e0/e7 (mVppd)      comparator offset  CPU s
====  ====  =========  ============  =============  ==========================  =================  =====
4     30    28 / 26    46.9 to 49.9  3.94, 5.05     576.3 / 569.7               +2.62 mV           61
5     28    30 / 28    48.5 to 51.9  5.23, 3.89     631.4 / 623.4               -1.66 mV           68
6     29    27 / 25    47.6 to 50.2  7.14, 8.29     557.2 / 550.3               +0.88 mV           66
====  ====  =========  ============  =============  ==========================  =================  =====

At emphasis code 7 seed 6 fell from 559.6 mVppd (6.74 % in the CI run) to 550.3 mVppd, about
one DAC step, so its worst error grew from 7.14 to 8.29 %. Its pads already swing under the target
at emphasis code 0, where the emphasis units play no part, so this sample's replica reads high on
its own, and the larger emphasis share adds to that at code 7. Seeds 4 and 5 kept their worst
figures.

In the earlier table, seed 6 missed the swing_mismatch row by 0.02 % at emphasis code 7: the pads
swing 569.9 mVppd at DAC code 26, where the replica already reads the target. Its e7 error stands 1.5 % above its
e0 error, which points at the swing replica's small emphasis units. The termination_mismatch row
holds in every sample, with 46.8 ohm the least (seed 8).

Live codes, every deck
~~~~~~~~~~~~~~~~~~~~~~

The output stage's other figures at the live codes (termination and DAC code found at emphasis
code 0), schematic, from ``CORNER=NAME python3 benches/blocks.py`` at each corner's own
temperature and with ``--temp -40`` at the slow corner, on the cells with their own safe state
without the reference and the 400 um predriver cascode. The DC swing stands about 8 % below the
launch deck's (``swing_dc_launch_gap_pct``), as ``doc/failures.rst`` explains. With the swing
replica's long emphasis units the tt 27 C and slow 105 C columns came out the same to the printed
digits, because every transient and return-loss run takes the codes found at emphasis code 0,
where those units are off. The other two columns have not been run again.

===========================  =======  ==========  ==========  ==========
Figure                       tt 27 C  slow 105 C  fast -40 C  slow -40 C
===========================  =======  ==========  ==========  ==========
termination, DAC codes       29, 28   58, 31      8, 25       28, 25
``swing_mvppd``              657.0    630.1       668.1       651.6
``boost_max_db``             7.812    7.159       7.946       8.090
``boost_step_min_db``        0.7561   0.7201      0.7888      0.7820
``dc_shift_pct``             2.296    3.434       2.946       6.615
``return_loss_db``           12.66    13.05       12.28       11.12
``behind_ff_calibrated``     355.7    348.4       365.5       392.6
``driver_real_ms``           -1.868   -1.884      -1.424      -2.027
``soa_warnings``             0        0           0           0
``main_vce_max_v``           1.472    1.486       1.455       1.475
``slice_vce_max_v``          1.543    1.536       1.547       1.598
``main_vbc_max_v``           0.3443   0.2436      0.4106      0.4187
``main_tail_min_v``          0.5920   0.4972      0.7049      0.4285
``swing_dc_launch_gap_pct``  -8.03    -7.98       -7.68       -8.53
CPU, s                       311      387         220         315
===========================  =======  ==========  ==========  ==========

The same bench on the cells before the safe-state change, at the same codes, gave
``slice_vce_max_v`` of 1.543, 1.536, 1.544 and 1.585 V and ``boost_max_db`` of 7.807, 7.159,
7.939 and 8.053 dB, and no SOA line. With the first 600 um predriver cascode the slices reached
1.545, 1.539, 1.549 and 1.601 V, and the slow -40 C point printed 14 SOA lines on the low-Q
inductor (*Predriver tail current with the cascode* in the failures page).

At slow -40 C, which no row judges for these figures, the DC level moves 6.6 % from code 0 to
code 7, the driver's real part is -2.03 mS at termination code 6, and the slices reach 1.598 V
of V_CE on emphasised edges against the 1.55 V that output_vce_slice holds at the corners.
main_tail_cold holds there with 0.4285 V.

Before the calibration
~~~~~~~~~~~~~~~~~~~~~~

The table below comes from the runs before the calibration was built, at the termination code
nearest 50 ohm a side in the termination deck and DAC code 32, from
``CORNER=NAME python3 benches/blocks.py`` at each corner's own temperature and
``--temp T`` at the other end (the slow corner's own point is 105 C and the fast corner's -40 C).

================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                            tt 27 C     tt -40 C    tt 105 C    slow 105 C  slow -40 C  fast -40 C  fast 105 C
================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
``swing_mvppd``                   731.9       779.2       680.8       668.4       765.4       777.9       695.1
``boost_max_db``                  7.543       7.494       7.193       7.127       7.562       7.415       7.204
``boost_step_min_db``             0.738       0.755       0.723       0.718       0.748       0.756       0.725
``dc_shift_pct``                  2.458       4.407       2.139       3.675       6.633       3.141       1.255
``return_loss_db``                11.620      10.707      12.636      11.866      10.003      11.532      13.251
``termination_code_calibrated``   24          13          38          51          23          5           26
``return_loss_db_term26``         12.047      13.089      10.374      7.676       10.611      13.583      13.251
``return_loss_db_all_codes``      7.509       8.994       7.851       6.741       6.122       9.213       8.451
``behind_ff_calibrated``          367.9       383.1       347.9       360.2       400.1       367.8       337.1
``driver_real_ms_calibrated``     -1.693      -1.731      -1.593      -1.660      -1.893      -1.448      -1.417
``driver_real_ms``                -1.895      -1.781      -1.652      -1.865      -2.070      -1.448      -1.616
``pad_ff``                        151.8       149.8       153.3       163.5       159.9       139.7       143.1
``inductor_ohm_dc``               0.687       0.513       0.890       0.890       0.513       0.513       0.890
``inductor_ohm_8g``               1.815       1.556       2.085       2.085       1.556       1.556       2.085
``soa_warnings``                  0           0           0           0           0           0           0
``main_vce_max_v``                1.410       1.386       1.461       1.436       1.408       1.400       1.490
``slice_vce_max_v``               1.482       1.481       1.510       1.488       1.513       1.482       1.529
``main_vbc_max_v``                0.442       0.578       0.278       0.310       0.555       0.542       0.246
``slice_vbc_max_v``               0.441       0.573       0.282       0.312       0.549       0.539       0.255
``main_tail_min_v``               0.588       0.573       0.588       0.494       0.428       0.700       0.679
``cpu_s``                         163.9       214.7       290.8       271.8       238.0       223.8       167.4
================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

At every corner's own temperature the rows launch_swing, boost_range, boost_monotonic, dc_level,
return_loss, pad_capacitance, output_stage_soa, output_vce_main, output_vce_slice and
driver_real_part hold, launch_swing holds at both temperature ends, and main_tail_cold holds at
the slow corner at -40 C. The thinnest margin is the boost at the slow corner (7.13 dB against
7 dB). Two points that no row judges fall short: at the slow process and -40 C the DC level
moves by 6.63 % from code 0 to code 7 (against the 5 % of dc_level at the corners) and the
driver's real part is -2.07 mS at termination code 6. The capacitance behind the inductor (337
to 400 fF at the calibrated code) stays over its budget of 330 fF at every point, and the
output cells reach 0.31 V of forward V_BC at the slow corner against the 0.1 V target.
``doc/failures.rst`` has these cases. The bench took 164 to 291 CPU s a point, the most at tt and
105 C.

The stress table above comes from the output stage before its redesign; the redesigned stage
gives the V_CE and V_BC figures in this table at the nominal, high-inductance and low-Q points.

The pad_capacitance row holds the typical corner alone, because the kit's capacitor corners move
the pad by about 10 % (139.7 fF at the fast corner).


Cost
----

Almost all of a point's CPU went into calibration, and most of that into the comparator. The
bench now takes the comparator's offset from its DC deck (replicas page), fits two points at tt
27 C instead of four and leaves out the fit check, which no row reads. The replica decks and the
output stage's transient and return-loss decks start their operating points with gmin stepping
(failures page). Every figure that a row judges came out the same at tt 27 C and -40 C, and the
mismatch samples moved by at most one code, as the table above shows.

The "before" figures are those of the pending list at commit ba5472c (``signoff sim``, the
temperature end at fast -40 C) and of this page's former mismatch table (outside sign-off). The
"after" figures are from ``CORNER=tt python3 benches/blocks.py`` with ``--temp`` and ``--seed``
(schematic, outside sign-off), once at commit 8a6f0fb and once at ac2e2e7, whose decks are the
same. The second set ran while the machine carried about twice the load, and every deck took 1.3
to 2 times as long, so the spread between the two is the machine, not the bench.

===============  =============  ============  =========================
Point            Before, CPU s  After, CPU s  Calibration after, CPU s
===============  =============  ============  =========================
tt 27 C          1103           238, 322      145, 170
tt -40 C         420 (fast)     186, 256      55, 74
tt 105 C                        376           106
mismatch sample  79 to 97       37 to 60      29 to 43
===============  =============  ============  =========================


At tt 27 C the calibration's two points cost about 70 CPU s each: the swing replica 33 to 39 s,
the three pad runs 26 to 42 s, the termination replica 4 to 9 s, the legs and the comparator's
DC deck 3 s. The rest of the point is the ten transients (60 to 120 s) and the eight return-loss
sweeps, the DC decks and the pad (30 to 45 s). At a temperature end the transients cost about
twice as much as at 27 C and decide the point's cost. A whole sign-off run of this bench (nine
nominal points, counting the corners' own temperature twice as ``signoff`` does, and eight
samples) comes to roughly 2400 to 3300 CPU s, against 5300 to 6000 before.

Loading the kit's models costs about 1.5 CPU s for every ngspice run. Cases of one deck that
differ only in their codes therefore run in one session, which alters the code sources between
passes (``blocks.run_cases``): the eight return-loss sweeps, the launch deck at emphasis codes 0
and 7, the six tone decks, the three pad runs of a fitted point, and the DC and reference decks at
the live codes. A tt 27 C point now makes 20 ngspice runs instead of 39, and a mismatch sample 7
instead of 9. Every pass still finds its own operating point by gmin stepping from zero, so the
cases read the same as in decks of their own. The termination replica deck sweeps its code
instead of finding 64 operating points (replicas page), which took it from 4 to 10 CPU s to
about 1 s.

With both changes ``CORNER=tt python3 benches/blocks.py`` and the same with ``--seed 4``
(schematic, outside sign-off) printed every figure and stderr line as before to the last digit,
and the sample matches sample 4 of the clean-clone CI run of commit d98e9ed. The tt 27 C point
took 313 CPU s against 372 s for the bench before the changes, run on the same machine 40 minutes
earlier, and 345 s in the CI run. The sample took 54 CPU s against 66 s in the CI run. At the
slow corner the bench before and after the changes ran side by side (``CORNER=slow``, the
former from a copy of commit bd872e3), with the same figures, for 414 and 379 CPU s, against
427 s in the CI run. The machine carried a load of 7 to 8.5 on its 8 cores, so these figures
spread by 10 to 20 %, and only runs made side by side or close together compare.

The table gives where the tt 27 C point spends its CPU, with each ngspice run's CPU read from
the child rusage around it.

=======================================================  ===========  ===========
Fitted point's part, CPU s                               -40 C point  105 C point
=======================================================  ===========  ===========
swing replica deck (four 64-point DC sweeps, three ops)  57.5         39.5
pad runs (three codes, data high and low)                14.6         37.3
termination replica, legs and comparator DC              3.7          4.2
=======================================================  ===========  ===========

The rest of the point: the DC and reference decks at the live codes 16.5 s, the return-loss
sweeps 8.1 s, the launch deck 37.5 s, the six tone decks 50.4 s and the two stress runs 39.9 s.
ngspice's own accounting puts 55 to 75 % of these decks in device evaluation (matrix load). In
the swing replica deck each DC point takes 10 to 26 Newton iterations, and the first two points
of each sweep fall back on gmin stepping. The transients keep their lengths, steps and windows,
because the figures depend on them, and each operating point of the output stage keeps its gmin
stepping from zero (*Hot operating point in a mismatch sample* on the failures page). Two
faster-looking changes to the swing replica deck were tried and not kept (failures page).

What is not done
----------------

The bench fits the two temperature ends at the corner's vcc. The whole box, with the points 5 %
below, was fitted at tt only, by the runs on the model page. The slow and fast corners and the
other temperature ends took their own point, which gives the same codes at a box corner but
prints the gap at that point alone. A point still costs more than the 3 CPU minutes of the
plan's budget at tt 27 C and at the temperature ends. The transient figures at the live codes were run at tt 27 C, slow 105 C and fast -40 C only.
No ``signoff run`` or ``signoff sim`` has been made with this bench. The inductor's spread is run
for stress at emphasis code 7 only, and the other codes at the nominal inductor.